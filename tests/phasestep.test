# ------------------------------------------------------------------------------
# phasestep.test    stepped reference source and per-pulse phase
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set ::argv0 [info script]
source [file join $root benches lib phasestep.tcl]

# ==============================================================================
# Helpers
# ==============================================================================

# PWL corner times of a source line (s)
proc corners {line} {
    if {![regexp {pwl\(([^)]*)\)} $line -> body]} {
        error "no pwl in '$line'"
    }
    set result {}
    foreach {time level} $body {
        lappend result $time
    }
    return $result
}

# rising-edge starts: the last low corner before a high one
proc rises {line} {
    regexp {pwl\(([^)]*)\)} $line -> body
    set result {}
    set previous 0
    foreach {time level} $body {
        if {$level eq "vdd" && $previous eq "0"} {
            lappend result [format %.2f [expr {$last * 1e12}]]
        }
        set previous $level
        set last $time
    }
    return $result
}

proc stepped {edge shift delay stop} {
    set saved $loop::ref_step
    set loop::ref_step [list $edge $shift]
    set status [catch {loop::reference $delay $stop} result]
    set loop::ref_step $saved
    if {$status} { error $result }
    return $result
}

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
# Reference source
# ==============================================================================

test phasestep-1.1 {no step gives the loop bench's pulse source} -body {
    loop::reference 2e-9 30e-9
} -result {Vref     ref_src   vss pulse(0 {vdd} 2e-09 25p 25p 1.975e-09 4e-09)}

test phasestep-1.2 {edges from the stepped one on come later by the shift} -body {
    rises [stepped 2 20e-12 2e-9 15e-9]
} -result {2000.00 6000.00 10020.00 14020.00}

test phasestep-1.3 {a negative shift brings them earlier} -body {
    rises [stepped 1 -30e-12 2e-9 11e-9]
} -result {2000.00 5970.00 9970.00}

test phasestep-1.4 {high time and ramps stay those of the pulse source} -body {
    lmap time [lrange [corners [stepped 1 20e-12 2e-9 7e-9]] 1 end] {
        format %.1f [expr {$time * 1e12}]
    }
} -result {2000.0 2025.0 4000.0 4025.0 6020.0 6045.0 8020.0 8045.0}

test phasestep-1.5 {corner times ascend} -body {
    set times [corners [stepped 3 -60e-12 2e-9 30e-9]]
    set ok 1
    foreach a [lrange $times 0 end-1] b [lrange $times 1 end] {
        if {$b <= $a} { set ok 0 }
    }
    set ok
} -result 1

test phasestep-1.6 {a step on the first edge fails} -body {
    stepped 0 20e-12 2e-9 30e-9
} -returnCodes error -match glob -result {*not {edge shift_s}*}

test phasestep-1.7 {a shift of half a cycle fails} -body {
    stepped 2 2e-9 2e-9 30e-9
} -returnCodes error -match glob -result {*not {edge shift_s}*}

test phasestep-1.8 {a garbled shift fails} -body {
    stepped 2 20ps 2e-9 30e-9
} -returnCodes error -match glob -result {*not {edge shift_s}*}

test phasestep-1.9 {a stop before the stepped edge fails} -body {
    stepped 3 20e-12 2e-9 9e-9
} -returnCodes error -match glob -result {*before reference step edge 3*}

# ==============================================================================
# Per-pulse phase
# ==============================================================================
# Ring at 6.0 GHz. A pulse at 4 ns that advances the ring by 0.1 cycle must
# read 0.1 more at the next pulse, whatever the ring does inside the pulse's
# own cycle.

set period [expr {1.0 / 6.0e9}]

test phasestep-2.1 {a phase advance reads positive at the next pulse} -body {
    set ring [ring_edges $period 4.02e-9 0.1 9e-9]
    set phases [phasestep::pulse_phases $ring {4.03e-9 8.03e-9} 24]
    format %.4f [phasestep::wrap [expr {[lindex $phases 1] - [lindex $phases 0]}]]
} -result 0.1000

test phasestep-2.2 {a phase delay reads negative} -body {
    set ring [ring_edges $period 4.02e-9 -0.1 9e-9]
    set phases [phasestep::pulse_phases $ring {4.03e-9 8.03e-9} 24]
    format %.4f [phasestep::wrap [expr {[lindex $phases 1] - [lindex $phases 0]}]]
} -result -0.1000

# A reference edge 20 ps late meets a ring that has run 0.12 cycle further.
test phasestep-2.3 {a later reference reads as the ring leading} -body {
    set ring [ring_edges $period 1.0 0.0 9e-9]
    set phases [phasestep::pulse_phases $ring {4.03e-9 8.05e-9} 24]
    format %.4f [phasestep::wrap [expr {[lindex $phases 1] - [lindex $phases 0]}]]
} -result 0.1200

# Edges inside the pulse are moved by a jump that the reading must not see.
test phasestep-2.4 {edges inside the pulse's own cycle are not read} -body {
    set ring [ring_edges $period 4.025e-9 0.3 9e-9]
    set phases [phasestep::pulse_phases $ring {4.03e-9 8.03e-9} 24]
    format %.4f [lindex $phases 0]
} -result -0.3200

test phasestep-2.5 {a ring that stops before the last pulse fails} -body {
    set ring [ring_edges $period 1.0 0.0 7e-9]
    phasestep::pulse_phases $ring {4.03e-9 8.03e-9} 24
} -returnCodes error -match glob -result {*truncated*}

cleanupTests
