#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# model.tcl    phase-domain model of the loop: start, relock and drift
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib tcl bench.tcl]
source [file join $root lib tcl ringfit.tcl]
source [file join $root lib tcl trimfit.tcl]
source [file join $root lib tcl slips.tcl]
source [file join $root lib tcl relock.tcl]
source [file join $root benches lib model_deck.tcl]

namespace eval model {
    variable root      $::root
    variable f_ref     250e6
    variable period_ns 4.0

    # run lengths, reference cycles; a calibration with centring took up to
    # 51,654 cycles (ss_hot from C = 45) in the model runs of the note on
    # the centring hop
    variable cal_cycles    60000
    variable ramp_cycles   250000
    variable change_cycles 48
    variable settle_cycles 200
    variable phases        24

    # ends of the temperature ramps
    variable cold -20.0
    variable hot  110.0

    # nominal trim code, and +1 as a higher code moves the null later
    variable trim_nominal 64
    variable trim_sign    1
    variable trim_top     127

    # Jitter of the ring, fs rms a ring cycle, until the jitter bench gives
    # its own. A ring oscillator with a figure of merit of -160 dBc/Hz at
    # 1.3 mW and 6.0 GHz has -85.6 dBc/Hz at 1 MHz, which is 113 fs a cycle.
    # The lower round figure is taken because less jitter lets an arrival
    # at the pull's unstable point crawl longer.
    variable jitter_fs 100.0

    # seed of each run's jitter sequence
    variable seeds {
        start_bottom 1 start_top 2 ramp_up_n12 3 ramp_down_n12 4 ramp_up_n24 5 ramp_down_n24 6
    }
}

# ==============================================================================
# Ratio changes
# ==============================================================================
# Every ordered pair once: steps of d = 1 .. 6 around the seven indices,
# each round returning to the index it began at. The arrival phase is moved
# by phase / phases of a ring cycle at every change, through the model's
# offset input on the falling edge after the request, while injection is off.

proc model::circuit {start} {
    set order {}
    for {set d 1} {$d <= 6} {incr d} {
        set index $start
        for {set k 0} {$k < 7} {incr k} {
            set next [expr {($index + $d) % 7}]
            lappend order [list $index $next]
            set index $next
        }
    }
    return $order
}

# requests and offset points for a run of changes from cycle first on
proc model::changes {start first phase_list} {
    variable change_cycles
    variable phases
    set requests {}
    set offset {0 0.0}
    set total 0.0
    set cycle $first
    set plan {}
    foreach phase $phase_list {
        foreach pair [circuit $start] {
            lassign $pair from to
            lappend requests $cycle $to
            set total [expr {$total + double($phase) / $phases}]
            lappend offset [expr {$cycle + 1}] [expr {$total - double($phase) / $phases}] \
                           [expr {$cycle + 1.001}] $total
            lappend plan [list $cycle $from $to $phase]
            incr cycle $change_cycles
        }
    }
    return [list $requests $offset $plan $cycle]
}

# ==============================================================================
# Measures on one run
# ==============================================================================

proc model::ratio_n {index} {
    expr {12 + 2 * $index}
}

# table after calibration, checked entry by entry against N f_ref
proc model::cal_errors {params result temp} {
    variable f_ref
    set tables [dict get $result tables]
    set done [lsearch [dict get $result cal_done] 1]
    if {$done < 0 || [lsearch [dict get $result cal_fail] 1] >= 0} {
        puts "note: calibration at $temp C failed or did not end"
        return 7
    }

    # The bench's requests and arrival offsets begin at cal_cycles, so a
    # calibration still running in the settle window before them is hit by
    # them and would be judged on a disturbed run.
    variable cal_cycles
    variable settle_cycles
    if {$done > $cal_cycles - $settle_cycles} {
        puts "note: calibration at $temp C ended on cycle $done, later than the\
              [expr {$cal_cycles - $settle_cycles}] that the bench allows"
        return 7
    }
    set first [lindex $tables 0]
    if {[lindex $first 0] ne "calibrated"} {
        error "model: the first table printed is '[lindex $first 0]', not the calibrated one"
    }
    set errors 0
    set index 0
    set half_range [expr {[dict get $params pull_peak] * $f_ref}]
    foreach entry [lindex $first 1] {
        lassign $entry band coarse fine
        set f [ringfit::f_free $params $band $coarse $fine $temp]
        set target [expr {[ratio_n $index] * $f_ref}]
        if {abs($f - $target) > $half_range} {
            puts [format "note: entry N %d at band %d C %d F %d runs at %.4f GHz, not %.3f" \
                [ratio_n $index] $band $coarse $fine [expr {$f / 1e9}] [expr {$target / 1e9}]]
            incr errors
        }
        incr index
    }
    return $errors
}

# lock at the initial ratio before the first request
proc model::first_lock {result ratio first} {
    variable settle_cycles
    set locked [lrange [dict get $result locked] [expr {$first - $settle_cycles}] [expr {$first - 1}]]
    if {[lsearch $locked 0] >= 0} {
        error "model: not locked over the $settle_cycles cycles before the first request at $first"
    }
    set phases [lrange [dict get $result theta] [expr {$first - $settle_cycles}] [expr {$first - 1}]]
    return [dict get [slips::count $phases $ratio $settle_cycles] slips]
}

# Worst relock over the planned changes, the count that did not hold and
# the count slower than slow_ns. A change that did not hold counts as its
# whole interval, the least its relock can be.
proc model::relocks {result plan label {slow_ns 100.0}} {
    variable change_cycles
    variable period_ns
    variable phases
    set worst 0.0
    set failures 0
    set slow 0
    foreach step $plan {
        lassign $step cycle from to phase
        set last [expr {$cycle + $change_cycles - 1}]
        set theta [lrange [dict get $result theta] $cycle $last]
        set locked [lrange [dict get $result locked] $cycle $last]
        set case "$label change N [ratio_n $from] to [ratio_n $to] at phase $phase/$phases"
        if {[catch {relock::time $theta $locked [ratio_n $to] $period_ns} time]} {
            puts "note: $case: $time"
            incr failures
            set time [expr {$change_cycles * $period_ns}]
        } elseif {$time > $slow_ns} {
            puts [format "note: %s relocked in %.0f ns" $case $time]
        }
        if {$time > $slow_ns} {
            incr slow
        }
        set worst [expr {max($worst, $time)}]
    }
    return [list $worst $failures $slow]
}

