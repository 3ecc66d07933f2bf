# ------------------------------------------------------------------------------
# model_bench.test    ratio-change plan of the model bench
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set argv0 [file join $root tests model_bench.test]
source [file join $root benches model.tcl]

test model-circuit-pairs {every ordered pair of ratios once, none to itself} -body {
    set pairs [model::circuit 3]
    list [llength $pairs] [llength [lsort -unique $pairs]] \
         [llength [lsearch -all -inline -regexp $pairs {^(\d) \1$}]]
} -result {42 42 0}

test model-circuit-chain {each change starts where the last ended, from the start index} -body {
    set pairs [model::circuit 6]
    set at 6
    set broken 0
    foreach pair $pairs {
        lassign $pair from to
        if {$from != $at} {
            incr broken
        }
        set at $to
    }
    list $broken [lindex $pairs 0 0] $at
} -result {0 6 6}

test model-changes-offsets {the offset steps by phase / 24 after each request, in time order} -body {
    lassign [model::changes 0 1000 {3}] requests offset plan stop
    set times [lmap {time value} $offset {set time}]
    set values [lmap {time value} $offset {set value}]
    list [llength $requests] [expr {$times eq [lsort -real $times]}] \
         [format %.4f [lindex $values end]] [lindex $plan 1] $stop
} -result {84 1 5.2500 {1048 1 2 3} 3016}

# one-pulse sweep run again at a smaller step

source [file join $root benches lib onepulse.tcl]

proc stalling_sweep {stalls} {
    set ::calls {}
    proc ::onepulse::sweep {band coarse fine args} [format {
        lappend ::calls $onepulse::step_scale
        if {[llength $::calls] <= %d} {
            return -code error -errorcode {ONEPULSE STALLED} "onepulse: sweep stopped on timestep too small"
        }
        return [dict create records [list [list pulse 0.25 0.01 0 1 1e-9 0.9e-9 0.95e-9]] own_records 1]
    } $stalls]
}

test model-response-retry {a stalled sweep runs once more at 0.8 of the step, which is then restored} -setup {
    rename ::onepulse::sweep ::saved_sweep
    stalling_sweep 1
} -body {
    set run [model::sweep 0 1 2 -phases 32]
    list [onepulse::pulse_records $run] $::calls $onepulse::step_scale
} -cleanup {
    rename ::onepulse::sweep {}
    rename ::saved_sweep ::onepulse::sweep
} -result {{{0.25 0.01 0 1}} {1.0 0.8} 1.0}

test model-response-stalls-twice {a second stall fails with the sweep's error} -setup {
    rename ::onepulse::sweep ::saved_sweep
    stalling_sweep 2
} -body {
    list [catch {model::sweep 0 1 2} message options] $message \
        [lrange [dict get $options -errorcode] 0 1] $::calls $onepulse::step_scale
} -cleanup {
    rename ::onepulse::sweep {}
    rename ::saved_sweep ::onepulse::sweep
} -result {1 {onepulse: sweep stopped on timestep too small} {ONEPULSE STALLED} {1.0 0.8} 1.0}

test model-response-other-error {any other error fails at once, without a second run} -setup {
    rename ::onepulse::sweep ::saved_sweep
    set ::calls {}
    proc ::onepulse::sweep {args} {
        lappend ::calls $onepulse::step_scale
        error "onepulse: no clean crossing"
    }
} -body {
    list [catch {model::sweep 0 1 2} message] $message $::calls
} -cleanup {
    rename ::onepulse::sweep {}
    rename ::saved_sweep ::onepulse::sweep
} -result {1 {onepulse: no clean crossing} 1.0}

# calibration judged only when it ended before the bench's window

proc calibration_result {done fail} {
    set length [expr {$model::cal_cycles + 10}]
    set flags [lrepeat $length 0]
    if {$done >= 0} {
        set flags [lreplace $flags $done end {*}[lrepeat [expr {$length - $done}] 1]]
    }
    set failed [lrepeat $length 0]
    if {$fail} {
        lset failed end 1
    }
    dict create cal_done $flags cal_fail $failed tables {{request {}}}
}

