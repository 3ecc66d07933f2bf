# ------------------------------------------------------------------------------
# pulseresp.test    one-pulse response measurement on synthetic edges
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib tcl pulseresp.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ==============================================================================
# Synthetic ring
# ==============================================================================
# A ring of PERIOD with a crossing at 0 meets events at EVENTS, a list of
# {phase dtheta} in order, each placed GAP cycles after the one before at
# that phase of the ring's cycle. After an event every later crossing moves
# by -dtheta periods. A crossing within half a cycle after an event is moved
# by KINK periods, as a pulse would. Returns {crossings centres}.

proc synthetic {events {period 166.7e-12} {gap 3} {lead 5} {tail 3} {kink 0.2}} {
    set shift 0.0
    set crossings {}
    set centres {}
    set cycle $lead
    foreach event $events {
        lassign $event phase dtheta
        lappend centres [expr {($cycle + $phase - $shift) * $period}]
        set shift [expr {$shift + $dtheta}]
        incr cycle $gap
    }
    set last [expr {$cycle + $tail}]
    set shift 0.0
    set index 0
    for {set k 0} {$k < $last} {incr k} {
        set time [expr {($k - $shift) * $period}]
        while {$index < [llength $centres] && [lindex $centres $index] < $time} {
            set shift [expr {$shift + [lindex $events $index 1]}]
            set time [expr {($k - $shift) * $period}]
            if {$time - [lindex $centres $index] < 0.5 * $period} {
                set time [expr {$time + $kink * $period}]
            }
            incr index
        }
        lappend crossings $time
    }
    list $crossings $centres
}

proc rounded {events {digits 5}} {
    lmap event $events {
        lmap value $event {format %.${digits}f $value}
    }
}

# ==============================================================================
# Phase and dtheta of each event
# ==============================================================================

test pulseresp-1.1 {known phases and dtheta are found} -body {
    lassign [synthetic {{0.30 0.05} {0.70 -0.08} {0.10 0.02}}] crossings centres
    rounded [dict get [pulseresp::events $crossings $centres] events]
} -result {{0.30000 0.05000} {0.70000 -0.08000} {0.10000 0.02000}}

test pulseresp-1.2 {edges moved earlier give a positive dtheta, later a negative one} -body {
    lassign [synthetic {{0.5 0.1} {0.5 -0.1}}] crossings centres
    set events [dict get [pulseresp::events $crossings $centres] events]
    list [expr {[lindex $events 0 1] > 0}] [expr {[lindex $events 1 1] < 0}]
} -result {1 1}

test pulseresp-1.3 {the period is a whole cycle, not a half} -body {
    lassign [synthetic {{0.25 0.01} {0.75 -0.02}}] crossings centres
    set result [pulseresp::events $crossings $centres]
    list [near [dict get $result period] 166.7e-12 1e-17] [rounded [dict get $result events] 3]
} -result {1 {{0.250 0.010} {0.750 -0.020}}}

test pulseresp-1.4 {a disturbed crossing inside the guard does not move the fit} -body {
    lassign [synthetic {{0.60 0.04}} 166.7e-12 3 5 3 0.1] crossings centres
    rounded [dict get [pulseresp::events $crossings $centres] events] 4
} -result {{0.6000 0.0400}}

test pulseresp-1.5 {no events fail} -body {
    lassign [synthetic {{0.3 0.0}}] crossings
    pulseresp::events $crossings {}
} -returnCodes error -match glob -result {*no events*}

test pulseresp-1.6 {too few crossings before the first event fail} -body {
    lassign [synthetic {{0.3 0.0}} 166.7e-12 3 1] crossings centres
    pulseresp::events $crossings $centres
} -returnCodes error -match glob -result {*before the first event*}

test pulseresp-1.7 {a run truncated at its last event fails} -body {
    lassign [synthetic {{0.3 0.01} {0.4 0.02}}] crossings centres
    set cut {}
    foreach time $crossings {
        if {$time < [lindex $centres end]} { lappend cut $time }
    }
    pulseresp::events $cut $centres
} -returnCodes error -match glob -result {*no clean crossing*}

test pulseresp-1.8 {a garbled crossing fails} -body {
    lassign [synthetic {{0.3 0.0}}] crossings centres
    lset crossings 3 1.2e-9x
    pulseresp::events $crossings $centres
} -returnCodes error -match glob -result {*not a finite number*}

test pulseresp-1.9 {crossings out of order fail} -body {
    lassign [synthetic {{0.3 0.0}}] crossings centres
    set swapped [lreplace $crossings 2 3 [lindex $crossings 3] [lindex $crossings 2]]
    pulseresp::events $swapped $centres
} -returnCodes error -match glob -result {*ascending*}