# Distance of each stored entry's free-running frequency at temp from the
# centre of the model's lock range at its ratio, MHz, signed, one per entry
proc model::centre_errors {params entries temp} {
    variable f_ref
    if {[llength $entries] != 7} {
        error "model: the table holds [llength $entries] entries, not 7"
    }
    set errors {}
    set index 0
    foreach entry $entries {
        lassign $entry band coarse fine
        foreach value [list $band $coarse $fine] {
            if {![string is integer -strict $value]} {
                error "model: table entry '$entry' is not a band and two codes"
            }
        }
        lassign [ringfit::lock_range $params [ratio_n $index] $f_ref] low high
        set f [ringfit::f_free $params $band $coarse $fine $temp]
        lappend errors [expr {($f - ($low + $high) / 2.0) / 1e6}]
        incr index
    }
    return $errors
}

# largest magnitude in a list of signed figures
proc model::worst {values} {
    if {![llength $values]} {
        error "model: no figures to take the worst of"
    }
    set worst 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "model: figure '$value' is not a number"
        }
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return [expr {abs($worst)}]
}

# least distance of any stored trim from either end of its range, codes
proc model::trim_margin {entries} {
    variable trim_top
    set least $trim_top
    foreach entry $entries {
        foreach trim [lrange $entry 3 4] {
            if {![string is integer -strict $trim] || $trim < 0 || $trim > $trim_top} {
                error "model: table entry '$entry' holds no trim within 0 to $trim_top"
            }
            set least [expr {min($least, $trim, $trim_top - $trim)}]
        }
    }
    return $least
}

# bb_pol at ring phase PHASE with trim code TRIM and the ring at F, as
# model/ring_phase.va reads it: 1 from the up flip to the down flip
proc model::pol_level {params phase trim f} {
    set moved [expr {($trim - [dict get $params trim_nominal]) * $f}]
    set up [expr {[dict get $params pol_up] + [dict get $params pol_up_step_s] * $moved}]
    set down [expr {[dict get $params pol_down] + [dict get $params pol_down_step_s] * $moved}]
    trimfit::pol_level $up $down $phase
}

# Timing sampler's null after the trim that the logic stored, ps, at every
# entry and lock point. A lock point takes the trim of bb_pol = 1 when it
# reads 1 with that trim, the ring at N f_ref, else the trim of bb_pol = 0.
proc model::trimmed_nulls {params entries} {
    variable f_ref
    set lock [dict get $params lock_phase]
    set step [expr {[dict get $params trim_sign] * [dict get $params trim_step_s] * 1e12}]
    set nominal [dict get $params trim_nominal]
    set nulls {}
    set index 0
    foreach entry $entries {
        lassign $entry band coarse fine trim_zero trim_one
        set share [expr {([ratio_n $index] - 12) / 12.0}]
        set f [expr {[ratio_n $index] * $f_ref}]
        foreach point {a b} phase [list $lock [expr {$lock + 0.5}]] {
            set untrimmed [expr {([dict get $params null_${point}_n12_s] * (1 - $share)
                                  + [dict get $params null_${point}_n24_s] * $share) * 1e12}]
            set one [pol_level $params $phase $trim_one $f]
            set trim [expr {$one ? $trim_one : $trim_zero}]
            lappend nulls [expr {$untrimmed + ($trim - $nominal) * $step}]
        }
        incr index
    }
    return $nulls
}

# least headroom in fine steps of the entry's band over the temperature
# range, from the model's own f_fr: distance of the target to either band
# end over the local fine step
proc model::headroom {params entry target} {
    variable cold
    variable hot
    lassign $entry band coarse fine
    set least 1e9
    for {set temp $cold} {$temp <= $hot} {set temp [expr {$temp + 5.0}]} {
        set top [ringfit::f_free $params $band 0 0 $temp]
        set bottom [ringfit::f_free $params $band 45 189 $temp]
        set step [expr {[ringfit::f_free $params $band $coarse [expr {min($fine, 188)}] $temp]
                        - [ringfit::f_free $params $band $coarse [expr {min($fine, 188) + 1}] $temp]}]
        if {$step <= 0} {
            error "model: fine step at band $band C $coarse F $fine is not positive"
        }
        set least [expr {min($least, ($top - $target) / $step, ($target - $bottom) / $step)}]
    }
    return $least
}

# ==============================================================================
# Runs
# ==============================================================================

proc model::folder {name} {
    file join [bench::env SIGNOFF_DIR] model $name
}

# cold start at temp from one code end, then every change at half the
# arrival phases
proc model::start_run {params name temp top start phase_list} {
    variable cal_cycles
    variable seeds
    lassign [changes $start $cal_cycles $phase_list] requests offset plan stop
    set scenario [dict create cycles [expr {$stop + 8}] release 4 ratio $start search_top $top \
        requests $requests temp [list 0 $temp] offset $offset seed [dict get $seeds $name]]
    set result [model_deck::run [folder $name] "model $name" $params $scenario]
    set errors [cal_errors $params $result $temp]
    if {[catch {first_lock $result [ratio_n $start] $cal_cycles} slipped]} {
        puts "note: $name: $slipped"
        incr errors
    } elseif {$slipped} {
        incr errors
    }
    lassign [relocks $result $plan $name] worst failures slow
    set calibrated [lindex [dict get $result tables] 0 1]
    set outcome [dict create cal_errors $errors relock_ns $worst relock_failures $failures \
        relock_slow $slow cycles [dict get $scenario cycles] \
        cal_end [lsearch [dict get $result cal_done] 1] band_n24 [lindex $calibrated 6 0]]

    # centring of the calibrated table
    if {[lindex [dict get $result tables] 0 0] eq "calibrated"} {
        set centre [centre_errors $params $calibrated $temp]
        set nulls [trimmed_nulls $params $calibrated]
        puts "note: $name: entries from the lock range's centre (MHz)\
              [join [lmap value $centre {format %+.2f $value}]]"
        puts "note: $name: trimmed nulls, lock points a and b a ratio (ps)\
              [join [lmap value $nulls {format %+.2f $value}]]"
        dict set outcome centre_error_mhz [worst $centre]
        dict set outcome trim_margin [trim_margin $calibrated]
    }
    return $outcome
}

