# ------------------------------------------------------------------------------
# pulseresp.tcl    one-pulse phase response from ring edges
# ------------------------------------------------------------------------------

namespace eval pulseresp {
    # A crossing closer to an event than these shares of a cycle is left out
    # of the fits: the pulse starts about a tenth of a cycle before its
    # centre, and the ring needs most of a cycle to recover after it.
    variable guard_before 0.25
    variable guard_after  0.75

    # largest rms residual of the fit, in cycles
    variable residual_limit 2e-3
}

# ==============================================================================
# Input checks
# ==============================================================================

proc pulseresp::Number {value where} {
    if {![string is double -strict $value] || $value != $value
        || abs($value) > 1e300} {
        error "pulseresp: $where is not a finite number: \"$value\""
    }
    return [expr {double($value)}]
}

proc pulseresp::Ascending {values name} {
    set last ""
    set result {}
    foreach value $values {
        set value [Number $value "a value of $name"]
        if {$last ne "" && $value <= $last} {
            error "pulseresp: $name are not in ascending order at $value"
        }
        lappend result $value
        set last $value
    }
    return $result
}

# Phase folded into [0, 1).
proc pulseresp::Fold {phase} {
    set folded [expr {$phase - floor($phase)}]
    if {$folded >= 1.0} { set folded 0.0 }
    return $folded
}

# ==============================================================================
# Phase and phase change of each event
# ==============================================================================
# CROSSINGS are the ring's rising differential crossings of stage 0 and
# CENTRES the event times (pulse centres), both ascending, with at least two
# clean crossings before the first event. START drops the crossings of the
# start-up. The crossings between two events form one segment, and one line
# of common slope is fitted through every segment, each segment with its own
# intercept. Returns a dict: period, residual (rms, cycles), and events, a
# list of {phase dtheta} with phase the centre after the fitted crossing
# before it and dtheta the intercept before less the intercept after, in
# cycles (positive when later edges come earlier).

proc pulseresp::events {crossings centres {start 0.0}} {
    variable guard_before
    variable guard_after
    variable residual_limit
    set crossings [Ascending $crossings crossings]
    set centres [Ascending $centres "event centres"]
    set start [Number $start start]
    if {![llength $centres]} {
        error "pulseresp: no events given"
    }
    set kept {}
    foreach time $crossings {
        if {$time >= $start} { lappend kept $time }
    }
    set crossings $kept

    # period from the crossings ahead of the first event
    set lead {}
    foreach time $crossings {
        if {$time < [lindex $centres 0]} { lappend lead $time }
    }
    if {[llength $lead] < 3} {
        error "pulseresp: [llength $lead] crossings before the first event, at least 3 needed"
    }
    set guess [expr {([lindex $lead end] - [lindex $lead 0]) / ([llength $lead] - 1)}]

    # cycle index of every crossing, whole cycles between neighbours
    set index {}
    set count 0
    set last ""
    foreach time $crossings {
        if {$last ne ""} {
            set step [expr {round(($time - $last) / $guess)}]
            if {$step < 1} {
                error "pulseresp: crossings [format %.4g $last] and [format %.4g $time] s lie less than half a cycle apart"
            }
            incr count $step
        }
        lappend index $count
        set last $time
    }

    # segments: crossings clear of the events on either side
    set bounds [concat -Inf $centres Inf]
    set segments {}
    for {set s 0} {$s <= [llength $centres]} {incr s} {
        set from [lindex $bounds $s]
        set to [lindex $bounds $s+1]
        set points {}
        foreach time $crossings k $index {
            if {$from != -Inf && $time < $from + $guard_after * $guess} continue
            if {$to != Inf && $time > $to - $guard_before * $guess} continue
            lappend points [list $k $time]
        }
        if {![llength $points]} {
            error "pulseresp: no clean crossing between events $s and [expr {$s + 1}]"
        }
        lappend segments $points
    }

    # common slope, own intercepts
    set top 0.0
    set bottom 0.0
    set means {}
    foreach points $segments {
        set sk 0.0
        set st 0.0
        foreach point $points {
            lassign $point k time
            set sk [expr {$sk + $k}]
            set st [expr {$st + $time}]
        }
        set n [llength $points]
        set mk [expr {$sk / $n}]
        set mt [expr {$st / $n}]
        lappend means [list $mk $mt]
        foreach point $points {
            lassign $point k time
            set top [expr {$top + ($k - $mk) * ($time - $mt)}]
            set bottom [expr {$bottom + ($k - $mk) ** 2}]
        }
    }
    if {$bottom <= 0} {
        error "pulseresp: no segment holds two crossings, so the period is not known"
    }
    set period [expr {$top / $bottom}]
    if {$period <= 0 || abs($period / $guess - 1.0) > 0.05} {
        error "pulseresp: fitted period [format %.4g $period] s is far from [format %.4g $guess] s"
    }
    set intercepts [lmap mean $means {
        lassign $mean mk mt
        expr {$mt - $period * $mk}
    }]

    # residual
    set sum 0.0
    set n 0
    foreach points $segments intercept $intercepts {
        foreach point $points {
            lassign $point k time
            set sum [expr {$sum + (($time - $intercept - $period * $k) / $period) ** 2}]
            incr n
        }
    }
    set residual [expr {sqrt($sum / $n)}]
    if {$residual > $residual_limit} {
        error [format "pulseresp: crossings leave the fitted lines by %.3g cycles rms" $residual]
    }

    set result {}
    foreach centre $centres before [lrange $intercepts 0 end-1] after [lrange $intercepts 1 end] {
        set position [expr {($centre - $before) / $period}]
        set dtheta [expr {($before - $after) / $period}]
        if {abs($dtheta) >= 0.5} {
            error "pulseresp: an event at [format %.4g $centre] s moves the ring by [format %.3f $dtheta] cycles"
        }
        lappend result [list [Fold $position] $dtheta]
    }
    dict create period $period residual $residual events $result \
        origin [lindex $intercepts 0]
}