test model-cal-window-late {a calibration that ends inside the settle window counts every entry} -body {
    set late [expr {$model::cal_cycles - $model::settle_cycles + 1}]
    model::cal_errors {} [calibration_result $late 0] 25
} -output "note: calibration at 25 C ended on cycle [expr {$model::cal_cycles - $model::settle_cycles + 1}], later than the [expr {$model::cal_cycles - $model::settle_cycles}] that the bench allows\n" -result 7

test model-cal-window-last {a calibration ending on the window's last cycle goes on to the table} -body {
    set last [expr {$model::cal_cycles - $model::settle_cycles}]
    list [catch {model::cal_errors {} [calibration_result $last 0] 25} message] $message
} -result {1 {model: the first table printed is 'request', not the calibrated one}}

test model-cal-window-never {a calibration that never ends counts every entry} -body {
    model::cal_errors {} [calibration_result -1 0] 25
} -output "note: calibration at 25 C failed or did not end\n" -result 7

test model-cal-window-failed {cal_fail counts every entry, however early calibration ended} -body {
    model::cal_errors {} [calibration_result 100 1] 25
} -output "note: calibration at 25 C failed or did not end\n" -result 7

# ==============================================================================
# Relock count, centring and trimmed nulls
# ==============================================================================

source [file join $root lib tcl slips.tcl]
source [file join $root lib tcl relock.tcl]

# Three changes of 48 cycles: locked from edge 20 (80 ns), from edge 27
# (108 ns) and never.
proc relock_result {} {
    set theta {}
    set locked {}
    foreach {to from} {14 20 16 27 18 -1} {
        for {set k 0} {$k < 48} {incr k} {
            lappend theta [expr {0.3 + $to * $k}]
            lappend locked [expr {$from >= 0 && $k >= $from}]
        }
    }
    dict create theta $theta locked $locked
}

test model-relocks-count {a change that does not hold counts as its interval, and slow ones are counted} -body {
    model::relocks [relock_result] {{0 0 1 0} {48 1 2 1} {96 2 3 2}} t
} -output "note: t change N 14 to 16 at phase 1/24 relocked in 108 ns
note: t change N 16 to 18 at phase 2/24: relock: not locked at the end of the interval
" -result {192.0 1 2}

test model-relocks-threshold {slow counts only changes over the threshold} -body {
    model::relocks [relock_result] {{0 0 1 0} {48 1 2 1} {96 2 3 2}} t 120.0
} -output "note: t change N 16 to 18 at phase 2/24: relock: not locked at the end of the interval
" -result {192.0 1 1}

# Flat bands: every code of band b runs at one frequency. The pull holds
# 0.10 cycle slow and 0.14 fast, so the centre of ratio N lies 5 MHz above
# N f_ref; the sides swapped would put it 5 MHz below.
proc flat_params {} {
    set params [dict merge [ringfit::typed] {pull_advance 0.10 pull_delay 0.14 pull_peak 0.12}]
    foreach band {0 1 2 3} f {6006.3e6 3505.4e6 4504.2e6 2997.9e6} {
        foreach temp [dict get $params temps] {
            dict set params freq $band $temp [lrepeat 5 $f]
        }
    }
    return $params
}

test model-centre-errors {each entry against its lock range's centre, signed} -body {
    set entries {{3 5 9} {1 0 0} {2 0 0} {2 45 189} {1 3 3} {0 1 1} {0 23 95}}
    lmap value [model::centre_errors [flat_params] $entries 25] {format %.1f $value}
} -result {-7.1 0.4 499.2 -0.8 -1499.6 501.3 1.3}

test model-worst-orders {the worst magnitude is found in either order} -body {
    list [model::worst {1.3 -7.1 0.4}] [model::worst {-7.1 1.3 0.4}] [model::worst {0.4 1.3 -7.1}]
} -result {7.1 7.1 7.1}

test model-worst-empty {no figures fail} -body {
    model::worst {}
} -returnCodes error -match glob -result {*no figures*}

test model-worst-garbled {a figure that is not a number fails} -body {
    model::worst {1.0 1.3x}
} -returnCodes error -match glob -result {*'1.3x'*}

test model-centre-short {a table of six entries fails} -body {
    model::centre_errors [flat_params] {{0 1 1} {0 1 1} {0 1 1} {0 1 1} {0 1 1} {0 1 1}} 25
} -returnCodes error -match glob -result {*6 entries, not 7*}

