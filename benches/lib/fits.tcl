# ------------------------------------------------------------------------------
# fits.tcl    ring block runs that the phase model is fitted to
# ------------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] osc.tcl]

namespace eval fits {
    # codes {C F} of every band, in rising capacitance
    variable codes {{0 0} {0 189} {23 95} {45 0} {45 189}}
    variable bands {0 1 2 3}

    # ngspice runs at once
    variable jobs 2

    # Band ends in GHz at -20 and 110 C, bands 0 to 3 (first ring,
    # schematic, codes at the rails), for the hold windows only. The typical
    # process takes the geometric mean of the two, which runs up to 3% slow.
    variable ends_ss {
        -20 {{7.504 3.605} {6.730 3.073} {5.926 2.574} {4.986 2.048}}
        110 {{6.313 2.820} {5.637 2.403} {4.971 2.043} {4.216 1.678}}
    }
    variable ends_ff {
        -20 {{12.429 4.425} {11.428 3.789} {10.304 3.189} {8.892 2.560}}
        110 {{10.482 3.520} {9.566 3.021} {8.603 2.585} {7.451 2.137}}
    }

    # Hold per code in ring cycles. The first code drops start_skip cycles
    # after the kicked start, every later one the cycle broken by its step
    # and skip more, and each is timed over the next.
    variable start_skip 2
    variable skip       1
    variable timed      1
}

# ==============================================================================
# Input checks
# ==============================================================================

proc fits::Number {value where} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "fits: $where is not a finite number: \"$value\""
    }
    return $value
}

proc fits::Integer {value where low high} {
    if {![string is integer -strict $value] || $value < $low || $value > $high} {
        error "fits: $where must be an integer from $low to $high, got \"$value\""
    }
    return $value
}

# {band coarse fine} from a dict with at least those keys
proc fits::Codes {codes where} {
    if {[catch {dict size $codes}]} {
        error "fits: $where is not a dict: \"$codes\""
    }
    set result {}
    foreach {key high} {band 3 coarse 45 fine 189} {
        if {![dict exists $codes $key]} {
            error "fits: $where has no $key"
        }
        lappend result [fits::Integer [dict get $codes $key] "$where $key" 0 $high]
    }
    return $result
}

# ==============================================================================
# Period guesses
# ==============================================================================

# Period guess (s) for a code at a temperature, 1/f straight in temperature
# between the typed ends and in capacitance between C = 0, F = 0 and
# C = 45, F = 189, as osc::guess takes it.
proc fits::guess {band coarse fine temp} {
    variable ends_ss
    variable ends_ff
    set process [string tolower [dict get [bench::corner] process]]

    set share [expr {($temp + 20.0) / 130.0}]
    set periods {}
    foreach end {0 1} {
        set values {}
        foreach table [list $ends_ss $ends_ff] {
            set cold [expr {1e-9 / [lindex [dict get $table -20] $band $end]}]
            set hot [expr {1e-9 / [lindex [dict get $table 110] $band $end]}]
            lappend values [expr {$cold + $share * ($hot - $cold)}]
        }
        lassign $values slow fast
        # Any process but the two extremes and typical takes the slow table.
        switch -- $process {
            ff      { lappend periods $fast }
            tt      { lappend periods [expr {sqrt($slow * $fast)}] }
            default { lappend periods $slow }
        }
    }
    lassign $periods top bottom
    osc::guess $coarse $fine $top $bottom
}

# ==============================================================================
# Osc settings
# ==============================================================================

# Runs SCRIPT in the caller with the osc variables of SETTINGS set, and
# puts them back whatever SCRIPT does.
proc fits::Osc {settings script} {
    set saved {}
    dict for {name value} $settings {
        lappend saved $name [set osc::$name]
        set osc::$name $value
    }
    catch {uplevel 1 $script} result options
    foreach {name value} $saved {
        set osc::$name $value
    }
    return -options $options $result
}

proc fits::Tag {temp} {
    string map {- m . p} $temp
}

# ==============================================================================
# Free-running frequency
# ==============================================================================
# One transient per band and temperature steps through the five codes on
# rail sources, at 35 points of its fastest code's period as the oscillator
# sweep. Trap reads the fastest code about 0.3% low and the slowest about
# 0.03% low, as there. The ring is written out and each code is timed over
# the last whole cycle of its window, after the cycle broken by the step
# and one more. A single cycle carries the divider's unequal load on
# alternate cycles, about 0.02%.

