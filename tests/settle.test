# ------------------------------------------------------------------------------
# settle.test    code settling arithmetic
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib tcl settle.tcl]

# ==============================================================================
# Synthetic rings
# ==============================================================================
# The frequency steps at each time in STEPS to the next value of TARGETS and
# approaches it exponentially with that step's time constant. Edges are the
# times of whole cycles of the integrated phase, found by Newton's method.

proc ring_edges {start_freq steps targets taus stop} {
    set bounds [concat $steps [list $stop]]
    set segments [list [list 0.0 $start_freq $start_freq 1.0 0.0]]
    foreach step $steps target $targets tau $taus {
        set phase [segment_phase [lindex $segments end] $step]
        set now [segment_freq [lindex $segments end] $step]
        lappend segments [list $step $now $target $tau $phase]
    }
    set edges {}
    set cycle 1
    foreach segment $segments end $bounds {
        while {1} {
            set time [lindex $segment 0]
            if {[segment_phase $segment $end] < $cycle} break
            set time [expr {$time + ($cycle - [lindex $segment 4]) / [lindex $segment 1]}]
            for {set k 0} {$k < 60} {incr k} {
                set error [expr {[segment_phase $segment $time] - $cycle}]
                set time [expr {$time - $error / [segment_freq $segment $time]}]
            }
            lappend edges $time
            incr cycle
        }
    }
    return $edges
}

proc segment_freq {segment time} {
    lassign $segment from f_from f_to tau
    expr {$f_to + ($f_from - $f_to) * exp(-($time - $from) / $tau)}
}

proc segment_phase {segment time} {
    lassign $segment from f_from f_to tau phase
    set span [expr {$time - $from}]
    expr {$phase + $f_to * $span + ($f_from - $f_to) * $tau * (1 - exp(-$span / $tau))}
}

# exact settling of an exponential to within TOL
proc exact {f_from f_to tau tol} {
    expr {$tau * log(abs($f_from - $f_to) / $tol)}
}

# ==============================================================================
# Known answers
# ==============================================================================

test settle-1.1 {an exponential approach settles at tau ln(step / tol)} -body {
    set edges [ring_edges 3e9 {5e-9} {6e9} {1e-9} 25e-9]
    lassign [settle::time $edges 5e-9 25e-9 1.6e6 4e-9] value final
    set expected [exact 3e9 6e9 1e-9 1.6e6]
    list [expr {abs($value - $expected) < 0.15e-9}] [format %.4f [expr {$final / 1e9}]]
} -result {1 6.0000}

test settle-1.2 {twice the time constant reads twice as long} -body {
    set edges [ring_edges 3e9 {5e-9} {6e9} {2e-9} 40e-9]
    lassign [settle::time $edges 5e-9 40e-9 1.6e6 4e-9] value
    set expected [exact 3e9 6e9 2e-9 1.6e6]
    list [expr {abs($value - $expected) < 0.15e-9}] [expr {$value > 1.8 * [exact 3e9 6e9 1e-9 1.6e6]}]
} -result {1 1}

test settle-1.3 {a downward step settles alike} -body {
    set edges [ring_edges 6e9 {5e-9} {3e9} {1e-9} 25e-9]
    lassign [settle::time $edges 5e-9 25e-9 0.4e6 4e-9] value
    expr {abs($value - [exact 6e9 3e9 1e-9 0.4e6]) < 0.3e-9}
} -result 1

test settle-1.4 {a ring already at its frequency reads zero} -body {
    set edges [ring_edges 6e9 {5e-9} {6e9} {1e-9} 20e-9]
    lindex [settle::time $edges 5e-9 20e-9 1.6e6 4e-9] 0
} -result 0.0

# ==============================================================================
# Worst of both directions
# ==============================================================================

test settle-2.1 {the slower second step is the worst} -body {
    set edges [ring_edges 3e9 {2e-9 22e-9} {6e9 3e9} {0.5e-9 1e-9} 44e-9]
    lassign [settle::steps $edges {2e-9 22e-9} 44e-9 {1.6e6 0.4e6} 4e-9] worst settles
    list [expr {$worst == [lindex $settles 1]}] [expr {abs($worst - [exact 6e9 3e9 1e-9 0.4e6]) < 0.3e-9}]
} -result {1 1}

