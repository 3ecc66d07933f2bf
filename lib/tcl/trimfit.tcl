# ------------------------------------------------------------------------------
# trimfit.tcl    timing null, trim step and trim choice from decisions
# ------------------------------------------------------------------------------
# A decision is 1 when the sampler reads the ring fast (bb_early xor bb_pol,
# the tracker raising F). Offsets are in ps after the lock point, and a ring
# ahead of the null reads fast. A higher trim code moves the null later.

source [file join [file dirname [file normalize [info script]]] pulseresp.tcl]

namespace eval trimfit {}

proc trimfit::Number {value where} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "trimfit: $where is not a finite number: \"$value\""
    }
    return [expr {double($value)}]
}

proc trimfit::Code {value bits} {
    if {![string is integer -strict $value] || $value < 0 || $value >= (1 << $bits)} {
        error "trimfit: trim code \"$value\" lies outside 0 to [expr {(1 << $bits) - 1}]"
    }
    return [expr {int($value)}]
}

# ==============================================================================
# Null of one scan
# ==============================================================================
# SCAN is a list of {offset_ps decision} at one code. Returns {null_ps
# resolution_ps}. A scan whose decisions do not change, or that reads slow
# ahead of the null, fails with the side it missed.

proc trimfit::null {scan} {
    set pairs {}
    foreach pair $scan {
        if {[llength $pair] != 2} {
            error "trimfit: scan point \"$pair\" is not {offset decision}"
        }
        lassign $pair offset decision
        set offset [Number $offset "scan offset"]
        if {$decision ni {0 1}} {
            error "trimfit: decision \"$decision\" is not 0 or 1"
        }
        lappend pairs [list $offset $decision]
    }
    if {[llength $pairs] < 2} {
        error "trimfit: a scan needs two points or more"
    }
    set pairs [lsort -real -index 0 $pairs]
    set fast 0
    foreach pair $pairs { incr fast [lindex $pair 1] }
    if {$fast == [llength $pairs]} {
        error [format "trimfit: every point of the scan from %+.2f to %+.2f ps reads fast, the null lies before it" \
            [lindex $pairs 0 0] [lindex $pairs end 0]]
    }
    if {$fast == 0} {
        error [format "trimfit: every point of the scan from %+.2f to %+.2f ps reads slow, the null lies after it" \
            [lindex $pairs 0 0] [lindex $pairs end 0]]
    }
    lassign [pulseresp::flip $pairs] flip resolution
    # the side of the change must be slow below and fast above
    set below 0
    set above 0
    set count_below 0
    set count_above 0
    foreach pair $pairs {
        lassign $pair offset decision
        if {$offset < $flip} {
            incr count_below
            incr below $decision
        } else {
            incr count_above
            incr above $decision
        }
    }
    if {$below * $count_above > $above * $count_below} {
        error "trimfit: the scan reads fast behind the change and slow ahead of it"
    }
    list $flip $resolution
}

# ==============================================================================
# Trim step
# ==============================================================================
# ps per code from the nulls at two codes. A trim that does not move the null
# later as the code rises fails.

proc trimfit::step {code_a null_a code_b null_b {bits 7}} {
    set code_a [Code $code_a $bits]
    set code_b [Code $code_b $bits]
    set null_a [Number $null_a "null"]
    set null_b [Number $null_b "null"]
    if {$code_a == $code_b} {
        error "trimfit: the step needs two different codes"
    }
    set step [expr {($null_b - $null_a) / ($code_b - $code_a)}]
    if {$step <= 0} {
        error [format "trimfit: the null moves %.3f ps a code, not later as the code rises" $step]
    }
    return $step
}

# ==============================================================================
# Trim choice
# ==============================================================================

# Code whose null the line through NULL at NOMINAL with STEP puts nearest
# TARGET (all ps). Fails when that code lies outside the trim.
proc trimfit::expected {nominal null step target {bits 7}} {
    set nominal [Code $nominal $bits]
    set null [Number $null "null"]
    set step [Number $step "step"]
    set target [Number $target "target"]
    if {$step <= 0} {
        error "trimfit: step $step is not positive"
    }
    set code [expr {$nominal + round(($target - $null) / $step)}]
    set top [expr {(1 << $bits) - 1}]
    if {$code < 0 || $code > $top} {
        error [format "trimfit: the trim runs off its %s end: the null would need code %d, the trim spans 0 to %d" \
            [expr {$code < 0 ? "bottom" : "top"}] $code $top]
    }
    return $code
}