# calibrate at one end of the range, ramp to the other in 1 ms at ratio
# index start, then every change at every arrival phase
proc model::ramp_run {params name from to start with_changes} {
    variable cal_cycles
    variable ramp_cycles
    variable phases
    variable f_ref
    set ramp_end [expr {$cal_cycles + $ramp_cycles}]
    set first [expr {$ramp_end + 100}]
    if {$with_changes} {
        set phase_list {}
        for {set k 0} {$k < $phases} {incr k} {
            lappend phase_list $k
        }
        lassign [changes $start $first $phase_list] requests offset plan stop
    } else {
        set requests {}
        set offset {0 0.0}
        set plan {}
        set stop $first
    }
    variable seeds
    set scenario [dict create cycles [expr {$stop + 8}] release 4 ratio $start search_top 0 \
        requests $requests temp [list 0 $from $cal_cycles $from $ramp_end $to] offset $offset \
        seed [dict get $seeds $name]]
    set result [model_deck::run [folder $name] "model $name" $params $scenario]
    # A ramp after a failed calibration judges nothing, so its figures are
    # left out and their rows fail.
    set cal_end [lsearch [dict get $result cal_done] 1]
    if {[cal_errors $params $result $from] != 0} {
        puts "note: $name: calibration at $from C did not give a clean table; the run is not judged"
        return [dict create cycles [dict get $scenario cycles] cal_end $cal_end judged 0]
    }
    if {[catch {first_lock $result [ratio_n $start] $cal_cycles} message]} {
        puts "note: $name: $message; the run is not judged"
        return [dict create cycles [dict get $scenario cycles] cal_end $cal_end judged 0]
    }

    # slips over the ramp and the cycles up to the first change
    set theta [lrange [dict get $result theta] $cal_cycles [expr {$first - 1}]]
    set counted [slips::count $theta [ratio_n $start] [expr {$first - $cal_cycles}]]
    set locked [lrange [dict get $result locked] $cal_cycles [expr {$first - 1}]]
    set drops [expr {[llength [lsearch -all $locked 0]]}]
    puts "note: $name: [dict get $counted slips] slips, [dict get $counted moves] lock-point moves,\
          locked low on $drops cycles over the ramp"

    set outcome [dict create cycles [dict get $scenario cycles] slips [dict get $counted slips] \
        cal_end $cal_end judged 1 band_entry [lindex [lindex [dict get $result tables] 0] 1 $start]]
    if {$with_changes} {
        set table [lindex [dict get $result tables] 1]
        if {[lindex $table 0] ne "request"} {
            error "model: $name: no table printed at the first request"
        }
        lassign [lindex $table 1 6] band coarse fine
        set f [ringfit::f_free $params $band $coarse $fine $to]
        dict set outcome residual_mhz [expr {abs($f - 24 * $f_ref) / 1e6}]
        lassign [relocks $result $plan $name] worst failures slow
        dict set outcome relock_ns $worst
        dict set outcome relock_failures $failures
        dict set outcome relock_slow $slow
    }
    return $outcome
}

# CPU seconds of each part of a bench, printed with its figures
namespace eval model {
    variable parts {}
}

proc model::part {name script} {
    variable parts
    set start [bench::cpu_children]
    set result [uplevel 1 $script]
    set before [expr {[dict exists $parts $name] ? [dict get $parts $name] : 0.0}]
    dict set parts $name [expr {$before + [bench::cpu_children] - $start}]
    return $result
}

proc model::print_parts {} {
    variable parts
    dict for {name cpu} $parts {
        bench::figure cpu_${name}_s $cpu
    }
}

# A one-pulse sweep that stops on "timestep too small" stops at the first
# reference edge on a stuck iteration, not on the step's accuracy (note on
# the loop bench's ff_cold half step), so it runs once more at 0.8 of the
# step. The sweep is a fit of its own with the ring's frequency given, and
# no other deck of the bench shares its step. A second stop fails. Returns
# the analysed run (onepulse::sweep).
proc model::sweep {band coarse fine args} {
    set saved $onepulse::step_scale
    set status [catch {onepulse::sweep $band $coarse $fine {*}$args} result options]
    if {$status && [lrange [dict get $options -errorcode] 0 1] eq {ONEPULSE STALLED}} {
        puts stderr "model: $result; the sweep runs again at 0.8 of the step"
        set onepulse::step_scale [expr {$saved * 0.8}]
        set status [catch {onepulse::sweep $band $coarse $fine {*}$args} result options]
        set onepulse::step_scale $saved
    }
    if {$status} {
        return -options $options $result
    }
    return $result
}

# ==============================================================================
# Parameters
# ==============================================================================

# The block fits come from benches/lib/fits.tcl (free-running points at
# three temperatures, code lag, period split) and benches/lib/onepulse.tcl
# (codes and one-pulse response), run on the corner's netlist. Until both
# exist the typed first-ring figures of the typical process stand in, and
# the bench says so.
proc model::parameters {} {
    variable root
    set fits [file join $root benches lib fits.tcl]
    set onepulse [file join $root benches lib onepulse.tcl]
    set trimscan [file join $root benches lib trimscan.tcl]
    if {![file exists $fits] || ![file exists $onepulse] || ![file exists $trimscan]} {
        puts "note: ring parameters from the typed first-ring figures (typical process),\
              with a sampler that decides on the lock point and bb_pol fixed at 1/3 and 5/6,\
              the block fits are not in this tree"
        return [jitter [ringfit::typed]]
    }
    uplevel #0 [list source $fits]
    uplevel #0 [list source $onepulse]
    uplevel #0 [list source $trimscan]
    # codes for 3.0 and 6.0 GHz from the fitted points, which saves the
    # ring bench's own code search; the pull is taken at 6.0 GHz, where the
    # ring bench finds a lock range within 8% of the one at 3.0 GHz
    set records [part points {fits::freq_points {-20 45 110}}]
    set temp [dict get [bench::corner] temp]
    set high [fits::codes_for $records $temp 6.0e9]
    set low [fits::codes_for $records $temp 3.0e9]
    set lag [part lag {fits::code_lag $low $high}]
    set split [part split {fits::period_split [dict get $high band] [dict get $high coarse] [dict get $high fine]}]
    set run [part pull {model::sweep [dict get $high band] [dict get $high coarse] \
        [dict get $high fine] -phases 32}]
    set params [ringfit::fit $records $lag $split [onepulse::pulse_records $run]]
    set fit [part nulls {model::sampler_fit $run [dict get $params lock_phase]}]
    puts "note: ring parameters fitted to the block runs at this corner"
    set params [sampler $params $fit]
    pol_figures $params $fit
    return [jitter $params]
}

# ==============================================================================
# Sampler fit
# ==============================================================================
# The untrimmed nulls at both lock points, the trim's step and bb_pol's
# flips at three codes come from a trim scan of the samplers and the pulse
# generator alone, replaying a free cycle of the pull's own sweep
# (trimscan::nulls).

