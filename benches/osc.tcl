#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# osc.tcl    free-running ring tuning curve with its loads
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib tcl bench.tcl]

namespace eval osc {
    variable root $::root

    # frequency plan
    variable f_band     3.8e9
    variable mid_coarse 23
    variable mid_fine   95
    variable max_coarse 45
    variable max_fine   189
    variable targets    {6g 6.0e9 3g 3.0e9}
    variable edge_share 0.05

    # transient
    variable skip       2
    variable periods    2
    variable tmax       2e-12
    variable margin     1.2

    # fine step fit, codes either side of the target
    variable fit_offsets {-8 -4 0 4 8}

    # codes driven through a kit buffer in the drive check
    variable drive_cell HB1xp67_ASAP7_75t_R

    variable deck_count 0
}

# ==============================================================================
# Codes
# ==============================================================================

# stage k takes floor((code + k) / 3)
proc osc::share {code stage} {
    expr {($code + $stage) / 3}
}

# pin name and level (0 or 1) of every code line for one setting
proc osc::code_levels {band coarse fine} {
    set levels {}
    for {set stage 0} {$stage < 3} {incr stage} {
        set value [osc::share $coarse $stage]
        for {set bit 3} {$bit >= 0} {incr bit -1} {
            lappend levels coarse${stage}_$bit [expr {($value >> $bit) & 1}]
        }
        set value [osc::share $fine $stage]
        for {set bit 5} {$bit >= 0} {incr bit -1} {
            lappend levels fine${stage}_$bit [expr {($value >> $bit) & 1}]
        }
    }
    lappend levels bias1 [expr {($band >> 1) & 1}] bias0 [expr {$band & 1}]
    return $levels
}

proc osc::code_pins {} {
    set pins {}
    foreach {pin level} [osc::code_levels 0 0 0] {
        lappend pins $pin
    }
    return $pins
}

# ==============================================================================
# Deck
# ==============================================================================
# Every code line and control is a rail level: a DC source at 0 or vdd, altered
# between runs. With buffered set, the lines come from kit buffer cells whose
# inputs take those levels instead.

proc osc::netlist {vdd buffered} {
    variable root
    variable drive_cell
    set text "* osc bench\n"
    append text [bench::prelude]
    append text ".include [file join $root circuits ring_osc.sp]\n"
    append text ".option gmin=1e-15 method=trap\n\n"

    append text "* supplies\n"
    append text "Vvdd   vdd    0   {vdd}\n"
    append text "Vvss   vss    0   0\n"
    append text "Vhdr   vdd_hdr 0  {vdd}\n\n"

    append text "* codes and controls\n"
    foreach pin [concat [osc::code_pins] pd] {
        if {$buffered && $pin ne "pd"} {
            append text "Vset_$pin set_$pin vss 0\n"
            append text "Xdrv_$pin vss vdd set_$pin $pin $drive_cell\n"
        } else {
            append text "Vset_$pin $pin vss 0\n"
        }
    }
    set ports {}
    for {set stage 0} {$stage < 3} {incr stage} {
        foreach bit {3 2 1 0} { lappend ports coarse${stage}_$bit }
    }
    for {set stage 0} {$stage < 3} {incr stage} {
        foreach bit {5 4 3 2 1 0} { lappend ports fine${stage}_$bit }
    }

    append text "\n* ring and header\n"
    append text "Xbias  pd bias1 bias0 vring vdd_hdr vss bias_pd\n"
    append text "Xring  p0 n0 p1 n1 p2 n2\n+ [join $ports " "]\n+ vring vdd vss ring_osc\n\n"

    append text "* loads, each block held in its idle state\n"
    append text "Xinj   vss vdd p0 n0 vss inj_switch\n"
    append text "Xbb    vss p0 n0 p2 n2 bb_early bb_pol vdd vss bb_sampler\n"
    append text "Xdiv   p1 div_out vdd vss div2_tspc\n"
    append text "Cdiv   div_out vss {4f*cap_scale}\n"
    append text "Xout   n1 vss vss vdd vss clk_out ref_selected vdd vss out_buf\n"
    append text "Cnear  clk_out vss {30f*cap_scale}\n"
    append text "Rspine clk_out spine_far {50*res_scale}\n"
    append text "Cfar   spine_far vss {70f*cap_scale}\n\n"

    # Start every run from a kicked state with uic. Starting from the operating
    # point, or steps above about 3 ps, fail with "timestep too small" on
    # static nodes of the loads and the header, so the step is held at 2 ps.
    append text ".ic v(p0)=0.5 v(n0)=0 v(p1)=0 v(n1)=0.5 v(p2)=0.5 v(n2)=0 v(vring)=0.5\n"
    return $text
}

