# ------------------------------------------------------------------------------
# loop.test    loop bench decks, run lengths and step control
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set ::argv0 [info script]
source [file join $root benches loop.tcl]

# ==============================================================================
# Corner
# ==============================================================================
# The corner comes from the environment, as signoff sets it.

set runs [makeDirectory loop_runs]
set header [makeFile "* header" loop_header.sp $runs]
set netlist [makeFile "* cells" loop_cells.sp $runs]
set image [makeFile "" loop_logic.vvp $runs]

proc with_corner {body} {
    set saved [array get ::env SIGNOFF_*]
    foreach {key value} [list CORNER tt PROCESS tt VDD 0.7 TEMP 25 RES_SCALE 1 \
            CAP_SCALE 1 DIR $::runs HEADER $::header NETLIST $::netlist] {
        set ::env(SIGNOFF_$key) $value
    }
    set status [catch {uplevel 1 $body} result]
    foreach key [array names ::env SIGNOFF_*] { unset ::env($key) }
    array set ::env $saved
    return -code $status $result
}

# lines of a closed-loop deck from the .control card on
proc control_lines {} {
    set text [with_corner {
        loop::deck test $::image 2 5 118 1 2e-9 60e-9
    }]
    set lines [split $text "\n"]
    lrange $lines [lsearch $lines .control] end
}

# ==============================================================================
# Step control
# ==============================================================================

test loop-1.1 {a deck left to ngspice sets no transient tolerance} -body {
    lsearch -all -inline -glob [control_lines] *xtrtol*
} -result {}

test loop-1.2 {the bench's tolerance comes just before the transient} -body {
    set loop::trtol 7
    set lines [control_lines]
    set loop::trtol {}
    set at [lsearch -glob $lines *xtrtol*]
    list [lindex $lines $at] [string match "tran *" [lindex $lines [expr {$at + 1}]]]
} -result {{set xtrtol=7} 1}

# loop::simulate is replaced by one that records the tolerance of each run
# and gives a ring of 6.0 GHz with a sampler edge 50 ps after the source's.
proc fake_simulate {name band coarse fine inject ref_delay stop} {
    lappend ::seen [list $name $loop::trtol $ref_delay $stop]
    if {$::fail_closed && $name eq "closed"} {
        error "closed run failed"
    }
    set period [expr {1.0 / 6.0e9}]
    set ring {}
    for {set time 0.1e-9} {$time < $stop} {set time [expr {$time + $period}]} {
        lappend ring $time
    }
    dict create cpu 1.0 ring $ring ref [list [expr {$ref_delay + 50e-12}]] log {} stop $stop
}

proc with_fake_simulate {fail body} {
    set ::seen {}
    set ::fail_closed $fail
    rename loop::simulate loop::simulate_saved
    proc loop::simulate {args} { fake_simulate {*}$args }
    set status [catch {uplevel 1 $body} result]
    rename loop::simulate {}
    rename loop::simulate_saved loop::simulate
    return -code $status $result
}

test loop-1.3 {both runs of the closed loop take the bench's tolerance} -body {
    with_fake_simulate 0 { loop::closed_loop 2 5 118 }
    list [lmap run $::seen { lrange $run 0 1 }] $loop::trtol
} -result {{{pre 7} {closed 7}} {}}

test loop-1.4 {a failed closed run leaves ngspice's own tolerance behind} -body {
    set status [with_fake_simulate 1 { catch {loop::closed_loop 2 5 118} }]
    list $status $loop::trtol
} -result {1 {}}

# ==============================================================================
# Run lengths
# ==============================================================================

test loop-2.1 {the closed loop ends post_stop after its last pulse} -body {
    with_fake_simulate 0 { loop::closed_loop 2 5 118 }
    lassign [lindex $::seen 1] name trtol delay stop
    set last [expr {$delay + 50e-12 + $loop::cycles / $loop::f_ref}]
    format %.1f [expr {($stop - $last) * 1e12}]
} -result 400.0

test loop-2.2 {the closed loop holds every power window} -body {
    with_fake_simulate 0 { loop::closed_loop 2 5 118 }
    lassign [lindex $::seen 1] name trtol delay stop
    expr {$delay + $loop::cycles / $loop::f_ref < $stop}
} -result 1

test loop-2.3 {a free run holds seven cycles of a ring at 0.8 of the guess} -body {
    rename bench::ngspice bench::ngspice_saved
    proc bench::ngspice {deck args} {
        set ::free_deck [read [set handle [open $deck]]][close $handle]
        return "t_first = 1e-10\nt_last = 8e-10\n"
    }
    set status [catch {with_corner { loop::free_run 2 5 118 6.0e9 }} result]
    rename bench::ngspice {}
    rename bench::ngspice_saved bench::ngspice
    if {$status} { error $result }
    regexp -line {^tran \S+ (\S+) } $::free_deck -> stop
    format %.4f [expr {$stop * 0.8 * 6.0e9}]
} -result 7.0000

# ==============================================================================
# Points a ring cycle
# ==============================================================================

test loop-3.1 {the closed loop at tt runs at the planned points, rerun at twice} -body {
    loop::attempt_points tt 1
} -result {50 100}

test loop-3.2 {the closed loop at ff_cold starts at its own points} -body {
    loop::attempt_points ff_cold 1
} -result {70 100}

test loop-3.3 {the run before the first pulse keeps the planned points} -body {
    loop::attempt_points ff_cold 0
} -result {50 100}

test loop-3.4 {a run planned finer than the corner's points keeps its own} -body {
    set saved [list $loop::steps $loop::half_step_corners]
    set loop::steps 70
    set first [loop::attempt_points ff_cold 1]
    set loop::half_step_corners {}
    set second [loop::attempt_points ff_cold 1]
    lassign $saved loop::steps loop::half_step_corners
    list $first $second
} -result {{70 140} {70 140}}

cleanupTests