# Records {temp band coarse fine f_hz} at every temperature, band and code.
proc fits::freq_points {temps} {
    variable codes
    variable bands
    variable jobs
    if {![llength $temps]} {
        error "fits: no temperature to run"
    }
    foreach temp $temps {
        fits::Number $temp temperature
        if {$temp < -55 || $temp > 150} {
            error "fits: temperature $temp C lies outside -55 to 150 C"
        }
    }

    # every run in one pool, each run again once with longer windows if
    # its ring ran slower than its guess
    set plans [dict create]
    foreach temp $temps {
        foreach band $bands {
            dict set plans points_[fits::Tag $temp]_b$band [list $temp $band 1.0]
        }
    }
    set results [dict create]
    set folder [file join [dict get [bench::corner] dir] fits_points]
    while {[dict size $plans]} {
        set jobs_list {}
        set layouts [dict create]
        dict for {name plan} $plans {
            lassign $plan temp band lengthen
            set layout [fits::PointsLayout $temp $band $lengthen]
            dict set layouts $name $layout
            lappend jobs_list $name [list fits::points_deck $temp {*}$layout]
        }
        fits::Osc [list folder fits_points jobs $jobs] {osc::spawn $jobs_list}

        set again [dict create]
        dict for {name layout} $layouts {
            lassign [dict get $plans $name] temp band lengthen
            lassign $layout points starts stop shortest
            set columns [bench::wrdata [file join $folder $name points.txt]]
            if {[llength $columns] != 2} {
                error "fits: $name wrote [llength $columns] columns, not 2"
            }
            lassign $columns times ring
            if {[lindex $times end] < 0.999 * $stop} {
                error "fits: $name stopped at [lindex $times end] s, before $stop s"
            }
            set edges [bench::crossings $times $ring 0.0 rise]
            set status [catch {fits::Freqs $edges $starts $stop} freqs]
            if {$status && $lengthen == 1.0 && [string match "*too short*" $freqs]} {
                puts stderr "$freqs ($name), so it runs again with windows 1.3 times as long"
                dict set again $name [list $temp $band 1.3]
                continue
            }
            if {$status} {
                error "$freqs ($name)"
            }
            dict set results $name $freqs
        }
        set plans $again
    }

    set records {}
    foreach temp $temps {
        foreach band $bands {
            set name points_[fits::Tag $temp]_b$band
            set last Inf
            foreach code $codes freq [dict get $results $name] {
                lassign $code coarse fine
                if {$freq < 0.5e9 || $freq > 30e9} {
                    error [format "fits: band %d, C = %d, F = %d runs at %.4g GHz at %s C" \
                        $band $coarse $fine [expr {$freq / 1e9}] $temp]
                }
                if {$freq >= $last} {
                    error "fits: band $band does not slow down with more capacitance at $temp C ($name)"
                }
                set last $freq
                lappend records [list $temp $band $coarse $fine $freq]
            }
        }
    }
    return $records
}

# {points starts stop shortest} of one band's run. Each window holds the
# code edge and, at the guess lengthened by osc's slack, the broken cycle,
# the skipped ones and the timed one. The guesses run up to 1.2% short at
# 45 C, because the period bends against temperature, and the slack covers
# that. Shortest is the fastest code's guess as typed, which sets the step
# whatever the windows.
proc fits::PointsLayout {temp band lengthen} {
    variable codes
    variable start_skip
    variable skip
    variable timed
    set points {}
    set starts {}
    set time 0.0
    set shortest Inf
    foreach code $codes {
        lassign $code coarse fine
        set typed [fits::guess $band $coarse $fine $temp]
        set shortest [expr {min($shortest, $typed)}]
        set guess [expr {$lengthen * $typed}]
        set cycles [expr {[llength $starts] ? $skip : $start_skip}]
        lappend points [list $band $coarse $fine $guess]
        lappend starts $time
        set time [expr {$time + $osc::edge + ($cycles + $timed + 1) * $guess * $osc::slack}]
    }
    list $points $starts $time $shortest
}

# Deck of one band's run at TEMP.
proc fits::points_deck {temp points starts stop shortest scale} {
    set step [expr {min($shortest / $osc::steps_per_cycle, $osc::max_step) * $scale}]
    fits::Osc [list temp $temp drive rail] {
        set text [osc::netlist]
        append text [osc::code_sources $points $starts]
    }
    append text "\n.control\n"
    append text "save p0 n0\n"
    append text [format "tran %.4g %.4g 0 %.4g uic\n" [expr {$step / 10}] $stop $step]
    append text "let ring = v(p0) - v(n0)\n"
    append text "wrdata points.txt ring\n"
    append text ".endc\n.end\n"
    return $text
}

