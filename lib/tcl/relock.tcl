# ------------------------------------------------------------------------------
# relock.tcl    relock time after a ratio change
# ------------------------------------------------------------------------------

# Relock is the time (ns) from the request edge to the first edge from which
# locked stays high to the next change with no slip of the ring against the
# new ratio. phases and locked hold one value per reference edge, the
# request edge first and the edge before the next change last; locked is
# the level after that edge.

namespace eval relock {}

proc relock::time {phases locked ratio period_ns} {
    if {[llength $phases] != [llength $locked]} {
        error "relock: [llength $phases] phases and [llength $locked] lock levels"
    }
    if {[llength $phases] < 16} {
        error "relock: [llength $phases] edges after the request, at least 16 needed"
    }
    if {![string is double -strict $period_ns] || $period_ns <= 0} {
        error "relock: period '$period_ns' is not a positive number"
    }
    foreach level $locked {
        if {$level ni {0 1}} {
            error "relock: lock level '$level' is not 0 or 1"
        }
    }
    slips::numbers phases $phases
    if {[lindex $locked end] != 1} {
        error "relock: not locked at the end of the interval"
    }

    # first edge of the last run of locked
    set start [llength $locked]
    for {set k [expr {[llength $locked] - 1}]} {$k >= 0 && [lindex $locked $k] == 1} {incr k -1} {
        set start $k
    }
    if {$start == 0} {
        error "relock: locked never fell after the request"
    }
    set held [lrange $phases $start end]
    if {[llength $held] < 2} {
        error "relock: locked rose on the last edge only"
    }
    set result [slips::count $held $ratio]
    if {[dict get $result slips] != 0 || [dict get $result moves] != 0} {
        error "relock: the ring moved by [dict get $result slips] slips and\
               [dict get $result moves] lock-point changes after locked rose"
    }
    return [expr {$start * $period_ns}]
}