namespace eval model {
    # A flip read at the nominal code may lie this far from the line
    # through codes 0 and 127 beyond the scan's resolution, ps.
    variable pol_slack_ps 0.1
}

# The response's two stable zeros, lock point a first: the one nearest the
# pull's lock_phase, which the model's sampler calls a.
proc model::lock_zeros {response lock_phase} {
    set points [pulseresp::lock_points $response]
    if {[llength $points] != 2} {
        error "model: the response has [llength $points] stable lock points, not 2"
    }
    set zeros [lmap point $points {lindex $point 0}]

    # lock_phase is a zero folded into half a cycle
    set folded 0
    foreach zero $zeros {
        set half [expr {2.0 * ($zero - $lock_phase)}]
        if {abs($half - round($half)) < 1e-6} { set folded 1 }
    }
    if {!$folded} {
        error [format "model: neither stable zero of the response (%s) folds onto the lock phase %.6f" \
            [join [lmap zero $zeros {format %.6f $zero}] " and "] $lock_phase]
    }

    set apart [lmap zero $zeros {
        expr {abs(($zero - $lock_phase) - round($zero - $lock_phase))}
    }]
    if {[lindex $apart 1] < [lindex $apart 0]} {
        set zeros [lreverse $zeros]
    }
    return $zeros
}

# Nulls (ps after lock points a and b), step and bb_pol's flips from the
# sweep RUN, with the lock points ordered as the model takes them. The
# records of the sweep's filling pulses come from a run of their own, so the
# replay is cut from the sweep's own records alone.
proc model::sampler_fit {run lock_phase} {
    set own [dict replace $run records \
        [lrange [dict get $run records] 0 [expr {[dict get $run own_records] - 1}]]]
    set response [onepulse::pulse_records $run]
    set zeros [lock_zeros $response $lock_phase]
    set fit [dict get [trimscan::nulls [dict create sweep [dict create run $own zeros $zeros]]] sweep]
    dict set fit zeros $zeros
    dict set fit period [dict get $run period]
    dict set fit pol [pol_flips $fit]
    pol_agrees [dict get $fit pol] $response $zeros
    return $fit
}

# one list of the fit: as many finite numbers as codes
proc model::Pol_list {fit key count} {
    set values [dict get $fit $key]
    if {[catch {llength $values} length] || $length != $count} {
        error "model: the sampler fit's $key '$values' does not hold one value for each of $count codes"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e3} {
            error "model: the sampler fit's $key holds '$value', not a phase"
        }
    }
    return $values
}

# bb_pol's flips as lines in the trim code, from the trim scan's readings
# in FIT (pol_codes, pol_up, pol_down in cycles in the frame of the zeros,
# pol_resolution_ps) with its zeros (lock points a and b) and period. The
# up flip is taken after lock point a and the down flip after b, each line
# through codes 0 and 127, and the reading at the nominal code must lie on
# it within the resolution and pol_slack_ps. Returns a dict: up_ps and
# down_ps (the lines at the nominal code), up_move_ps and down_move_ps (ps a
# code), read_ps (the readings at the nominal code), off_ps (their distance
# from the lines) and resolution_ps.
proc model::pol_flips {fit} {
    variable pol_slack_ps
    set nominal $::bench::trim_nominal
    set top [expr {(1 << $::bench::trim_bits) - 1}]
    foreach key {pol_codes pol_up pol_down pol_resolution_ps zeros period} {
        if {![dict exists $fit $key]} {
            error "model: the sampler fit lacks $key"
        }
    }
    set codes [dict get $fit pol_codes]
    if {[catch {llength $codes}] || [llength [lsort -unique $codes]] != [llength $codes]
        || [lsearch -not -regexp $codes {^[0-9]+$}] >= 0} {
        error "model: the sampler fit's pol_codes '$codes' are not distinct trim codes"
    }
    foreach code [list 0 $nominal $top] {
        if {[lsearch -exact -integer $codes $code] < 0} {
            error "model: the sampler fit's pol_codes '$codes' lack code $code"
        }
    }
    set resolution [dict get $fit pol_resolution_ps]
    if {![string is double -strict $resolution] || $resolution != $resolution
        || $resolution < 0 || $resolution > 10} {
        error "model: the sampler fit's pol_resolution_ps '$resolution' is not a resolution in ps"
    }
    set period [dict get $fit period]
    if {![string is double -strict $period] || $period <= 0} {
        error "model: the sampler fit's period '$period' is not a ring period"
    }
    set result [dict create resolution_ps $resolution period_ps [expr {$period * 1e12}]]
    foreach name {up down} zero [dict get $fit zeros] point {a b} {
        set phases [Pol_list $fit pol_$name [llength $codes]]

        # ps after the lock point, unwrapped about the nominal reading
        set middle [lindex $phases [lsearch -exact -integer $codes $nominal]]
        set offset [expr {$middle - $zero - round($middle - $zero)}]
        set ps [dict create]
        foreach code $codes phase $phases {
            set apart [expr {$phase - $middle - round($phase - $middle)}]
            dict set ps $code [expr {($offset + $apart) * $period * 1e12}]
        }
        set move [expr {([dict get $ps $top] - [dict get $ps 0]) / double($top)}]
        set line [expr {[dict get $ps 0] + $move * $nominal}]
        set off [expr {[dict get $ps $nominal] - $line}]
        if {abs($off) > $resolution + $pol_slack_ps} {
            error [format "model: bb_pol's %s flip reads %+.2f ps after lock point %s at code %d,\
                %+.2f ps off the line through codes 0 and %d (%+.2f and %+.2f ps), over its\
                resolution of %.2f ps and %.2f ps" $name [dict get $ps $nominal] $point $nominal \
                $off $top [dict get $ps 0] [dict get $ps $top] $resolution $pol_slack_ps]
        }
        dict set result ${name}_ps $line
        dict set result ${name}_move_ps $move
        dict lappend result read_ps [dict get $ps $nominal]
        dict lappend result off_ps $off
    }
    return $result
}

