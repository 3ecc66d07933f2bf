# ------------------------------------------------------------------------------
# slips.tcl    slipped ring cycles against N times the reference
# ------------------------------------------------------------------------------

# The phase error at reference edge k is e(k) = theta(k) - theta(0) - N k,
# in ring cycles. The symmetric injection holds the ring at either of two
# lock points half a cycle apart, so the error is rounded to half cycles.
# A move to the other lock point is not a slip, and a move back undoes it.
# A slip is counted once the error has moved a whole cycle from the lock
# point last counted, so two half-cycle moves the same way make one slip.

namespace eval slips {}

# ==============================================================================
# Input checks
# ==============================================================================

proc slips::numbers {name values} {
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
            error "slips: $name holds '$value', not a finite number"
        }
    }
}

proc slips::ratio_check {ratio} {
    if {![string is integer -strict $ratio] || $ratio < 2 || $ratio > 64} {
        error "slips: ratio '$ratio' is not an integer from 2 to 64"
    }
}

# ==============================================================================
# Errors and slips
# ==============================================================================

# Ring phase (ring cycles) at consecutive reference edges to phase errors.
# A step that differs from N by a quarter of N or more is no free-running
# offset the loop could hold, but a lost or doubled edge in the list.
proc slips::errors {phases ratio} {
    ratio_check $ratio
    numbers phases $phases
    if {[llength $phases] < 2} {
        error "slips: [llength $phases] phases given, at least 2 needed"
    }
    set first [lindex $phases 0]
    set last $first
    set errors {}
    set k 0
    foreach phase $phases {
        if {$k > 0 && abs($phase - $last - $ratio) >= $ratio / 4.0} {
            error "slips: the phase moves by [expr {$phase - $last}] cycles at edge $k, not about $ratio"
        }
        lappend errors [expr {$phase - $first - double($ratio) * $k}]
        set last $phase
        incr k
    }
    return $errors
}

# Returns a dict: slips (whole cycles, either way), moves (changes of lock
# point), first (edge of the first slip, -1 if none). expected, when given,
# is the number of edges the run must hold.
proc slips::count {phases ratio {expected ""}} {
    if {$expected ne "" && [llength $phases] != $expected} {
        error "slips: [llength $phases] phases given, $expected expected (truncated list)"
    }
    set errors [errors $phases $ratio]
    set point [expr {round(2.0 * [lindex $errors 0])}]
    set held $point
    set slips 0
    set moves 0
    set first -1
    set k 0
    foreach error $errors {
        set now [expr {round(2.0 * $error)}]
        if {$now != $held} {
            incr moves
            set held $now
        }
        set whole [expr {($now - $point) / 2}]
        if {$now - $point < 0} {
            set whole [expr {-((($point - $now)) / 2)}]
        }
        if {$whole != 0} {
            incr slips [expr {abs($whole)}]
            set point [expr {$point + 2 * $whole}]
            if {$first < 0} {
                set first $k
            }
        }
        incr k
    }
    return [dict create slips $slips moves $moves first $first]
}

# ==============================================================================
# Edge lists
# ==============================================================================

# Ring phase at each reference edge from the times of the ring's rising
# crossings (cycle j at ring_edges(j)), interpolated linearly. The ring
# edges must bracket every reference edge, so a truncated ring list fails.
proc slips::phases_from_edges {ring_edges ref_edges} {
    numbers "ring edges" $ring_edges
    numbers "reference edges" $ref_edges
    foreach name {ring_edges ref_edges} {
        set last ""
        foreach time [set $name] {
            if {$last ne "" && $time <= $last} {
                error "slips: $name are not strictly increasing at $time"
            }
            set last $time
        }
    }
    if {[llength $ring_edges] < 2 || [llength $ref_edges] < 2} {
        error "slips: too few edges ([llength $ring_edges] ring, [llength $ref_edges] reference)"
    }
    if {[lindex $ring_edges 0] > [lindex $ref_edges 0]
        || [lindex $ring_edges end] < [lindex $ref_edges end]} {
        error "slips: the ring edges do not cover the reference edges (truncated list)"
    }
    set phases {}
    set j 0
    set count [llength $ring_edges]
    foreach time $ref_edges {
        while {$j < $count - 2 && [lindex $ring_edges [expr {$j + 1}]] <= $time} {
            incr j
        }
        set t0 [lindex $ring_edges $j]
        set t1 [lindex $ring_edges [expr {$j + 1}]]
        lappend phases [expr {$j + ($time - $t0) / ($t1 - $t0)}]
    }
    return $phases
}