test settle-2.2 {the slower first step is the worst} -body {
    set edges [ring_edges 3e9 {2e-9 22e-9} {6e9 3e9} {1e-9 0.5e-9} 44e-9]
    lassign [settle::steps $edges {2e-9 22e-9} 44e-9 {1.6e6 0.4e6} 4e-9] worst settles
    list [expr {$worst == [lindex $settles 0]}] [expr {abs($worst - [exact 3e9 6e9 1e-9 1.6e6]) < 0.15e-9}]
} -result {1 1}

test settle-2.3 {worst of a list in either order} -body {
    list [settle::worst {3e-9 5e-9}] [settle::worst {5e-9 3e-9}]
} -result {5e-9 5e-9}

# ==============================================================================
# Rings that never settle
# ==============================================================================

test settle-3.1 {a ring still gliding at the end fails} -body {
    set edges [ring_edges 3e9 {5e-9} {6e9} {20e-9} 30e-9]
    settle::time $edges 5e-9 30e-9 1.6e6 4e-9
} -returnCodes error -match glob -result {*never settled*}

test settle-3.2 {a ring swinging by two fine steps fails} -body {
    set edges {}
    set time 0.0
    for {set k 0} {$k < 200} {incr k} {
        set freq [expr {6e9 + (($k / 10) % 2 ? 3.2e6 : -3.2e6)}]
        set time [expr {$time + 1.0 / $freq}]
        lappend edges $time
    }
    settle::time $edges 1e-9 [lindex $edges end] 1.6e6 4e-9
} -returnCodes error -match glob -result {*never settled*}

# ==============================================================================
# Bad input
# ==============================================================================

test settle-4.1 {no edges fail} -body {
    settle::time {} 0 20e-9 1.6e6 4e-9
} -returnCodes error -match glob -result {*edges*}

test settle-4.2 {too few edges fail} -body {
    settle::time {1e-9 1.2e-9 1.4e-9 1.6e-9} 0 20e-9 1.6e6 4e-9
} -returnCodes error -match glob -result {*fewer than*}

test settle-4.3 {unordered edges fail} -body {
    set edges [ring_edges 3e9 {5e-9} {6e9} {1e-9} 25e-9]
    set swapped [lreplace $edges 40 41 [lindex $edges 41] [lindex $edges 40]]
    settle::time $swapped 5e-9 25e-9 1.6e6 4e-9
} -returnCodes error -match glob -result {*does not follow*}

test settle-4.4 {a garbled edge fails} -body {
    set edges [ring_edges 3e9 {5e-9} {6e9} {1e-9} 25e-9]
    settle::time [lreplace $edges 30 30 1.2e-9x] 5e-9 25e-9 1.6e6 4e-9
} -returnCodes error -match glob -result {*not a number*}

test settle-4.5 {a window no longer than its tail fails} -body {
    set edges [ring_edges 3e9 {5e-9} {6e9} {1e-9} 25e-9]
    settle::time $edges 5e-9 8e-9 1.6e6 4e-9
} -returnCodes error -match glob -result {*no longer than its tail*}

test settle-4.6 {a zero tolerance fails} -body {
    set edges [ring_edges 3e9 {5e-9} {6e9} {1e-9} 25e-9]
    settle::time $edges 5e-9 25e-9 0 4e-9
} -returnCodes error -match glob -result {*above zero*}

test settle-4.7 {steps and tolerances that do not pair fail} -body {
    set edges [ring_edges 3e9 {5e-9} {6e9} {1e-9} 25e-9]
    settle::steps $edges {5e-9 15e-9} 25e-9 {1.6e6} 4e-9
} -returnCodes error -match glob -result {*tolerances*}

test settle-4.8 {steps out of order fail} -body {
    set edges [ring_edges 3e9 {5e-9} {6e9} {1e-9} 25e-9]
    settle::steps $edges {15e-9 5e-9} 25e-9 {1.6e6 0.4e6} 4e-9
} -returnCodes error -match glob -result {*does not come before*}

test settle-4.9 {a garbled settling time fails} -body {
    settle::worst {3e-9 nan}
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
