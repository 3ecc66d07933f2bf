# ------------------------------------------------------------------------------
# settle.tcl    ring frequency settling after a code step
# ------------------------------------------------------------------------------

namespace eval settle {
    # least two-cycle averages in the final-value window
    variable tail_points 4
}

# ==============================================================================
# Input checks
# ==============================================================================

proc settle::number {name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "settle: $name is not a number: '$value'"
    }
    return $value
}

proc settle::check_edges {edges} {
    if {[catch {llength $edges} count]} {
        error "settle: the edge list is not a list"
    }
    if {$count < 3} {
        error "settle: $count ring edges, too few for a two-cycle average"
    }
    set last -Inf
    set index 0
    foreach edge $edges {
        settle::number "edge $index" $edge
        if {$edge <= $last} {
            error "settle: edge $index at $edge s does not follow $last s"
        }
        set last $edge
        incr index
    }
}

# ==============================================================================
# Arithmetic
# ==============================================================================

# Frequency over two ring cycles, {time freq} pairs. The divider on the ring
# loads alternate cycles unequally, so a single cycle would swing by more
# than a fine step. Each average is stamped at its middle edge.
proc settle::frequencies {edges} {
    settle::check_edges $edges
    set result {}
    for {set k 0} {$k + 2 < [llength $edges]} {incr k} {
        set first [lindex $edges $k]
        set last [lindex $edges $k+2]
        lappend result [lindex $edges $k+1] [expr {2.0 / ($last - $first)}]
    }
    return $result
}

# Time from the step at FROM until the two-cycle frequency stays within
# TOLERANCE (Hz) of its final value. Only averages that lie wholly between
# FROM and TO count, and the final value is their mean over the last TAIL
# seconds before TO. Returns {settle final}, settle in seconds. A ring still
# outside the band inside that tail has not settled and raises an error.
proc settle::time {edges from to tolerance tail} {
    variable tail_points
    settle::check_edges $edges
    foreach name {from to tolerance tail} {
        settle::number $name [set $name]
    }
    if {$tolerance <= 0 || $tail <= 0} {
        error "settle: tolerance and tail must be above zero"
    }
    if {$to <= $from + $tail} {
        error "settle: the window from $from to $to s is no longer than its tail"
    }

    set pairs {}
    set tail_start [expr {$to - $tail}]
    set tail_sum 0.0
    set tail_count 0
    set inside {}
    foreach edge $edges {
        if {$edge < $from || $edge > $to} continue
        lappend inside $edge
    }
    if {[llength $inside] < 3} {
        error "settle: [llength $inside] ring edges between $from and $to s"
    }
    set index 0
    foreach {time freq} [settle::frequencies $inside] {
        set start [lindex $inside $index]
        if {$start >= $tail_start} {
            set tail_sum [expr {$tail_sum + $freq}]
            incr tail_count
        }
        lappend pairs $time $freq
        incr index
    }
    if {$tail_count < $tail_points} {
        error "settle: $tail_count two-cycle averages in the last [expr {$tail * 1e9}] ns, fewer than $tail_points"
    }
    set final [expr {$tail_sum / $tail_count}]

    set last_out {}
    foreach {time freq} $pairs {
        if {abs($freq - $final) > $tolerance} {
            set last_out $time
        }
    }
    if {$last_out eq ""} {
        return [list 0.0 $final]
    }
    if {$last_out >= $tail_start} {
        error [format "settle: never settled, still more than %.4g MHz off its final %.6g GHz at %.4g ns" \
            [expr {$tolerance / 1e6}] [expr {$final / 1e9}] [expr {($last_out - $from) * 1e9}]]
    }

    # The band is left between the last average outside it and the next one,
    # so the crossing is interpolated between the two.
    set after {}
    foreach {time freq} $pairs {
        if {$time > $last_out} {
            set after [list $time $freq]
            break
        }
    }
    set out_freq [dict get $pairs $last_out]
    lassign $after in_time in_freq
    set out_error [expr {abs($out_freq - $final)}]
    set in_error [expr {abs($in_freq - $final)}]
    set share [expr {($out_error - $tolerance) / ($out_error - $in_error)}]
    set crossing [expr {$last_out + $share * ($in_time - $last_out)}]
    return [list [expr {max(0.0, $crossing - $from)}] $final]
}

# Settling of every step in one transient. STEPS holds the step times in
# order and TOLERANCES the fine step at each step's new frequency. Returns
# {worst settles finals}, worst being the largest settle.
proc settle::steps {edges steps stop tolerances tail} {
    if {[llength $steps] == 0 || [llength $steps] != [llength $tolerances]} {
        error "settle: [llength $steps] steps and [llength $tolerances] tolerances"
    }
    settle::check_edges $edges
    set bounds [concat $steps [list $stop]]
    set settles {}
    set finals {}
    for {set k 0} {$k < [llength $steps]} {incr k} {
        set from [lindex $bounds $k]
        set to [lindex $bounds $k+1]
        if {$to <= $from} {
            error "settle: step $k at $from s does not come before $to s"
        }
        lassign [settle::time $edges $from $to [lindex $tolerances $k] $tail] value final
        lappend settles $value
        lappend finals $final
    }
    return [list [settle::worst $settles] $settles $finals]
}

proc settle::worst {values} {
    if {![llength $values]} {
        error "settle: no settling times"
    }
    set worst -Inf
    foreach value $values {
        settle::number "settling time" $value
        if {$value > $worst} {
            set worst $value
        }
    }
    return $worst
}
