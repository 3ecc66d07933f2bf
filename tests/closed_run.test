# ------------------------------------------------------------------------------
# closed_run.test    closed loop from a phase error: runs, per-pulse phase, settling
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set ::argv0 [info script]
source [file join $root benches lib closed_run.tcl]

# ==============================================================================
# Helpers
# ==============================================================================

# A ring of period T whose phase jumps by JUMP (cycles) at time AT, as a
# pulse would leave it; ring edges from 0 to STOP.
proc ring_edges {period at jump stop} {
    set result {}
    for {set k 1} {1} {incr k} {
        set time [expr {$k * $period}]
        if {$time > $at} {
            set time [expr {$time - $jump * $period}]
        }
        if {$time > $stop} break
        lappend result $time
    }
    return $result
}

# ==============================================================================
# Per-pulse phase
# ==============================================================================
# Ring at 6.0 GHz. A pulse at 4 ns that advances the ring by 0.1 cycle must
# read 0.1 more at the next pulse, whatever the ring does inside the pulse's
# own cycle.

set period [expr {1.0 / 6.0e9}]

test closed_run-2.1 {a phase advance reads positive at the next pulse} -body {
    set ring [ring_edges $period 4.02e-9 0.1 9e-9]
    set phases [closed_run::pulse_phases $ring {4.03e-9 8.03e-9} 24]
    format %.4f [closed_run::wrap [expr {[lindex $phases 1] - [lindex $phases 0]}]]
} -result 0.1000

test closed_run-2.2 {a phase delay reads negative} -body {
    set ring [ring_edges $period 4.02e-9 -0.1 9e-9]
    set phases [closed_run::pulse_phases $ring {4.03e-9 8.03e-9} 24]
    format %.4f [closed_run::wrap [expr {[lindex $phases 1] - [lindex $phases 0]}]]
} -result -0.1000

# A reference edge 20 ps late meets a ring that has run 0.12 cycle further.
test closed_run-2.3 {a later reference reads as the ring leading} -body {
    set ring [ring_edges $period 1.0 0.0 9e-9]
    set phases [closed_run::pulse_phases $ring {4.03e-9 8.05e-9} 24]
    format %.4f [closed_run::wrap [expr {[lindex $phases 1] - [lindex $phases 0]}]]
} -result 0.1200

# Edges inside the pulse are moved by a jump that the reading must not see.
test closed_run-2.4 {edges inside the pulse's own cycle are not read} -body {
    set ring [ring_edges $period 4.025e-9 0.3 9e-9]
    set phases [closed_run::pulse_phases $ring {4.03e-9 8.03e-9} 24]
    format %.4f [lindex $phases 0]
} -result -0.3200

test closed_run-2.5 {a ring that stops before the last pulse fails} -body {
    set ring [ring_edges $period 1.0 0.0 7e-9]
    closed_run::pulse_phases $ring {4.03e-9 8.03e-9} 24
} -returnCodes error -match glob -result {*truncated*}

# ==============================================================================
# Errors against the final phase
# ==============================================================================

proc rounded {values} {
    lmap value $values {format %.5f $value}
}

test closed_run-3.1 {errors are taken against the mean of the last phases} -body {
    rounded [closed_run::errors_to_final {0.30 0.21 0.20 0.20 0.20} 3]
} -result {0.10000 0.01000 0.00000 0.00000 0.00000}

test closed_run-3.2 {the mean wraps across half a cycle} -body {
    rounded [closed_run::errors_to_final {0.30 0.49 -0.49 0.49 -0.49} 4]
} -result {-0.20000 -0.01000 0.01000 -0.01000 0.01000}

test closed_run-3.3 {fewer phases than the window fails} -body {
    closed_run::errors_to_final {0.1 0.2} 3
} -returnCodes error -match glob -result {*2 pulse phases, need 3*}

# ==============================================================================
# Whole run on a synthetic ring
# ==============================================================================
# loop::simulate is replaced by a ring at 6.0 GHz and pulses 50 ps after the
# source's edges. In the closed run the error ahead of the first three
# pulses is -0.14, -0.014 and -0.0014 ring cycle and none after, and the log
# gives 1.0 mA on vdd and 0.5 mA on vdd_out in every cycle. Settling then
# lies where log |error| crosses 0.01 between 0.014 and 0.0014, 0.1461 of
# the way from the second pulse to the third: 4.585 ns after the first.
# Power is 1.5 mA at 0.7 V over the ten whole cycles from cycle 2 on.

set runs [makeDirectory closed_runs]
set header [makeFile "* header" closed_header.sp $runs]
set netlist [makeFile "* cells" closed_cells.sp $runs]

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

