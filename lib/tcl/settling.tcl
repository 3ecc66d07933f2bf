# ------------------------------------------------------------------------------
# settling.tcl    phase settling from per-pulse errors
# ------------------------------------------------------------------------------

namespace eval settling {
    namespace export time error_pct

    # least pulses for an interpolated entry
    variable least_pulses 3
}

# ==============================================================================
# Input checks
# ==============================================================================

proc settling::number {name value} {
    if {[catch {expr {double($value)}} result] || ![string is double -strict $value]
            || $result != $result || abs($result) == Inf} {
        error "settling: $name is not a finite number: '$value'"
    }
    return $result
}

proc settling::check {times errors band} {
    variable least_pulses
    if {[catch {llength $times} count] || [catch {llength $errors} other]} {
        error "settling: times and errors must be lists"
    }
    if {$count != $other} {
        error "settling: $count pulse times and $other errors"
    }
    if {$count < $least_pulses} {
        error "settling: $count pulses, need $least_pulses or more"
    }
    set band [number band $band]
    if {$band <= 0 || $band >= 0.5} {
        error "settling: band $band lies outside (0, 0.5) ring cycle"
    }
    set last -Inf
    set index 0
    foreach time $times value $errors {
        set time [number "time $index" $time]
        if {$time <= $last} {
            error "settling: pulse $index at $time s does not follow $last s"
        }
        set value [number "error $index" $value]
        if {abs($value) > 0.5} {
            error "settling: error $index is $value, outside half a ring cycle"
        }
        set last $time
        incr index
    }
    return $band
}

# ==============================================================================
# Settling time
# ==============================================================================
# The pulse corrects the phase once a reference cycle, so the error decays
# close to geometrically from pulse to pulse. Entry into the band is placed
# between the last pulse outside it and the next one by interpolating
# log |error| linearly in time, which keeps the figure from being quantised
# to whole reference cycles.
#
# Only the magnitude is interpolated. An error that changes sign between
# pulses has overshot, and its magnitude is the envelope that decays. An
# error of exactly zero after the last pulse outside has no logarithm, and
# that one interval is interpolated linearly in |error| instead.
#
# Returns the entry time (s). When every pulse lies in the band the entry is
# the first pulse.

proc settling::time {times errors {band 0.01}} {
    set band [check $times $errors $band]

    set last_out -1
    set index 0
    foreach value $errors {
        if {abs($value) > $band} {
            set last_out $index
        }
        incr index
    }
    if {$last_out < 0} {
        return [expr {double([lindex $times 0])}]
    }
    if {$last_out == [llength $errors] - 1} {
        error [format "settling: never settled, the error at the last pulse is %.4g ring cycle\
                against a band of %.4g" [lindex $errors end] $band]
    }

    set out_time [lindex $times $last_out]
    set in_time [lindex $times [expr {$last_out + 1}]]
    set outside [expr {abs([lindex $errors $last_out])}]
    set inside [expr {abs([lindex $errors [expr {$last_out + 1}]])}]
    if {$inside == 0.0} {
        set share [expr {($outside - $band) / $outside}]
    } else {
        set share [expr {log($outside / $band) / log($outside / $inside)}]
    }
    expr {$out_time + $share * ($in_time - $out_time)}
}

# ==============================================================================
# Agreement
# ==============================================================================
# Error of the model's settling time against the transistors' (%). The
# transistors are the reference, so the two arguments do not commute.

proc settling::error_pct {model transistors} {
    set model [number "model settling" $model]
    set transistors [number "transistor settling" $transistors]
    if {$transistors <= 0} {
        error "settling: transistor settling $transistors is not above zero"
    }
    if {$model < 0} {
        error "settling: model settling $model is negative"
    }
    expr {abs($model - $transistors) / $transistors * 100.0}
}