# ==============================================================================
# Features of the response
# ==============================================================================
# RESPONSE is a list of records whose first two items are phase and dtheta.

proc pulseresp::Sorted {response {least 4}} {
    set pairs {}
    foreach record $response {
        if {[llength $record] < 2} {
            error "pulseresp: record \"$record\" has no phase and dtheta"
        }
        lassign $record phase dtheta
        set phase [Number $phase phase]
        set dtheta [Number $dtheta dtheta]
        if {$phase < 0 || $phase >= 1} {
            error "pulseresp: phase $phase lies outside \[0, 1)"
        }
        lappend pairs [list $phase $dtheta]
    }
    if {[llength $pairs] < $least} {
        error "pulseresp: [llength $pairs] records, at least $least needed"
    }
    lsort -real -index 0 $pairs
}

# Zeros of dtheta over the cycle, by linear interpolation between neighbours
# and across the wrap. Returns a list of {phase slope}, slope in cycles per
# cycle. A stable lock point has a negative slope, because a ring that is
# ahead meets the pulse later in its cycle and must be held back.
proc pulseresp::zeros {response} {
    set pairs [Sorted $response]
    set wrapped [concat $pairs [list [lindex $pairs 0]]]
    set result {}
    for {set k 0} {$k < [llength $pairs]} {incr k} {
        lassign [lindex $wrapped $k] p0 d0
        lassign [lindex $wrapped $k+1] p1 d1
        if {$k == [llength $pairs] - 1} { set p1 [expr {$p1 + 1.0}] }
        if {$d0 == 0.0 && $d1 == 0.0} continue
        if {$d0 * $d1 > 0 || $d1 == 0.0} continue
        set share [expr {$d0 / ($d0 - $d1)}]
        set slope [expr {($d1 - $d0) / ($p1 - $p0)}]
        lappend result [list [Fold [expr {$p0 + $share * ($p1 - $p0)}]] $slope]
    }
    return $result
}

# Stable zeros only, {phase slope} each.
proc pulseresp::lock_points {response} {
    set result {}
    foreach zero [zeros $response] {
        if {[lindex $zero 1] < 0} { lappend result $zero }
    }
    return $result
}

# {least greatest}, each {phase dtheta}
proc pulseresp::extremes {response} {
    set pairs [Sorted $response 2]
    set least [lindex $pairs 0]
    set greatest [lindex $pairs 0]
    foreach pair $pairs {
        if {[lindex $pair 1] < [lindex $least 1]} { set least $pair }
        if {[lindex $pair 1] > [lindex $greatest 1]} { set greatest $pair }
    }
    list $least $greatest
}

