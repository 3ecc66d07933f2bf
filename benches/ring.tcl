#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# ring.tcl    one-pulse response, lock range and sampler null
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib onepulse.tcl]

namespace eval ring {
    variable targets {n12 12 n24 24}
    variable seeds   {1 2 3 4 5}

    # fine codes either side of the null in the decision runs
    variable decision_offset 2
}

# ==============================================================================
# Sequence
# ==============================================================================

proc ring::main {} {
    variable targets
    variable seeds
    variable decision_offset
    set f_ref $onepulse::f_ref

    set cpu_start [bench::cpu_children]
    set wall_start [clock milliseconds]

    # codes at the corner
    set codes [dict create]
    foreach {label ratio} $targets {
        set target [expr {$ratio * $f_ref}]
        dict set codes $label [onepulse::codes $target]
        dict with codes $label {
            puts stderr [format "ring: %s band %d C %d F %d at %.4f GHz, step %.3f MHz" \
                $label $band $coarse $fine [expr {$f_hz / 1e9}] [expr {$step_hz / 1e6}]]
        }
    }
    set cpu_codes [expr {[bench::cpu_children] - $cpu_start}]

    # sweeps over the ring cycle
    set mark [bench::cpu_children]
    set jobs {}
    foreach {label ratio} $targets {
        dict with codes $label {
            set period [expr {1.0 / $f_hz}]
            lappend jobs sweep_$label [list $band $coarse $fine $period \
                [onepulse::sweep_events $period] {}]
        }
    }
    set sweeps [onepulse::run_jobs $jobs]
    set branches [dict create]
    foreach {label ratio} $targets {
        set pulses [onepulse::pairs [dict get $sweeps sweep_$label records]]
        set gap [pulseresp::largest_gap $pulses]
        if {$gap > $onepulse::sweep_gap} {
            error [format "the %s sweep leaves a gap of %.3f cycles between pulse phases" $label $gap]
        }
        dict set branches $label [onepulse::branches $pulses]
    }
    set cpu_sweep [expr {[bench::cpu_children] - $mark}]

    # lock points at the nominal devices, then each seed
    set mark [bench::cpu_children]
    set jobs {}
    foreach {label ratio} $targets {
        set sweep [dict get $sweeps sweep_$label]
        set zeros [lmap branch [dict get $branches $label] {lindex $branch 0}]
        set items [onepulse::point_items [dict get $branches $label] $zeros [dict get $sweep period]]
        lassign [onepulse::plan $sweep [onepulse::pairs [dict get $sweep records]] \
            [onepulse::kick [dict get $sweep records]] $items] events
        dict with codes $label {
            lappend jobs points_$label [list $band $coarse $fine [expr {1.0 / $f_hz}] $events {}]
        }
    }
    set nominal [onepulse::run_jobs $jobs]
    set points [dict create]
    foreach {label ratio} $targets {
        set sweep [dict get $sweeps sweep_$label]
        dict set points $label nominal [onepulse::point_figures \
            [dict get $nominal points_$label records] [dict get $sweep period]]
    }
    set cpu_nominal [expr {[bench::cpu_children] - $mark}]

    set mark [bench::cpu_children]
    set jobs {}
    foreach seed $seeds {
        foreach {label ratio} $targets {
            set sweep [dict get $sweeps sweep_$label]
            set found [dict get $points $label nominal]
            set items [onepulse::point_items [dict get $branches $label] \
                [dict get $found nulls] [dict get $sweep period]]
            lassign [onepulse::plan $sweep [onepulse::pairs [dict get $sweep records]] \
                [onepulse::kick [dict get $sweep records]] $items] events
            set name seed${seed}_$label
            set folder [file join [dict get [bench::corner] dir] onepulse $name]
            dict with codes $label {
                lappend jobs $name [list $band $coarse $fine [expr {1.0 / $f_hz}] $events \
                    [dict create cells [onepulse::seeded $seed $folder]]]
            }
        }
    }
    set seeded [onepulse::run_jobs $jobs]
    foreach seed $seeds {
        foreach {label ratio} $targets {
            dict set points $label $seed [onepulse::point_figures \
                [dict get $seeded seed${seed}_$label records] [dict get $sweeps sweep_$label period]]
        }
    }
    set cpu_seeds [expr {[bench::cpu_children] - $mark}]

    # dropped-edge decisions at both lock points, F two codes either side
    set mark [bench::cpu_children]
    set jobs {}
    set plans [dict create]
    foreach {label ratio} $targets {
        set sweep [dict get $sweeps sweep_$label]
        set pulses [onepulse::pairs [concat [dict get $sweep records] \
            [dict get $nominal points_$label records]]]
        set zeros [dict get $points $label nominal zeros]
        dict with codes $label {
            foreach offset [list -$decision_offset $decision_offset] {
                set code [expr {$fine + $offset}]
                set f_code [expr {1.0 / ($intercept + $slope * $code)}]
                set drift [expr {$f_code / $f_ref - $ratio}]
                lassign [onepulse::decision_items $pulses $zeros $drift] items holds
                set base [dict replace $sweep period [expr {[dict get $sweep period] * $f_hz / $f_code}]]
                lassign [onepulse::plan $base $pulses [onepulse::kick [dict get $sweep records]] \
                    $items] events
                set name decide_${label}_f$code
                dict set plans $name [list $label $ratio $offset $code $holds]
                lappend jobs $name [list $band $coarse $code [expr {1.0 / $f_hz}] $events {}]
            }
        }
    }
    set decided [onepulse::run_jobs $jobs]
    set decision_errors 0
    set signs {}
    dict for {name plan} $plans {
        lassign $plan label ratio offset code holds
        set run [dict get $decided $name]
        set drift [expr {1.0 / ([dict get $run period] * $f_ref) - $ratio}]
        set expected [expr {$drift > 0 ? 1 : -1}]
        set drops {}
        foreach record [dict get $run records] {
            if {[lindex $record 0] eq "drop"} { lappend drops $record }
        }
        foreach drop $drops point {a b} hold $holds {
            lassign $drop - phase - early pol
            set sign [pulseresp::sign $early $pol]
            if {$sign != $expected} { incr decision_errors }
            set side [expr {$offset < 0 ? "minus" : "plus"}]
            lappend signs decision_${label}_${point}_f${side}2 $sign
            puts stderr [format "ring: %s F %d lock point %s: ring %+.3f MHz off, held at %.4f (planned %.4f), early %d pol %d, sign %+d, expected %+d" \
                $label $code $point [expr {$drift * $f_ref / 1e6}] $phase $hold $early $pol $sign $expected]
        }
    }
    set cpu_decide [expr {[bench::cpu_children] - $mark}]

    # figures
    foreach {label ratio} $targets {
        set code [dict get $codes $label]
        set sweep [dict get $sweeps sweep_$label]
        set period [dict get $sweep period]
        bench::figure band_$label [dict get $code band]
        bench::figure code_c_$label [dict get $code coarse]
        bench::figure code_f_$label [dict get $code fine]
        bench::figure f_free_${label}_ghz [expr {[dict get $code f_hz] / 1e9}]
        bench::figure fine_step_${label}_mhz [expr {[dict get $code step_hz] / 1e6}]

        # nominal response: sweep and lock-point runs together
        set found [dict get $points $label nominal]
        set pulses [concat [onepulse::pairs [dict get $sweep records]] [dict get $found pulses]]
        set range [onepulse::lock_range $pulses $f_ref]
        lassign [pulseresp::extremes $pulses] least greatest
        bench::figure lock_range_${label}_mhz [expr {[dict get $range range_hz] / 1e6}]
        bench::figure lock_low_${label}_mhz [expr {[dict get $range low_hz] / 1e6}]
        bench::figure lock_high_${label}_mhz [expr {[dict get $range high_hz] / 1e6}]
        bench::figure pull_max_${label}_ps [expr {[lindex $greatest 1] * $period * 1e12}]
        bench::figure pull_min_${label}_ps [expr {[lindex $least 1] * $period * 1e12}]
        foreach zero [dict get $found zeros] point {a b} {
            bench::figure lock_point_${label}_${point}_ps [expr {$zero * $period * 1e12}]
        }
        bench::figure lock_points_apart_${label} [expr {abs([lindex [dict get $found zeros] 1] \
            - [lindex [dict get $found zeros] 0])}]

        # step ratio and null, nominal and every seed
        set step [dict get $code step_hz]
        set worst_ratio [expr {$step / [dict get $range range_hz]}]
        set worst_null 0.0
        set resolution 0.0
        set least_range [dict get $range range_hz]
        set wrong 0
        foreach key [concat nominal $seeds] {
            set figures [dict get $points $label $key]
            if {$key ne "nominal"} {
                set seed_range [dict get $figures range range_hz]
                set least_range [expr {min($least_range, $seed_range)}]
                set worst_ratio [expr {max($worst_ratio, $step / $seed_range)}]
            }
            foreach error [dict get $figures errors_ps] width [dict get $figures resolution_ps] {
                if {abs($error) > abs($worst_null)} { set worst_null $error }
                set resolution [expr {max($resolution, $width)}]
            }
            incr wrong [dict get $figures wrong]
        }
        bench::figure lock_range_seeds_min_${label}_mhz [expr {$least_range / 1e6}]
        bench::figure step_ratio_$label $worst_ratio
        bench::figure sampler_null_${label}_ps $worst_null
        bench::figure null_resolution_${label}_ps $resolution
        bench::figure scan_wrong_${label} $wrong
        lappend nulls $worst_null
    }
    set worst 0.0
    foreach value $nulls {
        if {abs($value) > abs($worst)} { set worst $value }
    }
    bench::figure sampler_null_ps $worst
    foreach {name sign} $signs {
        bench::figure $name $sign
    }
    bench::figure decision_errors $decision_errors
    if {$decision_errors} {
        puts stderr "ring: $decision_errors dropped-edge decisions point the tracker the wrong way"
    } else {
        puts stderr "ring: every dropped-edge decision points the tracker the right way"
    }
    bench::figure cpu_codes_s $cpu_codes
    bench::figure cpu_sweep_s $cpu_sweep
    bench::figure cpu_nominal_s $cpu_nominal
    bench::figure cpu_seeds_s $cpu_seeds
    bench::figure cpu_decide_s $cpu_decide
    bench::figure cpu_s [expr {[bench::cpu_children] - $cpu_start}]
    bench::figure wall_s [expr {([clock milliseconds] - $wall_start) / 1000.0}]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[lindex $::argv 0] eq "--deck"} {
        osc::child [lindex $::argv 1]
    }
    if {[catch {ring::main} message]} {
        puts stderr "ring: $message"
        exit 1
    }
}
