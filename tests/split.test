# ------------------------------------------------------------------------------
# split.test    ring period split on synthetic edge lists
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib tcl split.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ==============================================================================
# Synthetic ring
# ==============================================================================
# The ring runs at PERIOD_HIGH while the reference is high and PERIOD_LOW
# while it is low. The reference has period 4 ns and HIGH_TIME of high, and
# its first rising edge comes at START. At t = 0 the ring is PHASE of a
# cycle past a crossing, and crossings run to one cycle after the last.
# Returns {ring rise fall}.
proc synthetic {period_high period_low {cycles 4} {start 0.37e-9} {high_time 2.0e-9} {phase 0.3}} {
    set period 4.0e-9
    set stop [expr {$start + ($cycles + 1) * $period}]

    # reference edges, and the ring's rate between them
    set rise {}
    set fall {}
    set segments [list [list 0.0 $period_low]]
    for {set k 0} {$k <= $cycles + 1} {incr k} {
        set up [expr {$start + $k * $period}]
        set down [expr {$up + $high_time}]
        if {$up < $stop} {
            lappend rise $up
            lappend segments [list $up $period_high]
        }
        if {$down < $stop} {
            lappend fall $down
            lappend segments [list $down $period_low]
        }
    }
    lappend segments [list $stop 0.0]

    # crossings where the phase passes a whole number
    set ring [list [expr {-$phase * $period_low}]]
    set now 0.0
    set value $phase
    foreach this [lrange $segments 0 end-1] that [lrange $segments 1 end] {
        set rate_period [lindex $this 1]
        set to [lindex $that 0]
        while {1} {
            set reach [expr {$now + (1.0 - $value) * $rate_period}]
            if {$reach > $to} break
            lappend ring $reach
            set now $reach
            set value 0.0
        }
        set value [expr {$value + ($to - $now) / $rate_period}]
        set now $to
    }
    list $ring $rise $fall
}

proc measured {period_high period_low args} {
    lassign [synthetic $period_high $period_low {*}$args] ring rise fall
    split::halves $ring $rise $fall
}

proc ps {result key} {
    expr {[dict get $result $key] * 1e12}
}

# ==============================================================================
# Known splits
# ==============================================================================

test split-1.1 {166.0 ps high and 166.5 ps low give -0.301%} -body {
    set result [measured 166.0e-12 166.5e-12]
    list [near [ps $result period_high] 166.0 1e-4] \
         [near [ps $result period_low] 166.5 1e-4] \
         [near [dict get $result split_signed_pct] -0.3008 0.0005] \
         [near [dict get $result split_pct] 0.3008 0.0005] \
         [dict get $result cycles]
} -result {1 1 1 1 4}

test split-1.2 {halves swapped flip the sign and keep the size} -body {
    set result [measured 166.5e-12 166.0e-12]
    list [near [ps $result period_high] 166.5 1e-4] \
         [near [ps $result period_low] 166.0 1e-4] \
         [near [dict get $result split_signed_pct] 0.3008 0.0005] \
         [near [dict get $result split_pct] 0.3008 0.0005]
} -result {1 1 1 1}

test split-1.3 {a steady ring splits by zero} -body {
    set result [measured 166.3e-12 166.3e-12]
    list [near [dict get $result split_pct] 0.0 1e-9] \
         [near [ps $result period_mean] 166.3 1e-6]
} -result {1 1}

test split-1.4 {a split at the budget is told from twice the budget} -body {
    set small [dict get [measured 166.3e-12 [expr {166.3e-12 * 1.0005}]] split_pct]
    set large [dict get [measured 166.3e-12 [expr {166.3e-12 * 1.0010}]] split_pct]
    list [near $small 0.05 0.0002] [near $large 0.10 0.0002]
} -result {1 1}

test split-1.5 {the answer does not depend on where the edges fall} -body {
    set values {}
    foreach start {0.05e-9 0.37e-9 0.91e-9} phase {0.0 0.3 0.85} {
        set result [measured 166.0e-12 166.5e-12 4 $start 2.0e-9 $phase]
        lappend values [near [dict get $result split_signed_pct] -0.3008 0.0005]
    }
    set values
} -result {1 1 1}

