#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# ring.tcl    one-pulse response, lock range and sampler null
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib trimscan.tcl]

namespace eval ring {
    variable targets {n12 12 n24 24}
    variable seeds   {1 2 3 4 5}

    # fine codes either side of the null in the decision runs
    variable decision_offset 2

    # trim codes in the order that the logic's search drives them
    variable pol_steps {64 0 127 64}

    # Null against the lock point where a seed's scan starts when the
    # nominal devices found none. The scans move if they miss.
    variable null_guess_ps 0.0

    # residual of a trimmed null against the lock range's centre, ps
    variable null_limit_ps 1.0
}

# ==============================================================================
# Sequence
# ==============================================================================
# MODE bench gives the CI figures, with the seeds at the response's peaks
# only. MODE mismatch finds the sampler null and searches the trim of every
# seed as well, which took 5,776 CPU s at tt and is run by make
# ring-mismatch. A deck
# that stops on its step stops the sequence, and the whole sequence is run
# again at half the corner's step, so that fits and decks keep one step.

proc ring::main {{mode bench}} {
    if {$mode ni {bench mismatch}} {
        error "mode must be bench or mismatch, not \"$mode\""
    }
    set cpu_start [bench::cpu_children]
    set wall_start [clock milliseconds]
    for {set attempt 1} {1} {incr attempt} {
        set status [catch {Sequence $mode} message options]
        if {$status && $attempt == 1 && [lrange [dict get $options -errorcode] 0 1] eq {ONEPULSE STALLED}} {
            puts stderr "ring: $message; every deck runs again at half the step"
            set onepulse::step_scale [expr {$onepulse::step_scale / 2.0}]
            continue
        }
        if {$status} {
            return -options $options $message
        }
        break
    }
    bench::figure step_ps [expr {[onepulse::step] * 1e12}]
    bench::figure cpu_s [expr {[bench::cpu_children] - $cpu_start}]
    bench::figure wall_s [expr {([clock milliseconds] - $wall_start) / 1000.0}]
}

