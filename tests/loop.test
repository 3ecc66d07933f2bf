# ------------------------------------------------------------------------------
# loop.test    whole-deck and free-run decks, code refinement and step control
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set ::argv0 [info script]
source [file join $root benches lib loop_deck.tcl]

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

# ==============================================================================
# Free runs
# ==============================================================================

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

# loop::free_run is replaced by a ring that runs at 6.0 GHz at C = 20,
# F = 100, whose period grows by 30 as per fine code and 3.3 fs per coarse
# code.
proc fake_free_run {band coarse fine guess} {
    lappend ::runs [list $coarse $fine]
    set period [expr {1.0 / 6.0e9 + 30e-18 * ($fine - 100) + 3.3e-15 * ($coarse - 20)}]
    dict create period $period frequency [expr {1.0 / $period}] cpu 1.0
}

proc with_fake_free_run {body} {
    set ::runs {}
    rename loop::free_run loop::free_run_saved
    proc loop::free_run {args} { fake_free_run {*}$args }
    set status [catch {uplevel 1 $body} result]
    rename loop::free_run {}
    rename loop::free_run_saved loop::free_run
    return -code $status $result
}

test loop-2.4 {refinement walks F to within one step of 6.0 GHz} -body {
    set result [with_fake_free_run { loop::refine 2 20 80 20e-18 3.3e-15 }]
    list [lrange $result 0 1] [llength $::runs]
} -result {{20 100} 3}

test loop-2.5 {refinement from the right code takes one run} -body {
    set result [with_fake_free_run { loop::refine 2 20 100 30e-18 3.3e-15 }]
    list [lrange $result 0 1] [llength $::runs]
} -result {{20 100} 1}

test loop-2.6 {a fine code past the top rail moves the coarse code up} -body {
    set result [with_fake_free_run { loop::refine 2 19 150 30e-18 3.3e-15 }]
    lindex $::runs 1
} -result {20 100}

test loop-2.7 {a period step that is not positive fails before any run} -body {
    with_fake_free_run { loop::refine 2 20 80 0 3.3e-15 }
} -returnCodes error -match glob -result {*per_fine '0' is not a positive period step*}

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

# ==============================================================================
# Sampler trim from the logic
# ==============================================================================

proc logic_log {lines} {
    join [concat {"loop_logic: preset ratio 6 band 2 coarse 5 fine 118 trim 66 70"
                  "loop_logic: mode 4 at 1000 ps"} $lines] "\n"
}

test loop-4.1 {every trim the logic reports is kept with its time} -body {
    dict get [logic_cosim::check [logic_log {"loop_logic: trim 64 at 0 ps" "loop_logic: trim 70 at 9000 ps"}] \
        6 2 5 118 {66 70}] trims
} -result {{64 0} {70 9000}}

test loop-4.2 {an unknown trim or an echo with other trims fails} -body {
    list [catch {logic_cosim::check [logic_log {"loop_logic: trim x at 0 ps"}] 6 2 5 118 {66 70}} unknown] \
         [string match *unknown* $unknown] \
         [catch {logic_cosim::check [logic_log {}] 6 2 5 118 {70 66}} echo] [string match *lacks* $echo]
} -result {1 1 1 1}

test loop-4.3 {the closed deck wires the trim lines to the logic's last outputs and saves them} -body {
    set ::runs [makeDirectory loop_runs]
    set text [with_corner { loop::deck test $::image 2 5 118 1 2e-9 60e-9 }]
    regexp -line {^Algc_logic \[[^]]*\] \[([^]]*)\]} $text -> outputs
    regexp {Xana .*?tileclock_analog} $text ana
    list [lrange $outputs end-6 end] [regexp {hold_lo\s+trim6 trim5 trim4 trim3 trim2 trim1 trim0\s} $ana] \
         [regexp -line {^meas tran end_trim0 find v\(trim0\) at=5\.99e-08$} $text] \
         [regexp -line {^save .*v\(trim6\) v\(trim5\) v\(trim4\) v\(trim3\) v\(trim2\) v\(trim1\) v\(trim0\)} $text]
} -result {{~lgc_d_trim6 ~lgc_d_trim5 ~lgc_d_trim4 ~lgc_d_trim3 ~lgc_d_trim2 ~lgc_d_trim1 ~lgc_d_trim0} 1 1 1}

# trim lines at code 70 (1000110), the logic at 64 from reset and 70 from 9 ns
proc trim_log {values} {
    set text ""
    foreach name {trim6 trim5 trim4 trim3 trim2 trim1 trim0} value $values {
        append text "end_$name = $value\n"
    }
    return $text
}
set code70 {0.7 0 0 0 0.7 0.7 0}
set driven {trims {{64 0} {70 9000}}}

test loop-4.4 {the code on the trim lines, MSB first, against the logic's} -body {
    loop::check_trim [trim_log $code70] $driven 20e-9 0.7
} -result 70

test loop-4.5 {lines that read another code than the logic drives fail, either way} -body {
    list [catch {loop::check_trim [trim_log {0.7 0 0 0 0 0 0}] $driven 20e-9 0.7} low] \
         [string match {*read code 64*drives 70*} $low] \
         [catch {loop::check_trim [trim_log $code70] {trims {{64 0}}} 20e-9 0.7} high] \
         [string match {*read code 70*drives 64*} $high]
} -result {1 1 1 1}

test loop-4.6 {a change just before the check is not yet on the lines} -body {
    loop::check_trim [trim_log $code70] {trims {{64 0} {70 9000} {66 19850}}} 20e-9 0.7
} -result 70

test loop-4.7 {a line off its rails, a missing line or no trim from the logic fails} -body {
    list [catch {loop::check_trim [trim_log {0.7 0 0 0 0.35 0.7 0}] $driven 20e-9 0.7} rails] \
         [string match *off\ both\ rails* $rails] \
         [catch {loop::check_trim [trim_log {0.7 0 0 0 0.7 0.7}] $driven 20e-9 0.7}] \
         [catch {loop::check_trim [trim_log $code70] {trims {}} 20e-9 0.7} none] \
         [string match *no\ trim* $none]
} -result {1 1 1 1 1}

cleanupTests