# ROWS, a list of {code bit}, checked and with each code made an integer of
# BITS bits. ROW, NAME and BIT_NAME word the errors: "ROW "r" is not {code
# NAME}" and "BIT_NAME "b" is not 0 or 1".
proc trimfit::Code_bits {rows bits row name bit_name} {
    set pairs {}
    foreach pair $rows {
        if {[llength $pair] != 2} {
            error "trimfit: $row \"$pair\" is not {code $name}"
        }
        lassign $pair code bit
        set code [Code $code $bits]
        if {$bit ni {0 1}} {
            error "trimfit: $bit_name \"$bit\" is not 0 or 1"
        }
        lappend pairs [list $code $bit]
    }
    return $pairs
}

# The code that the logic's search stores from DECISIONS, a list of {code
# decision} with the ring held at the centre of the lock range: the lowest
# code that reads slow, every lower code reading fast. A change that falls
# outside the scanned codes at either end of the trim fails, and so does one
# that falls outside the scanned codes inside it, with the side to move to.
proc trimfit::pick {decisions {bits 7}} {
    set pairs [Code_bits $decisions $bits decision decision decision]
    if {![llength $pairs]} {
        error "trimfit: no decisions to search"
    }
    set pairs [lsort -integer -index 0 $pairs]
    set top [expr {(1 << $bits) - 1}]
    set first [lindex $pairs 0 0]
    set last [lindex $pairs end 0]
    set chosen ""
    foreach pair $pairs {
        lassign $pair code decision
        if {$chosen eq "" && !$decision} {
            set chosen $code
        } elseif {$chosen ne "" && $decision} {
            error "trimfit: the decision at the centre reads fast again at code $code above slow at code $chosen, not monotonic"
        }
    }
    if {$chosen eq ""} {
        if {$last == $top} {
            error "trimfit: the trim runs off its top end: code $top still reads fast at the centre"
        }
        error "trimfit: every code from $first to $last reads fast at the centre, search above $last"
    }
    if {$chosen == $first} {
        if {$first == 0} {
            error "trimfit: the trim runs off its bottom end: code 0 already reads slow at the centre"
        }
        error "trimfit: every code from $first to $last reads slow at the centre, search below $first"
    }
    return $chosen
}

# ==============================================================================
# Worst
# ==============================================================================

