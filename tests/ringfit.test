# ------------------------------------------------------------------------------
# ringfit.test    model parameters from typed figures and block records
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib tcl ringfit.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ==============================================================================
# Typed figures
# ==============================================================================

test ringfit-typed-points {typed band 2 passes through the measured codes} -body {
    set params [ringfit::typed]
    list [near [ringfit::f_free $params 2 0 0 -20] 7.907e9 1e6] \
         [near [ringfit::f_free $params 2 23 95 110] 3.442e9 1e6] \
         [near [ringfit::f_free $params 2 45 189 -20] 2.948e9 1e6]
} -result {1 1 1}

test ringfit-typed-order {bands run slower from 0 to 3 and colder runs faster} -body {
    set params [ringfit::typed]
    set f {}
    foreach band {0 1 2 3} {
        lappend f [ringfit::f_free $params $band 23 95 45]
    }
    list [expr {[lindex $f 0] > [lindex $f 1] && [lindex $f 1] > [lindex $f 2]
                && [lindex $f 2] > [lindex $f 3]}] \
         [expr {[ringfit::f_free $params 1 10 50 -20] > [ringfit::f_free $params 1 10 50 110]}]
} -result {1 1}

test ringfit-va-params {every model parameter is named once} -body {
    set text [ringfit::va_params [ringfit::typed]]
    list [llength $text] [llength [lsort -unique [lmap item $text {lindex [split $item =] 0}]]]
} -result {82 82}

# ==============================================================================
# Fit from records
# ==============================================================================
# Records made from the typed dict must give it back, and a pull of
# slope 0.6 and peak 0.07 with lock points at 0.1 and 0.6 must be found.

proc records_from {params} {
    set records {}
    foreach band {0 1 2 3} {
        foreach temp {-20 45 110} {
            foreach code {{0 0} {0 189} {23 95} {45 0} {45 189}} value [dict get $params freq $band $temp] {
                lappend records [list $temp $band {*}$code $value]
            }
        }
    }
    return $records
}

# A pull of slope SLOPE at lock, flat peaks PEAK (advance) and DELAY
# (delay, PEAK when empty) and a fall FALL into the unstable zero (the
# triangle's when empty), as model/ring_phase.va computes it.
proc response {slope peak lock {count 32} {fall ""} {delay ""}} {
    if {$delay eq ""} {
        set delay $peak
    }
    if {$fall eq ""} {
        set fall [expr {$peak / (0.25 - $peak / $slope)}]
    }
    set records {}
    for {set k 0} {$k < $count} {incr k} {
        set phase [expr {($k + 0.5) / $count}]
        set error [expr {$phase - $lock}]
        set error [expr {$error - floor(2.0 * $error + 0.5) / 2.0}]
        set size [expr {abs($error)}]
        set top [expr {$error < 0 ? $peak : $delay}]
        set size [expr {min($slope * $size, $top, $fall * (0.25 - $size))}]
        lappend records [list $phase [expr {$error < 0 ? $size : -$size}] 0 0]
    }
    return $records
}

test ringfit-fit-back {records of the typed dict fit back to it} -body {
    set typed [ringfit::typed]
    set params [ringfit::fit [records_from $typed] {tau_ns 0.2} 3e-4 [response 0.5 0.08 0.0]]
    list [expr {[dict get $params freq] eq [dict get $typed freq]}] [near [dict get $params tau_s] 2e-10 1e-15] \
         [dict get $params period_split] [dict get $params source]
} -result {1 1 3e-4 fits}

test ringfit-pull {slope, peak and lock phase of a known response} -body {
    set pull [ringfit::pull [response 0.6 0.07 0.1]]
    list [near [dict get $pull slope] 0.6 0.01] [near [dict get $pull peak] 0.07 0.005] \
         [near [dict get $pull lock_phase] 0.1 0.002]
} -result {1 1 1}

# A response that bends towards its peak, slope 1.0 at lock: the slope is
# read near the zero, not over the bend.
proc bent_response {slope peak lock {count 32}} {
    set records {}
    set pi [expr {acos(-1.0)}]
    for {set k 0} {$k < $count} {incr k} {
        set phase [expr {($k + 0.5) / $count}]
        set error [expr {$phase - $lock}]
        set error [expr {$error - floor(2.0 * $error + 0.5) / 2.0}]
        set pull [expr {-$peak * tanh($slope * $error / $peak) * cos(2.0 * $pi * $error)}]
        lappend records [list $phase $pull 0 0]
    }
    return $records
}