proc ring::Sequence {mode} {
    variable targets
    variable seeds
    variable decision_offset
    variable null_guess_ps
    variable pol_steps
    set f_ref $onepulse::f_ref
    set cpu_start [bench::cpu_children]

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

    # pulses planned into the gaps that a strong pull left
    set jobs {}
    foreach {label ratio} $targets {
        set events [onepulse::fill_events [dict get $sweeps sweep_$label]]
        if {[llength $events]} {
            dict with codes $label {
                lappend jobs fill_$label [list $band $coarse $fine [expr {1.0 / $f_hz}] $events {}]
            }
        }
    }
    set fills [onepulse::run_jobs $jobs]
    set swept [dict create]
    foreach {label ratio} $targets {
        set pulses [onepulse::pairs [dict get $sweeps sweep_$label records]]
        if {[dict exists $fills fill_$label]} {
            set added [onepulse::pairs [dict get $fills fill_$label records]]
            puts stderr [format "ring: %s sweep gaps filled by %d pulse%s at %s" $label [llength $added] \
                [expr {[llength $added] == 1 ? "" : "s"}] [join [lmap pair $added {format %.4f [lindex $pair 0]}] {, }]]
            lappend pulses {*}$added
        }
        dict set swept $label $pulses
    }
    set branches [dict create]
    foreach {label ratio} $targets {
        set pulses [dict get $swept $label]
        set gap [pulseresp::largest_gap $pulses]
        if {$gap > $onepulse::sweep_gap} {
            error [format "the %s sweep leaves a gap of %.3f cycles between pulse phases" $label $gap]
        }
        dict set branches $label [onepulse::branches $pulses]
    }
    set cpu_sweep [expr {[bench::cpu_children] - $mark}]

    # timing null at the nominal trim, on the sampler alone
    set mark [bench::cpu_children]
    set scan_targets [dict create]
    foreach {label ratio} $targets {
        dict set scan_targets $label [dict create run [dict get $sweeps sweep_$label] \
            zeros [lmap branch [dict get $branches $label] {lindex $branch 0}]]
    }
    set trim_state [trimscan::untrimmed $scan_targets]
    set cpu_trim [expr {[bench::cpu_children] - $mark}]

    # lock points at the nominal devices, the ring deck's own null scans
    # centred on the sampler's
    set mark [bench::cpu_children]
    set jobs [dict create]
    set responses [dict create]
    foreach {label ratio} $targets {
        set sweep [dict get $sweeps sweep_$label]
        set pulses [dict get $swept $label]
        dict set responses $label $pulses
        set nulls [dict get $trim_state $label null_phases]
        dict with codes $label {
            dict set jobs points_$label [dict create \
                spec [list $band $coarse $fine [expr {1.0 / $f_hz}] {}] \
                base $sweep response $pulses kick [onepulse::kick [dict get $sweep records]] \
                branches [dict get $branches $label] nulls $nulls]
        }
    }
    set nominal [onepulse::point_runs $jobs]
    set cpu_nominal [expr {[bench::cpu_children] - $mark}]

    # Trim at the centre of the lock range, on the sampler alone. The ring
    # at the centre frequency holds each lock point's centre phase, where
    # the pulse takes back exactly the drift of that frequency.
    set mark [bench::cpu_children]
    set scan_targets [dict create]
    set scan_centres [dict create]
    set centre_hz [dict create]
    foreach {label ratio} $targets {
        lassign [dict get $nominal points_$label] run figures
        set pulses [concat [dict get $responses $label] [dict get $figures pulses]]
        dict set responses $label $pulses
        set range [onepulse::lock_range $pulses $f_ref]
        set offset_hz [expr {([dict get $range low_hz] + [dict get $range high_hz]) / 2.0}]
        dict set centre_hz $label $offset_hz
        set zeros [dict get $figures zeros]
        set centres [lmap zero $zeros {pulseresp::hold_phase $pulses $zero [expr {-$offset_hz / $f_ref}]}]
        dict set scan_centres $label $centres
        dict set scan_targets $label [dict create run [dict get $sweeps sweep_$label] \
            zeros $zeros centres $centres]
    }
    set trims [trimscan::trim $trim_state $scan_targets]
    set cpu_trim [expr {$cpu_trim + [bench::cpu_children] - $mark}]

    # bb_pol's flips on the sampler alone at the codes that the search
    # drives, placed with the step that it measured
    set mark [bench::cpu_children]
    foreach {label ratio} $targets {
        dict set trim_state $label step [dict get $trims $label step]
    }
    set flips [trimscan::pol_flips $trim_state $scan_targets $trimscan::pol_codes]
    set cpu_pol_flips [expr {[bench::cpu_children] - $mark}]

    # Dropped-edge decisions at both lock points, F two codes either side of
    # the centre, each lock point's drop with its own stored trim. The trim
    # lines move between the first drop and the second hold pulse.
    set mark [bench::cpu_children]
    set jobs {}
    set plans [dict create]
    set centre_codes [dict create]
    foreach {label ratio} $targets {
        lassign [dict get $nominal points_$label] run figures
        set pulses [dict get $responses $label]
        set zeros [dict get $figures zeros]
        set sweep [dict get $sweeps sweep_$label]
        lassign [dict get $trims $label codes] trim_a trim_b
        dict with codes $label {
            set f_centre [expr {$ratio * $f_ref + [dict get $centre_hz $label]}]
            set centre_code [expr {int(round((1.0 / $f_centre - $intercept) / $slope))}]
            dict set centre_codes $label $centre_code
            foreach offset [list -$decision_offset $decision_offset] {
                set code [expr {$centre_code + $offset}]
                set f_code [expr {1.0 / ($intercept + $slope * $code)}]
                set drift [expr {$f_code / $f_ref - $ratio}]
                lassign [onepulse::decision_items $pulses $zeros $drift] items holds
                set base [dict replace $sweep period [expr {[dict get $sweep period] * $f_hz / $f_code}] \
                    drop_delay [dict get $run drop_delay]]
                lassign [onepulse::plan $base $pulses [onepulse::kick [dict get $sweep records]] \
                    $items] events
                set first_drop [lindex $events $onepulse::hold_pulses 1]
                set second_hold [lindex $events [expr {$onepulse::hold_pulses + 1}] 1]
                set schedule [list [list 0 $trim_a] [list [expr {($first_drop + $second_hold) / 2.0}] $trim_b]]
                set name decide_${label}_f$code
                dict set plans $name [list $label $ratio $offset $code $holds]
                lappend jobs $name [list $band $coarse $code [expr {1.0 / $f_hz}] $events \
                    [dict create trim $schedule]]
            }
        }
    }
    set decided [onepulse::run_jobs $jobs]
    set decision_errors 0
    set signs {}
    set real [dict create]
    dict for {name plan} $plans {
        lassign $plan label ratio offset code holds
        set run [dict get $decided $name]
        set drift [expr {1.0 / ([dict get $run period] * $f_ref) - $ratio}]
        set expected [expr {$drift * $f_ref > [dict get $centre_hz $label] ? 1 : -1}]
        set drops {}
        set before ""
        set moves {}
        foreach record [dict get $run records] {
            if {[lindex $record 0] eq "drop"} {
                lappend drops $record
                # sampler clock of the dropped edge after the pulse centre
                # that a pulse a reference cycle earlier had, both after
                # their own source edges
                lassign $before kind - - - - centre source
                lassign $record - - - - - - drop_source clock
                if {$kind ne "pulse" || abs($drop_source - $source - 1.0 / $f_ref) > 1e-12} {
                    error "$name: a dropped edge does not follow a pulse by a reference cycle"
                }
                set lag [expr {($clock - $drop_source) - ($centre - $source)}]
                dict lappend real $label $lag
                lappend moves [expr {([dict get $run offset] - $lag) / [dict get $run period]}]
            }
            set before $record
        }
        foreach drop $drops point {a b} hold $holds move $moves {
            lassign $drop - phase - early pol
            set phase [pulseresp::Fold [expr {$phase + $move}]]
            set sign [pulseresp::sign $early $pol]
            if {$sign != $expected} { incr decision_errors }
            set side [expr {$offset < 0 ? "minus" : "plus"}]
            lappend signs decision_${label}_${point}_f${side}2 $sign
            puts stderr [format "ring: %s F %d lock point %s: ring %+.3f MHz off, %+.3f MHz from the centre, held at %.4f (planned %.4f), early %d pol %d, sign %+d, expected %+d" \
                $label $code $point [expr {$drift * $f_ref / 1e6}] \
                [expr {($drift * $f_ref - [dict get $centre_hz $label]) / 1e6}] $phase $hold $early $pol $sign $expected]
        }
    }
    set cpu_decide [expr {[bench::cpu_children] - $mark}]

    # bb_pol on the ring deck while the trim steps as the search steps it,
    # F at the centre code and the ring held at each lock point's centre
    set mark [bench::cpu_children]
    set jobs {}
    set pol_holds [dict create]
    foreach {label ratio} $targets {
        lassign [dict get $nominal points_$label] run figures
        set pulses [dict get $responses $label]
        set sweep [dict get $sweeps sweep_$label]
        set code [dict get $centre_codes $label]
        dict with codes $label {
            set f_code [expr {1.0 / ($intercept + $slope * $code)}]
            set drift [expr {$f_code / $f_ref - $ratio}]
            lassign [onepulse::trim_items $pulses [dict get $figures zeros] $drift $pol_steps] items hold_phases hold_codes
            set base [dict replace $sweep period [expr {[dict get $sweep period] * $f_hz / $f_code}] \
                drop_delay [dict get $run drop_delay]]
            lassign [onepulse::plan $base $pulses [onepulse::kick [dict get $sweep records]] $items] events
            dict set pol_holds $label [list $code $hold_phases $hold_codes]
            lappend jobs pol_$label [list $band $coarse $code [expr {1.0 / $f_hz}] $events \
                [dict create trim [onepulse::trim_schedule $events $hold_codes]]]
        }
    }
    set held [onepulse::run_jobs $jobs]
    set pol_changes [dict create]
    set end_pairs {}
    set low [tcl::mathfunc::min {*}$pol_steps]
    set high [tcl::mathfunc::max {*}$pol_steps]
    foreach {label ratio} $targets {
        lassign [dict get $pol_holds $label] code hold_phases hold_codes
        set records [dict get $held pol_$label records]
        if {[llength $records] != [llength $hold_codes]} {
            error "pol_$label: [llength $records] records for [llength $hold_codes] events"
        }
        set per [expr {[llength $hold_codes] / [llength $hold_phases]}]
        foreach point {a b} hold $hold_phases first [list 0 $per] {
            set group [lrange $records $first [expr {$first + $per - 1}]]
            set codes_held [lrange $hold_codes $first [expr {$first + $per - 1}]]
            set edges [lmap record $group trim $codes_held {list $trim [lindex $record 4]}]
            set changes [trimfit::pol_changes $edges $::bench::trim_nominal]
            set home [lindex $edges [lsearch -exact -index 0 $edges $::bench::trim_nominal] 1]
            dict set pol_changes ${label}_$point $changes
            set ends [dict create]
            foreach record $group trim $codes_held {
                lassign $record kind phase - early pol
                puts stderr [format "ring: %s F %d lock point %s, held at %.4f: trim %d, %s at %.4f, early %d pol %d%s" \
                    $label $code $point $hold $trim $kind [pulseresp::Fold $phase] $early $pol \
                    [expr {$pol == $home ? "" : ", bb_pol changed"}]]
                if {$kind eq "drop" && $trim in [list $low $high] && ![dict exists $ends $trim]} {
                    dict set ends $trim [list $early $pol]
                }
            }
            foreach trim [list $low $high] {
                if {![dict exists $ends $trim]} {
                    error "pol_$label: lock point $point has no dropped edge at trim $trim"
                }
            }
            lassign [dict get $ends $low] early_low pol_low
            lassign [dict get $ends $high] early_high pol_high
            set sign_low [pulseresp::sign $early_low $pol_low]
            set sign_high [pulseresp::sign $early_high $pol_high]
            lappend end_pairs [list [expr {$sign_low > 0}] [expr {$sign_high > 0}]]
            puts stderr [format "ring: %s lock point %s: dropped edges at trims %d / %d read early %d / %d, pol %d / %d, sign %+d / %+d (%s)" \
                $label $point $low $high $early_low $early_high $pol_low $pol_high $sign_low $sign_high \
                [expr {$sign_low != $sign_high ? "they disagree" : "they agree, no change of sign between the ends"}]]
        }
    }
    set trim_end_errors [trimfit::end_errors $end_pairs]
    set cpu_pol_ring [expr {[bench::cpu_children] - $mark}]

    # Nulls with the dropped edges placed as at the reference rate. Close
    # edges move the sampler clock against the pulse by a few ps, so the
    # clock's lag behind the pulse centre is taken from the decision runs,
    # where every edge follows a whole reference cycle.
    set points [dict create]
    set lags [dict create]
    foreach {label ratio} $targets {
        set values [dict get $real $label]
        set lag [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        lassign [dict get $nominal points_$label] run
        dict set lags $label [list $lag [dict get $run offset]]
        lassign [onepulse::point_refigure $run $lag] - figures
        dict set points $label nominal $figures
        puts stderr [format "ring: %s sampler clock %.2f ps after the pulse centre at the reference rate, %.2f ps in the close runs" \
            $label [expr {$lag * 1e12}] [expr {[dict get $run offset] * 1e12}]]
    }

    set mark [bench::cpu_children]
    set peaks [dict create]
    set seed_trims [dict create]
    set seed_centres [dict create]
    set cpu_seed_trims 0.0
    set cpu_seeds 0.0
    if {$mode eq "mismatch"} {
        # each seed: a run to the first pulse for its own period and phase,
        # then the lock points planned from the nominal response
        set jobs {}
        set options [dict create]
        foreach seed $seeds {
            foreach {label ratio} $targets {
                set name seed${seed}_$label
                set folder [file join [dict get [bench::corner] dir] onepulse $name]
                dict set options $name [dict create cells [onepulse::seeded $seed $folder]]
                dict with codes $label {
                    lappend jobs pilot_$name [onepulse::pilot_spec $band $coarse $fine \
                        [expr {1.0 / $f_hz}] [dict get $options $name]]
                }
            }
        }
        set pilots [onepulse::run_jobs $jobs]
        set jobs [dict create]
        foreach seed $seeds {
            foreach {label ratio} $targets {
                set name seed${seed}_$label
                lassign [dict get $nominal points_$label] run figures
                set base [dict get $pilots pilot_$name]
                dict set base drop_delay [expr {[dict get $base delay] + [dict get $run drop_delay] - [dict get $run delay]}]
                set seed_branches {}
                foreach branch [dict get $branches $label] zero [dict get $figures zeros] {
                    lappend seed_branches [lreplace $branch 0 0 $zero]
                }
                dict with codes $label {
                    dict set jobs $name [dict create \
                        spec [list $band $coarse $fine [expr {1.0 / $f_hz}] [dict get $options $name]] \
                        base $base response [dict get $responses $label] \
                        kick [onepulse::kick [dict get $sweeps sweep_$label records]] \
                        branches $seed_branches nulls [lmap null [dict get $figures nulls] zero [dict get $figures zeros] {
                            expr {$null ne "" ? $null
                                : [pulseresp::Fold [expr {$zero + $null_guess_ps * 1e-12 * $f_ref * $ratio}]]}
                        }]]
                }
            }
        }
        set seeded [onepulse::point_runs $jobs]
        foreach seed $seeds {
            foreach {label ratio} $targets {
                lassign [dict get $seeded seed${seed}_$label] run
                lassign [dict get $lags $label] lag offset
                lassign [onepulse::point_refigure $run [expr {[dict get $run offset] + $lag - $offset}]] - figures
                dict set points $label $seed $figures
            }
        }
        set cpu_seeds [expr {[bench::cpu_children] - $mark}]

        # Trim of each seed on the sampler alone, with its own cells. The
        # pilot gives the replayed cycle, and the lock-point run the lock
        # points and the pulses whose range sets the centre.
        set mark [bench::cpu_children]
        foreach {label ratio} $targets {
            set home [dict create pulses [dict get $responses $label] \
                zeros [dict get $points $label nominal zeros] near [dict get $points $label nominal pulses]]
            set found [trimfit::seed_centres $home [dict get $points $label nominal] $f_ref]
            puts stderr [format "ring: %s nominal devices read as a seed: centre %+.3f MHz off against %+.3f, centres %s against %s" \
                $label [expr {[dict get $found offset_hz] / 1e6}] [expr {[dict get $centre_hz $label] / 1e6}] \
                [join [lmap value [dict get $found centres] {format %.4f $value}] " and "] \
                [join [lmap value [dict get $scan_centres $label] {format %.4f $value}] " and "]]
        }
        foreach seed $seeds {
            set scan_targets [dict create]
            foreach {label ratio} $targets {
                set name seed${seed}_$label
                set figures [dict get $points $label $seed]
                set home [dict create pulses [dict get $responses $label] \
                    zeros [dict get $points $label nominal zeros] near [dict get $points $label nominal pulses]]
                if {[catch {trimfit::seed_centres $home $figures $f_ref} found]} {
                    dict set seed_trims $name [dict create error "centre of the lock range: $found"]
                    continue
                }
                dict set seed_centres $name $found
                puts stderr [format "ring: %s centre %+.3f MHz off, slope %s of the nominal, centres %s, on its own pulses %s" \
                    $name [expr {[dict get $found offset_hz] / 1e6}] \
                    [join [lmap value [dict get $found slopes] {format %.3f $value}] " and "] \
                    [join [lmap value [dict get $found centres] {format %.4f $value}] " and "] \
                    [join [lmap value [dict get $found own] {expr {$value eq "" ? "none" : [format %.4f $value]}}] " and "]]
                dict set scan_targets $name [dict create run [dict get $pilots pilot_$name] \
                    zeros [dict get $figures zeros] centres [dict get $found centres] \
                    cells [lindex [dict get $options $name cells] 0]]
            }
            dict for {name result} [Seed_trims $scan_targets] {
                dict set seed_trims $name $result
            }
        }
        set cpu_seed_trims [expr {[bench::cpu_children] - $mark}]
        set mark [bench::cpu_children]
    } else {
        # each seed: the response's peaks on the nominal timeline
        set jobs {}
        set options [dict create]
        foreach seed $seeds {
            foreach {label ratio} $targets {
                set name seed${seed}_$label
                set folder [file join [dict get [bench::corner] dir] onepulse $name]
                set sweep [dict get $sweeps sweep_$label]
                set branch [lindex [dict get $branches $label] 0]
                lset branch 0 [lindex [dict get $points $label nominal zeros] 0]
                set items [onepulse::peak_items $branch]
                lassign [onepulse::plan $sweep [dict get $responses $label] \
                    [onepulse::kick [dict get $sweep records]] $items] events planned
                dict set options $name $planned
                dict with codes $label {
                    lappend jobs $name [list $band $coarse $fine [expr {1.0 / $f_hz}] $events \
                        [dict create cells [onepulse::seeded $seed $folder]]]
                }
            }
        }
        set runs [onepulse::run_jobs $jobs]
        foreach seed $seeds {
            foreach {label ratio} $targets {
                set name seed${seed}_$label
                set figures [onepulse::peak_figures [dict get $runs $name records]]
                dict set peaks $label $seed $figures
                set planned [dict get $options $name]
                puts stderr [format "ring: %s seed %d: greatest pull %+.4f at %.4f (planned %.4f), least %+.4f at %.4f (planned %.4f)" \
                    $label $seed {*}[lreverse [dict get $figures greatest]] [lindex $planned 1] \
                    {*}[lreverse [dict get $figures least]] [lindex $planned 3]]
            }
        }
    }
    set cpu_seeds [expr {$cpu_seeds + [bench::cpu_children] - $mark}]

    # figures
    set worst_nulls {}
    set residuals {}
    set steps {}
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
        set pulses [dict get $responses $label]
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
        set worst_null 0.0
        set resolution 0.0
        set wrong 0
        set unresolved 0
        set worst_bound ""
        set ranges [list [dict get $range range_hz]]
        foreach seed $seeds {
            if {$mode eq "mismatch"} {
                lappend ranges [dict get $points $label $seed range range_hz]
            } else {
                lappend ranges [dict get $peaks $label $seed range range_hz]
            }
        }
        set least_range [tcl::mathfunc::min {*}$ranges]
        set worst_ratio [pulseresp::worst_ratio $step $ranges]
        set keys [expr {$mode eq "mismatch" ? [concat nominal $seeds] : "nominal"}]
        foreach key $keys {
            set figures [dict get $points $label $key]
            foreach error [dict get $figures errors_ps] width [dict get $figures resolution_ps] \
                    bound [dict get $figures bounds_ps] status [dict get $figures status] point {a b} {
                if {$error eq ""} {
                    incr unresolved
                    if {$status in {below above}} {
                        set side [expr {$status eq "below" ? "before" : "after"}]
                        if {$bound eq ""} {
                            puts stderr "ring: $label $key lock point $point: null beyond the scan, $side it"
                        } else {
                            puts stderr [format "ring: %s %s lock point %s: null beyond the scan, %s %+.2f ps from the lock point" \
                                $label $key $point $side $bound]
                            if {$worst_bound eq "" || abs($bound) > abs($worst_bound)} { set worst_bound $bound }
                        }
                    } else {
                        puts stderr "ring: $label $key lock point $point: the pulses did not bracket the lock point, no null"
                    }
                    continue
                }
                puts stderr [format "ring: %s %s lock point %s: null %+.2f ps from the lock point, read to %.2f ps" \
                    $label $key $point $error $width]
                if {abs($error) > abs($worst_null)} { set worst_null $error }
                set resolution [expr {max($resolution, $width)}]
            }
            incr wrong [dict get $figures wrong]
        }
        bench::figure lock_range_seeds_min_${label}_mhz [expr {$least_range / 1e6}]
        bench::figure step_ratio_$label $worst_ratio

        # trim, on the sampler alone
        set trim [dict get $trims $label]
        bench::figure trim_step_${label}_ps [dict get $trim step]
        bench::figure centre_code_$label [dict get $centre_codes $label]
        bench::figure centre_offset_${label}_mhz [expr {[dict get $centre_hz $label] / 1e6}]
        foreach point {a b} untrimmed [dict get $trim untrimmed] code [dict get $trim codes] \
                centre [dict get $trim centres_ps] null [dict get $trim nulls] residual [dict get $trim residuals] {
            bench::figure null_untrimmed_${label}_${point}_ps $untrimmed
            bench::figure trim_centre_${label}_${point}_ps $centre
            bench::figure trim_code_${label}_$point $code
            bench::figure trim_residual_${label}_${point}_ps $residual
            puts stderr [format "ring: %s lock point %s: untrimmed null %+.2f ps, centre %+.2f ps, trim code %d, null %+.2f ps, residual %+.2f ps" \
                $label $point $untrimmed $centre $code $null $residual]
            lappend residuals $residual
        }
        lappend steps [dict get $trim step]
        bench::figure null_untrimmed_resolution_${label}_ps [dict get $trim resolution]

        # ring deck's own scans at the nominal trim
        bench::figure sampler_null_${label}_ps $worst_null
        bench::figure null_resolution_${label}_ps $resolution
        bench::figure scan_wrong_${label} $wrong
        bench::figure null_unresolved_${label} $unresolved
        if {$worst_bound ne ""} {
            bench::figure null_beyond_${label}_ps $worst_bound
        }
        lappend worst_nulls $worst_null
    }
    bench::figure sampler_null_ring_ps [trimfit::worst $worst_nulls]
    bench::figure trim_step_ps [expr {[tcl::mathop::+ {*}$steps] / [llength $steps]}]
    bench::figure sampler_null_ps [expr {abs([trimfit::worst $residuals])}]
    foreach {name sign} $signs {
        bench::figure $name $sign
    }
    bench::figure decision_errors $decision_errors
    if {$decision_errors} {
        puts stderr "ring: $decision_errors dropped-edge decisions point the tracker the wrong way"
    } else {
        puts stderr "ring: every dropped-edge decision points the tracker the right way"
    }

    # bb_pol against the trim: margins on the sampler alone, changes on the ring
    set margins {}
    foreach {label ratio} $targets {
        set found [dict get $flips $label]
        set period [dict get $trim_state $label period]
        set home [lsearch -exact [dict get $found codes] $::bench::trim_nominal]
        set nominal [list [lindex [dict get $found up] $home] [lindex [dict get $found down] $home]]
        bench::figure pol_resolution_${label}_ps [dict get $found resolution_ps]
        foreach point {a b} centre [dict get $scan_centres $label] {
            foreach code [dict get $found codes] up [dict get $found up] down [dict get $found down] {
                set margin [trimfit::pol_margin $centre $period [list $up $down] $nominal]
                set name pol_margin_${label}_${point}_c$code
                bench::figure ${name}_ps $margin
                lappend margins [list $name $margin]
                puts stderr [format "ring: %s lock point %s, trim %d: bb_pol rises at %.4f and falls at %.4f, centre %.4f lies %+.2f ps from the nearer" \
                    $label $point $code $up $down $centre $margin]
            }
        }
    }
    lassign [trimfit::least $margins] name margin
    bench::figure pol_margin_ps $margin
    puts stderr [format "ring: least bb_pol margin %+.2f ps (%s)" $margin $name]
    dict for {name changes} $pol_changes {
        bench::figure pol_changes_$name $changes
    }
    bench::figure pol_changes [tcl::mathop::+ {*}[dict values $pol_changes]]
    bench::figure trim_end_errors $trim_end_errors
    if {$mode eq "mismatch"} {
        Seed_figures $seed_trims $seed_centres
    }
    bench::figure cpu_codes_s $cpu_codes
    bench::figure cpu_sweep_s $cpu_sweep
    bench::figure cpu_nominal_s $cpu_nominal
    bench::figure cpu_seeds_s $cpu_seeds
    bench::figure cpu_decide_s $cpu_decide
    bench::figure cpu_trim_s $cpu_trim
    bench::figure cpu_pol_flips_s $cpu_pol_flips
    bench::figure cpu_pol_ring_s $cpu_pol_ring
    if {$mode eq "mismatch"} {
        bench::figure cpu_seed_trims_s $cpu_seed_trims
        set failed [dict filter $seed_trims script {name result} {dict exists $result error}]
        if {[dict size $failed]} {
            error "[dict size $failed] of [dict size $seed_trims] seeded trim searches failed: [join [dict keys $failed] {, }]"
        }
    }
    if {$mode eq "bench"} {
        puts stderr "ring: note: the sampler null and trim are read at the nominal devices only; make ring-mismatch searches the trim over the five seeds (doc/notes/ring_mismatch_trim.md)"
    }
}