# the value of largest magnitude, sign kept
proc trimfit::worst {values} {
    if {![llength $values]} {
        error "trimfit: no values to take the worst of"
    }
    set worst ""
    foreach value $values {
        set value [Number $value "value"]
        if {$worst eq "" || abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# ==============================================================================
# Preset trims
# ==============================================================================

# bb_pol that the logic sees at the lock point ZERO (phase): the polarity
# latched by every pulse of RESPONSE ({phase dtheta early pol} each) within
# WINDOW of a cycle of it. The pulses there must agree.
proc trimfit::lock_pol {response zero {window 0.05}} {
    set zero [Number $zero "lock point"]
    set pols {}
    foreach record $response {
        if {[llength $record] != 4} {
            error "trimfit: response record \"$record\" is not {phase dtheta early pol}"
        }
        lassign $record phase - - pol
        set phase [Number $phase "response phase"]
        if {$pol ni {0 1}} {
            error "trimfit: polarity \"$pol\" is not 0 or 1"
        }
        set apart [expr {($phase - $zero) - round($phase - $zero)}]
        if {abs($apart) <= $window} {
            lappend pols $pol
        }
    }
    if {![llength $pols]} {
        error [format "trimfit: no pulse of the response lies within %.3f cycle of the lock point at %.4f" \
            $window $zero]
    }
    if {[llength [lsort -unique $pols]] > 1} {
        error [format "trimfit: the pulses within %.3f cycle of the lock point at %.4f read bb_pol 0 and 1" \
            $window $zero]
    }
    lindex $pols 0
}

# {trim_zero trim_one}, the codes that the line through each lock point's
# untrimmed null with STEP puts nearest its centre (ps after the lock
# point), stored by the bb_pol that each lock point reads. POLS must hold
# one lock point of each polarity.
proc trimfit::preset {untrimmed centres step pols {nominal 64} {bits 7}} {
    if {[llength $untrimmed] != 2 || [llength $centres] != 2 || [llength $pols] != 2} {
        error "trimfit: a preset needs a null, a centre and a polarity at each of two lock points"
    }
    if {[lsort $pols] ne {0 1}} {
        error "trimfit: the lock points read bb_pol [join $pols { and }], not one of each"
    }
    set codes [dict create]
    foreach null $untrimmed centre $centres pol $pols {
        dict set codes $pol [expected $nominal $null $step $centre $bits]
    }
    list [dict get $codes 0] [dict get $codes 1]
}

# ==============================================================================
# bb_pol against the trim
# ==============================================================================
# UP and DOWN are the phases (cycles) at which bb_pol turns from 0 to 1 and
# from 1 to 0 as the phase grows, the flips at one trim code.

# bb_pol at PHASE
proc trimfit::pol_level {up down phase} {
    set up [Number $up "bb_pol rise"]
    set down [Number $down "bb_pol fall"]
    set phase [Number $phase "phase"]
    set span [pulseresp::Fold [expr {$down - $up}]]
    if {$span == 0.0} {
        error "trimfit: bb_pol rises and falls at the same phase $up"
    }
    expr {[pulseresp::Fold [expr {$phase - $up}]] < $span ? 1 : 0}
}

# Signed distance in ps of CENTRE (a phase) from the nearer flip of FLIPS
# ({up down} at one code), positive when bb_pol at CENTRE reads as it does
# with the flips NOMINAL of the nominal code. PERIOD is in seconds.
proc trimfit::pol_margin {centre period flips nominal} {
    set period [Number $period "period"]
    if {$period <= 0} {
        error "trimfit: period $period is not positive"
    }
    foreach pair [list $flips $nominal] {
        if {[llength $pair] != 2} {
            error "trimfit: bb_pol flips \"$pair\" are not {up down}"
        }
    }
    lassign $flips up down
    set level [pol_level $up $down $centre]
    set home [pol_level {*}$nominal $centre]
    set distance ""
    foreach flip $flips {
        set apart [expr {$centre - $flip}]
        set apart [expr {abs($apart - round($apart))}]
        if {$distance eq "" || $apart < $distance} { set distance $apart }
    }
    expr {($level == $home ? 1.0 : -1.0) * $distance * $period * 1e12}
}

# ROWS is a list of {name value}. Returns the row of least value, the first
# of equal ones.
proc trimfit::least {rows} {
    if {![llength $rows]} {
        error "trimfit: no rows to take the least of"
    }
    set result ""
    foreach row $rows {
        if {[llength $row] != 2} {
            error "trimfit: row \"$row\" is not {name value}"
        }
        lassign $row name value
        set value [Number $value "value of $name"]
        if {$result eq "" || $value < [lindex $result 1]} {
            set result [list $name $value]
        }
    }
    return $result
}

# EDGES is a list of {code pol} at one lock point, in time order. Returns
# how many edges read bb_pol otherwise than the first edge at code NOMINAL.
proc trimfit::pol_changes {edges {nominal 64} {bits 7}} {
    set nominal [Code $nominal $bits]
    set pairs [Code_bits $edges $bits edge pol polarity]
    set first [lsearch -exact -index 0 $pairs $nominal]
    if {$first < 0} {
        error "trimfit: no edge at the nominal code $nominal"
    }
    set home [lindex $pairs $first 1]
    set changes 0
    foreach pair $pairs {
        if {[lindex $pair 1] != $home} { incr changes }
    }
    return $changes
}

# PAIRS is a list of {low high}, the decision (1 for bb_early XOR bb_pol, as
# the logic takes it) of a dropped edge at the lowest and at the highest code
# of the trim. Returns how many pairs read the same, which leaves the search
# no change of sign between its ends.
proc trimfit::end_errors {pairs} {
    if {![llength $pairs]} {
        error "trimfit: no end pairs given"
    }
    set errors 0
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "trimfit: end pair \"$pair\" is not {low high}"
        }
        foreach value $pair {
            if {$value ni {0 1}} {
                error "trimfit: decision \"$value\" is not 0 or 1"
            }
        }
        if {[lindex $pair 0] == [lindex $pair 1]} { incr errors }
    }
    return $errors
}

# ==============================================================================
# Seeds
# ==============================================================================

# codes left between CODE and the nearer end of the trim
proc trimfit::margin {code {bits 7}} {
    set code [Code $code $bits]
    expr {min($code, (1 << $bits) - 1 - $code)}
}

# dtheta a cycle at ZERO, from the nearest pulse of PULSES either side
proc trimfit::Slope {pulses zero} {
    set zero [Number $zero "lock point"]
    set before ""
    set after ""
    foreach pair $pulses {
        if {[llength $pair] != 2} {
            error "trimfit: pulse \"$pair\" is not {phase dtheta}"
        }
        lassign $pair phase dtheta
        set offset [expr {[Number $phase "phase"] - $zero}]
        set offset [expr {$offset - round($offset)}]
        set pair [list $offset [Number $dtheta "dtheta"]]
        if {$offset < 0 && ($before eq "" || $offset > [lindex $before 0])} { set before $pair }
        if {$offset > 0 && ($after eq "" || $offset < [lindex $after 0])} { set after $pair }
    }
    if {$before eq "" || $after eq ""} {
        error "trimfit: no pulse on both sides of the lock point at $zero"
    }
    set slope [expr {([lindex $after 1] - [lindex $before 1]) / ([lindex $after 0] - [lindex $before 0])}]
    if {$slope >= 0} {
        error [format "trimfit: the response rises through the lock point at %.4f (%.3f a cycle)" $zero $slope]
    }
    return $slope
}

# Centres of a seed's lock range. A seed's own run holds only the pulses
# 0.02 cycle either side of each lock point and those at the peaks, and on
# a sine-like branch a line from a near pulse to a peak 0.1 cycle out reads
# a centre 0.037 cycle out at 0.047. The seed's centre is therefore read on
# the nominal branch, moved to the seed's lock point and scaled by the ratio of the
# slopes that the near pulses of both runs give. NOMINAL and SEED are dicts:
# pulses (nominal: the whole response), zeros, and for NOMINAL near (its
# lock-point run's pulses). Returns a dict: offset_hz, centres, slopes
# (seed over nominal, each lock point) and own (the centres on the seed's
# own pulses, empty where they have none).
proc trimfit::seed_centres {nominal seed f_ref} {
    set range [pulseresp::lock_range [dict get $seed pulses] $f_ref]
    set offset [expr {([dict get $range low_hz] + [dict get $range high_hz]) / 2.0}]
    set target [expr {-$offset / $f_ref}]
    set result [dict create offset_hz $offset centres {} slopes {} own {}]
    foreach zero [dict get $seed zeros] home [dict get $nominal zeros] {
        if {$zero eq "" || $home eq ""} {
            error "trimfit: the seed and the nominal run differ in their lock points"
        }
        set ratio [expr {[Slope [dict get $seed pulses] $zero] / [Slope [dict get $nominal near] $home]}]
        set phase [pulseresp::hold_phase [dict get $nominal pulses] $home [expr {$target / $ratio}]]
        set shift [expr {$phase - $home}]
        set shift [expr {$shift - round($shift)}]
        dict lappend result centres [pulseresp::Fold [expr {$zero + $shift}]]
        dict lappend result slopes $ratio
        if {[catch {pulseresp::hold_phase [dict get $seed pulses] $zero $target} own]} {
            set own ""
        }
        dict lappend result own $own
    }
    return $result
}

# ROWS is a list of {name residual_ps code}, one a seed, ratio and lock
# point. Returns a dict: worst (residual of largest magnitude, sign kept),
# worst_name, misses (rows beyond LIMIT ps), margin (fewest codes left to an
# end of the trim) and margin_name.
proc trimfit::seed_summary {rows limit {bits 7}} {
    set limit [Number $limit "limit"]
    if {![llength $rows]} {
        error "trimfit: no seed rows to sum up"
    }
    set result [dict create worst "" worst_name "" misses 0 margin "" margin_name ""]
    foreach row $rows {
        if {[llength $row] != 3} {
            error "trimfit: seed row \"$row\" is not {name residual code}"
        }
        lassign $row name residual code
        set residual [Number $residual "residual of $name"]
        set left [margin $code $bits]
        if {abs($residual) > $limit} {
            dict incr result misses
        }
        if {[dict get $result worst] eq "" || abs($residual) > abs([dict get $result worst])} {
            dict set result worst $residual
            dict set result worst_name $name
        }
        if {[dict get $result margin] eq "" || $left < [dict get $result margin]} {
            dict set result margin $left
            dict set result margin_name $name
        }
    }
    return $result
}
