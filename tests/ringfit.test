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
} -result {69 69}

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

proc response {slope peak lock {count 32}} {
    set records {}
    set knee [expr {$peak / $slope}]
    for {set k 0} {$k < $count} {incr k} {
        set phase [expr {($k + 0.5) / $count}]
        set error [expr {$phase - $lock}]
        set error [expr {$error - floor(2.0 * $error + 0.5) / 2.0}]
        set size [expr {abs($error)}]
        if {$size <= $knee} {
            set size [expr {$slope * $size}]
        } else {
            set size [expr {$peak * (0.25 - $size) / (0.25 - $knee)}]
        }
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

cleanupTests