# ==============================================================================
# Seeded trims
# ==============================================================================
# TARGETS maps seed_label names of one seed to trim scan targets. Both
# ratios are searched side by side. When that fails, the ratios that the
# failure does not name are searched again alone, so that one ratio's
# failure does not hide the other's figures, and the decks are the same, so
# a named ratio would fail again. Returns a dict of name to the trim
# (trimscan::trim) or to {error message}.

proc ring::Seed_trims {targets} {
    set result [dict create]
    if {![dict size $targets]} { return $result }
    if {![catch {trimscan::trim [trimscan::untrimmed $targets] $targets} trims]} {
        return $trims
    }
    set named [trimscan::named $trims [dict keys $targets]]
    if {![llength $named] || [dict size $targets] == 1} {
        set named [dict keys $targets]
    }
    foreach name $named {
        dict set result $name [dict create error $trims]
    }
    set targets [dict remove $targets {*}$named]
    if {![dict size $targets]} { return $result }
    puts stderr "ring: seeded trim search failed on [join $named { and }], [join [dict keys $targets] { and }] run again alone: $trims"
    dict for {name target} $targets {
        set one [dict create $name $target]
        if {[catch {trimscan::trim [trimscan::untrimmed $one] $one} trims]} {
            dict set result $name [dict create error $trims]
        } else {
            dict set result $name [dict get $trims $name]
        }
    }
    return $result
}

