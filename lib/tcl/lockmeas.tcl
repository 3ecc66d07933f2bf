# ------------------------------------------------------------------------------
# lockmeas.tcl    lock, settling and slip measurement on edge lists
# ------------------------------------------------------------------------------

namespace eval lockmeas {
    namespace export load_edges counts phase_errors analyse analyse_phase

    variable defaults {
        -window  10
        -band    0.02
        -t0      {}
    }
}

# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

# number token
proc lockmeas::Number {token where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $token]} {
        error "lockmeas: $where: not a number: \"$token\""
    }
    if {[catch {expr {double($token)}} value] || abs($value) > 1e300} {
        error "lockmeas: $where: not a finite number: \"$token\""
    }
    return $value
}

# ascending edge list
proc lockmeas::CheckEdges {edges name} {
    if {[llength $edges] == 0} {
        error "lockmeas: $name edge list is empty"
    }
    set previous {}
    set index 0
    foreach time $edges {
        set time [Number $time "$name edge $index"]
        if {$previous ne {} && $time <= $previous} {
            error "lockmeas: $name edge $index at $time s is not after $previous s\
                   (edges must ascend)"
        }
        set previous $time
        incr index
    }
}

# ratio
proc lockmeas::CheckRatio {ratio} {
    if {![string is integer -strict $ratio] || $ratio < 2 || $ratio > 64} {
        error "lockmeas: ratio N must be an integer from 2 to 64, got \"$ratio\""
    }
}

# options
proc lockmeas::Options {arguments} {
    variable defaults
    if {[llength $arguments] % 2} {
        error "lockmeas: options come in pairs, got \"$arguments\""
    }
    set options $defaults
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "lockmeas: unknown option \"$name\", expected one of\
                   [join [dict keys $defaults] {, }]"
        }
        dict set options $name $value
    }

    set window [dict get $options -window]
    if {![string is integer -strict $window] || $window < 2} {
        error "lockmeas: -window must be an integer of 2 or more, got \"$window\""
    }
    set band [Number [dict get $options -band] -band]
    if {$band <= 0 || $band >= 0.25} {
        error "lockmeas: -band must lie between 0 and 0.25 cycle, got $band"
    }
    dict set options -band $band
    if {[dict get $options -t0] ne {}} {
        dict set options -t0 [Number [dict get $options -t0] -t0]
    }
    return $options
}

# ------------------------------------------------------------------------------
# Edge files and raw counts
# ------------------------------------------------------------------------------

# FILE -> list of edge times (s)
proc lockmeas::load_edges {file} {
    if {![file readable $file]} {
        error "lockmeas: cannot read edge file \"$file\""
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    set edges {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} continue
        if {[llength $line] != 1} {
            error "lockmeas: $file:$number: expected one time per line, got \"$line\""
        }
        set time [Number $line "$file:$number"]
        if {[llength $edges] && $time <= [lindex $edges end]} {
            error "lockmeas: $file:$number: time $time s is not after\
                   [lindex $edges end] s (edges must ascend)"
        }
        lappend edges $time
    }
    if {![llength $edges]} {
        error "lockmeas: edge file \"$file\" holds no edges"
    }
    return $edges
}

# RING REF -> ring edges in each [ref_i, ref_i+1)
proc lockmeas::counts {ring ref} {
    CheckEdges $ring ring
    CheckEdges $ref reference

    set result {}
    set k 0
    set total [llength $ring]
    while {$k < $total && [lindex $ring $k] < [lindex $ref 0]} { incr k }
    foreach end [lrange $ref 1 end] {
        set count 0
        while {$k < $total && [lindex $ring $k] < $end} {
            incr count
            incr k
        }
        lappend result $count
    }
    return $result
}

# ------------------------------------------------------------------------------
# Ring phase at the reference edges
# ------------------------------------------------------------------------------