test split-1.6 {an unequal duty cycle is taken per half} -body {
    set result [measured 166.0e-12 166.5e-12 4 0.37e-9 1.6e-9]
    list [near [ps $result period_high] 166.0 1e-4] \
         [near [ps $result period_low] 166.5 1e-4]
} -result {1 1}

test split-1.7 {every whole cycle is reported alone} -body {
    set result [measured 166.0e-12 166.5e-12 3]
    list [llength [dict get $result cycle_splits]] \
         {*}[lmap value [dict get $result cycle_splits] { near $value -0.3008 0.0005 }]
} -result {3 1 1 1}

test split-1.8 {only cycles inside the ring record count} -body {
    lassign [synthetic 166.0e-12 166.5e-12 4] ring rise fall
    set ring [lrange $ring 0 end-30]
    dict get [split::halves $ring $rise $fall] cycles
} -result 3

# ==============================================================================
# Bad input
# ==============================================================================

test split-2.1 {an empty ring list fails} -body {
    lassign [synthetic 166.0e-12 166.5e-12] ring rise fall
    split::halves {} $rise $fall
} -returnCodes error -match glob -result {*ring edge list is empty*}

test split-2.2 {an empty falling list fails} -body {
    lassign [synthetic 166.0e-12 166.5e-12] ring rise fall
    split::halves $ring $rise {}
} -returnCodes error -match glob -result {*falling edge list is empty*}

test split-2.3 {a record shorter than a reference cycle fails} -body {
    lassign [synthetic 166.0e-12 166.5e-12] ring rise fall
    split::halves [lrange $ring 0 20] $rise $fall
} -returnCodes error -match glob -result {*no whole reference cycle*}

test split-2.4 {a single rising edge fails} -body {
    lassign [synthetic 166.0e-12 166.5e-12] ring rise fall
    split::halves $ring [lrange $rise 0 0] [lrange $fall 0 0]
} -returnCodes error -match glob -result {*no whole reference cycle*}

test split-2.5 {ring crossings out of order fail} -body {
    lassign [synthetic 166.0e-12 166.5e-12] ring rise fall
    set swapped [lreplace $ring 10 11 [lindex $ring 11] [lindex $ring 10]]
    split::halves $swapped $rise $fall
} -returnCodes error -match glob -result {*ring edge 11 *not after*}

test split-2.6 {reference edges out of order fail} -body {
    lassign [synthetic 166.0e-12 166.5e-12] ring rise fall
    split::halves $ring [lreverse $rise] $fall
} -returnCodes error -match glob -result {*reference rising edge 1 *not after*}

test split-2.7 {a word in the ring list fails} -body {
    lassign [synthetic 166.0e-12 166.5e-12] ring rise fall
    split::halves [lreplace $ring 5 5 edge] $rise $fall
} -returnCodes error -match glob -result {*ring edge 5: not a number*}

test split-2.8 {NaN and infinity fail} -body {
    lassign [synthetic 166.0e-12 166.5e-12] ring rise fall
    list [catch {split::halves $ring [lreplace $rise 1 1 NaN] $fall}] \
         [catch {split::halves $ring $rise [lreplace $fall 1 1 Inf]}] \
         [catch {split::halves $ring $rise [lreplace $fall 1 1 1e400]}]
} -result {1 1 1}

test split-2.9 {a lost ring crossing fails} -body {
    lassign [synthetic 166.0e-12 166.5e-12] ring rise fall
    split::halves [lreplace $ring 40 40] $rise $fall
} -returnCodes error -match glob -result {*interval 39 *lost or extra*}

test split-2.10 {a lost reference edge fails} -body {
    lassign [synthetic 166.0e-12 166.5e-12] ring rise fall
    split::halves $ring $rise [lreplace $fall 2 2]
} -returnCodes error -match glob -result {*two reference rise edges in a row*}

test split-2.11 {rising and falling lists swapped read the halves the other way} -body {
    lassign [synthetic 166.0e-12 166.5e-12] ring rise fall
    near [dict get [split::halves $ring $fall $rise] split_signed_pct] 0.3008 0.0005
} -result 1

test split-2.12 {a ring slower than a quarter of the reference fails} -body {
    lassign [synthetic 1.1e-9 1.1e-9] ring rise fall
    split::halves $ring $rise $fall
} -returnCodes error -match glob -result {*fewer than two*}

cleanupTests