test model-centre-garbled {an entry whose code is not a number fails} -body {
    model::centre_errors [flat_params] {{0 1 1} {0 1 1} {0 1 1} {0 1 1} {0 1 1} {0 x 1} {0 1 1}} 25
} -returnCodes error -match glob -result {*'0 x 1'*}

# Nulls of the tt statement. With the lock point at 0.467 bb_pol reads 1 at
# point a, so a takes the trim of bb_pol = 1; at 0.2 it takes the other.
proc null_params {lock} {
    dict merge [ringfit::typed] [dict create lock_phase $lock null_a_n12_s -3.39e-12 \
        null_b_n12_s -2.70e-12 null_a_n24_s -4.04e-12 null_b_n24_s -4.02e-12]
}

test model-trimmed-nulls {each lock point's null with its own trim, linear in N between 12 and 24} -body {
    set entries {{0 0 0 69 71} {0 0 0 64 64} {0 0 0 64 64} {0 0 0 64 64} {0 0 0 64 64}
                 {0 0 0 64 64} {0 0 0 72 72}}
    set first [model::trimmed_nulls [null_params 0.467] $entries]
    set second [model::trimmed_nulls [null_params 0.2] $entries]
    list [lmap value [concat [lrange $first 0 1] [lrange $first 6 7] [lrange $first 12 13]] {format %.3f $value}] \
         [lmap value [lrange $second 0 1] {format %.3f $value}]
} -result {{0.110 -0.200 -3.715 -3.360 -0.040 -0.020} {-0.890 0.800}}

# bb_pol turns 1 at 0.40 and 0 at 0.90, both 0.4 ps a code later. Trim 100
# moves them 36 codes, 0.0864 cycle at 6.0 GHz and 0.0432 at 3.0 GHz, so
# at N = 24 lock point a (0.467) reads 0 and b (0.967) reads 1 with it, and
# at N = 12 a still reads 1 and b 0.
proc moving_params {} {
    dict merge [null_params 0.467] {pol_up 0.40 pol_down 0.90 pol_up_step_s 0.4e-12 pol_down_step_s 0.4e-12}
}

test model-pol-level {bb_pol from the flips moved by the trim at the ring's frequency} -body {
    set params [moving_params]
    list [model::pol_level $params 0.467 64 6e9] [model::pol_level $params 0.467 100 6e9] \
         [model::pol_level $params 0.467 100 3e9] [model::pol_level $params 0.967 100 6e9] \
         [model::pol_level $params 0.967 100 3e9] [model::pol_level $params 0.39 30 6e9]
} -result {1 0 1 1 0 1}

test model-pol-level-fixed {the typed flips read 1 from 1/3 to 5/6 at every trim} -body {
    set params [ringfit::typed]
    lmap {phase trim} {0.3333 0 0.3334 127 0.8333 64 0.8334 0} {model::pol_level $params $phase $trim 6e9}
} -result {0 1 1 0}

test model-trimmed-nulls-moving {a lock point takes the trim of the bb_pol it reads with that trim} -body {
    set entries {{0 0 0 69 100} {0 0 0 64 64} {0 0 0 64 64} {0 0 0 64 64} {0 0 0 64 64}
                 {0 0 0 64 64} {0 0 0 72 100}}
    set nulls [model::trimmed_nulls [moving_params] $entries]
    lmap value [concat [lrange $nulls 0 1] [lrange $nulls 12 13]] {format %.2f $value}
} -result {14.61 -0.20 -0.04 13.98}

test model-trim-margin {the least distance of a trim from 0 or 127, over both trims of every entry} -body {
    list [model::trim_margin {{0 0 0 69 71} {0 0 0 124 64} {0 0 0 64 64}}] \
         [model::trim_margin {{0 0 0 64 64} {0 0 0 5 64} {0 0 0 64 123}}]
} -result {3 4}

test model-trim-margin-garbled {a trim outside the range fails} -body {
    model::trim_margin {{0 0 0 69 128}}
} -returnCodes error -match glob -result {*no trim within 0 to 127*}

# lock points of the sampler fit: stable zeros at 0.52 and 0.98, unstable
# at 0.22 and 0.72

proc zero_response {} {
    list {0.05 -0.03 0 0} {0.20 -0.05 0 0} {0.24 0.05 0 0} {0.40 0.04 0 1} {0.50 0.02 0 1} \
         {0.54 -0.02 0 1} {0.70 -0.05 0 1} {0.74 0.05 0 1} {0.90 0.04 0 0} {0.96 0.02 0 0} \
         {0.99 -0.01 0 0}
}