proc fake_simulate {name band coarse fine inject ref_delay stop} {
    lappend ::seen [list $name $loop::trtol $loop::steps $ref_delay $stop $loop::trims]
    if {$::fail_closed && $name eq "closed"} {
        error "closed run failed"
    }
    set period [expr {1.0 / 6.0e9}]
    if {$name eq "pre"} {
        set ring {}
        for {set time 0.1e-9} {$time < $stop} {set time [expr {$time + $period}]} {
            lappend ring $time
        }
        return [dict create cpu 1.0 ring $ring ref [list [expr {$ref_delay + 50e-12}]] \
            log {} stop $stop logic {}]
    }
    set pulses {}
    set errors {}
    for {set k 0} {$k <= $loop::cycles} {incr k} {
        lappend pulses [expr {$ref_delay + 50e-12 + $k * 4e-9}]
        lappend errors [expr {$k < 3 ? -0.14 * 0.1 ** $k : 0.0}]
    }
    # pulse k meets the ring's edge phase: the ring edge ahead of the pulse
    # by a whole number of cycles sits errors(k) cycles late or early
    set ring {}
    set k 0
    set base [expr {$ref_delay + 50e-12 - 20 * $period}]
    for {set m 0} {$base + $m * $period < $stop} {incr m} {
        set time [expr {$base + $m * $period}]
        set k [expr {max(0, min($loop::cycles, int(floor(($time - $ref_delay - 50e-12 + 0.3 * $period) / 4e-9)) + 1))}]
        lappend ring [expr {$time - [lindex $errors $k] * $period}]
    }
    set log "inj_first = 0.7\n"
    for {set cycle 0} {$cycle < $loop::cycles} {incr cycle} {
        append log "i_core$cycle = -1.0e-3\ni_out$cycle = -0.5e-3\n"
    }
    dict create cpu 2.0 ring $ring ref $pulses log $log stop $stop logic {}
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

test closed_run-4.1 {both runs take the bench's tolerance and 70 points a cycle} -body {
    with_corner { with_fake_simulate 0 { closed_run::transistors 0 20 100 24 {66 70} 0.47 30e-12 } }
    list [lmap run $::seen { lrange $run 0 2 }] $loop::trtol $loop::steps
} -result {{{pre 7 70} {closed 7 70}} {} 50}

test closed_run-4.2 {a failed closed run leaves the loop's settings behind} -body {
    set status [with_corner { with_fake_simulate 1 { catch {closed_run::transistors 0 20 100 24 {66 70} 0.47 30e-12} } }]
    list $status $loop::trtol $loop::steps
} -result {1 {} 50}

test closed_run-4.3 {the closed run ends post_stop after its last pulse} -body {
    with_corner { with_fake_simulate 0 { closed_run::transistors 0 20 100 24 {66 70} 0.47 30e-12 } }
    lassign [lindex $::seen 1] name trtol steps delay stop
    set last [expr {$delay + 50e-12 + $loop::cycles / $loop::f_ref}]
    format %.1f [expr {($stop - $last) * 1e12}]
} -result 400.0

proc start_deg {lock_phase offset} {
    with_corner { with_fake_simulate 0 { closed_run::transistors 0 20 100 24 {66 70} $lock_phase $offset } }
    lassign [lindex $::seen 1] name trtol steps delay stop
    set period [expr {1.0 / 6.0e9}]
    set cycles [expr {($delay + 50e-12 - 0.1e-9) / $period}]
    format %.1f [expr {360.0 * ($cycles - floor($cycles))}]
}

test closed_run-4.4 {the sampler clock lands so that the pulse centre meets -0.17 cycle, clock after the centre} -body {
    start_deg 0.47 30e-12
} -result 172.8

test closed_run-4.10 {a clock that leads the centre moves the placement the other way} -body {
    start_deg 0.47 -30e-12
} -result 43.2

test closed_run-4.11 {a placement before the crossing folds into the cycle} -body {
    start_deg 0.05 0.0
} -result 316.8

test closed_run-4.5 {errors, settling and power of a known decay} -body {
    set result [with_corner { with_fake_simulate 0 { closed_run::transistors 0 20 100 24 {66 70} 0.47 30e-12 } }]
    list [rounded [lrange [dict get $result errors] 0 2]] \
         [format %.3f [dict get $result settle_ns]] \
         [format %.4f [dict get $result power_mw]] [dict get $result power_cycles] \
         [dict get [dict get $result lock] locked]
} -result {{-0.14000 -0.01400 -0.00140} 4.585 1.0500 10 1}

test closed_run-4.8 {both runs take the preset trims, and the loop's own come back after} -body {
    with_corner { with_fake_simulate 0 { closed_run::transistors 0 20 100 24 {66 70} 0.47 30e-12 } }
    list [lmap run $::seen { lindex $run 5 }] $loop::trims
} -result {{{66 70} {66 70}} {64 64}}

test closed_run-4.6 {an odd ratio fails before any run} -body {
    with_fake_simulate 0 { closed_run::transistors 0 20 100 23 {66 70} 0.47 30e-12 }
} -returnCodes error -match glob -result {*ratio 23 is odd*}

test closed_run-4.7 {a code outside its range fails before any run} -body {
    with_fake_simulate 0 { closed_run::transistors 0 20 190 24 {66 70} 0.47 30e-12 }
} -returnCodes error -match glob -result {*fine 190 is outside 0..189*}

test closed_run-4.12 {a lock phase outside a cycle or a garbled offset fails before any run} -body {
    list [catch {with_fake_simulate 0 { closed_run::transistors 0 20 100 24 {66 70} 1.2 30e-12 }}] \
         [catch {with_fake_simulate 0 { closed_run::transistors 0 20 100 24 {66 70} 0.47 x }}] \
         [llength $::seen]
} -result {1 1 0}

cleanupTests