# Largest gap between neighbouring phases, across the wrap, in cycles.
proc pulseresp::largest_gap {response} {
    set pairs [Sorted $response 2]
    set gap [expr {[lindex $pairs 0 0] + 1.0 - [lindex $pairs end 0]}]
    foreach this [lrange $pairs 0 end-1] that [lrange $pairs 1 end] {
        set gap [expr {max($gap, [lindex $that 0] - [lindex $this 0])}]
    }
    return $gap
}

# Phases that split every gap wider than LIMIT between neighbouring phases,
# across the wrap, into equal parts no wider than LIMIT less MARGIN, the
# margin taking up the error of placing a pulse at a planned phase.
proc pulseresp::fill {response limit {margin 0.02}} {
    set limit [Number $limit "gap limit"]
    set margin [Number $margin "gap margin"]
    if {$margin < 0 || $margin >= $limit} {
        error "pulseresp: margin $margin must lie between 0 and the limit $limit"
    }
    set phases [lmap pair [Sorted $response 2] {lindex $pair 0}]
    set result {}
    foreach this $phases that [concat [lrange $phases 1 end] [expr {[lindex $phases 0] + 1.0}]] {
        set gap [expr {$that - $this}]
        if {$gap <= $limit} continue
        set parts [expr {int(ceil($gap / ($limit - $margin)))}]
        for {set k 1} {$k < $parts} {incr k} {
            lappend result [Fold [expr {$this + $k * $gap / $parts}]]
        }
    }
    return $result
}

# dtheta at PHASE, linear between neighbours and across the wrap
proc pulseresp::at {response phase} {
    set phase [Fold [Number $phase phase]]
    set pairs [Sorted $response 2]
    set first [lindex $pairs 0]
    set last [lindex $pairs end]
    set extended [concat [list [list [expr {[lindex $last 0] - 1.0}] [lindex $last 1]]] \
        $pairs [list [list [expr {[lindex $first 0] + 1.0}] [lindex $first 1]]]]
    foreach this [lrange $extended 0 end-1] that [lrange $extended 1 end] {
        lassign $this p0 d0
        lassign $that p1 d1
        if {$phase >= $p0 && $phase <= $p1} {
            if {$p1 == $p0} { return $d0 }
            return [expr {$d0 + ($d1 - $d0) * ($phase - $p0) / ($p1 - $p0)}]
        }
    }
    error "pulseresp: phase $phase not bracketed"
}

# Phase on the falling branch through the lock point ZERO at which the pulse
# gives TARGET, between the greatest dtheta before the zero and the least
# after it. Fails when TARGET lies outside that branch.
proc pulseresp::hold_phase {response zero target} {
    set target [Number $target target]
    set zero [Number $zero "lock point"]
    set pairs [Sorted $response]
    set shifted {}
    foreach pair $pairs {
        lassign $pair phase dtheta
        set offset [expr {$phase - $zero}]
        set offset [expr {$offset - round($offset)}]
        lappend shifted [list $offset $dtheta]
    }
    set shifted [lsort -real -index 0 $shifted]
    set upper {}
    set lower {}
    foreach pair $shifted {
        lassign $pair offset dtheta
        if {$offset <= 0 && ($upper eq "" || $dtheta > [lindex $upper 1])} { set upper $pair }
        if {$offset >= 0 && ($lower eq "" || $dtheta < [lindex $lower 1])} { set lower $pair }
    }
    if {$upper eq "" || $lower eq ""} {
        error "pulseresp: the lock point at $zero has no branch on both sides"
    }
    if {$target > [lindex $upper 1] || $target < [lindex $lower 1]} {
        error [format "pulseresp: %.4f cycles lies outside the branch %.4f to %.4f" \
            $target [lindex $lower 1] [lindex $upper 1]]
    }
    set branch {}
    foreach pair $shifted {
        lassign $pair offset
        if {$offset >= [lindex $upper 0] && $offset <= [lindex $lower 0]} {
            lappend branch $pair
        }
    }
    foreach this [lrange $branch 0 end-1] that [lrange $branch 1 end] {
        lassign $this p0 d0
        lassign $that p1 d1
        if {($d0 - $target) * ($d1 - $target) <= 0 && $d0 != $d1} {
            return [Fold [expr {$zero + $p0 + ($target - $d0) * ($p1 - $p0) / ($d1 - $d0)}]]
        }
    }
    error "pulseresp: no phase on the branch gives $target cycles"
}