test pulseresp-1.10 {a crossing missing between events leaves the fit off its lines} -body {
    lassign [synthetic {{0.3 0.02} {0.6 0.01}}] crossings centres
    pulseresp::events [lreplace $crossings 7 7 [expr {[lindex $crossings 7] + 20e-12}]] $centres
} -returnCodes error -match glob -result {*rms*}

# ==============================================================================
# Features of the response
# ==============================================================================
# dtheta = -0.1 sin(4 pi (phase - 0.05)) has stable zeros at 0.05 and 0.55.

proc sine {count {offset 0.0}} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set phase [expr {($k + $offset) / double($count)}]
        lappend result [list $phase [expr {-0.1 * sin(4 * acos(-1) * ($phase - 0.05))}]]
    }
    return $result
}

test pulseresp-2.1 {stable zeros of a known response} -body {
    set points [pulseresp::lock_points [sine 64 0.3]]
    lmap point $points {format %.3f [lindex $point 0]}
} -result {0.050 0.550}

test pulseresp-2.2 {every zero, stable and unstable, with the sign of its slope} -body {
    lmap zero [pulseresp::zeros [sine 64 0.3]] {
        list [format %.3f [lindex $zero 0]] [expr {[lindex $zero 1] < 0 ? "stable" : "unstable"}]
    }
} -result {{0.050 stable} {0.300 unstable} {0.550 stable} {0.800 unstable}}

test pulseresp-2.3 {a zero across the wrap is found} -body {
    set response [lmap pair [sine 64 0.3] {
        lassign $pair phase dtheta
        list [pulseresp::Fold [expr {$phase - 0.06}]] $dtheta
    }]
    lmap point [pulseresp::lock_points $response] {format %.3f [lindex $point 0]}
} -result {0.490 0.990}

test pulseresp-2.4 {least and greatest, greatest first} -body {
    rounded [pulseresp::extremes {{0.1 0.09} {0.2 0.02} {0.3 -0.05} {0.4 -0.11}}] 2
} -result {{0.40 -0.11} {0.10 0.09}}

test pulseresp-2.5 {least and greatest, least first} -body {
    rounded [pulseresp::extremes {{0.1 -0.11} {0.2 -0.05} {0.3 0.02} {0.4 0.09}}] 2
} -result {{0.10 -0.11} {0.40 0.09}}

test pulseresp-2.6 {lock range from known extremes} -body {
    set range [pulseresp::lock_range {{0.1 0.10} {0.3 -0.12} {0.6 0.01} {0.8 0.0}} 250e6]
    lmap key {low_hz high_hz range_hz} {format %.1f [expr {[dict get $range $key] / 1e6}]}
} -result {-25.0 30.0 55.0}

test pulseresp-2.7 {a response that cannot hold a ring has no range} -body {
    pulseresp::lock_range {{0.1 0.0} {0.3 0.0}} 250e6
} -returnCodes error -match glob -result {*no lock range*}

test pulseresp-2.8 {a phase outside one cycle fails} -body {
    pulseresp::extremes {{0.1 0.0} {1.3 0.0}}
} -returnCodes error -match glob -result {*outside*}

test pulseresp-2.9 {the phase that holds a ring fast by 0.05 cycles a reference cycle} -body {
    set phase [pulseresp::hold_phase [sine 256 0.5] 0.05 -0.05]
    # -0.1 sin(4 pi x) = -0.05 at x = 1/24
    format %.3f $phase
} -result [format %.3f [expr {0.05 + 1.0 / 24}]]

test pulseresp-2.10 {a hold beyond the peak pull fails} -body {
    pulseresp::hold_phase [sine 64] 0.05 -0.2
} -returnCodes error -match glob -result {*outside the branch*}

test pulseresp-2.11 {largest gap, across the wrap and inside} -body {
    list [format %.2f [pulseresp::largest_gap {{0.2 0} {0.5 0} {0.7 0}}]] \
        [format %.2f [pulseresp::largest_gap {{0.05 0} {0.15 0} {0.85 0} {0.95 0}}]]
} -result {0.50 0.70}

test pulseresp-2.13 {a gap over the limit is split, inside and across the wrap} -body {
    list [lmap phase [pulseresp::fill {{0.10 0} {0.27 0} {0.40 0} {0.55 0} {0.70 0} {0.85 0} {0.98 0}} 0.16] {format %.3f $phase}] \
         [lmap phase [pulseresp::fill {{0.05 0} {0.20 0} {0.35 0} {0.50 0} {0.65 0} {0.80 0}} 0.16] {format %.3f $phase}]
} -result {0.185 0.925}

