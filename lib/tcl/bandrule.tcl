# ------------------------------------------------------------------------------
# bandrule.tcl    bias band per ratio from the measured band ends
# ------------------------------------------------------------------------------

namespace eval bandrule {
    namespace export choose bounds need

    # Hot top of the slow corner and cold bottom of the fast corner, bands 0
    # to 3 in GHz (schematic, first ring, codes at the rails).
    variable top_slow_hot     {6.313 5.637 4.971 4.216}
    variable bottom_fast_cold {4.425 3.789 3.189 2.560}

    # drift of a band end over the ramp, -20 to 110 C
    variable top_drop    1.20
    variable bottom_rise 1.28

    # margin to either bound
    variable fine_codes       8
    variable fine_step_6g     2.0e6
    variable half_lock_range  20e6

    # one count of the logic's frequency count (div_m 12, 32 N counts at N)
    variable count_hz 7.8125e6
}

# ==============================================================================
# Input checks
# ==============================================================================

proc bandrule::Number {value where} {
    if {![string is double -strict $value] || $value != $value
        || abs($value) > 1e300} {
        error "bandrule: $where is not a finite number: \"$value\""
    }
    if {$value <= 0} {
        error "bandrule: $where must be positive, got $value"
    }
    return [expr {double($value)}]
}

# Band ends come as a dict of band to {top bottom} in Hz, top at C = 0, F = 0
# and bottom at C = 45, F = 189. Returns them as a dict keyed 0 to 3.
proc bandrule::Ends {ends} {
    if {[catch {dict size $ends} count] || $count != 4} {
        error "bandrule: band ends must give bands 0 to 3 as band {top bottom}, got \"$ends\""
    }
    set checked [dict create]
    foreach band {0 1 2 3} {
        if {![dict exists $ends $band]} {
            error "bandrule: band $band is missing from the band ends"
        }
        set pair [dict get $ends $band]
        if {[llength $pair] != 2} {
            error "bandrule: band $band needs {top bottom}, got \"$pair\""
        }
        lassign $pair top bottom
        set top [Number $top "top of band $band"]
        set bottom [Number $bottom "bottom of band $band"]
        if {$bottom >= $top} {
            error "bandrule: band $band has its bottom [Ghz $bottom] at or above its top [Ghz $top]"
        }
        dict set checked $band [list $top $bottom]
    }
    return $checked
}

proc bandrule::Ghz {value} {
    format "%.3f GHz" [expr {$value / 1e9}]
}

# ==============================================================================
# Rule
# ==============================================================================

# Margin that the target needs to either bound: 8 fine steps, the step
# growing as f squared, plus half the lock range.
proc bandrule::need {target} {
    variable fine_codes
    variable fine_step_6g
    variable half_lock_range
    set target [Number $target target]
    expr {$fine_codes * $fine_step_6g * ($target / 6e9) ** 2 + $half_lock_range}
}

# Bounds of every band over the ramp: dict of band to {hot_top cold_bottom}.
proc bandrule::bounds {ends} {
    variable top_slow_hot
    variable bottom_fast_cold
    variable top_drop
    variable bottom_rise
    set result [dict create]
    dict for {band pair} [Ends $ends] {
        lassign $pair top bottom
        set hot [expr {max($top / $top_drop, [lindex $top_slow_hot $band] * 1e9)}]
        set cold [expr {min($bottom * $bottom_rise, [lindex $bottom_fast_cold $band] * 1e9)}]
        dict set result $band [list $hot $cold]
    }
    return $result
}

# The band that serves the target with the most balanced margin, as the
# logic's calibration chooses it (rtl/sequencer.sv, in counts of 7.8125 MHz):
# of the bands whose measured ends lie more than one count beyond the target,
# the one whose smaller spare, hot top - (f + m) or (f - m) - cold bottom, is
# the largest. The spares are kept in hertz here, not rounded to counts. Returns a dict: band, need (Hz), hot_top and cold_bottom of
# that band (Hz), spare_high and spare_low (bound beyond target and need, as
# a share of the target), balance (the smaller spare, as a share of the
# target) and bounds of every band. Equal balance goes to the faster band.
proc bandrule::choose {ends target} {
    variable count_hz
    set target [Number $target target]
    set checked [Ends $ends]
    set bounds [bounds $checked]
    set need [need $target]
    set upper [expr {$target + $need}]
    set lower [expr {$target - $need}]

    set best {}
    foreach band {0 1 2 3} {
        lassign [dict get $bounds $band] hot cold
        lassign [dict get $checked $band] top bottom
        if {$upper > $hot || $lower < $cold} continue
        if {$top <= $target + $count_hz || $bottom >= $target - $count_hz} continue
        set balance [expr {min($hot - $upper, $lower - $cold) / $target}]
        if {$best eq "" || $balance > [dict get $best balance]} {
            set best [dict create band $band balance $balance hot_top $hot cold_bottom $cold]
        }
    }

    if {$best eq ""} {
        set text {}
        dict for {band pair} $bounds {
            lassign $pair hot cold
            lappend text "band $band [Ghz $cold] to [Ghz $hot]"
        }
        error [format "bandrule: no band serves %s, which needs %s to %s over the ramp (%s)" \
            [Ghz $target] [Ghz $lower] [Ghz $upper] [join $text ", "]]
    }

    dict set best need $need
    dict set best spare_high [expr {([dict get $best hot_top] - $upper) / $target}]
    dict set best spare_low [expr {($lower - [dict get $best cold_bottom]) / $target}]
    dict set best bounds $bounds
    return $best
}