test model-lock-zeros-order {lock point a is the zero nearest the lock phase, in either order} -body {
    list [lmap zero [model::lock_zeros [zero_response] 0.02] {format %.4f $zero}] \
         [lmap zero [model::lock_zeros [zero_response] 0.48] {format %.4f $zero}]
} -result {{0.9800 0.5200} {0.5200 0.9800}}

test model-lock-zeros-off {a lock phase that no zero folds onto fails} -body {
    model::lock_zeros [zero_response] 0.30
} -returnCodes error -match glob -result {*folds onto the lock phase*}

test model-lock-zeros-one {a response with one stable zero fails} -body {
    model::lock_zeros {{0.1 0.02 0 0} {0.3 -0.02 0 0} {0.6 -0.01 0 0} {0.9 0.01 0 0}} 0.2
} -returnCodes error -match glob -result {*1 stable lock points, not 2*}

# preset trims: lock points at 0.25 and 0.75 with slope 1, advance peak
# 0.10 and delay peak 0.14, so the lock range's centre lies 5 MHz fast and
# the ring holds 0.02 cycle (3.333 ps at 6.0 GHz) after each lock point;
# bb_pol reads 1 about 0.25 and 0 about 0.75

source [file join $root lib tcl trimfit.tcl]

proc trim_response {} {
    set result {}
    for {set k 0} {$k < 20} {incr k} {
        set phase [expr {$k * 0.05}]
        set x [expr {$phase - 0.25 - 0.5 * round(($phase - 0.25) / 0.5)}]
        set dtheta [expr {max(-0.14, min(0.10, -$x))}]
        lappend result [list $phase $dtheta 0 [expr {$phase >= 0.1 && $phase < 0.4}]]
    }
    return $result
}

proc trim_fit {untrimmed} {
    dict create zeros {0.25 0.75} untrimmed $untrimmed step 0.4 period [expr {1.0 / 6.0e9}]
}

test model-preset-trims {each lock point's code goes to the polarity it reads, centres after the lock points} -body {
    # a: 64 + round((3.333 + 0.5) / 0.4) = 74 for bb_pol 1, b: 64 + round((3.333 - 1.0) / 0.4) = 70
    set trims [model::preset_trims [trim_response] [trim_fit {-0.5 1.0}]]
    list [dict get $trims codes] [lmap value [dict get $trims centres_ps] {format %.3f $value}] \
         [dict get $trims pols]
} -result {{70 74} {3.333 3.333} {1 0}}

test model-preset-trims-swapped {nulls swapped between the lock points swap the codes} -body {
    dict get [model::preset_trims [trim_response] [trim_fit {1.0 -0.5}]] codes
} -result {74 70}

test model-preset-trims-off {a null that needs a code off the trim fails} -body {
    model::preset_trims [trim_response] [trim_fit {-40.0 1.0}]
} -returnCodes error -match glob -result {*runs off its top end*}

# ==============================================================================
# bb_pol's flips from the trim scan
# ==============================================================================
# Lock points a at 0.495 and b at 0.995, a ring of 6.0 GHz. The up flip
# reads -23.0 ps after a at code 64 and moves 0.40 ps a code, the down flip
# -22.0 ps after b and 0.38 ps a code, so the down flip at code 127 lies
# past 1.0 and is given wrapped.

source [file join $root benches lib trimscan.tcl]

proc pol_phases {zero at_nominal move} {
    lmap code {0 64 127} {
        set phase [expr {$zero + ($at_nominal + $move * ($code - 64)) * 6e9 * 1e-12}]
        expr {$phase - floor($phase)}
    }
}

proc pol_fit {args} {
    dict merge [dict create zeros {0.495 0.995} period [expr {1.0 / 6e9}] pol_codes {0 64 127} \
        pol_up [pol_phases 0.495 -23.0 0.40] pol_down [pol_phases 0.995 -22.0 0.38] \
        pol_resolution_ps 0.3] [dict create {*}$args]
}

proc rounded_pol {flips} {
    lmap key {up_ps up_move_ps down_ps down_move_ps} {format %.3f [dict get $flips $key]}
}