# Frequency of each window of a run from its rising ring crossings: the
# last timed cycles, after the cycle that holds the code edge and the
# skipped ones (start_skip in the first window).
proc fits::Freqs {edges starts stop} {
    variable start_skip
    variable skip
    variable timed
    set bounds [concat $starts [list $stop]]
    set freqs {}
    for {set k 0} {$k < [llength $starts]} {incr k} {
        set from [expr {[lindex $bounds $k] + ($k ? $osc::edge : 0.0)}]
        set to [lindex $bounds $k+1]
        lappend freqs [fits::window_freq $edges $from $to [expr {$k ? $skip : $start_skip}] $timed]
    }
    return $freqs
}

# Frequency over the last TIMED whole cycles between FROM and TO, which
# must follow the cycle running at FROM and SKIP more.
proc fits::window_freq {edges from to skip timed} {
    if {[catch {llength $edges}]} {
        error "fits: the edge list is not a list"
    }
    set inside {}
    set last -Inf
    foreach edge $edges {
        fits::Number $edge "ring edge"
        if {$edge <= $last} {
            error "fits: ring edge at $edge s does not follow $last s"
        }
        set last $edge
        if {$edge > $from && $edge <= $to} {
            lappend inside $edge
        }
    }
    set needed [expr {$skip + $timed + 1}]
    if {[llength $inside] < $needed} {
        error [format "fits: the window from %.4g ns is too short: %d ring edges, %d needed" \
            [expr {$from * 1e9}] [llength $inside] $needed]
    }
    set span [expr {[lindex $inside end] - [lindex $inside end-$timed]}]
    expr {$timed / $span}
}

# ==============================================================================
# Code lag
# ==============================================================================
# One transient through the kit INVx2 drivers, as the oscillator bench's
# settling run: the first codes for lead_cycles from the kicked start, the
# second for a window, then the second with the fine code moved by
# probe_codes for probe_cycles, which gives the fine step that settling is
# judged against.

namespace eval fits {
    variable lead_cycles    7
    variable lead_settle    3
    variable lag_allowances {1.5e-9 3.5e-9}
    variable tail_cycles    8
    variable probe_codes    16
    variable probe_cycles   6
    variable probe_settle   3

    # tau search, s, and the largest residual as a share of the step
    variable tau_low   0.1e-12
    variable tau_high  20e-9
    variable rms_limit 0.05
}