test pulseresp-2.14 {a wide gap takes as many phases as its parts need, in either order of records} -body {
    list [lmap phase [pulseresp::fill {{0.30 0} {0.0 0} {0.10 0} {0.20 0}} 0.16 0.02] {format %.3f $phase}] \
         [lmap phase [pulseresp::fill {{0.20 0} {0.10 0} {0.0 0} {0.30 0}} 0.16 0.02] {format %.3f $phase}]
} -result {{0.440 0.580 0.720 0.860} {0.440 0.580 0.720 0.860}}

test pulseresp-2.15 {no gap over the limit gives no phase} -body {
    pulseresp::fill {{0.0 0} {0.15 0} {0.30 0} {0.45 0} {0.60 0} {0.75 0} {0.90 0}} 0.16
} -result {}

test pulseresp-2.16 {a margin as wide as the limit fails} -body {
    pulseresp::fill {{0.0 0} {0.5 0}} 0.16 0.16
} -returnCodes error -match glob -result {*must lie between 0 and the limit*}

test pulseresp-2.12 {interpolated dtheta between neighbours and across the wrap} -body {
    set response {{0.2 0.1} {0.4 -0.1} {0.9 0.0}}
    list [format %.3f [pulseresp::at $response 0.3]] [format %.3f [pulseresp::at $response 0.05]]
} -result {0.000 0.050}

# ==============================================================================
# Sampler decisions
# ==============================================================================

test pulseresp-3.1 {flip midway between the last 0 and the first 1} -body {
    pulseresp::flip {{-0.004 0} {-0.002 0} {0.000 0} {0.002 1} {0.004 1}}
} -result {0.001 0.002 0}

test pulseresp-3.2 {a flip from 1 to 0 is found the same way} -body {
    pulseresp::flip {{0.004 0} {0.002 0} {-0.002 1} {-0.004 1}}
} -result {0.0 0.004 0}

test pulseresp-3.3 {no change over the scan fails} -body {
    pulseresp::flip {{0.0 1} {0.1 1} {0.2 1}}
} -returnCodes error -match glob -result {*does not change*}

test pulseresp-3.4 {a stray point is outvoted and widens the resolution} -body {
    lmap value [pulseresp::flip {{0.0 0} {0.1 0} {0.2 1} {0.3 0} {0.4 1} {0.5 1} {0.6 1} {0.7 1}}] {
        format %.2f $value
    }
} -result {0.25 0.30 1.00}

test pulseresp-3.4b {a stray point below the change is outvoted the same way} -body {
    lmap value [pulseresp::flip {{0.0 0} {0.1 0} {0.2 0} {0.3 0} {0.4 1} {0.5 0} {0.6 1} {0.7 1}}] {
        format %.2f $value
    }
} -result {0.45 0.30 1.00}

test pulseresp-3.4c {a scan with no clear change fails} -body {
    pulseresp::flip {{0.0 0} {0.1 1} {0.2 0} {0.3 1} {0.4 0} {0.5 1}}
} -returnCodes error -match glob -result {*no clear change*}

test pulseresp-3.5 {a garbled decision fails} -body {
    pulseresp::flip {{0.0 0} {0.1 x}}
} -returnCodes error -match glob -result {*not 0 or 1*}

test pulseresp-3.6 {tracker sign is early xor pol} -body {
    list [pulseresp::sign 0 0] [pulseresp::sign 1 0] [pulseresp::sign 0 1] [pulseresp::sign 1 1]
} -result {-1 1 1 -1}

test pulseresp-3.7 {an undecided sampler level fails} -body {
    pulseresp::sign 0.5 0
} -returnCodes error -match glob -result {*not 0 or 1*}

# ==============================================================================
# Worst step ratio
# ==============================================================================

test pulseresp-4.1 {the least range gives the worst ratio in either order} -body {
    list [format %.4f [pulseresp::worst_ratio 1e6 {50e6 40e6 60e6}]] \
         [format %.4f [pulseresp::worst_ratio 1e6 {60e6 50e6 40e6}]] \
         [format %.4f [pulseresp::worst_ratio 1e6 {40e6 60e6}]]
} -result {0.0250 0.0250 0.0250}

test pulseresp-4.2 {a range that is not positive fails} -body {
    pulseresp::worst_ratio 1e6 {50e6 -40e6}
} -returnCodes error -match glob -result {*not positive*}

test pulseresp-4.3 {no range or a garbled one fails} -body {
    list [catch {pulseresp::worst_ratio 1e6 {}}] [catch {pulseresp::worst_ratio 1e6 {50e6 x}}]
} -result {1 1}

cleanupTests
