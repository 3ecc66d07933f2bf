# ------------------------------------------------------------------------------
# slips.test    slip counter on phase and edge lists
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib tcl slips.tcl]

# ==============================================================================
# Synthetic phases
# ==============================================================================
# A locked ring at ratio N with a small sawtooth error, and a run of cycles
# from FROM on where the ring runs fast or slow by RATE ring cycles per edge
# for LENGTH edges, a slip being one whole cycle gained or lost.

proc locked_phases {ratio count {moves {}}} {
    set phases {}
    set offset 0.0
    for {set k 0} {$k < $count} {incr k} {
        foreach {from rate length} $moves {
            if {$k > $from && $k <= $from + $length} {
                set offset [expr {$offset + $rate}]
            }
        }
        lappend phases [expr {$ratio * $k + 0.03 * sin($k) + $offset + 100.25}]
    }
    return $phases
}

proc slip_count {args} {
    dict get [slips::count {*}$args] slips
}

# ==============================================================================
# Phase lists
# ==============================================================================

test slips-locked {a locked ring has no slip and no move} -body {
    slips::count [locked_phases 24 400] 24
} -result {slips 0 moves 0 first -1}

test slips-early {a slip near the start is counted at its edge} -body {
    slips::count [locked_phases 24 400 {5 0.25 4}] 24
} -result {slips 1 moves 2 first 8}

test slips-late {a slip near the end is counted} -body {
    slip_count [locked_phases 12 400 {390 -0.125 8}] 12
} -result 1

test slips-both-ways {a cycle gained and one lost are two slips} -body {
    slip_count [locked_phases 12 600 {50 0.25 4 400 -0.25 4}] 12
} -result 2

test slips-three {three cycles lost in one run are three slips} -body {
    slip_count [locked_phases 18 300 {100 -0.5 6}] 18
} -result 3

test slips-half-move {a move to the other lock point is no slip} -body {
    slips::count [locked_phases 24 300 {100 0.125 4}] 24
} -result {slips 0 moves 1 first -1}

test slips-half-back {half a cycle out and back is no slip} -body {
    slip_count [locked_phases 24 300 {100 0.125 4 200 -0.125 4}] 24
} -result 0

test slips-two-halves {two half-cycle moves the same way are one slip} -body {
    slip_count [locked_phases 24 300 {100 0.125 4 200 0.125 4}] 24
} -result 1

test slips-ratio-matters {a ring two cycles fast on every edge slips twice an edge} -body {
    slip_count [locked_phases 24 100] 22
} -result 198

test slips-truncated {a list shorter than the run fails} -body {
    slips::count [lrange [locked_phases 24 400] 0 end-3] 24 400
} -returnCodes error -match glob -result {*truncated*}

test slips-lost-edge {a list with an edge missing fails} -body {
    set phases [locked_phases 24 100]
    slips::count [lreplace $phases 50 50] 24
} -returnCodes error -match glob -result {*not about 24*}

test slips-garbled {a word in the list fails} -body {
    slips::count [lreplace [locked_phases 24 50] 20 20 x1.0] 24
} -returnCodes error -match glob -result {*not a finite number*}

test slips-nan {NaN in the list fails} -body {
    slips::count [lreplace [locked_phases 24 50] 20 20 NaN] 24
} -returnCodes error -match glob -result {*not a finite number*}

test slips-short {a single phase fails} -body {
    slips::count {12.0} 12
} -returnCodes error -match glob -result {*at least 2*}

test slips-bad-ratio {a ratio that is not an integer fails} -body {
    slips::count [locked_phases 12 50] 12.5
} -returnCodes error -match glob -result {*not an integer*}

# ==============================================================================
# Edge lists
# ==============================================================================
# Ring edges at 6.0 GHz against a 250 MHz reference, with one ring cycle
# gained over the reference cycles from SLIP_AT on (period shortened).

proc edge_lists {cycles {slip_at -1}} {
    set ratio 24
    set ref_period 4e-9
    set ring {}
    set time 0.0
    set ring_period [expr {$ref_period / $ratio}]
    while {$time < ($cycles + 1) * $ref_period} {
        lappend ring $time
        set cycle [expr {int($time / $ref_period)}]
        set period $ring_period
        if {$slip_at >= 0 && $cycle >= $slip_at && $cycle < $slip_at + 4} {
            set period [expr {$ref_period / ($ratio + 0.25)}]
        }
        set time [expr {$time + $period}]
    }
    set ref {}
    for {set k 0} {$k < $cycles} {incr k} {
        lappend ref [expr {$k * $ref_period + 0.3 * $ring_period}]
    }
    return [list $ring $ref]
}

test slips-edges-locked {edges of a locked ring give no slip} -body {
    lassign [edge_lists 200] ring ref
    slip_count [slips::phases_from_edges $ring $ref] 24
} -result 0

test slips-edges-early {an early slip in the edge list is counted} -body {
    lassign [edge_lists 200 3] ring ref
    slips::count [slips::phases_from_edges $ring $ref] 24
} -result {slips 1 moves 2 first 7}

test slips-edges-late {a late slip in the edge list is counted} -body {
    lassign [edge_lists 200 190] ring ref
    slip_count [slips::phases_from_edges $ring $ref] 24
} -result 1

test slips-edges-truncated {ring edges that stop early fail} -body {
    lassign [edge_lists 200] ring ref
    slips::phases_from_edges [lrange $ring 0 end-100] $ref
} -returnCodes error -match glob -result {*truncated*}

test slips-edges-order {ring edges out of order fail} -body {
    lassign [edge_lists 50] ring ref
    set ring [lreplace $ring 10 11 [lindex $ring 11] [lindex $ring 10]]
    slips::phases_from_edges $ring $ref
} -returnCodes error -match glob -result {*not strictly increasing*}

test slips-edges-garbled {a word among the edges fails} -body {
    lassign [edge_lists 50] ring ref
    slips::phases_from_edges [lreplace $ring 10 10 edge] $ref
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