# dict tau_ns settle_ns from_hz to_hz fine_step_hz fit_rms_hz at the corner
# temperature
proc fits::code_lag {from to} {
    variable jobs
    variable lead_cycles
    variable lead_settle
    variable lag_allowances
    variable tail_cycles
    variable probe_codes
    variable probe_cycles
    variable probe_settle
    set first [fits::Codes $from "first codes"]
    set second [fits::Codes $to "second codes"]
    if {$first eq $second} {
        error "fits: the code step from $first to $second moves nothing"
    }
    set corner [bench::corner]
    set temp [dict get $corner temp]

    # guesses and probe codes
    set guesses {}
    foreach codes [list $first $second] {
        lappend guesses [fits::guess {*}$codes $temp]
    }
    lassign $guesses guess_from guess_to
    lassign $second band coarse fine
    set offset [expr {$fine + $probe_codes <= 189 ? $probe_codes : -$probe_codes}]
    set probe [list $band $coarse [expr {$fine + $offset}]]

    # The window after the step is an allowance for settling and a tail that
    # gives the final frequency. The short allowance is tried first.
    set step [expr {$lead_cycles * $guess_from}]
    set tail [expr {$tail_cycles * $guess_to}]
    set path [file join [dict get $corner dir] fits_lag lag settle.txt]
    foreach allowance $lag_allowances {
        set window [expr {$allowance + $tail}]
        set probe_start [expr {$step + $window}]
        set stop [expr {$probe_start + $probe_cycles * $guess_to}]
        set starts [list 0.0 $step $probe_start]
        set generator [list osc::driven_deck [list $first $second $probe] $starts $stop \
            [expr {min($guess_from, $guess_to)}]]
        file delete -force $path
        fits::Osc [list folder fits_lag jobs $jobs] {osc::spawn [list lag $generator]}

        set columns [bench::wrdata $path]
        if {[llength $columns] != 4} {
            error "fits: $path has [llength $columns] columns, not 4"
        }
        set times [lindex $columns 0]
        if {[lindex $times end] < 0.999 * $stop} {
            error "fits: the lag run stopped at [lindex $times end] s, before $stop s"
        }
        set ring [lmap p [lindex $columns 1] n [lindex $columns 3] {expr {$p - $n}}]
        set edges [bench::crossings $times $ring 0.0 rise]

        # plateaus before the step and on the probe codes
        set from_hz [fits::Mean $edges [expr {$lead_settle * $guess_from}] $step]
        set probe_hz [fits::Mean $edges [expr {$probe_start + $probe_settle * $guess_to}] $stop]

        # the fine step at the second codes from the probe
        set to_guess [fits::Mean $edges [expr {$probe_start - $tail}] $probe_start]
        set fine_step [expr {abs($probe_hz - $to_guess) / $probe_codes}]
        if {$fine_step <= 0 || $fine_step > 0.01 * $to_guess} {
            error [format "fits: %d fine codes moved the ring by %.4g MHz at %.4f GHz" \
                $probe_codes [expr {($probe_hz - $to_guess) / 1e6}] [expr {$to_guess / 1e9}]]
        }

        if {![catch {settle::time $edges $step $probe_start $fine_step $tail} result]} break
        if {$allowance == [lindex $lag_allowances end] || ![string match "*never settled*" $result]} {
            error "fits: $result"
        }
        puts stderr "fits: $result, so the lag runs again with [expr {[lindex $lag_allowances end] * 1e9}] ns to settle"
    }
    lassign $result settle to_hz

    # The fit takes every two-cycle average from the settled lead to the end
    # of the window.
    set used {}
    foreach edge $edges {
        if {$edge >= $lead_settle * $guess_from && $edge <= $probe_start} {
            lappend used $edge
        }
    }
    set fit [fits::lag_fit $used $step $from_hz $to_hz]
    set tau [dict get $fit tau]
    if {$tau > ($probe_start - $step) / 3} {
        error [format "fits: the fitted lag of %.4g ns is too long for the %.4g ns window" \
            [expr {$tau * 1e9}] [expr {($probe_start - $step) * 1e9}]]
    }
    foreach {name value} [list from_hz $from_hz to_hz $to_hz] {
        if {$value < 0.5e9 || $value > 30e9} {
            error [format "fits: the lag run reads %s = %.4g GHz" $name [expr {$value / 1e9}]]
        }
    }
    dict create \
        tau_ns       [expr {$tau * 1e9}] \
        settle_ns    [expr {$settle * 1e9}] \
        from_hz      $from_hz \
        to_hz        $to_hz \
        fine_step_hz $fine_step \
        fit_rms_hz   [dict get $fit rms]
}

# Mean frequency over the whole cycles between FROM and TO.
proc fits::Mean {edges from to} {
    set inside {}
    foreach edge $edges {
        fits::Number $edge "ring edge"
        if {$edge >= $from && $edge <= $to} {
            lappend inside $edge
        }
    }
    # Even cycle counts cancel the divider's unequal load on alternate cycles.
    set count [expr {[llength $inside] - 1}]
    set count [expr {$count - $count % 2}]
    if {$count < 2} {
        error [format "fits: fewer than two ring cycles between %.4g and %.4g ns" \
            [expr {$from * 1e9}] [expr {$to * 1e9}]]
    }
    expr {$count / ([lindex $inside $count] - [lindex $inside 0])}
}

# ------------------------------------------------------------------------------
# First-order lag
# ------------------------------------------------------------------------------
# The frequency is FROM before STEP and follows TO + (FROM - TO)
# exp(-(t - STEP) / tau) after it. Each two-cycle average of EDGES is
# compared with that response's mean over the same span, so the fit does
# not depend on where an average is stamped. The plateaus are the measured
# ones, so tau carries the phase that the ring loses in the step, which is
# (TO - FROM) tau cycles. tau is searched on a log scale. Returns a dict
# tau (s) and rms (Hz, residual).