# bb_pol that FLIPS (model::pol_flips) put at each lock point of ZEROS at
# the nominal code must be what the sweep's pulses, which run at that code,
# read there, or the flips are swapped or in another frame.
proc model::pol_agrees {flips response zeros} {
    lassign $zeros zero_a zero_b
    set period_ps [dict get $flips period_ps]
    set up [expr {$zero_a + [dict get $flips up_ps] / $period_ps}]
    set down [expr {$zero_b + [dict get $flips down_ps] / $period_ps}]
    set high [expr {$down - $up - floor($down - $up)}]
    foreach zero $zeros point {a b} {
        set part [expr {$zero - $up - floor($zero - $up)}]
        set level [expr {$part < $high}]
        set read [trimfit::lock_pol $response $zero]
        if {$level != $read} {
            error "model: bb_pol's flips put $level at lock point $point, where the sweep's pulses read $read"
        }
    }
}

# Fitted nulls and step into params. The fit is made at the 6.0 GHz codes
# only, and N = 24's nulls stand for N = 12 as well, which saves a second
# sweep and scan at 3.0 GHz (about 4 CPU minutes). The ring bench's scans
# read the N = 12 nulls 1.6 to 1.8 ps later than N = 24's at tt and ss_hot
# and 0.4 to 0.8 ps earlier at ff_cold, up to about 4.5 trim codes. The
# model's calibration searches its own trims, so that difference moves the
# stored N = 12 trims and the trim margin rather than the trimmed null.
#
# bb_pol's flips and their movement come from the same fit, and N = 24's
# flips stand for N = 12 too: the model keeps them at the same ring phases
# and moves them by the same time a code. Each flip is placed after the
# model's own lock point (a for the up flip, b half a cycle on for the
# down flip) as the scan read it after the sweep's, since the sweep's two
# zeros need not lie exactly half a cycle apart. The flips at N = 12 have
# not been read on any bench.
proc model::sampler {params fit} {
    variable trim_nominal
    variable trim_sign
    lassign [dict get $fit untrimmed] null_a null_b
    foreach ratio {n12 n24} {
        dict set params null_a_${ratio}_s [expr {$null_a * 1e-12}]
        dict set params null_b_${ratio}_s [expr {$null_b * 1e-12}]
    }
    dict set params trim_step_s [expr {[dict get $fit step] * 1e-12}]
    dict set params trim_nominal $trim_nominal
    dict set params trim_sign $trim_sign
    puts [format "note: sampler fitted at %s from a trim scan at the 6.0 GHz codes: untrimmed nulls\
        %+.2f and %+.2f ps after lock points a and b (read to %.2f ps), taken for N = 12 as well;\
        trim %.4f ps a code from %d (nulls %s ps at codes %s); source %.0f ohm" \
        [dict get [bench::corner] name] $null_a $null_b [dict get $fit resolution] \
        [dict get $fit step] $trim_nominal \
        [join [lmap value [dict get $fit step_nulls] {format %+.2f $value}] " and "] \
        [join $trimscan::step_codes " and "] [dict get $fit resistance]]

    # bb_pol's flips as ring phases after the model's own lock points
    set pol [dict get $fit pol]
    set lock [dict get $params lock_phase]
    foreach name {up down} half {0.0 0.5} {
        set phase [expr {$lock + $half + [dict get $pol ${name}_ps] / [dict get $pol period_ps]}]
        dict set params pol_$name [expr {$phase - floor($phase)}]
        dict set params pol_${name}_step_s [expr {[dict get $pol ${name}_move_ps] * 1e-12}]
    }
    lassign [dict get $pol read_ps] read_up read_down
    puts [format "note: bb_pol fitted from the same scan at codes %s: it turns 1 %+.2f ps after lock\
        point a and 0 %+.2f ps after b at code %d (read %+.2f and %+.2f, to %.2f ps), moving %+.4f\
        and %+.4f ps a code; taken for N = 12 at the same phases" \
        [join [dict get $fit pol_codes] ", "] [dict get $pol up_ps] [dict get $pol down_ps] \
        $trim_nominal $read_up $read_down [dict get $pol resolution_ps] \
        [dict get $pol up_move_ps] [dict get $pol down_move_ps]]
    return [ringfit::check $params]
}

# bb_pol's fit as figures
proc model::pol_figures {params fit} {
    set pol [dict get $fit pol]
    bench::figure fit_pol_up [dict get $params pol_up]
    bench::figure fit_pol_down [dict get $params pol_down]
    bench::figure fit_pol_up_ps [dict get $pol up_ps]
    bench::figure fit_pol_down_ps [dict get $pol down_ps]
    bench::figure fit_pol_up_move_ps [dict get $pol up_move_ps]
    bench::figure fit_pol_down_move_ps [dict get $pol down_move_ps]
    bench::figure fit_pol_resolution_ps [dict get $pol resolution_ps]
}

proc model::jitter {params} {
    variable jitter_fs
    dict set params jitter_s [expr {$jitter_fs * 1e-15}]
    puts "note: jitter $jitter_fs fs a ring cycle (stated)"
    return [ringfit::check $params]
}

# ==============================================================================
# Modes
# ==============================================================================
# The six runs go two at a time, each in its own tclsh, which reads the
# parameters and run lengths from a file and prints its notes and one
# result line. Pairs are of equal length so neither waits
# long. A run's CPU reaches this process's children when its pipe closes.

namespace eval model {
    variable pairs {
        {ramp_up_n12 ramp_down_n12}
        {ramp_up_n24 ramp_down_n24}
        {start_bottom start_top}
    }
}

proc model::one_run {params name} {
    variable cold
    variable hot
    variable phases
    set low {}
    set high {}
    for {set k 0} {$k < $phases} {incr k} {
        lappend [expr {$k < $phases / 2 ? "low" : "high"}] $k
    }
    set temp [dict get [bench::corner] temp]
    switch -- $name {
        start_bottom  { start_run $params start_bottom $temp 0 0 $low }
        start_top     { start_run $params start_top $temp 1 6 $high }
        ramp_up_n12   { ramp_run $params ramp_up_n12 $cold $hot 0 1 }
        ramp_down_n12 { ramp_run $params ramp_down_n12 $hot $cold 0 1 }
        ramp_up_n24   { ramp_run $params ramp_up_n24 $cold $hot 6 0 }
        ramp_down_n24 { ramp_run $params ramp_down_n24 $hot $cold 6 0 }
        default       { error "model: no run named '$name'" }
    }
}