# Unequal sides in both orders, and the fall: a factor of 2 in any of them
# or the two sides swapped must show.
test ringfit-pull-sides {each side's peak and the fall of a known response} -body {
    set first [ringfit::pull [response 0.8 0.09 0.3 32 2.5 0.12]]
    set second [ringfit::pull [response 0.8 0.12 0.3 32 2.5 0.09]]
    list [near [dict get $first advance] 0.09 0.002] [near [dict get $first delay] 0.12 0.002] \
         [near [dict get $first peak] 0.105 0.002] [near [dict get $first fall] 2.5 0.1] \
         [near [dict get $second advance] 0.12 0.002] [near [dict get $second delay] 0.09 0.002] \
         [near [dict get $second fall] 2.5 0.1] [near [dict get $first slope] 0.8 0.02]
} -result {1 1 1 1 1 1 1 1}

# Sixteen phases leave one point within 0.05 cycle of each unstable zero,
# so the fall is the secant across the zero at 0.25: 0.078 either side of
# it, 0.0625 cycle apart.
test ringfit-pull-fall-secant {the fall from the narrowest bracket} -body {
    set pull [ringfit::pull [response 0.8 0.1 0.0 16 2.5]]
    near [dict get $pull fall] 2.5 0.01
} -result 1

test ringfit-pull-fall-order {a steeper fall gives the larger figure} -body {
    set low [dict get [ringfit::pull [response 0.8 0.1 0.3 32 1.2]] fall]
    set high [dict get [ringfit::pull [response 0.8 0.1 0.3 32 3.0]] fall]
    list [near $low 1.2 0.05] [near $high 3.0 0.1]
} -result {1 1}

test ringfit-typed-triangle {the typed pull is the triangle from its peak to a quarter cycle} -body {
    set typed [ringfit::typed]
    set knee [expr {[dict get $typed pull_advance] / [dict get $typed pull_slope]}]
    near [expr {[dict get $typed pull_fall] * (0.25 - $knee)}] [dict get $typed pull_advance] 1e-9
} -result 1

test ringfit-peak-mean {a pull_peak other than the sides' mean fails} -body {
    set typed [ringfit::typed]
    dict set typed pull_delay 0.1
    ringfit::check $typed
} -returnCodes error -match glob -result {*not the mean*}

test ringfit-pull-bend {the slope at lock of a bending response} -body {
    set slope [dict get [ringfit::pull [bent_response 1.0 0.128 0.2]] slope]
    list [near $slope 1.0 0.06] [expr {$slope > 0.9}]
} -result {1 1}

test ringfit-pull-order {a steeper response gives the larger slope} -body {
    set low [dict get [ringfit::pull [response 0.3 0.05 0.2]] slope]
    set high [dict get [ringfit::pull [response 0.9 0.05 0.2]] slope]
    list [near $low 0.3 0.01] [near $high 0.9 0.02]
} -result {1 1}

test ringfit-missing {a missing frequency record fails} -body {
    ringfit::fit [lrange [records_from [ringfit::typed]] 1 end] {tau_ns 0.2} 3e-4 [response 0.5 0.08 0.0]
} -returnCodes error -match glob -result {*no record for band 0 at -20*}

test ringfit-stray {a record off the fit codes fails} -body {
    set records [records_from [ringfit::typed]]
    lappend records {45 2 10 10 5e9}
    ringfit::fit $records {tau_ns 0.2} 3e-4 [response 0.5 0.08 0.0]
} -returnCodes error -match glob -result {*not at a fit point*}

test ringfit-garbled {a garbled frequency fails} -body {
    set records [records_from [ringfit::typed]]
    lset records 3 4 fast
    ringfit::fit $records {tau_ns 0.2} 3e-4 [response 0.5 0.08 0.0]
} -returnCodes error -match glob -result {*implausible frequency fast*}

test ringfit-few-phases {a response of fewer than 16 phases fails} -body {
    ringfit::pull [response 0.5 0.08 0.0 12]
} -returnCodes error -match glob -result {*fewer than 16*}

test ringfit-flat {a response with no stable zero fails} -body {
    ringfit::pull [lmap record [response 0.5 0.08 0.0] {lset record 1 0.01}]
} -returnCodes error -match glob -result {*0 stable zeros*}

# ==============================================================================
# Lock range and sampler parameters
# ==============================================================================