test model-pol-flips {each flip's line after its own lock point, one wrapped across a cycle} -body {
    set flips [model::pol_flips [pol_fit]]
    list [rounded_pol $flips] [lmap value [dict get $flips off_ps] {format %.3f $value}] \
         [format %.3f [dict get $flips period_ps]]
} -result {{-23.000 0.400 -22.000 0.380} {0.000 0.000} 166.667}

test model-pol-flips-order {codes given in another order give the same lines} -body {
    set fit [pol_fit]
    foreach key {pol_up pol_down} {
        lassign [dict get $fit $key] low middle high
        dict set fit $key [list $high $low $middle]
    }
    dict set fit pol_codes {127 0 64}
    rounded_pol [model::pol_flips $fit]
} -result {-23.000 0.400 -22.000 0.380}

# The reading at code 64 is moved off the line: 0.35 ps lies within the
# resolution of 0.3 ps and the slack of 0.1, 0.5 ps does not, either side.
proc off_line {key ps} {
    set fit [pol_fit]
    set phases [dict get $fit $key]
    lset phases 1 [expr {[lindex $phases 1] + $ps * 6e9 * 1e-12}]
    dict set fit $key $phases
    return $fit
}

test model-pol-flips-near-line {a reading at code 64 within the resolution and slack passes} -body {
    list [format %.3f [lindex [dict get [model::pol_flips [off_line pol_up 0.35]] off_ps] 0]] \
         [format %.3f [lindex [dict get [model::pol_flips [off_line pol_down -0.35]] off_ps] 1]]
} -result {0.350 -0.350}

test model-pol-flips-off-line {a reading at code 64 off the line fails, either flip and either side} -body {
    set messages {}
    foreach {key ps} {pol_up 0.5 pol_down -0.5} {
        catch {model::pol_flips [off_line $key $ps]} message
        lappend messages [string match "*flip reads*off the line through codes 0 and 127*" $message]
    }
    set messages
} -result {1 1}

test model-pol-missing {a fit without a flip fails and names it} -body {
    model::pol_flips [dict remove [pol_fit] pol_down]
} -returnCodes error -match glob -result {*sampler fit lacks pol_down*}

test model-pol-missing-resolution {a fit without the flips' resolution fails} -body {
    model::pol_flips [dict remove [pol_fit] pol_resolution_ps]
} -returnCodes error -match glob -result {*lacks pol_resolution_ps*}

test model-pol-garbled-phase {a flip that is not a phase fails} -body {
    model::pol_flips [pol_fit pol_up {0.31 0.4x 0.51}]
} -returnCodes error -match glob -result {*pol_up holds '0.4x', not a phase*}

test model-pol-nan-phase {a flip read as NaN fails} -body {
    model::pol_flips [pol_fit pol_up {0.31 NaN 0.51}]
} -returnCodes error -match glob -result {*pol_up holds 'NaN', not a phase*}

test model-pol-short {a flip list shorter than the codes fails} -body {
    model::pol_flips [pol_fit pol_down {0.71 0.86}]
} -returnCodes error -match glob -result {*pol_down '0.71 0.86' does not hold one value for each of 3 codes*}

test model-pol-codes-end {codes without the top end fail} -body {
    model::pol_flips [pol_fit pol_codes {0 64 126}]
} -returnCodes error -match glob -result {*pol_codes '0 64 126' lack code 127*}

test model-pol-codes-garbled {codes that are not trim codes fail} -body {
    model::pol_flips [pol_fit pol_codes {0 64.5 127}]
} -returnCodes error -match glob -result {*pol_codes '0 64.5 127' are not distinct trim codes*}

test model-pol-resolution-garbled {a resolution that is not a number fails} -body {
    model::pol_flips [pol_fit pol_resolution_ps 0.3ps]
} -returnCodes error -match glob -result {*pol_resolution_ps '0.3ps'*}

# The sweep of trim_response above reads bb_pol 1 from 0.1 to 0.4 of a
# cycle, with lock points at 0.25 and 0.75.

test model-pol-agrees {flips that put bb_pol 1 at a and 0 at b agree with the sweep} -body {
    set flips [model::pol_flips [pol_fit zeros {0.25 0.75} pol_up [pol_phases 0.25 -23.0 0.4] \
        pol_down [pol_phases 0.75 -22.0 0.38]]]
    model::pol_agrees $flips [trim_response] {0.25 0.75}
} -result {}