proc model::run_pairs {params} {
    variable root
    variable pairs
    set settings [dict create]
    foreach name {cal_cycles ramp_cycles change_cycles settle_cycles phases} {
        dict set settings $name [set [namespace current]::$name]
    }
    set file [bench::write [file join [bench::env SIGNOFF_DIR] model runs.txt] \
        [dict create params $params settings $settings]]
    set script [file join $root benches model.tcl]
    set results [dict create]
    foreach pair $pairs {
        set channels {}
        foreach name $pair {
            lappend channels $name [open [list | tclsh $script run $name $file 2>@1] r]
        }
        foreach {name channel} $channels {
            set text [read $channel]
            if {[catch {close $channel} message]} {
                puts $text
                error "model: run $name failed: $message"
            }
            set result ""
            foreach line [split $text "\n"] {
                if {[regexp {^model_run: (.*)$} $line -> result]} continue
                if {$line ne ""} {
                    puts $line
                }
            }
            if {$result eq "" || [catch {dict size $result}]} {
                error "model: run $name printed no result"
            }
            dict set results $name $result
        }
    }
    return $results
}

proc model::main_model {} {
    variable phases
    set cpu_start [bench::cpu_children]
    set wall_start [clock milliseconds]
    bench::corner
    set params [parameters]
    set runs [run_pairs $params]
    dict with runs {}

    set cal_errors [expr {[dict get $start_bottom cal_errors] + [dict get $start_top cal_errors]}]
    set relock [expr {max([dict get $start_bottom relock_ns], [dict get $start_top relock_ns])}]
    set relock_failures [expr {[dict get $start_bottom relock_failures]
                               + [dict get $start_top relock_failures]}]

    set judged_n12 [expr {[dict get $ramp_up_n12 judged] && [dict get $ramp_down_n12 judged]}]
    set judged_n24 [expr {[dict get $ramp_up_n24 judged] && [dict get $ramp_down_n24 judged]}]
    set headroom 1e9
    if {$judged_n12 && $judged_n24} {
        foreach run [list $ramp_up_n12 $ramp_down_n12] {
            set headroom [expr {min($headroom, [headroom $params [dict get $run band_entry] 3.0e9])}]
        }
        foreach run [list $ramp_up_n24 $ramp_down_n24] {
            set headroom [expr {min($headroom, [headroom $params [dict get $run band_entry] 6.0e9])}]
        }
    }

    # fitted parameters, for the datasheet's table
    bench::figure fit_pull_peak [dict get $params pull_peak]
    bench::figure fit_pull_slope [dict get $params pull_slope]
    bench::figure fit_pull_advance [dict get $params pull_advance]
    bench::figure fit_pull_delay [dict get $params pull_delay]
    bench::figure fit_pull_fall [dict get $params pull_fall]
    bench::figure fit_lock_phase [dict get $params lock_phase]
    bench::figure fit_lock_range_mhz [expr {2.0 * [dict get $params pull_peak] * 250.0}]
    bench::figure fit_tau_ps [expr {[dict get $params tau_s] * 1e12}]
    bench::figure fit_period_split_pct [expr {[dict get $params period_split] * 100.0}]
    bench::figure fit_null_a_ps [expr {[dict get $params null_a_n24_s] * 1e12}]
    bench::figure fit_null_b_ps [expr {[dict get $params null_b_n24_s] * 1e12}]
    bench::figure fit_trim_step_ps [expr {[dict get $params trim_step_s] * 1e12}]
    foreach band {0 3} {
        foreach temp [dict get $params temps] {
            set values [dict get $params freq $band $temp]
            bench::figure [format "fit_b%d_%s_top_ghz" $band [string map {- m} $temp]] \
                [expr {[lindex $values 0] * 1e-9}]
            bench::figure [format "fit_b%d_%s_bottom_ghz" $band [string map {- m} $temp]] \
                [expr {[lindex $values end] * 1e-9}]
        }
    }

    bench::figure cal_errors $cal_errors

    # band that calibration picks for N = 24 at the corner's temperature,
    # from either code end; the loop bench prints the band the rule gives it
    set band_bottom [dict get $start_bottom band_n24]
    set band_top [dict get $start_top band_n24]
    if {![string is integer -strict $band_bottom] || ![string is integer -strict $band_top]} {
        puts "note: no band for N = 24 in the calibrated tables ('$band_bottom', '$band_top');\
              cal_band_n24 is not printed"
    } elseif {$band_bottom == $band_top} {
        bench::figure cal_band_n24 $band_bottom
    } else {
        puts "note: calibration picks band $band_bottom for N = 24 from C = 0\
              and band $band_top from C = 45; cal_band_n24 is not printed"
    }
    # a change that did not hold counts as its whole interval in the worst
    if {$relock_failures} {
        puts "note: $relock_failures changes did not hold lock; each counts as its interval in relock_ns"
    }
    bench::figure relock_ns $relock
    bench::figure relock_failures $relock_failures
    bench::figure relock_slow [expr {[dict get $start_bottom relock_slow] + [dict get $start_top relock_slow]}]
    if {$judged_n12} {
        set drift_failures [expr {[dict get $ramp_up_n12 relock_failures]
                                  + [dict get $ramp_down_n12 relock_failures]}]
        if {$drift_failures} {
            puts "note: $drift_failures changes after a ramp did not hold lock; each counts as its\
                  interval in relock_drift_ns"
        }
        bench::figure relock_drift_ns [expr {max([dict get $ramp_up_n12 relock_ns],
                                                 [dict get $ramp_down_n12 relock_ns])}]
        bench::figure relock_drift_failures $drift_failures
        bench::figure relock_drift_slow [expr {[dict get $ramp_up_n12 relock_slow]
                                               + [dict get $ramp_down_n12 relock_slow]}]
        bench::figure slips_n12 [expr {max([dict get $ramp_up_n12 slips], [dict get $ramp_down_n12 slips])}]
        bench::figure table_residual_mhz [expr {max([dict get $ramp_up_n12 residual_mhz],
                                                    [dict get $ramp_down_n12 residual_mhz])}]
    } else {
        puts "note: a ramp at N = 12 was not judged; relock_drift_ns, slips_n12 and\
              table_residual_mhz are not printed"
    }
    if {$judged_n24} {
        bench::figure slips_n24 [expr {max([dict get $ramp_up_n24 slips], [dict get $ramp_down_n24 slips])}]
    } else {
        puts "note: a ramp at N = 24 was not judged; slips_n24 is not printed"
    }
    if {$judged_n12 && $judged_n24} {
        bench::figure headroom_steps $headroom
    } else {
        puts "note: headroom_steps is not printed, a ramp was not judged"
    }
    bench::figure relock_changes [expr {[llength [circuit 0]] * $phases}]

    # centring, from both cold starts
    set centre {}
    set nulls {}
    foreach run [list $start_bottom $start_top] {
        if {[dict exists $run centre_error_mhz]} {
            lappend centre [dict get $run centre_error_mhz]
            lappend nulls [dict get $run trim_margin]
        }
    }
    if {[llength $centre] == 2} {
        bench::figure centre_error_mhz [worst $centre]
        bench::figure trim_margin_codes [tcl::mathfunc::min {*}$nulls]
    } else {
        puts "note: a cold start left no calibrated table; centre_error_mhz is not printed"
    }
    set cycles 0
    dict for {name result} $runs {
        incr cycles [dict get $result cycles]
        bench::figure cpu_${name}_s [dict get $result cpu_s]
        puts "note: $name: calibration done on cycle [dict get $result cal_end]"
    }
    print_parts
    set cpu [expr {[bench::cpu_children] - $cpu_start}]
    bench::figure reference_cycles $cycles
    bench::figure cpu_us_per_cycle [expr {$cpu / $cycles * 1e6}]
    bench::figure cpu_s $cpu
    bench::figure wall_s [expr {([clock milliseconds] - $wall_start) / 1000.0}]
}