# Two-sided lock range from the least and greatest dtheta. A ring fast by df
# gains df / f_ref cycles a reference cycle, which the pulse must take back.
proc pulseresp::lock_range {response f_ref} {
    set f_ref [Number $f_ref "reference frequency"]
    if {$f_ref <= 0} {
        error "pulseresp: reference frequency must be positive"
    }
    lassign [extremes $response] least greatest
    set low [expr {-[lindex $greatest 1] * $f_ref}]
    set high [expr {-[lindex $least 1] * $f_ref}]
    if {$high <= $low} {
        error "pulseresp: the response holds no lock range"
    }
    dict create low_hz $low high_hz $high range_hz [expr {$high - $low}]
}

# Worst ratio of STEP to each lock range of RANGES (Hz), the least range
# taken whatever its place in the list.
proc pulseresp::worst_ratio {step ranges} {
    set step [Number $step "fine step"]
    if {![llength $ranges]} {
        error "pulseresp: no lock range given"
    }
    set worst 0.0
    foreach range $ranges {
        set range [Number $range "lock range"]
        if {$range <= 0} {
            error "pulseresp: lock range $range is not positive"
        }
        set worst [expr {max($worst, $step / $range)}]
    }
    return $worst
}

# ==============================================================================
# Sampler decisions
# ==============================================================================
# SCAN is a list of {phase decision} over a short span of phases across one
# change of decision. The change is put where the fewest points fall on the
# wrong side of it, midway between the two points that bracket it, and a
# sampler that decides near its null can leave a few stray points. Returns
# {phase resolution strays}, resolution being the span from the first to
# the last point that either decision could claim. Phases are taken as they
# come, without folding, so a scan across the wrap must be given unwrapped.

proc pulseresp::flip {scan} {
    set pairs {}
    foreach pair $scan {
        if {[llength $pair] != 2} {
            error "pulseresp: scan point \"$pair\" is not {phase decision}"
        }
        lassign $pair phase decision
        set phase [Number $phase "scan phase"]
        if {$decision ni {0 1}} {
            error "pulseresp: decision \"$decision\" is not 0 or 1"
        }
        lappend pairs [list $phase $decision]
    }
    if {[llength $pairs] < 2} {
        error "pulseresp: a scan needs two points or more"
    }
    set pairs [lsort -real -index 0 $pairs]
    set count [llength $pairs]
    set ones 0
    foreach pair $pairs { incr ones [lindex $pair 1] }
    if {$ones == 0 || $ones == $count} {
        error "pulseresp: the decision does not change over the scan"
    }

    # Cut k lies between points k - 1 and k, for either order of decisions.
    # Cuts that leave equally few strays share the change.
    set fewest $count
    set cuts {}
    for {set cut 1} {$cut < $count} {incr cut} {
        foreach low {0 1} {
            set strays 0
            set index 0
            foreach pair $pairs {
                set want [expr {$index < $cut ? $low : 1 - $low}]
                if {[lindex $pair 1] != $want} { incr strays }
                incr index
            }
            if {$strays < $fewest} {
                set fewest $strays
                set cuts {}
            }
            if {$strays == $fewest} {
                lappend cuts $cut
            }
        }
    }
    if {$fewest * 3 >= $count} {
        error "pulseresp: the decision shows no clear change over the scan ($fewest of $count points astray)"
    }
    set sum 0.0
    set first Inf
    set last -Inf
    foreach cut $cuts {
        set below [lindex $pairs $cut-1 0]
        set above [lindex $pairs $cut 0]
        set sum [expr {$sum + ($below + $above) / 2.0}]
        set first [expr {min($first, $below)}]
        set last [expr {max($last, $above)}]
    }
    list [expr {$sum / [llength $cuts]}] [expr {$last - $first}] $fewest
}

# Tracker sign of one decision: +1 raises F (ring fast), -1 lowers it.
proc pulseresp::sign {early pol} {
    foreach value [list $early $pol] {
        if {$value ni {0 1}} {
            error "pulseresp: decision \"$value\" is not 0 or 1"
        }
    }
    expr {($early ^ $pol) ? 1 : -1}
}