# Figures of every seed's trim, and the worst over the seeds that gave one.
proc ring::Seed_figures {trims centres} {
    variable null_limit_ps
    set rows {}
    set failures 0
    dict for {name trim} $trims {
        if {[dict exists $trim error]} {
            incr failures
            puts stderr "ring: $name: no trim, [dict get $trim error]"
            continue
        }
        bench::figure ${name}_trim_step_ps [dict get $trim step]
        set found [dict get $centres $name]
        bench::figure ${name}_centre_offset_mhz [expr {[dict get $found offset_hz] / 1e6}]
        foreach point {a b} untrimmed [dict get $trim untrimmed] code [dict get $trim codes] \
                centre [dict get $trim centres_ps] null [dict get $trim nulls] residual [dict get $trim residuals] \
                slope [dict get $found slopes] read [dict get $trim reads] {
            bench::figure ${name}_${point}_slope_ratio $slope
            bench::figure ${name}_${point}_residual_read_ps $read
            set margin [trimfit::margin $code]
            set within [expr {abs($residual) <= $null_limit_ps}]
            if {[catch {trimfit::expected $::bench::trim_nominal $untrimmed [dict get $trim step] $centre} line]} {
                set line none
            }
            bench::figure ${name}_${point}_null_untrimmed_ps $untrimmed
            bench::figure ${name}_${point}_trim_centre_ps $centre
            bench::figure ${name}_${point}_trim_code $code
            bench::figure ${name}_${point}_trim_margin $margin
            bench::figure ${name}_${point}_trim_residual_ps $residual
            bench::figure ${name}_${point}_within $within
            puts stderr [format "ring: %s lock point %s: untrimmed null %+.2f ps, centre %+.2f ps, trim code %d (%d from an end, %s on the step's line), null %+.2f ps, residual %+.2f ps read to %.1f ps, %s" \
                $name $point $untrimmed $centre $code $margin $line $null $residual $read \
                [expr {$within ? "within $null_limit_ps ps" : "beyond $null_limit_ps ps"}]]
            lappend rows [list ${name}_$point $residual $code]
        }
    }
    bench::figure seed_trim_failures $failures
    if {[llength $rows]} {
        set summary [trimfit::seed_summary $rows $null_limit_ps]
        bench::figure sampler_null_seeds_ps [expr {abs([dict get $summary worst])}]
        bench::figure sampler_null_seeds_misses [dict get $summary misses]
        bench::figure trim_margin_seeds [dict get $summary margin]
        puts stderr [format "ring: seeds: worst residual %+.2f ps (%s), %d of %d beyond %s ps, least margin %d codes (%s)" \
            [dict get $summary worst] [dict get $summary worst_name] [dict get $summary misses] \
            [llength $rows] $null_limit_ps [dict get $summary margin] [dict get $summary margin_name]]
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[lindex $::argv 0] eq "--deck"} {
        osc::child [lindex $::argv 1]
    }
    if {[llength $::argv] > 1} {
        set decks [lindex $::argv 1]
        if {![string is integer -strict $decks] || $decks < 1 || $decks > 2} {
            puts stderr "ring: decks at once must be 1 or 2, not \"$decks\""
            exit 1
        }
        set onepulse::jobs $decks
    }
    if {[catch {ring::main {*}[lrange $::argv 0 0]} message]} {
        puts stderr "ring: $message"
        exit 1
    }
}
