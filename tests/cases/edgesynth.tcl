# ------------------------------------------------------------------------------
# edgesynth.tcl    synthetic ring and reference edge lists
# ------------------------------------------------------------------------------

namespace eval edgesynth {
    variable refPeriod 4e-9
    variable refStart  2e-9
}

# Reference edges and ring edges whose phase error at reference edge i is
# PHASES(i), in ring cycles and unwrapped. Edge N*i of the ring is placed at
# ref_i - PHASES(i) ring periods, and N edges are spread evenly up to the next
# such edge. SHIFT (ring periods) moves every ring edge, 0.5 for falling edges.
proc edgesynth::lock {ratio phases {shift 0.0}} {
    variable refPeriod
    variable refStart
    set period [expr {$refPeriod / $ratio}]

    set ref {}
    set anchors {}
    set i 0
    foreach phase $phases {
        set time [expr {$refStart + $i * $refPeriod}]
        lappend ref $time
        lappend anchors [expr {$time + ($shift - $phase) * $period}]
        incr i
    }

    set ring {}
    set first [lindex $anchors 0]
    set leads [expr {max(2, int(ceil(($first - [lindex $ref 0]) / $period + 1.5)))}]
    for {set k $leads} {$k > 0} {incr k -1} {
        lappend ring [expr {$first - $k * $period}]
    }
    foreach start [lrange $anchors 0 end-1] end [lrange $anchors 1 end] {
        set spacing [expr {($end - $start) / $ratio}]
        for {set k 0} {$k < $ratio} {incr k} {
            lappend ring [expr {$start + $k * $spacing}]
        }
    }
    set tail [lindex $anchors end]
    while {$tail < [lindex $ref end] + 1.5 * $period} {
        lappend ring $tail
        set tail [expr {$tail + $period}]
    }
    list $ring $ref
}

# ring at a fixed period from before the first reference edge to after the last
proc edgesynth::freerun {period cycles} {
    variable refPeriod
    variable refStart
    set ref {}
    for {set i 0} {$i <= $cycles} {incr i} {
        lappend ref [expr {$refStart + $i * $refPeriod}]
    }
    set ring {}
    set time [expr {$refStart - 0.3 * $period}]
    set stop [expr {[lindex $ref end] + 2.0 * $period}]
    while {$time < $stop} {
        lappend ring $time
        set time [expr {$time + $period}]
    }
    list $ring $ref
}

# geometric settling from START, then held at END
proc edgesynth::decay {start end factor cycles} {
    set phases {}
    for {set i 0} {$i <= $cycles} {incr i} {
        lappend phases [expr {$end + ($start - $end) * pow($factor, $i)}]
    }
    return $phases
}