# Ring phase in cycles at each reference edge, interpolated between the two
# ring edges that bracket it and offset so the first value lies in [-0.5, 0.5).
# Sign: positive when the ring edge comes before the reference edge.
proc lockmeas::RingPhase {ring ref ratio} {
    # one ring edge a reference cycle at least
    set span  [expr {[llength $ref] - 1}]
    set first [lsearch -real -bisect $ring [lindex $ref 0]]
    set last  [lsearch -real -bisect $ring [lindex $ref end]]
    if {$span > 0 && $last - $first < $span} {
        error "lockmeas: [expr {$last - $first}] ring edges over $span reference\
               cycles, fewer than one a cycle (ring and reference lists swapped?)"
    }

    # ring covers every reference edge
    if {[lindex $ring 0] > [lindex $ref 0]} {
        error [format "lockmeas: ring edges start at %.4f ns, after the first\
                reference edge at %.4f ns" \
                [expr {[lindex $ring 0] * 1e9}] [expr {[lindex $ref 0] * 1e9}]]
    }
    if {[lindex $ring end] <= [lindex $ref end]} {
        error [format "lockmeas: ring edges stop at %.4f ns, before the last\
                reference edge at %.4f ns (truncated waveform)" \
                [expr {[lindex $ring end] * 1e9}] [expr {[lindex $ref end] * 1e9}]]
    }

    set total [llength $ring]
    set phase {}
    set k 0
    set cycle 0
    foreach time $ref {
        while {$k + 1 < $total && [lindex $ring [expr {$k + 1}]] <= $time} { incr k }
        set before [lindex $ring $k]
        set after  [lindex $ring [expr {$k + 1}]]
        lappend phase [expr {$k + ($time - $before) / ($after - $before) - $ratio * $cycle}]
        incr cycle
    }

    set offset [expr {floor([lindex $phase 0] + 0.5)}]
    set result {}
    foreach value $phase {
        lappend result [expr {$value - $offset}]
    }
    return $result
}

# Compare neighbouring ring periods that lie wholly inside one reference
# cycle. The cycle that holds the injection is left out because the pulse
# itself stretches or shortens it.
proc lockmeas::CheckPeriods {ring ref} {
    set total [llength $ring]
    set k [lsearch -real -bisect $ring [lindex $ref 0]]
    if {$k < 0} { set k 0 }
    foreach start [lrange $ref 0 end-1] end [lrange $ref 1 end] {
        while {$k < $total && [lindex $ring $k] < $start} { incr k }
        set previous {}
        while {$k + 1 < $total && [lindex $ring [expr {$k + 1}]] < $end} {
            set period [expr {[lindex $ring [expr {$k + 1}]] - [lindex $ring $k]}]
            if {$previous ne {}} {
                set ratio [expr {$period / $previous}]
                if {$ratio > 1.5 || $ratio < 1.0 / 1.5} {
                    error [format "lockmeas: ring period changes from %.2f ps to\
                            %.2f ps at %.4f ns, inside one reference cycle\
                            (garbled edges)" [expr {$previous * 1e12}] \
                            [expr {$period * 1e12}] [expr {[lindex $ring $k] * 1e9}]]
                }
            }
            set previous $period
            incr k
        }
    }
}

# wrap to [-0.5, 0.5)
# Circular mean of phases in cycles, in (-0.5, 0.5].
proc lockmeas::circular_mean {phases} {
    set turn   [expr {2.0 * acos(-1)}]
    set sine   0.0
    set cosine 0.0
    foreach value $phases {
        set sine   [expr {$sine + sin($turn * $value)}]
        set cosine [expr {$cosine + cos($turn * $value)}]
    }
    expr {atan2($sine, $cosine) / $turn}
}

proc lockmeas::Wrap {value} {
    expr {$value - floor($value + 0.5)}
}

# wrap to [-0.25, 0.25)
proc lockmeas::WrapHalf {value} {
    expr {$value - 0.5 * floor(2.0 * $value + 0.5)}
}

