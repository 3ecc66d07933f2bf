# ------------------------------------------------------------------------------
# relock.test    relock time from per-edge phase and lock level
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib tcl slips.tcl]
source [file join $root lib tcl relock.tcl]

# A ratio change to N at edge 0: the ring settles onto N from a phase that
# moves by DRIFT a cycle for the first SETTLE edges, and locked rises on
# edge RISE and stays up. SLIP_AT adds a whole cycle over four edges.

proc change {ratio count rise {drift 0.2} {settle 6} {slip_at -1}} {
    set phases {}
    set locked {}
    set offset 0.0
    for {set k 0} {$k < $count} {incr k} {
        if {$k > 0 && $k <= $settle} {
            set offset [expr {$offset + $drift}]
        }
        if {$slip_at >= 0 && $k > $slip_at && $k <= $slip_at + 4} {
            set offset [expr {$offset + 0.25}]
        }
        lappend phases [expr {$ratio * $k + $offset}]
        lappend locked [expr {$k >= $rise ? 1 : 0}]
    }
    return [list $phases $locked]
}

test relock-plain {locked rising on edge 20 gives 20 periods} -body {
    lassign [change 24 60 20] phases locked
    relock::time $phases $locked 24 4.0
} -result 80.0

test relock-order {an earlier rise gives the shorter time} -body {
    lassign [change 12 60 17] phases locked
    set early [relock::time $phases $locked 12 4.0]
    lassign [change 12 60 23] phases locked
    set late [relock::time $phases $locked 12 4.0]
    list [expr {$early < $late}] $early $late
} -result {1 68.0 92.0}

test relock-drop {a drop of locked restarts the time} -body {
    lassign [change 24 60 18] phases locked
    lset locked 30 0
    relock::time $phases $locked 24 4.0
} -result 124.0

test relock-slip {a slip after locked rose fails} -body {
    lassign [change 24 60 18 0.2 6 40] phases locked
    relock::time $phases $locked 24 4.0
} -returnCodes error -match glob -result {*1 slips*}

test relock-slip-before {a slip before locked rose does not count} -body {
    lassign [change 24 60 18 0.2 6 8] phases locked
    relock::time $phases $locked 24 4.0
} -result 72.0

test relock-never {no lock at the end fails} -body {
    lassign [change 24 60 100] phases locked
    relock::time $phases $locked 24 4.0
} -returnCodes error -match glob -result {*not locked at the end*}

test relock-garbled {a garbled lock level fails} -body {
    lassign [change 24 60 20] phases locked
    relock::time $phases [lreplace $locked 5 5 high] 24 4.0
} -returnCodes error -match glob -result {*not 0 or 1*}

test relock-truncated {lists of unequal length fail} -body {
    lassign [change 24 60 20] phases locked
    relock::time [lrange $phases 0 end-1] $locked 24 4.0
} -returnCodes error -match glob -result {*59 phases and 60*}

cleanupTests