test ringfit-lock-range {a slow ring is held to the advance, a fast one to the delay} -body {
    set params [dict merge [ringfit::typed] {pull_advance 0.10 pull_delay 0.14}]
    lassign [ringfit::lock_range $params 24 250e6] low high
    lassign [ringfit::lock_range [dict merge $params {pull_advance 0.14 pull_delay 0.10}] 12 250e6] low2 high2
    list [format %.1f [expr {$low / 1e6}]] [format %.1f [expr {$high / 1e6}]] \
         [format %.1f [expr {$low2 / 1e6}]] [format %.1f [expr {$high2 / 1e6}]]
} -result {5975.0 6035.0 2965.0 3025.0}

test ringfit-lock-range-missing {a dict without a side's peak fails} -body {
    ringfit::lock_range [dict remove [ringfit::typed] pull_delay] 24 250e6
} -returnCodes error -match glob -result {*lacks pull_delay*}

test ringfit-lock-range-garbled {a ratio that is not a number fails} -body {
    ringfit::lock_range [ringfit::typed] 24x 250e6
} -returnCodes error -match glob -result {*ratio '24x'*}

test ringfit-trim-sign {a trim sign other than +1 or -1 fails} -body {
    ringfit::check [dict merge [ringfit::typed] {trim_sign 0.5}]
} -returnCodes error -match glob -result {*trim_sign 0.5*}

test ringfit-sampler-params {the nulls, trim and jitter reach the instance in seconds} -body {
    set params [dict merge [ringfit::typed] {null_b_n24_s -4.02e-12 jitter_s 1e-13 trim_sign -1}]
    set text [ringfit::va_params $params]
    list [lsearch -inline $text null_b_n24=*] [lsearch -inline $text jitter=*] \
         [lsearch -inline $text trim_sign=*] [lsearch -inline $text trim_nominal=*]
} -result {null_b_n24=-4.02e-12 jitter=1e-13 trim_sign=-1 trim_nominal=64}

test ringfit-pol-defaults {bb_pol turns at 1/3 and 5/6 and does not move with the trim} -body {
    set params [ringfit::typed]
    list [expr {[dict get $params pol_up] == 1.0 / 3.0}] [expr {[dict get $params pol_down] == 5.0 / 6.0}] \
         [dict get $params pol_up_step_s] [dict get $params pol_down_step_s]
} -result {1 1 0.0 0.0}

test ringfit-pol-params {the bb_pol flips reach the instance in cycles and seconds a code} -body {
    set params [dict merge [ringfit::typed] {pol_up 0.3301 pol_down 0.8297 pol_up_step_s 3.9e-13
                                             pol_down_step_s 3.85e-13}]
    set text [ringfit::va_params $params]
    lmap name {pol_up pol_down pol_up_step pol_down_step} {lsearch -inline $text $name=*}
} -result {pol_up=0.3301 pol_down=0.8297 pol_up_step=3.9e-13 pol_down_step=3.85e-13}

test ringfit-pol-missing {a dict without a bb_pol flip fails} -body {
    ringfit::check [dict remove [ringfit::typed] pol_down_step_s]
} -returnCodes error -match glob -result {*lacks pol_down_step_s*}

test ringfit-pol-garbled {a flip that is not a number fails} -body {
    ringfit::check [dict merge [ringfit::typed] {pol_up 0.33x}]
} -returnCodes error -match glob -result {*pol_up 0.33x*}

test ringfit-pol-wrapped {a flip of a whole cycle or more fails} -body {
    ringfit::check [dict merge [ringfit::typed] {pol_down 1.0}]
} -returnCodes error -match glob -result {*pol_down 1.0 is not a phase below 1*}

test ringfit-pol-in-ps {a flip a thousand times too large a code fails} -body {
    ringfit::check [dict merge [ringfit::typed] {pol_up_step_s 3.9e-10}]
} -returnCodes error -match glob -result {*pol_up_step_s 3.9e-10 is outside*}

test ringfit-pol-high {bb_pol high for far more or less than half a cycle fails, either way round} -body {
    set verdicts {}
    foreach pair {{0.30 0.40} {0.40 0.30} {0.30 0.80}} {
        lassign $pair up down
        lappend verdicts [catch {ringfit::check [dict merge [ringfit::typed] [list pol_up $up pol_down $down]]}]
    }
    set verdicts
} -result {1 1 0}

cleanupTests