# ==============================================================================
# Loop
# ==============================================================================
# One whole-deck transient per corner gives lock, settling and power, and the
# model's run from the same start gives the agreement. The bench measures
# what it needs at the corner's temperature: the ends of the four bands
# (fits::freq_points at one temperature), from which the band rule of
# architecture section 2 picks the band for 6.0 GHz as calibration does;
# the ring's free-running frequency at the run's codes (loop::refine, which
# moves F until the ring lies within one fine step of 6.0 GHz); and the pull
# at those codes (the one-pulse response). The transistor deck runs with
# the logic in d_cosim from its preset codes (datasheet section 5.1) with
# the first pulse placed off the lock point (closed_run::transistors). The
# model's ring runs at the free-running frequency measured at the codes,
# flat over code and temperature because neither moves in the run, pulls
# with the response measured there, and starts from the transistors' error
# at the first pulse. The period split is left out of the model's run: it
# repeats every reference cycle, so it moves every pulse's error alike and
# drops out of the error against the final lock point.

namespace eval model {
    variable loop_ratio 24
}

proc model::loop_params {band frequency response} {
    set params [ringfit::typed]
    foreach temp [dict get $params temps] {
        dict set params freq $band $temp [lrepeat 5 $frequency]
    }
    set pull [ringfit::pull $response]
    dict set params source loop
    dict set params period_split 0.0
    foreach {key name} {pull_slope slope pull_peak peak pull_advance advance
                        pull_delay delay pull_fall fall lock_phase lock_phase} {
        dict set params $key [dict get $pull $name]
    }
    return [ringfit::check $params]
}

# Trims for the logic's preset entry from the sampler fit (model::sampler_fit)
# at the run's codes: each lock point's code that puts its null on the
# phase the ring holds at the centre of the lock range, where the pulse takes
# back exactly the drift of the centre frequency, as calibration stores it.
# Returns a dict: codes {trim_zero trim_one}, centres_ps (after lock points
# a and b), pols (bb_pol at a and b).
proc model::preset_trims {response fit} {
    variable f_ref
    set range [pulseresp::lock_range $response $f_ref]
    set offset_hz [expr {([dict get $range low_hz] + [dict get $range high_hz]) / 2.0}]
    set period [dict get $fit period]
    set centres {}
    set pols {}
    foreach zero [dict get $fit zeros] {
        set centre [pulseresp::hold_phase $response $zero [expr {-$offset_hz / $f_ref}]]
        lappend centres [expr {(($centre - $zero) - round($centre - $zero)) * $period * 1e12}]
        lappend pols [trimfit::lock_pol $response $zero]
    }
    set codes [trimfit::preset [dict get $fit untrimmed] $centres [dict get $fit step] $pols \
        $::bench::trim_nominal $::bench::trim_bits]
    dict create codes $codes centres_ps $centres pols $pols
}

# Both settling times run from the first pulse.
proc model::settle_from {result} {
    set settle [settling::time [dict get $result times] [dict get $result errors]]
    return [expr {($settle - [lindex [dict get $result times] 0]) * 1e9}]
}

# First guesses of the period step of one fine and one coarse code in BAND
# at TEMP, from the band's ends in the fitted points: the period is close to
# linear in the capacitance, and a coarse code weighs coarse_weight fine ones.
proc model::period_steps {records band temp} {
    set periods [fits::Periods $records $temp]
    set span [expr {[dict get $periods $band 45 189] - [dict get $periods $band 0 0]}]
    set weight $osc::coarse_weight
    set per_fine [expr {$span / (45 * $weight + 189)}]
    list $per_fine [expr {$per_fine * $weight}]
}

proc model::print_logic {logic first} {
    set modes {}
    foreach item [dict get $logic modes] {
        lassign $item mode time
        lappend modes [format "%d from %.1f ns" $mode [expr {$time * 1e-3 - $first * 1e9}]]
    }
    puts "note: logic mode [join $modes {, mode }]"
    set trims {}
    foreach item [dict get $logic trims] {
        lassign $item code time
        lappend trims [format "%d from %.1f ns" $code [expr {$time * 1e-3 - $first * 1e9}]]
    }
    puts "note: logic trim [join $trims {, trim }]"
    foreach what {inject tracking locked sel_ring} {
        set time [dict get $logic $what]
        if {$time eq ""} {
            puts "note: logic $what did not start within the run"
        } else {
            puts [format "note: logic %s at %.1f ns" $what [expr {$time * 1e-3 - $first * 1e9}]]
        }
    }
    if {[llength [dict get $logic window]]} {
        lassign [dict get $logic window] rise fall pol time
        puts [format "note: logic lock window at %.1f ns: runs of %d, %d and %d good cycles\
                (count rising, count falling, lock point) of the 8 that lock needs" \
                [expr {$time * 1e-3 - $first * 1e9}] $rise $fall $pol]
    }
    if {[llength [dict get $logic inj_low]]} {
        puts "note: logic dropped inj_en at [join [dict get $logic inj_low] {, }] ps"
    }
}

