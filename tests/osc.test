# ------------------------------------------------------------------------------
# osc.test    tuning-curve arithmetic of the oscillator bench
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set ::argv0 [info script]
source [file join $root benches osc.tcl]

# ==============================================================================
# Synthetic bands
# ==============================================================================
# Band c spans [top - 0.6 c - 1, top - 0.6 c] GHz, so neighbours share 0.4 of
# a band. One band can be shifted to make a known worst.

proc bands {count {shift_band -1} {shift 0.0}} {
    set low {}
    set high {}
    for {set c 0} {$c < $count} {incr c} {
        set top [expr {8.0 - 0.6 * $c}]
        if {$c == $shift_band} {
            set top [expr {$top + $shift}]
        }
        lappend high [expr {$top * 1e9}]
        lappend low [expr {($top - 1.0) * 1e9}]
    }
    list $low $high
}

# ==============================================================================
# Overlap
# ==============================================================================

test osc-1.1 {uniform bands share 0.4 of a band} -body {
    lassign [bands 6] low high
    format %.6f [osc::overlap $low $high]
} -result 0.400000

test osc-1.2 {the worst pair is found when it comes first} -body {
    lassign [bands 6 1 -0.15] low high
    format %.6f [osc::overlap $low $high]
} -result 0.250000

test osc-1.3 {the worst pair is found when it comes last} -body {
    lassign [bands 6 5 -0.15] low high
    format %.6f [osc::overlap $low $high]
} -result 0.250000

test osc-1.4 {a band above its neighbour (wrong carry) reads below zero} -body {
    lassign [bands 6 3 1.5] low high
    expr {[osc::overlap $low $high] < 0}
} -result 1

test osc-1.5 {a band of no width fails} -body {
    lassign [bands 4] low high
    lset low 2 [lindex $high 2]
    osc::overlap $low $high
} -returnCodes error -match glob -result {*no width*}

test osc-1.6 {a garbled frequency fails} -body {
    lassign [bands 4] low high
    lset high 1 abc
    osc::overlap $low $high
} -returnCodes error -match glob -result *

# ==============================================================================
# Target location
# ==============================================================================

test osc-2.1 {target placed by 1/f between the band ends} -body {
    # 1/f halfway between 1/7e9 and 1/8e9 in band 0 alone
    set target [expr {2.0 / (1.0 / 7e9 + 1.0 / 8e9)}]
    osc::locate {7e9} {8e9} $target
} -result {0 95}

test osc-2.2 {the band holding the target nearest its middle wins} -body {
    lassign [bands 6] low high
    # 6.3 GHz sits in bands 1 (6.4..7.4), 2 (5.8..6.8) and 3 (5.2..6.2 no)
    lindex [osc::locate $low $high 6.3e9] 0
} -result 2

test osc-2.3 {a target outside every band fails} -body {
    lassign [bands 3] low high
    osc::locate $low $high 20e9
} -returnCodes error -match glob -result {*no coarse band*}

# ==============================================================================
# Fine-step fit
# ==============================================================================

test osc-3.1 {slope and intercept of a known line} -body {
    lassign [osc::fit {-8 -4 0 4 8} {6.016e9 6.008e9 6.0e9 5.992e9 5.984e9}] slope intercept
    list [format %.1f [expr {$slope / 1e6}]] [format %.4f [expr {$intercept / 1e9}]]
} -result {-2.0 6.0000}

test osc-3.2 {a rising line keeps its sign} -body {
    lassign [osc::fit {0 4 8} {1.0 3.0 5.0}] slope intercept
    list $slope $intercept
} -result {0.5 1.0}

test osc-3.3 {a fit over one code fails} -body {
    osc::fit {4 4 4} {1.0 2.0 3.0}
} -returnCodes error -match glob -result {*single code*}

# ==============================================================================
# Sweep plan and band ends
# ==============================================================================

test osc-4.1 {sweep runs share their end codes and repeat their first point} -body {
    set runs [osc::sweep_runs 2 100e-12 270e-12]
    set result {}
    foreach {name skip points} $runs {
        lappend result $name [llength $points] \
            [lrange [lindex $points 16] 0 2] [lrange [lindex $points end-1] 0 2] \
            [expr {[lrange [lindex $points end] 0 3] eq [lindex $points 0]}] \
            [lindex $points end 4]
    }
    set result
} -result {sweep_b2_c0 33 {2 15 189} {2 0 189} 1 4 sweep_b2_c15 33 {2 30 189} {2 15 189} 1 4 sweep_b2_c30 33 {2 45 189} {2 30 189} 1 4}

test osc-4.2 {every step but the turn and the repeat moves one coarse unit} -body {
    set steps {}
    foreach {name skip points} [osc::sweep_runs 0 100e-12 270e-12] {
        set last {}
        foreach point [lrange $points 0 end-1] {
            lassign $point band coarse fine guess own
            set code [expr {$coarse * 112 + $fine}]
            if {$last ne ""} {
                dict incr steps [expr {$code - $last}]
            }
            set last $code
        }
    }
    lsort -stride 2 -integer $steps
} -result {-112 45 112 45 189 3}

test osc-4.3 {the turn drops one cycle more} -body {
    set points [lindex [osc::sweep_runs 1 100e-12 270e-12] 2]
    list [lindex $points 15 4] [lindex $points 16 4] [lindex $points 17 4]
} -result {{} 2 {}}

test osc-4.4 {band ends split a run into F = 0 up and F = max down} -body {
    osc::band_ends {{8e9 1e-3} {7.5e9 1e-3} {6.5e9 1e-3} {7e9 1e-3}}
} -result {{8e9 7.5e9} {7e9 6.5e9}}

test osc-4.5 {a run with an odd number of points fails} -body {
    osc::band_ends {{8e9 1e-3} {7e9 1e-3} {7.5e9 1e-3}}
} -returnCodes error -match glob -result {*not pairs*}

# ==============================================================================
# Codes to the band ends
# ==============================================================================
# 2 MHz at 6.0 GHz growing as f squared gives 17.9 codes to 6.036 GHz, where a
# constant step would give 18 and half the step 35.8.

test osc-5.1 {codes to the top of the band} -body {
    format %.2f [osc::rail_codes 6e9 2e6 6.036e9 2.5e9]
} -result 17.89

test osc-5.2 {codes to the bottom of the band when it lies nearer} -body {
    format %.2f [osc::rail_codes 3e9 0.5e6 6e9 2.99e9]
} -result 20.07

test osc-5.3 {a target outside its band fails} -body {
    osc::rail_codes 6.1e9 2e6 6.036e9 2.5e9
} -returnCodes error -match glob -result {*outside its band*}

cleanupTests