test model-pol-swapped {flips given the other way round fail against the sweep} -body {
    set flips [model::pol_flips [pol_fit zeros {0.25 0.75} pol_up [pol_phases 0.75 -22.0 0.38] \
        pol_down [pol_phases 0.25 -23.0 0.4]]]
    model::pol_agrees $flips [trim_response] {0.25 0.75}
} -returnCodes error -match glob -result {*flips put 0 at lock point a, where the sweep's pulses read 1*}

# The whole path: a sweep whose zeros lie at 0.25 and 0.75, the trim scan
# in its place, and the flips into the model's parameters after a lock
# phase of 0.25.
proc sweep_run {} {
    set records [lmap record [trim_response] {list pulse {*}$record 1e-9 0.9e-9 0.95e-9}]
    dict create records $records own_records [llength $records] period [expr {1.0 / 6e9}]
}

proc stub_nulls {up down} {
    proc ::trimscan::nulls {targets} [format {
        set ::scanned [dict get $targets sweep zeros]
        dict create sweep [dict create resistance 330.0 lag 1e-12 untrimmed {-0.5 1.0} resolution 0.8             step 0.39 step_nulls {-18.7 18.9} pol_codes {0 64 127} pol_up {%s} pol_down {%s}             pol_resolution_ps 0.3]
    } $up $down]
}

proc with_corner {script} {
    rename ::bench::corner ::saved_corner
    proc ::bench::corner {} { dict create name tt }
    catch {uplevel 1 $script} result options
    rename ::bench::corner {}
    rename ::saved_corner ::bench::corner
    return -options $options $result
}

test model-sampler-pol-path {the scan's flips reach the model's parameters after its lock points} -setup {
    rename ::trimscan::nulls ::saved_nulls
    stub_nulls [pol_phases 0.25 -23.0 0.4] [pol_phases 0.75 -22.0 0.38]
} -body {
    set fit [model::sampler_fit [sweep_run] 0.25]
    set params [with_corner {model::sampler [dict merge [ringfit::typed] {lock_phase 0.25}] $fit}]
    list [lmap value $::scanned {format %.3f $value}] \
         [lmap key {pol_up pol_down} {format %.4f [dict get $params $key]}] \
         [lmap key {pol_up_step_s pol_down_step_s} {format %.3g [dict get $params $key]}] \
         [lmap value [ringfit::va_params $params] {
             if {![string match pol_* $value]} continue
             lindex [split $value =] 0
         }]
} -cleanup {
    rename ::trimscan::nulls {}
    rename ::saved_nulls ::trimscan::nulls
} -match glob -result {{0.250 0.750} {0.1120 0.6180} {4e-13 3.8e-13} {pol_up pol_down pol_up_step pol_down_step}}

test model-sampler-pol-missing {a scan without the flips fails the fit with a clear error} -setup {
    rename ::trimscan::nulls ::saved_nulls
    proc ::trimscan::nulls {targets} {
        dict create sweep [dict create resistance 330.0 lag 1e-12 untrimmed {-0.5 1.0} resolution 0.8 \
            step 0.39 step_nulls {-18.7 18.9}]
    }
} -body {
    model::sampler_fit [sweep_run] 0.25
} -cleanup {
    rename ::trimscan::nulls {}
    rename ::saved_nulls ::trimscan::nulls
} -returnCodes error -match glob -result {*sampler fit lacks pol_codes*}

test model-pol-figures {the fit prints its flips as figures} -setup {
    rename ::trimscan::nulls ::saved_nulls
    stub_nulls [pol_phases 0.25 -23.0 0.4] [pol_phases 0.75 -22.0 0.38]
    set fit [model::sampler_fit [sweep_run] 0.25]
    set params [with_corner {model::sampler [dict merge [ringfit::typed] {lock_phase 0.25}] $fit}]
} -body {
    model::pol_figures $params $fit
} -cleanup {
    rename ::trimscan::nulls {}
    rename ::saved_nulls ::trimscan::nulls
} -output {fit_pol_up = 0.112
fit_pol_down = 0.618
fit_pol_up_ps = -23
fit_pol_down_ps = -22
fit_pol_up_move_ps = 0.4
fit_pol_down_move_ps = 0.38
fit_pol_resolution_ps = 0.3
}

cleanupTests