proc fits::lag_fit {edges step from to} {
    variable tau_low
    variable tau_high
    variable rms_limit
    if {[catch {llength $edges} count]} {
        error "fits: the edge list is not a list"
    }
    fits::Number $step "step time"
    fits::Number $from "first plateau"
    fits::Number $to "second plateau"
    if {$from <= 0 || $to <= 0} {
        error "fits: plateaus of $from and $to Hz are not frequencies"
    }
    if {abs($to - $from) < 1e-4 * $from} {
        error [format "fits: a step from %.6g to %.6g GHz has no lag to give" \
            [expr {$from / 1e9}] [expr {$to / 1e9}]]
    }
    set last -Inf
    set index 0
    foreach edge $edges {
        fits::Number $edge "edge $index"
        if {$edge <= $last} {
            error "fits: edge $index at $edge s does not follow $last s"
        }
        set last $edge
        incr index
    }
    set spans {}
    set before 0
    set after 0
    for {set k 0} {$k + 2 < $count} {incr k} {
        set start [lindex $edges $k]
        set end [lindex $edges $k+2]
        lappend spans [list $start $end [expr {2.0 / ($end - $start)}]]
        if {$end <= $step} { incr before }
        if {$start >= $step} { incr after }
    }
    if {$before < 2 || $after < 4} {
        error "fits: $before two-cycle averages before the step and $after after it, too few for a lag"
    }

    # coarse scan, then golden section between the best point's neighbours
    set points 60
    set ratio [expr {log($tau_high / $tau_low) / ($points - 1)}]
    set best {}
    for {set k 0} {$k < $points} {incr k} {
        set tau [expr {$tau_low * exp($ratio * $k)}]
        set cost [fits::LagCost $spans $step $from $to $tau]
        if {$best eq "" || $cost < [lindex $best 1]} {
            set best [list $k $cost]
        }
    }
    set index [lindex $best 0]
    if {$index == 0 || $index == $points - 1} {
        error [format "fits: the lag fit runs to the end of its search (%.3g to %.3g ns)" \
            [expr {$tau_low * 1e9}] [expr {$tau_high * 1e9}]]
    }
    set low [expr {log($tau_low) + $ratio * ($index - 1)}]
    set high [expr {log($tau_low) + $ratio * ($index + 1)}]
    set golden [expr {(sqrt(5.0) - 1) / 2}]
    for {set k 0} {$k < 60} {incr k} {
        set left [expr {$high - $golden * ($high - $low)}]
        set right [expr {$low + $golden * ($high - $low)}]
        if {[fits::LagCost $spans $step $from $to [expr {exp($left)}]]
            < [fits::LagCost $spans $step $from $to [expr {exp($right)}]]} {
            set high $right
        } else {
            set low $left
        }
    }
    set tau [expr {exp(($low + $high) / 2)}]
    set rms [expr {sqrt([fits::LagCost $spans $step $from $to $tau] / [llength $spans])}]

    # The ring's own response leaves a residual of 1 to 3% of the step
    # (schematic, tt), so 5% means the step or the plateaus are misplaced.
    if {$rms > $rms_limit * abs($to - $from)} {
        error [format "fits: a first-order lag leaves a residual of %.3g%% of the step" \
            [expr {100 * $rms / abs($to - $from)}]]
    }
    dict create tau $tau rms $rms
}

# squared error of the two-cycle averages for one tau
proc fits::LagCost {spans step from to tau} {
    set cost 0.0
    foreach span $spans {
        lassign $span start end freq
        set held [expr {min($end, $step) - min($start, $step)}]
        set decay [expr {$tau * (exp(-(max($start, $step) - $step) / $tau)
            - exp(-(max($end, $step) - $step) / $tau))}]
        set share [expr {($held + $decay) / ($end - $start)}]
        set residual [expr {$freq - $to - ($from - $to) * $share}]
        set cost [expr {$cost + $residual * $residual}]
    }
    return $cost
}

# ==============================================================================
# Period split
# ==============================================================================

# Signed split with the reference running and injection off, from the
# oscillator bench's split run: the mean ring period in the second half of
# the reference cycle (reference low) less that in the first, over the mean.
proc fits::period_split {band coarse fine} {
    set codes [fits::Codes [dict create band $band coarse $coarse fine $fine] "split codes"]
    fits::second_half [fits::Osc {folder fits_split} {osc::split {*}$codes}]
}