# RING REF N -> wrapped phase error at each reference edge (ring cycles)
proc lockmeas::phase_errors {ring ref ratio} {
    CheckRatio $ratio
    CheckEdges $ring ring
    CheckEdges $ref reference
    set result {}
    foreach value [RingPhase $ring $ref $ratio] {
        lappend result [Wrap $value]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Lock judgement
# ------------------------------------------------------------------------------

# RING REF N ?-window W? ?-band B? ?-t0 s? -> result dict
proc lockmeas::analyse {ring ref ratio args} {
    CheckRatio $ratio
    set options [Options $args]
    CheckEdges $ring ring
    CheckEdges $ref reference

    set ref [lrange $ref [Start $ref [dict get $options -t0]] end]
    CheckCycles $ref [dict get $options -window]
    set phase [RingPhase $ring $ref $ratio]
    CheckPeriods $ring $ref
    Judge $phase $ref $ratio $options
}

# PHASE REF N ?options? -> result dict, from theta - N theta_ref sampled at
# each reference edge (cycles, unwrapped), as the phase-domain model gives it
proc lockmeas::analyse_phase {phase ref ratio args} {
    CheckRatio $ratio
    set options [Options $args]
    CheckEdges $ref reference
    if {[llength $phase] != [llength $ref]} {
        error "lockmeas: [llength $phase] phase samples for [llength $ref]\
               reference edges"
    }
    set index 0
    set values {}
    foreach value $phase {
        lappend values [Number $value "phase sample $index"]
        incr index
    }

    set start  [Start $ref [dict get $options -t0]]
    set values [lrange $values $start end]
    set ref    [lrange $ref $start end]
    CheckCycles $ref [dict get $options -window]
    Judge $values $ref $ratio $options
}

# first reference edge at or after t0
proc lockmeas::Start {ref t0} {
    if {$t0 eq {}} { return 0 }
    set index 0
    foreach time $ref {
        if {$time >= $t0} break
        incr index
    }
    return $index
}

# W + 2 reference cycles at least
proc lockmeas::CheckCycles {ref window} {
    set cycles [expr {max(0, [llength $ref] - 1)}]
    if {$cycles < $window + 2} {
        error "lockmeas: $cycles reference cycles, need [expr {$window + 2}]\
               or more for a window of $window"
    }
}

# Counts come from the phase advance over each reference cycle, not from ring
# edges between reference edges. At the design's lock point a ring edge sits
# on the reference edge, and a raw count would read N - 1 then N + 1.
proc lockmeas::Judge {phase ref ratio options} {
    set window [dict get $options -window]
    set band   [dict get $options -band]
    set t0     [dict get $options -t0]
    if {$t0 eq {}} { set t0 [lindex $ref 0] }
    set cycles [expr {[llength $phase] - 1}]

    # errors and counts
    set errors {}
    foreach value $phase {
        lappend errors [Wrap $value]
    }
    set counts {}
    foreach this [lrange $phase 0 end-1] next [lrange $phase 1 end] {
        lappend counts [expr {$ratio + round($next - $this)}]
    }

    # settled error, circular mean of the last W
    set settled [Wrap [circular_mean [lrange $errors end-[expr {$window - 1}] end]]]

    set deviations {}
    foreach value $errors {
        lappend deviations [Wrap [expr {$value - $settled}]]
    }
    set peak 0.0
    foreach value [lrange $deviations end-[expr {$window - 1}] end] {
        if {abs($value) > $peak} { set peak [expr {abs($value)}] }
    }

    # settle edge, in band from there to the end
    set settle {}
    for {set i $cycles} {$i >= 0} {incr i -1} {
        if {abs([lindex $deviations $i]) > $band} break
        set settle $i
    }
    if {$settle eq {}} {
        set settleNs Inf
    } else {
        set settleNs [expr {([lindex $ref $settle] - $t0) * 1e9}]
    }

    # first hold, W edges in band at either lock point
    set hold {}
    set run 0
    for {set i 0} {$i <= $cycles} {incr i} {
        if {abs([WrapHalf [expr {[lindex $errors $i] - $settled}]]) <= $band} {
            incr run
            if {$run == $window} {
                set hold [expr {$i - $window + 1}]
                break
            }
        } else {
            set run 0
        }
    }

    # A slip opens when the error leaves its anchor by a quarter cycle or a
    # count is wrong, and closes when the error holds again at either lock
    # point. A run that never holds has slipped at least once.
    set slips 0
    if {$hold eq {}} {
        set drift [expr {abs([lindex $phase end] - [lindex $phase 0])}]
        set slips [expr {max(1, int(round($drift)))}]
    } else {
        set anchor [lindex $phase $hold]
        set slipping 0
        for {set i [expr {$hold + 1}]} {$i <= $cycles} {incr i} {
            set value [lindex $phase $i]
            set inBand [expr {abs([WrapHalf [expr {$value - $settled}]]) <= $band}]
            if {!$slipping} {
                if {abs($value - $anchor) > 0.25 \
                        || [lindex $counts [expr {$i - 1}]] != $ratio} {
                    incr slips
                    set slipping 1
                }
            }
            if {$slipping && $inBand} {
                set anchor $value
                set slipping 0
            }
        }
    }

    # lock
    set locked [expr {$peak <= $band && $slips == 0}]
    foreach count [lrange $counts end-[expr {$window - 1}] end] {
        if {$count != $ratio} { set locked 0 }
    }

    dict create \
        locked        $locked \
        settle_ns     $settleNs \
        slips         $slips \
        settled_error $settled \
        peak_error    $peak \
        lock_point    [expr {abs($settled) >= 0.25 ? 1 : 0}] \
        counts        $counts \
        errors        $errors \
        cycles        $cycles
}