# One ngspice run over a list of cases {band coarse fine period_guess}. Each
# case is a transient from the kicked state; the period is taken between
# differential rising crossings of stage 0 after the start-up cycles.
proc osc::run {name cases {buffered 0}} {
    variable skip
    variable periods
    variable tmax
    variable margin
    variable deck_count
    set corner [bench::corner]
    set vdd [dict get $corner vdd]
    set folder [file join [dict get $corner dir] osc]
    file mkdir $folder

    set text [osc::netlist $vdd $buffered]

    # Buffered code lines start at their first levels, because a kit buffer
    # takes hundreds of picoseconds to charge a coarse line from 0 V.
    if {$buffered} {
        lassign [lindex $cases 0] band coarse fine
        foreach {pin level} [osc::code_levels $band $coarse $fine] {
            append text [format ".ic v(%s)=%g\n" $pin [expr {$level ? $vdd : 0}]]
        }
    }
    append text "\n.control\n"
    set index 0
    set last {}
    foreach case $cases {
        lassign $case band coarse fine guess
        set levels [osc::code_levels $band $coarse $fine]
        foreach {pin level} $levels {
            set value [expr {$level ? $vdd : 0}]
            if {[dict exists $last $pin] && [dict get $last $pin] == $level} continue
            append text "alter vset_$pin dc = $value\n"
        }
        set last $levels
        set tstop [expr {($skip + $periods + 1) * $guess * $margin}]
        append text [format "tran %.4g %.4g 0 %.4g uic\n" [expr {$tmax / 10}] $tstop $tmax]
        append text "meas tran ta$index when v(p0)=v(n0) rise=$skip\n"
        append text "meas tran tb$index when v(p0)=v(n0) rise=[expr {$skip + $periods}]\n"
        append text "meas tran ih$index avg i(vhdr) from=ta$index to=tb$index\n"
        append text "destroy all\n"
        incr index
    }
    append text ".endc\n.end\n"

    incr deck_count
    set deck [file join $folder $name.sp]
    bench::write $deck $text
    set log [bench::ngspice $deck]

    set results {}
    for {set k 0} {$k < $index} {incr k} {
        set start [bench::meas $log ta$k]
        set stop [bench::meas $log tb$k]
        if {$stop <= $start} {
            error "osc: case $k of $name has no period"
        }
        set freq [expr {$periods / ($stop - $start)}]
        set power [expr {-[bench::meas $log ih$k] * $vdd}]
        lappend results [list $freq $power]
    }
    return $results
}

# ==============================================================================
# Tuning curve arithmetic
# ==============================================================================
# Frequency goes nearly as 1/C, so guesses and interpolations use 1/f.

proc osc::log_distance {freq target} {
    expr {abs(log($freq / double($target)))}
}

# straight-line fit of y on x: {slope intercept}
proc osc::fit {xs ys} {
    set n [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set den [expr {$n * $sxx - $sx * $sx}]
    if {$den == 0} {
        error "osc: fit over a single code"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $den}]
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}

# Least overlap of adjacent coarse bands as a share of a band. Band C spans
# f(C, F = max) to f(C, F = 0); the next band must reach into it.
proc osc::overlap {low high} {
    set least 1e9
    for {set c 0} {$c < [llength $low] - 1} {incr c} {
        set top_next [lindex $high [expr {$c + 1}]]
        set bottom [lindex $low $c]
        set width [expr {[lindex $high $c] - $bottom}]
        if {$width <= 0} {
            error "osc: coarse code $c has a band of no width"
        }
        set share [expr {($top_next - $bottom) / $width}]
        if {$share < $least} {
            set least $share
        }
    }
    return $least
}

# The coarse code whose band holds the target nearest its middle, and the
# fine code that 1/f interpolation puts on the target.
proc osc::locate {low high target} {
    set best {}
    set best_distance 1e9
    for {set c 0} {$c < [llength $low]} {incr c} {
        set slow [lindex $low $c]
        set fast [lindex $high $c]
        if {$target < $slow || $target > $fast} continue
        set share [expr {(1.0 / $target - 1.0 / $fast) / (1.0 / $slow - 1.0 / $fast)}]
        set distance [expr {abs($share - 0.5)}]
        if {$distance < $best_distance} {
            set best_distance $distance
            set best [list $c [expr {round($share * $osc::max_fine)}]]
        }
    }
    if {$best eq ""} {
        error "osc: no coarse band holds [expr {$target / 1e9}] GHz"
    }
    return $best
}

# ==============================================================================
# Sequence
# ==============================================================================