proc model::main_loop {} {
    variable root
    variable loop_ratio
    set cpu_start [bench::cpu_children]
    set wall_start [clock milliseconds]
    set corner [bench::corner]
    set temp [dict get $corner temp]
    foreach file {lib/tcl/bandrule.tcl lib/tcl/settling.tcl benches/lib/fits.tcl
                  benches/lib/onepulse.tcl benches/lib/trimscan.tcl benches/lib/closed_run.tcl} {
        uplevel #0 [list source [file join $root $file]]
    }
    set f_target [expr {$loop_ratio * $loop::f_ref}]

    # band by the rule, from the band ends at the corner's temperature
    set records [part points [list fits::freq_points [list $temp]]]
    set ends [dict create]
    dict for {band periods} [fits::Periods $records $temp] {
        dict set ends $band [list [expr {1.0 / [dict get $periods 0 0]}] \
            [expr {1.0 / [dict get $periods 45 189]}]]
    }
    set rule [bandrule::choose $ends $f_target]
    set codes [fits::codes_for $records $temp $f_target]
    set band [dict get $codes band]
    if {$band != [dict get $rule band]} {
        error "model: the codes lie in band $band, not in the rule's band [dict get $rule band]"
    }

    # codes within one fine step of 6.0 GHz through the kit drivers
    lassign [period_steps $records $band $temp] per_fine per_coarse
    lassign [part search {loop::refine $band [dict get $codes coarse] [dict get $codes fine] \
        $per_fine $per_coarse}] coarse fine free
    set frequency [dict get $free frequency]

    # pull and sampler at the run's codes, and the trims that calibration
    # would store for them
    set sweep [part pull {model::sweep $band $coarse $fine -phases 32 -f_hz $frequency}]
    set response [onepulse::pulse_records $sweep]
    set params [loop_params $band $frequency $response]
    set fit [part nulls {model::sampler_fit $sweep [dict get $params lock_phase]}]
    set params [sampler $params $fit]
    set trims [preset_trims $response $fit]

    # the whole deck
    set run [closed_run::transistors $band $coarse $fine $loop_ratio [dict get $trims codes] \
        [dict get $params lock_phase] [dict get $sweep offset]]
    variable parts
    dict set parts pre [dict get $run cpu_pre_s]
    dict set parts closed [dict get $run cpu_closed_s]
    print_logic [dict get $run logic] [lindex [dict get $run times] 0]
    set lock [dict get $run lock]

    # the model from the same start
    set times [dict get $run times]
    set errors [dict get $run errors]
    set folder [file join [dict get $corner dir] model_settle]
    set model [part model_run {model_deck::settle_run $folder $params [dict create band $band \
        coarse $coarse fine $fine n $loop_ratio error_cycles [lindex $errors 0] \
        cycles [llength $times] temp $temp]}]

    # per-pulse errors side by side
    set lines [list "# pulse  transistors_ns  transistors_cycles  model_ns  model_cycles"]
    foreach time_t $times error_t $errors time_m [dict get $model times] \
            error_m [dict get $model errors] k [lsearch -all $times *] {
        set from_t [expr {($time_t - [lindex $times 0]) * 1e9}]
        set from_m [expr {($time_m - [lindex [dict get $model times] 0]) * 1e9}]
        lappend lines [format "%d %.4f %.6f %.4f %.6f" $k $from_t $error_t $from_m $error_m]
        bench::figure error_transistors_$k $error_t
        bench::figure error_model_$k $error_m
    }
    bench::write [file join [dict get $corner dir] lock_transient.dat] "[join $lines \n]\n"

    # figures
    bench::figure band $band
    bench::figure rule_balance [dict get $rule balance]
    bench::figure code_c $coarse
    bench::figure code_f $fine
    bench::figure f_free_ghz [expr {$frequency * 1e-9}]
    bench::figure pull_peak [dict get $params pull_peak]
    bench::figure pull_advance [dict get $params pull_advance]
    bench::figure pull_delay [dict get $params pull_delay]
    bench::figure pull_fall [dict get $params pull_fall]
    bench::figure pull_slope [dict get $params pull_slope]
    lassign [dict get $fit untrimmed] null_a null_b
    lassign [dict get $trims centres_ps] centre_a centre_b
    lassign [dict get $trims codes] trim_zero trim_one
    puts [format "note: sampler at the run's codes: untrimmed nulls %+.2f and %+.2f ps after lock\
        points a and b, centres %+.2f and %+.2f ps, bb_pol %s at a and b, trim %.4f ps a code" \
        $null_a $null_b $centre_a $centre_b [join [dict get $trims pols] " and "] [dict get $fit step]]
    bench::figure null_untrimmed_a_ps $null_a
    bench::figure null_untrimmed_b_ps $null_b
    bench::figure trim_step_ps [dict get $fit step]
    pol_figures $params $fit
    bench::figure trim_preset_zero $trim_zero
    bench::figure trim_preset_one $trim_one
    bench::figure trim_end [dict get $run logic trim_end]
    bench::figure initial_error_deg [dict get $run initial_error_deg]
    bench::figure start_error_cycles [lindex $errors 0]
    bench::figure locked [dict get $lock locked]
    bench::figure lock_point [dict get $lock lock_point]
    bench::figure slips [dict get $lock slips]
    bench::figure settled_error_deg [expr {[dict get $lock settled_error] * 360.0}]
    set settle_t [dict get $run settle_ns]
    if {$settle_t eq ""} {
        puts "note: the transistors' phase error never entered 1% of a ring cycle;\
              settle_ns, settle_error_pct and power_mw are not printed"
    } else {
        set settle_m [settle_from $model]
        bench::figure settle_ns $settle_t
        bench::figure settle_model_ns $settle_m
        bench::figure settle_error_pct [settling::error_pct $settle_m $settle_t]
    }
    if {[dict get $run power_mw] ne ""} {
        bench::figure power_mw [dict get $run power_mw]
        bench::figure power_cycles [dict get $run power_cycles]
    }
    bench::figure cpu_s_per_ring_cycle [expr {[dict get $run cpu_closed_s] / [dict get $run ring_cycles]}]
    print_parts
    bench::figure cpu_s [expr {[bench::cpu_children] - $cpu_start}]
    bench::figure wall_s [expr {([clock milliseconds] - $wall_start) / 1000.0}]
}

proc model::main {arguments} {
    set mode [lindex $arguments 0]
    switch -- $mode {
        model   { main_model }
        loop    { main_loop }
        run {
            lassign $arguments mode name file
            set handle [open $file r]
            set runs [read $handle]
            close $handle
            dict for {key value} [dict get $runs settings] {
                variable $key $value
            }
            set result [one_run [ringfit::check [dict get $runs params]] $name]
            dict set result cpu_s [bench::cpu_children]
            puts "model_run: $result"
        }
        default { error "mode must be model or loop, not '$mode'" }
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    set arguments [expr {[llength $argv] ? $argv : "model"}]
    if {[catch {model::main $arguments} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
