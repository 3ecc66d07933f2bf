# ------------------------------------------------------------------------------
# split.tcl    ring period in each half of the reference cycle
# ------------------------------------------------------------------------------

namespace eval split {
    namespace export halves

    # A ring interval further than this from the median means a lost or an
    # extra crossing, which would bias one half by a whole cycle.
    variable interval_tolerance 0.25
}

# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

proc split::Number {token where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $token]} {
        error "split: $where: not a number: \"$token\""
    }
    if {[catch {expr {double($token)}} value] || abs($value) > 1e300} {
        error "split: $where: not a finite number: \"$token\""
    }
    return $value
}

proc split::Ascending {edges name} {
    if {[llength $edges] == 0} {
        error "split: $name edge list is empty"
    }
    set values {}
    set index 0
    foreach token $edges {
        set time [Number $token "$name edge $index"]
        if {[llength $values] && $time <= [lindex $values end]} {
            error "split: $name edge $index at $time s is not after\
                   [lindex $values end] s (edges must ascend)"
        }
        lappend values $time
        incr index
    }
    return $values
}

proc split::Median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}
}

# ------------------------------------------------------------------------------
# Ring phase
# ------------------------------------------------------------------------------

# Ring phase in cycles at TIME, with crossing k at phase k. Plain linear
# interpolation across an interval in which the rate changes errs by up to
# 7% of the split, so the phase is carried forward from the crossing before
# TIME at the rate of the interval before it, and back from the crossing
# after TIME at the rate of the interval after it, and the two are averaged.
# Both are exact when the rate steps at TIME.
proc split::Phase {ring time} {
    set low 1
    set high [expr {[llength $ring] - 2}]
    if {$time < [lindex $ring $low] || $time > [lindex $ring $high]} {
        error "split: time $time s lies outside the ring crossings"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $ring $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set before [expr {[lindex $ring $low] - [lindex $ring $low-1]}]
    set after [expr {[lindex $ring $high+1] - [lindex $ring $high]}]
    set forward [expr {$low + ($time - [lindex $ring $low]) / $before}]
    set backward [expr {$high - ([lindex $ring $high] - $time) / $after}]
    expr {($forward + $backward) / 2.0}
}

# ------------------------------------------------------------------------------
# Halves
# ------------------------------------------------------------------------------

# RING holds the rising crossings of p0 - n0, RISE and FALL those of the
# reference. Every whole reference cycle (rising edge to rising edge) with
# two ring crossings on both sides of it is used. Returns a dict:
#   period_high, period_low, period_mean   mean ring periods, s
#   split_pct         100 |period_high - period_low| / period_mean
#   split_signed_pct  the same with its sign, positive when the high half is slower
#   cycles            whole reference cycles used
#   cycle_splits      split_signed_pct of each of those cycles alone
proc split::halves {ring rise fall} {
    variable interval_tolerance
    set ring [Ascending $ring ring]
    set rise [Ascending $rise "reference rising"]
    set fall [Ascending $fall "reference falling"]
    if {[llength $ring] < 4} {
        error "split: [llength $ring] ring crossings are too few"
    }

    # ring intervals
    set intervals {}
    foreach earlier [lrange $ring 0 end-1] later [lrange $ring 1 end] {
        lappend intervals [expr {$later - $earlier}]
    }
    set median [Median $intervals]
    set index 0
    foreach interval $intervals {
        if {abs($interval - $median) > $interval_tolerance * $median} {
            error [format "split: ring interval %d is %.4g s against a median of %.4g s\
                (a crossing is lost or extra)" $index $interval $median]
        }
        incr index
    }

    # reference edges must alternate
    set edges {}
    foreach time $rise { lappend edges [list $time rise] }
    foreach time $fall { lappend edges [list $time fall] }
    set edges [lsort -real -index 0 $edges]
    set previous {}
    foreach edge $edges {
        lassign $edge time kind
        if {$previous ne {} && [lindex $previous 1] eq $kind} {
            error "split: two reference ${kind} edges in a row, at [lindex $previous 0] s and $time s"
        }
        if {$previous ne {} && [lindex $previous 0] == $time} {
            error "split: rising and falling reference edges coincide at $time s"
        }
        set previous $edge
    }

    # whole cycles inside the ring record
    set first [lindex $ring 1]
    set last [lindex $ring end-1]
    set cycles {}
    foreach start [lrange $rise 0 end-1] end [lrange $rise 1 end] {
        if {$start < $first || $end > $last} continue
        set middle {}
        foreach time $fall {
            if {$time > $start && $time < $end} {
                set middle $time
                break
            }
        }
        lappend cycles [list $start $middle $end]
    }
    if {![llength $cycles]} {
        error "split: no whole reference cycle lies inside the ring crossings\
               ([llength $rise] rising edges, ring from $first s to $last s)"
    }

    # cycles and time in each half
    set time_high 0.0
    set time_low 0.0
    set count_high 0.0
    set count_low 0.0
    set cycle_splits {}
    foreach cycle $cycles {
        lassign $cycle start middle end
        set phase_start [Phase $ring $start]
        set phase_middle [Phase $ring $middle]
        set phase_end [Phase $ring $end]
        set high [expr {$phase_middle - $phase_start}]
        set low [expr {$phase_end - $phase_middle}]
        if {$high < 2 || $low < 2} {
            error [format "split: the reference cycle from %.6g s holds %.3g and %.3g ring\
                cycles in its halves, fewer than two" $start $high $low]
        }
        set duration_high [expr {$middle - $start}]
        set duration_low [expr {$end - $middle}]
        set time_high [expr {$time_high + $duration_high}]
        set time_low [expr {$time_low + $duration_low}]
        set count_high [expr {$count_high + $high}]
        set count_low [expr {$count_low + $low}]
        set period_high [expr {$duration_high / $high}]
        set period_low [expr {$duration_low / $low}]
        set mean [expr {($end - $start) / ($high + $low)}]
        lappend cycle_splits [expr {100.0 * ($period_high - $period_low) / $mean}]
    }

    set period_high [expr {$time_high / $count_high}]
    set period_low [expr {$time_low / $count_low}]
    set period_mean [expr {($time_high + $time_low) / ($count_high + $count_low)}]
    set signed [expr {100.0 * ($period_high - $period_low) / $period_mean}]
    dict create \
        period_high      $period_high \
        period_low       $period_low \
        period_mean      $period_mean \
        split_pct        [expr {abs($signed)}] \
        split_signed_pct $signed \
        cycles           [llength $cycles] \
        cycle_splits     $cycle_splits
}