# The split as a plain fraction from a dict of split::halves. A split of
# 5% or more means lost crossings rather than a load.
proc fits::second_half {halves} {
    if {[catch {dict size $halves}]} {
        error "fits: the split result is not a dict"
    }
    foreach key {period_high period_low period_mean} {
        if {![dict exists $halves $key]} {
            error "fits: the split result has no $key"
        }
        set value [fits::Number [dict get $halves $key] $key]
        if {$value <= 0} {
            error "fits: the split result gives $key = $value"
        }
    }
    set split [expr {([dict get $halves period_low] - [dict get $halves period_high])
        / [dict get $halves period_mean]}]
    if {abs($split) >= 0.05} {
        error [format "fits: a period split of %.3g%% is not a load's" [expr {100 * $split}]]
    }
    return $split
}

# ==============================================================================
# Codes for a target
# ==============================================================================

# dict band coarse fine that puts the ring on TARGET_HZ at TEMP, from the
# records of fits::freq_points. The band comes from the calibration rule on
# the band ends at TEMP. Inside the band the period is taken as straight in
# the effective capacitance code 112 C + F between the two records either
# side of the target, and the code is split with the fine code nearest the
# middle of its range. A temperature between two run temperatures takes the
# period straight in temperature between them.
proc fits::codes_for {points temp target_hz} {
    variable codes
    variable bands
    fits::Number $temp temperature
    fits::Number $target_hz target
    if {$target_hz <= 0} {
        error "fits: target $target_hz Hz is not a frequency"
    }
    set periods [fits::Periods $points $temp]

    set ends [dict create]
    foreach band $bands {
        dict set ends $band [list [expr {1.0 / [dict get $periods $band 0 0]}] \
            [expr {1.0 / [dict get $periods $band 45 189]}]]
    }
    set band [dict get [bandrule::choose $ends $target_hz] band]

    set weight $osc::coarse_weight
    set wanted [expr {1.0 / $target_hz}]
    set previous {}
    set place {}
    foreach code $codes {
        lassign $code coarse fine
        set now [list [expr {$weight * $coarse + $fine}] [dict get $periods $band $coarse $fine]]
        if {$previous ne ""} {
            lassign $previous w0 p0
            lassign $now w1 p1
            if {$wanted >= $p0 && $wanted <= $p1} {
                set place [expr {$w0 + ($wanted - $p0) / ($p1 - $p0) * ($w1 - $w0)}]
                break
            }
        }
        set previous $now
    }
    if {$place eq ""} {
        error [format "fits: %.4f GHz lies outside band %d at %s C" [expr {$target_hz / 1e9}] $band $temp]
    }
    set coarse [expr {max(0, min(45, round(($place - 94.5) / $weight)))}]
    set fine [expr {max(0, min(189, round($place - $weight * $coarse)))}]
    dict create band $band coarse $coarse fine $fine
}

# dict band -> coarse -> fine -> period (s) at TEMP from freq_points records
proc fits::Periods {points temp} {
    variable codes
    variable bands
    if {[catch {llength $points} count] || !$count} {
        error "fits: no frequency records"
    }
    set table [dict create]
    set index 0
    foreach record $points {
        if {[catch {llength $record} size] || $size != 5} {
            error "fits: record $index is not {temp band coarse fine f_hz}: \"$record\""
        }
        lassign $record at band coarse fine freq
        fits::Number $at "temperature of record $index"
        fits::Integer $band "band of record $index" 0 3
        fits::Integer $coarse "coarse code of record $index" 0 45
        fits::Integer $fine "fine code of record $index" 0 189
        fits::Number $freq "frequency of record $index"
        if {$freq <= 0} {
            error "fits: record $index gives $freq Hz"
        }
        dict set table [expr {double($at)}] $band $coarse $fine [expr {1.0 / $freq}]
        incr index
    }

    # temperatures either side
    set temps [lsort -real [dict keys $table]]
    set below {}
    set above {}
    foreach at $temps {
        if {$at <= $temp} { set below $at }
        if {$at >= $temp && $above eq ""} { set above $at }
    }
    if {$below eq "" || $above eq ""} {
        error "fits: $temp C lies outside the run temperatures ([join $temps {, }] C)"
    }
    set share [expr {$above == $below ? 0.0 : ($temp - $below) / ($above - $below)}]
    set result [dict create]
    foreach band $bands {
        foreach code $codes {
            lassign $code coarse fine
            foreach at [list $below $above] {
                if {![dict exists $table $at $band $coarse $fine]} {
                    error "fits: no record for band $band, C = $coarse, F = $fine at $at C"
                }
            }
            set low [dict get $table $below $band $coarse $fine]
            set high [dict get $table $above $band $coarse $fine]
            dict set result $band $coarse $fine [expr {$low + $share * ($high - $low)}]
        }
    }
    return $result
}
