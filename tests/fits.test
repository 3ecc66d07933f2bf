# ------------------------------------------------------------------------------
# fits.test    measurements of the model's block runs
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set ::argv0 [info script]
source [file join $root benches lib fits.tcl]

proc near {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# ==============================================================================
# Synthetic rings
# ==============================================================================

# Rising edges of a ring at F_FROM that steps at STEP towards F_TO with a
# first-order lag TAU, from 0 to STOP. ALTERNATE lengthens even cycles and
# shortens odd ones by that share, as the divider's load does.
proc lag_edges {f_from f_to tau step stop {alternate 0.0}} {
    set edges {}
    set cycle 1
    while 1 {
        set time [expr {$cycle / $f_from}]
        if {$time > $step} {
            set time [expr {$step + ($cycle - $f_from * $step) / $f_to}]
            for {set k 0} {$k < 60} {incr k} {
                set elapsed [expr {$time - $step}]
                set phase [expr {$f_from * $step + $f_to * $elapsed
                    + ($f_from - $f_to) * $tau * (1 - exp(-$elapsed / $tau))}]
                set freq [expr {$f_to + ($f_from - $f_to) * exp(-$elapsed / $tau)}]
                set time [expr {$time - ($phase - $cycle) / $freq}]
            }
        }
        if {$time > $stop} break
        lappend edges $time
        incr cycle
    }
    if {$alternate != 0.0} {
        set moved {}
        set shift 0.0
        set previous 0.0
        set index 0
        foreach edge $edges {
            set period [expr {$edge - $previous}]
            set previous $edge
            set shift [expr {$shift + ($index % 2 ? -1 : 1) * $alternate * $period}]
            lappend moved [expr {$edge + $shift}]
            incr index
        }
        set edges $moved
    }
    return $edges
}

# Ring edges with period HIGH while the reference is high and LOW while it
# is low, over CYCLES reference cycles of 4 ns from 2 ns, and the
# reference's rising and falling edges.
proc split_edges {high low cycles} {
    set rise {}
    set fall {}
    for {set i 0} {$i <= $cycles} {incr i} {
        lappend rise [expr {2e-9 + $i * 4e-9}]
        if {$i < $cycles} {
            lappend fall [expr {4e-9 + $i * 4e-9}]
        }
    }
    set ring {}
    set time [expr {2e-9 - 3 * $low}]
    set stop [expr {[lindex $rise end] + 3 * $high}]
    while {$time < $stop} {
        lappend ring $time
        set offset [expr {fmod($time - 2e-9 + 40e-9, 4e-9)}]
        set period [expr {$offset < 2e-9 ? $high : $low}]
        # a cycle that crosses a reference edge takes each rate for its part
        set edge [expr {$time - $offset + ($offset < 2e-9 ? 2e-9 : 4e-9)}]
        set next [expr {$time + $period}]
        if {$next > $edge} {
            set done [expr {($edge - $time) / $period}]
            set other [expr {$offset < 2e-9 ? $low : $high}]
            set next [expr {$edge + (1 - $done) * $other}]
        }
        set time $next
    }
    list $ring $rise $fall
}

# Records of a band whose period runs straight in 112 C + F from 1/TOP at
# C = 0, F = 0 to 1/BOTTOM at C = 45, F = 189, periods scaled by SCALE.
proc band_records {temp band top bottom {scale 1.0}} {
    set records {}
    foreach code {{0 0} {0 189} {23 95} {45 0} {45 189}} {
        lassign $code coarse fine
        set share [expr {(112 * $coarse + $fine) / 5229.0}]
        set period [expr {$scale * (1.0 / $top + $share * (1.0 / $bottom - 1.0 / $top))}]
        lappend records [list $temp $band $coarse $fine [expr {1.0 / $period}]]
    }
    return $records
}

proc tt_records {temp {scale 1.0}} {
    set records {}
    foreach band {0 1 2 3} top {9.0e9 8.2e9 7.3e9 6.2e9} bottom {3.6e9 3.2e9 2.68e9 2.16e9} {
        lappend records {*}[band_records $temp $band $top $bottom $scale]
    }
    return $records
}

# ==============================================================================
# First-order lag
# ==============================================================================

test fits-1.1 {a lag of 0.3 ns up from 3 to 6 GHz is found} -body {
    set fit [fits::lag_fit [lag_edges 3e9 6e9 0.3e-9 2e-9 5e-9] 2e-9 3e9 6e9]
    list [near [dict get $fit tau] 0.3e-9 0.01] [expr {[dict get $fit rms] < 1e3}]
} -result {1 1}

test fits-1.2 {lags of 0.15 and 0.6 ns are told apart from 0.3 ns} -body {
    set short [dict get [fits::lag_fit [lag_edges 3e9 6e9 0.15e-9 2e-9 5e-9] 2e-9 3e9 6e9] tau]
    set long [dict get [fits::lag_fit [lag_edges 3e9 6e9 0.6e-9 2e-9 5e-9] 2e-9 3e9 6e9] tau]
    list [near $short 0.15e-9 0.02] [near $long 0.6e-9 0.02]
} -result {1 1}

test fits-1.3 {a step down from 6 to 3 GHz is found} -body {
    near [dict get [fits::lag_fit [lag_edges 6e9 3e9 0.4e-9 1e-9 5e-9] 1e-9 6e9 3e9] tau] 0.4e-9 0.01
} -result 1

test fits-1.4 {a lag shorter than a ring cycle is found} -body {
    near [dict get [fits::lag_fit [lag_edges 3e9 6e9 0.05e-9 2e-9 5e-9] 2e-9 3e9 6e9] tau] 0.05e-9 0.01
} -result 1

test fits-1.5 {the divider's alternate cycles leave the lag within 3%} -body {
    set fit [fits::lag_fit [lag_edges 3e9 6e9 0.3e-9 2e-9 5e-9 2e-4] 2e-9 3e9 6e9]
    near [dict get $fit tau] 0.3e-9 0.03
} -result 1

test fits-1.6 {a step placed a cycle early fails on its residual} -body {
    fits::lag_fit [lag_edges 3e9 6e9 0.3e-9 2e-9 5e-9] [expr {2e-9 - 0.33e-9}] 3e9 6e9
} -returnCodes error -match glob -result {*leaves a residual of*}

test fits-1.7 {a step placed a cycle late fails} -body {
    fits::lag_fit [lag_edges 3e9 6e9 0.3e-9 2e-9 5e-9] [expr {2e-9 + 0.33e-9}] 3e9 6e9
} -returnCodes error -match glob -result {*end of its search*}

test fits-1.8 {no edges fail} -body {
    fits::lag_fit {} 2e-9 3e9 6e9
} -returnCodes error -match glob -result {*too few for a lag*}

test fits-1.9 {a trajectory that ends at the step fails} -body {
    fits::lag_fit [lag_edges 3e9 6e9 0.3e-9 2e-9 2.1e-9] 2e-9 3e9 6e9
} -returnCodes error -match glob -result {*too few for a lag*}

test fits-1.10 {a garbled edge fails} -body {
    set edges [lag_edges 3e9 6e9 0.3e-9 2e-9 5e-9]
    lset edges 10 1.2e-9x
    fits::lag_fit $edges 2e-9 3e9 6e9
} -returnCodes error -match glob -result {*edge 10 is not a finite number*}

test fits-1.11 {edges out of order fail} -body {
    set edges [lag_edges 3e9 6e9 0.3e-9 2e-9 5e-9]
    set swapped [lreplace $edges 4 5 [lindex $edges 5] [lindex $edges 4]]
    fits::lag_fit $swapped 2e-9 3e9 6e9
} -returnCodes error -match glob -result {*does not follow*}

test fits-1.12 {a ring that never moves has no lag to find} -body {
    fits::lag_fit [lag_edges 3e9 3e9 0.3e-9 2e-9 5e-9] 2e-9 3e9 3e9
} -returnCodes error -match glob -result {*no lag to give*}

test fits-1.13 {a garbled plateau fails} -body {
    fits::lag_fit [lag_edges 3e9 6e9 0.3e-9 2e-9 5e-9] 2e-9 3e9 {}
} -returnCodes error -match glob -result {*second plateau is not a finite number*}

# ==============================================================================
# Window frequency
# ==============================================================================

test fits-2.1 {the last cycle of a window is timed} -body {
    set edges [lag_edges 4e9 5e9 1e-12 1e-9 2e-9]
    format %.6g [fits::window_freq $edges 0.9e-9 2e-9 1 1]
} -result 5e+09

test fits-2.2 {a window holding too few cycles fails} -body {
    set edges [lag_edges 4e9 4e9 1e-12 1e-9 2e-9]
    fits::window_freq $edges 1.0e-9 1.6e-9 1 1
} -returnCodes error -match glob -result {*too short: 2 ring edges, 3 needed*}

test fits-2.3 {a garbled edge fails} -body {
    fits::window_freq {1e-10 2e-10 nan 4e-10 5e-10} 0 1e-9 1 1
} -returnCodes error -match glob -result {*not a finite number*}

test fits-2.4 {a mean over even cycles cancels the divider's alternate cycles} -body {
    set edges [lag_edges 4e9 4e9 1e-12 1e-9 3e-9 2e-4]
    near [fits::Mean $edges 0.5e-9 2.9e-9] 4e9 1e-6
} -result 1

test fits-2.5 {a mean over an odd count of cycles drops the last one} -body {
    set edges [lag_edges 4e9 4e9 1e-12 1e-9 3e-9 2e-4]
    set inside [lrange $edges 2 9]
    near [fits::Mean $inside 0 1] 4e9 1e-6
} -result 1

test fits-2.6 {a mean over fewer than two cycles fails} -body {
    fits::Mean {1e-9 1.25e-9 1.5e-9} 1.1e-9 2e-9
} -returnCodes error -match glob -result {*fewer than two ring cycles*}

test fits-2.7 {a garbled edge in a mean fails} -body {
    fits::Mean {1e-9 1.25e-9 1.5e-9x 1.75e-9 2e-9} 0.5e-9 3e-9
} -returnCodes error -match glob -result {*ring edge is not a finite number*}

# ==============================================================================
# Period split
# ==============================================================================

test fits-3.1 {a ring slower while the reference is low reads a positive split} -body {
    lassign [split_edges 166.0e-12 166.5e-12 3] ring rise fall
    set split [fits::second_half [split::halves $ring $rise $fall]]
    near $split [expr {0.5 / 166.25}] 0.01
} -result 1

test fits-3.2 {a ring slower while the reference is high reads a negative split} -body {
    lassign [split_edges 166.5e-12 166.0e-12 3] ring rise fall
    set split [fits::second_half [split::halves $ring $rise $fall]]
    near $split [expr {-0.5 / 166.25}] 0.01
} -result 1

test fits-3.3 {a split result without its low half fails} -body {
    fits::second_half {period_high 1e-10 period_mean 1e-10}
} -returnCodes error -match glob -result {*no period_low*}

test fits-3.4 {a garbled split result fails} -body {
    fits::second_half {period_high 1e-10 period_low x period_mean 1e-10}
} -returnCodes error -match glob -result {*not a finite number*}

test fits-3.5 {a split of 10% fails as lost crossings} -body {
    fits::second_half {period_high 1.0e-10 period_low 1.1e-10 period_mean 1.05e-10}
} -returnCodes error -match glob -result {*not a load's*}

# ==============================================================================
# Codes for a target
# ==============================================================================
# Band 0 runs from 9.0 to 3.6 GHz, so 6.0 GHz sits a third of the way in
# 112 C + F: 1743, C = 15, F = 63. Band 3 runs from 6.2 to 2.16 GHz, so
# 3.0 GHz sits at 0.5703 of it: 2982, C = 26, F = 70. The calibration rule
# gives band 0 and band 3 to these ends.

test fits-4.1 {6.0 GHz lands in band 0 at C = 15, F = 63} -body {
    fits::codes_for [tt_records 25] 25 6.0e9
} -result {band 0 coarse 15 fine 63}

test fits-4.2 {3.0 GHz lands in band 3 at C = 26, F = 70} -body {
    fits::codes_for [tt_records 25] 25 3.0e9
} -result {band 3 coarse 26 fine 70}

test fits-4.3 {a temperature between two runs takes the period between them} -body {
    set records [concat [tt_records -20 0.9] [tt_records 110 1.1]]
    fits::codes_for $records 45 6.0e9
} -result {band 0 coarse 15 fine 63}

test fits-4.4 {the records in reverse order give the same codes} -body {
    fits::codes_for [lreverse [tt_records 25]] 25 3.0e9
} -result {band 3 coarse 26 fine 70}

test fits-4.5 {a temperature outside the runs fails} -body {
    fits::codes_for [tt_records 25] 110 6.0e9
} -returnCodes error -match glob -result {*outside the run temperatures*}

test fits-4.6 {a missing record fails} -body {
    fits::codes_for [lrange [tt_records 25] 1 end] 25 6.0e9
} -returnCodes error -match glob -result {*no record for band 0, C = 0, F = 0*}

test fits-4.7 {a garbled record fails} -body {
    set records [tt_records 25]
    lset records 3 4 6.1GHz
    fits::codes_for $records 25 6.0e9
} -returnCodes error -match glob -result {*frequency of record 3 is not a finite number*}

test fits-4.8 {a target that no band serves fails} -body {
    fits::codes_for [tt_records 25] 25 20e9
} -returnCodes error -match glob -result {*no band serves*}

cleanupTests