proc osc::main {} {
    variable f_band
    variable mid_coarse
    variable mid_fine
    variable max_coarse
    variable max_fine
    variable targets
    variable edge_share
    variable fit_offsets

    set corner [bench::corner]

    # start-up rule: the band whose middle code lies nearest 3.8 GHz
    set cases {}
    foreach band {0 1 2 3} {
        lappend cases [list $band $mid_coarse $mid_fine 420e-12]
    }
    set results [osc::run band $cases]
    set band -1
    set best 1e9
    foreach result $results candidate {0 1 2 3} {
        set freq [lindex $result 0]
        puts stderr [format "osc: band %d at the middle code %.4f GHz" $candidate [expr {$freq / 1e9}]]
        set distance [osc::log_distance $freq $f_band]
        if {$distance < $best} {
            set best $distance
            set band $candidate
            set f_mid $freq
        }
    }

    # code drive: rail levels against kit buffers, at the middle code
    if {[dict get $corner name] eq "tt"} {
        set guess [expr {1.0 / $f_mid}]
        set buffered [lindex [osc::run drive [list [list $band $mid_coarse $mid_fine $guess]] 1] 0 0]
        set rail [lindex [osc::run rail [list [list $band $mid_coarse $mid_fine $guess]] 0] 0 0]
        set drive_shift [expr {($buffered - $rail) / 1e6}]
    }

    # every coarse code at both fine ends; guesses follow 1/f linear in C
    set ends [osc::run ends [list \
        [list $band 0 0 [expr {0.5 / $f_mid}]] \
        [list $band $max_coarse $max_fine [expr {1.0 / $f_mid}]]]]
    set t_fast [expr {1.0 / [lindex $ends 0 0]}]
    set t_slow [expr {1.0 / [lindex $ends 1 0]}]
    set cases {}
    foreach fine [list 0 $max_fine] {
        for {set c 0} {$c <= $max_coarse} {incr c} {
            set share [expr {($c * 3.0 * 63 + $fine) / ($max_coarse * 3.0 * 63 + $max_fine)}]
            set guess [expr {$t_fast + $share * ($t_slow - $t_fast)}]
            lappend cases [list $band $c $fine $guess]
        }
    }
    set sweep [osc::run sweep $cases]
    set high {}
    set low {}
    set count [expr {$max_coarse + 1}]
    foreach result [lrange $sweep 0 [expr {$count - 1}]] {
        lappend high [lindex $result 0]
    }
    foreach result [lrange $sweep $count end] {
        lappend low [lindex $result 0]
    }
    set fmax 0.0
    set fmin 1e99
    foreach freq [concat $high $low] {
        if {$freq > $fmax} { set fmax $freq }
        if {$freq < $fmin} { set fmin $freq }
    }
    set overlap [osc::overlap $low $high]

    # fine step by a straight-line fit around each target
    set fits {}
    foreach {label target} $targets {
        lassign [osc::locate $low $high $target] coarse fine
        set codes {}
        foreach offset $fit_offsets {
            set code [expr {$fine + $offset}]
            if {$code < 0 || $code > $max_fine} {
                error "osc: [expr {$target / 1e9}] GHz lies within [lindex $fit_offsets end] codes of a fine rail"
            }
            lappend codes $code
        }
        set cases {}
        foreach code $codes {
            lappend cases [list $band $coarse $code [expr {1.0 / $target}]]
        }
        set results [osc::run fit_$label $cases]
        set freqs {}
        set powers {}
        foreach result $results {
            lappend freqs [lindex $result 0]
            lappend powers [lindex $result 1]
        }
        lassign [osc::fit $codes $freqs] slope intercept
        if {$slope >= 0} {
            error "osc: frequency does not fall with the fine code near $label"
        }
        set code_f [expr {round(($target - $intercept) / $slope)}]
        dict set fits $label [list $coarse $code_f [expr {-$slope / 1e6}] \
            [lindex $powers [expr {[llength $powers] / 2}]]]
    }

    # figures
    bench::figure band $band
    bench::figure f_mid_ghz [expr {$f_mid / 1e9}]
    bench::figure fmin_ghz [expr {$fmin / 1e9}]
    bench::figure fmax_ghz [expr {$fmax / 1e9}]
    bench::figure overlap_min $overlap
    foreach {label target} $targets {
        lassign [dict get $fits $label] coarse code_f step power
        bench::figure code_c_$label $coarse
        bench::figure code_f_$label $code_f
        bench::figure fine_step_${label}_mhz $step
        bench::figure ring_power_${label}_mw [expr {$power * 1e3}]
    }
    bench::figure fmin_edge_ghz [expr {$fmin * $f_band * (1 + $edge_share) / $f_mid / 1e9}]
    bench::figure fmax_edge_ghz [expr {$fmax * $f_band * (1 - $edge_share) / $f_mid / 1e9}]
    if {[info exists drive_shift]} {
        bench::figure drive_shift_mhz $drive_shift
    }
    bench::figure cpu_s [bench::cpu_seconds]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {osc::main} message]} {
        puts stderr "osc: $message"
        exit 1
    }
}
