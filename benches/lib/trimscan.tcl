# ------------------------------------------------------------------------------
# trimscan.tcl    sampler null and trim search on the sampler alone
# ------------------------------------------------------------------------------
# The timing null and the trim are searched on the samplers and the pulse
# generator with the reference path, without the ring. Stages 0 and 2 are
# sources that replay one free-running cycle of the ring deck's own
# response run, each through a resistor equal to a ring stage's output
# resistance, so the hold switches' kickback lands on a real source. The
# injection switch hangs on stage 0 as in the ring deck. Each source is
# raised by the resistance times the current that these loads draw from
# the recorded cycle, so the node follows the recording and the loads are
# not counted twice. Each dropped edge is placed to meet the replayed ring
# at its own phase.

source [file join [file dirname [file normalize [info script]]] onepulse.tcl]
source [file join $::osc::root lib tcl trimfit.tcl]

namespace eval trimscan {
    # Dropped edges come spacing or more apart and the reference stays high
    # for high. With edges 0.3 ns apart and high for half of that, clk_dly
    # and late_b had not recovered from the falling edge, and the null read
    # 0.75 ps later behind a drop 0.15 ns before than behind one 0.22 ns
    # before. From 0.4 ns after the falling edge every clock node sits at
    # its rail.
    variable first_edge 1.0e-9
    variable spacing    0.65e-9
    variable high       0.25e-9
    variable read_share 0.6

    # The lag of a dropped edge's sampler clock behind the pulse centre is
    # read as the ring deck reads it, on a dropped edge a reference cycle
    # after a pulse, once at the end of the first scan.
    variable lag_gap 4.0e-9
    variable tail    0.3e-9

    # scans, ps
    variable coarse_span   24.0
    variable coarse_step   4.0
    variable fine_span     2.4
    variable fine_step     0.8
    variable step_codes    {16 112}
    variable step_span     3.2
    variable step_pitch    0.8
    variable search_half   3
    variable search_wide   16
    variable residual_span 0.8
    variable residual_step 0.2

    # A null beyond the residual scan is scanned again on its side, from
    # the centre out to twice wide_span.
    variable wide_span 3.2
    variable wide_step 0.4

    # expected step for planning the step scans, ps a code
    variable step_guess 0.39

    # clock delays of dropped edges in one scan may differ by this much, and
    # a search drop may meet the ring this far from the centre, s
    variable clock_spread 0.3e-12
    variable placement    0.2e-12

    # drops of one scan that may leave the sampler undecided
    variable undecided_limit 2

    # load decks: the cycle read after the settling drop, and the run past it
    variable load_wait 0.65e-9
    variable load_tail 0.2
}

# ==============================================================================
# Ring waveform
# ==============================================================================
# One cycle of stages 0 and 2 from a run of the ring deck, taken between the
# two events that lie furthest apart, at least one cycle after the first
# and well before the next sampler clock. Phase 0 is the rising crossing of
# stage 0 that starts the cycle, as in pulseresp. The cycle is cut a quarter
# cycle after that crossing, so the seam of the replay lies a quarter cycle
# from either crossing of stage 0. Returns a dict: period, phases and p0 n0
# p2 n2 (values at the phases, ascending from 0.25), peak.

proc trimscan::wave {run} {
    lassign [dict get $run input] path times kinds stop
    set columns [bench::wrdata $path]
    if {[llength $columns] != 16} {
        error "trimscan: $path has [llength $columns] columns, not 16"
    }
    set time [lindex $columns 0]
    set ring [lmap p [lindex $columns 1] n [lindex $columns 3] {expr {$p - $n}}]
    set crossings [bench::crossings $time $ring 0.0 rise]
    set period [dict get $run period]

    # widest gap between event centres
    set centres [lmap record [dict get $run records] {lindex $record 5}]
    set best ""
    foreach this [lrange $centres 0 end-1] that [lrange $centres 1 end] {
        foreach crossing $crossings {
            if {$crossing < $this + $period} continue
            set next ""
            foreach later $crossings {
                if {$later > $crossing} { set next $later; break }
            }
            if {$next eq "" || $next + 0.25 * ($next - $crossing) > $that - 0.4 * $period} break
            set room [expr {$that - $next}]
            if {$best eq "" || $room > [lindex $best 2]} {
                set best [list $crossing $next $room]
            }
        }
    }
    if {$best eq ""} {
        error "trimscan: the run holds no free ring cycle clear of its events"
    }
    lassign $best start end
    set cycle [expr {$end - $start}]
    if {abs($cycle / $period - 1.0) > 0.01} {
        error [format "trimscan: the free cycle lasts %.2f ps against a period of %.2f ps" \
            [expr {$cycle * 1e12}] [expr {$period * 1e12}]]
    }

    # samples from a quarter cycle after the crossing to a quarter after the next
    set from [expr {$start + 0.25 * $cycle}]
    set to [expr {$end + 0.25 * $cycle}]
    set result [dict create period $cycle phases {} p0 {} n0 {} p2 {} n2 {}]
    foreach name {p0 n0 p2 n2} column {1 3 13 15} {
        dict set result $name [list [onepulse::Sample $time [lindex $columns $column] $from]]
    }
    dict set result phases [list 0.25]
    set index 0
    foreach value $time {
        if {$value > $from && $value < $to} {
            dict lappend result phases [expr {($value - $start) / $cycle}]
            foreach name {p0 n0 p2 n2} column {1 3 13 15} {
                dict lappend result $name [lindex $columns $column $index]
            }
        }
        incr index
    }
    set peak 0.0
    foreach name {p0 n0} {
        set peak [expr {max($peak, [tcl::mathfunc::max {*}[dict get $result $name]])}]
    }
    dict set result peak $peak
    return $result
}

# value of NAME in WAVE at PHASE (cycles), linear between samples
proc trimscan::Level {wave name phase} {
    set phase [expr {$phase - floor($phase)}]
    if {$phase < 0.25} { set phase [expr {$phase + 1.0}] }
    set phases [dict get $wave phases]
    set values [dict get $wave $name]
    set low 0
    set high [expr {[llength $phases] - 1}]
    if {$phase >= [lindex $phases end]} {
        # across the seam, towards the first sample a cycle on
        set p0 [lindex $phases end]
        set p1 [expr {[lindex $phases 0] + 1.0}]
        set v0 [lindex $values end]
        set v1 [lindex $values 0]
        return [expr {$v0 + ($v1 - $v0) * ($phase - $p0) / ($p1 - $p0)}]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $phases $middle] <= $phase} { set low $middle } else { set high $middle }
    }
    set p0 [lindex $phases $low]
    set p1 [lindex $phases $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    expr {$v0 + ($v1 - $v0) * ($phase - $p0) / ($p1 - $p0)}
}

# ==============================================================================
# Seeded cells
# ==============================================================================
# A seed's decks include its own cells (onepulse::seeded) in place of the
# corner's netlist. The ring stages are copied per instance there, so the
# source resistance is read on the copy of stage 0.

proc trimscan::Prelude {cells} {
    set text [bench::prelude]
    if {$cells eq ""} { return $text }
    if {![file readable $cells]} {
        error "trimscan: cannot read the seeded cells $cells"
    }
    set line ".include [dict get [bench::corner] netlist]\n"
    if {[string first $line $text] < 0} {
        error "trimscan: the prelude does not include the corner's netlist"
    }
    string map [list $line ".include $cells\n"] $text
}

# ==============================================================================
# Source resistance
# ==============================================================================
# Resistance of a ring stage's output at mid-swing: one stage on a supply at
# the ring's peak level, inputs at the rails, both outputs held at half the
# peak. The driving devices and the latch pull the outputs apart, and the
# mean of the two currents over half the peak is taken. Returns ohms.

proc trimscan::resistance {peak folder {cells ""}} {
    set stage [expr {$cells eq "" ? "ring_stage" : "ring_stage_stage0"}]
    set text "* ring stage output resistance\n"
    append text [Prelude $cells]
    append text [format {
Vring vring 0 %.6g
Vinp  inp   0 0
Vinn  inn   0 %.6g
Voutp outp  0 %.6g
Voutn outn  0 %.6g
Xstage inp inn outp outn vring 0 %s
.control
op
print i(voutp) i(voutn)
.endc
.end
} $peak $peak [expr {$peak / 2}] [expr {$peak / 2}] $stage]
    set deck [bench::write [file join $folder resistance.sp] $text]
    set log [bench::ngspice $deck]
    set currents {}
    foreach name {voutp voutn} {
        if {![regexp -line -nocase "^\\s*i\\($name\\)\\s*=\\s*(\\S+)" $log -> value]
                || ![string is double -strict $value]} {
            error "trimscan: no current of $name in $deck"
        }
        lappend currents [expr {abs($value)}]
    }
    set mean [expr {([lindex $currents 0] + [lindex $currents 1]) / 2.0}]
    if {$mean <= 0} {
        error "trimscan: the ring stage drives no current into its outputs"
    }
    expr {$peak / 2.0 / $mean}
}

# ==============================================================================
# Load current
# ==============================================================================
# The recorded voltage already holds the drop that the samplers' and the
# injection switch's current made across the stage's output, and a replay
# of it through the same resistance delayed the node by about R C a second
# time (0.9 ps on p0 at ff_cold, N = 12). The current is read on a load deck
# of the replay itself, sources at the recorded voltage and no drop after
# the settling one, as the drop across each source resistor, so the ring
# deck carries no sense element. The loads there see the node late by that
# R C, which moves their current by a few percent of a correction of a few
# mV, so one pass is taken.

# Running charge of a current from the first sample. Trap puts a
# point-to-point ripple on the current into a capacitive load, which the
# trapezoid sum of the same points cancels exactly, so the load is replayed
# from its charge and never from the current samples themselves.
proc trimscan::charge {times currents} {
    if {[llength $times] != [llength $currents] || [llength $times] < 2} {
        error "trimscan: a current needs two samples or more, one for each time"
    }
    set result [list 0.0]
    set total 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            i0 [lrange $currents 0 end-1] i1 [lrange $currents 1 end] {
        if {$t1 < $t0} {
            error "trimscan: the times of a current go back at $t1 s"
        }
        set total [expr {$total + 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
        lappend result $total
    }
    return $result
}

# Charge that flows from SOURCES through RESISTANCE into NODES (volts at
# TIMES), over one PERIOD from START, at the cycle's PHASES (ascending, the
# first at START), less its mean flow. Returns {charges flow}, C and A.
proc trimscan::load_charge {times sources nodes resistance start period phases} {
    set resistance [trimfit::Number $resistance "source resistance"]
    set period [trimfit::Number $period "period"]
    if {$resistance <= 0 || $period <= 0} {
        error "trimscan: source resistance $resistance and period $period must be positive"
    }
    if {[llength $sources] != [llength $times] || [llength $nodes] != [llength $times]} {
        error "trimscan: [llength $times] times for [llength $sources] source and [llength $nodes] node voltages"
    }
    if {![llength $phases]} {
        error "trimscan: no phases to read the load charge at"
    }
    set currents [lmap source $sources node $nodes {
        expr {([trimfit::Number $source "source voltage"] - [trimfit::Number $node "node voltage"]) / $resistance}
    }]
    set charge [charge $times $currents]
    set end [expr {$start + $period}]
    if {$start < [lindex $times 0] || $end > [lindex $times end]} {
        error [format "trimscan: the load cycle from %.4g s to %.4g s lies outside the run" $start $end]
    }
    set first [onepulse::Sample $times $charge $start]
    set flow [expr {([onepulse::Sample $times $charge $end] - $first) / $period}]
    set values {}
    set first_phase [trimfit::Number [lindex $phases 0] "phase"]
    foreach phase $phases {
        set offset [expr {[trimfit::Number $phase "phase"] - $first_phase}]
        if {$offset < 0 || $offset >= 1.0} {
            error "trimscan: phase $phase lies outside the cycle from $first_phase"
        }
        set time [expr {$start + $offset * $period}]
        lappend values [expr {[onepulse::Sample $times $charge $time] - $first - $flow * $offset * $period}]
    }
    list $values $flow
}

# Adds q_p0 and so on (charge at the wave's phases, less its mean flow) and
# dc_p0 and so on (the mean flow) to WAVE from the load deck's run at PATH.
proc trimscan::loads {path wave resistance start stop} {
    set columns [bench::run_columns $path 16 $stop "trimscan load"]
    set time [lindex $columns 0]
    foreach name {p0 n0 p2 n2} source {1 5 9 13} node {3 7 11 15} {
        lassign [load_charge $time [lindex $columns $source] [lindex $columns $node] $resistance \
            $start [dict get $wave period] [dict get $wave phases]] charges flow
        dict set wave q_$name $charges
        dict set wave dc_$name $flow
    }
    return $wave
}

# ==============================================================================
# Fourier series of the ring
# ==============================================================================
# The replay is a Fourier series of the recorded cycle in a behavioural
# source, because a PWL source of the recorded points puts a breakpoint at
# every point, and the steps after each breakpoint cost ten times the run.
# The series must match every recorded point within fourier_error.

namespace eval trimscan {
    variable harmonics      20
    variable fourier_points 400
    variable fourier_error  5e-3
}

# {a0 {a1 b1} {a2 b2} ...} of NAME over one cycle of WAVE, from the recorded
# points joined by lines and resampled evenly
proc trimscan::fourier {wave name} {
    variable harmonics
    variable fourier_error
    set terms [Fit $wave $name]
    set worst 0.0
    foreach phase [dict get $wave phases] value [dict get $wave $name] {
        set worst [expr {max($worst, abs([Series $terms $phase] - $value))}]
    }
    if {$worst > $fourier_error} {
        error [format "trimscan: %d harmonics miss the recorded %s by %.1f mV" $harmonics $name [expr {$worst * 1e3}]]
    }
    return $terms
}

proc trimscan::Fit {wave name} {
    variable harmonics
    variable fourier_points
    set pi [expr {acos(-1)}]
    set samples {}
    for {set k 0} {$k < $fourier_points} {incr k} {
        lappend samples [Level $wave $name [expr {double($k) / $fourier_points}]]
    }
    set terms {}
    for {set n 0} {$n <= $harmonics} {incr n} {
        set a 0.0
        set b 0.0
        set k 0
        foreach value $samples {
            set angle [expr {2 * $pi * $n * $k / $fourier_points}]
            set a [expr {$a + $value * cos($angle)}]
            set b [expr {$b + $value * sin($angle)}]
            incr k
        }
        if {$n == 0} {
            lappend terms [expr {$a / $fourier_points}]
        } else {
            lappend terms [list [expr {2 * $a / $fourier_points}] [expr {2 * $b / $fourier_points}]]
        }
    }
    return $terms
}

# Series of the source that drives node NAME through RESISTANCE: the
# recorded voltage plus the resistance times the load current, the slope of
# the charge's series plus its mean flow. The current must meet the mean
# current between every two recorded points within fourier_error over the
# resistance.
proc trimscan::drive {wave name resistance} {
    variable harmonics
    variable fourier_error
    set resistance [trimfit::Number $resistance "source resistance"]
    if {$resistance < 0} {
        error "trimscan: source resistance $resistance is negative"
    }
    set period [dict get $wave period]
    set flow [trimfit::Number [dict get $wave dc_$name] "mean load current of $name"]
    set voltage [fourier $wave $name]
    set charge [Fit $wave q_$name]
    set current [Slope $charge $period]
    lset current 0 $flow

    set worst 0.0
    set phases [dict get $wave phases]
    set values [dict get $wave q_$name]
    foreach p0 [lrange $phases 0 end-1] p1 [lrange $phases 1 end] \
            q0 [lrange $values 0 end-1] q1 [lrange $values 1 end] {
        # wrdata's nine digits can repeat a time at a breakpoint
        if {$p1 <= $p0} continue
        set mean [expr {$flow + ($q1 - $q0) / (($p1 - $p0) * $period)}]
        set error [expr {abs([Series $current [expr {($p0 + $p1) / 2.0}]] - $mean)}]
        set worst [expr {max($worst, $error)}]
    }
    if {$resistance * $worst > $fourier_error} {
        error [format "trimscan: %d harmonics miss the load current of %s by %.1f uA, %.1f mV through %.0f ohm" \
            $harmonics $name [expr {$worst * 1e6}] [expr {$resistance * $worst * 1e3}] $resistance]
    }

    set terms [list [expr {[lindex $voltage 0] + $resistance * [lindex $current 0]}]]
    foreach pair [lrange $voltage 1 end] slope [lrange $current 1 end] {
        lappend terms [list [expr {[lindex $pair 0] + $resistance * [lindex $slope 0]}] \
            [expr {[lindex $pair 1] + $resistance * [lindex $slope 1]}]]
    }
    return $terms
}

# series of the time derivative of TERMS over PERIOD, 0 for the constant
proc trimscan::Slope {terms period} {
    set pi [expr {acos(-1)}]
    set result [list 0.0]
    set n 0
    foreach term [lrange $terms 1 end] {
        incr n
        lassign $term a b
        set omega [expr {2 * $pi * $n / $period}]
        lappend result [list [expr {$omega * $b}] [expr {-$omega * $a}]]
    }
    return $result
}

proc trimscan::Series {terms phase} {
    set pi [expr {acos(-1)}]
    set value [lindex $terms 0]
    set n 0
    foreach term [lrange $terms 1 end] {
        incr n
        lassign $term a b
        set value [expr {$value + $a * cos(2 * $pi * $n * $phase) + $b * sin(2 * $pi * $n * $phase)}]
    }
    return $value
}

# ==============================================================================
# Deck
# ==============================================================================
# DROPS is a list of {phase code}, phase the ring's at the pulse centre that
# the drop's reference edge stands for, code the trim held through it. The
# ring runs on unbroken from a rising crossing at first_edge, and each
# drop's reference edge is placed, spacing or more after the one before, so
# that its sampler clock less the lag meets the ring at its phase. TIMING
# gives clock (the sampler clock after its source edge) and lag. With LAG
# set, a pulse and a dropped edge a reference cycle later follow the drops.
# CELLS names a seed's cells, or is empty. Returns {text sources kinds
# origin stop}.
#
# With no drops the deck is the load deck: the sources give the recorded
# voltage alone, the trim holds the nominal code, and the run ends a little
# after one whole cycle from Load_start.

# start of the load deck's cycle, at the wave's first phase
proc trimscan::Load_start {wave} {
    variable first_edge
    variable load_wait
    set period [dict get $wave period]
    set first [lindex [dict get $wave phases] 0]
    expr {$first_edge + (ceil($load_wait / $period - $first) + $first) * $period}
}

proc trimscan::deck {wave resistance drops timing lag {scale 1.0} {cells ""}} {
    variable first_edge
    variable spacing
    variable high
    variable lag_gap
    variable tail
    variable load_tail
    set edge $onepulse::edge
    set period [dict get $wave period]
    set origin $first_edge
    set delay [dict get $timing clock]
    set shift [dict get $timing lag]

    # reference edges: a settling drop, the drops, then the lag pair
    set sources [list $first_edge]
    set kinds [list drop]
    foreach drop $drops {
        lassign $drop phase code
        bench::trim_code $code
        set earliest [expr {[lindex $sources end] + $spacing}]
        set cycle [expr {ceil(($earliest + $delay - $shift - $origin) / $period - $phase)}]
        lappend sources [expr {$origin + ($cycle + $phase) * $period + $shift - $delay}]
        lappend kinds drop
    }
    if {$lag} {
        lappend sources [expr {[lindex $sources end] + $spacing}]
        lappend kinds pulse
        lappend sources [expr {[lindex $sources end] + $lag_gap}]
        lappend kinds drop
    }
    set stop [expr {[lindex $sources end] + $tail}]
    set load [expr {![llength $drops]}]
    if {$load} {
        set stop [expr {[Load_start $wave] + (1.0 + $load_tail) * $period}]
    }

    # reference and enable waves
    set reference [list 0 0]
    set enable [list 0 0]
    foreach time $sources {
        lappend reference [format %.9g $time] 0 [format %.9g [expr {$time + $edge}]] {{vdd}} \
            [format %.9g [expr {$time + $high}]] {{vdd}} \
            [format %.9g [expr {$time + $high + $edge}]] 0
    }
    set pulse [lsearch -exact $kinds pulse]
    if {$pulse >= 0} {
        set before [lindex $sources $pulse-1]
        set switch [expr {$before + 0.75 * ([lindex $sources $pulse] - $before)}]
        set after [expr {[lindex $sources $pulse] + 0.75 * $lag_gap}]
        lappend enable [format %.9g $switch] 0 [format %.9g [expr {$switch + $edge}]] {{vdd}} \
            [format %.9g $after] {{vdd}} [format %.9g [expr {$after + $edge}]] 0
    }

    # trim schedule, each code from halfway through the low time before its edge
    set schedule [list [list 0 [expr {$load ? $::bench::trim_nominal : [lindex $drops 0 1]}]]]
    foreach drop [lrange $drops 1 end] before [lrange $sources 1 end-1] after [lrange $sources 2 end] {
        if {$drop eq ""} break
        lappend schedule [list [expr {($before + $high + $after) / 2.0}] [lindex $drop 1]]
    }

    set text "* sampler trim scan\n"
    append text [Prelude $cells]
    append text ".option gmin=1e-15 method=trap rshunt=1e9\n\n"
    append text "* supplies\nVvdd   vdd    0   {vdd}\nVvss   vss    0   0\n\n"
    if {$load} {
        append text "* ring stages 0 and 2 at the recorded voltage, through a stage's output resistance\n"
    } else {
        append text "* ring stages 0 and 2 with their load current, through a stage's output resistance\n"
    }
    set pi [expr {acos(-1)}]
    foreach name {p0 n0 p2 n2} {
        if {$load} {
            set terms [fourier $wave $name]
        } else {
            set terms [drive $wave $name $resistance]
        }
        set expression [format %.6g [lindex $terms 0]]
        set n 0
        foreach term [lrange $terms 1 end] {
            incr n
            lassign $term a b
            set argument [format "%.12g*(time-%.12g)" [expr {2 * $pi * $n / $period}] $origin]
            append expression [format "\n+ %+.6g*cos(%s) %+.6g*sin(%s)" $a $argument $b $argument]
        }
        append text "Bring_$name src_$name vss v = $expression\n"
        append text [format "Rring_%s src_%s %s %.5g\n" $name $name $name $resistance]
    }
    append text [format {
* reference with placed edges, and the enable through a kit buffer
Vref    ref_src   vss pwl(%s)
Rref    ref_src   ref_drive {50*res_scale}
Xrefdrv vss vdd ref_drive ref_in BUFx4_ASAP7_75t_R
Xref    ref_in refclk refclk_b vdd vss ref_buf
Xpulse  refclk inj_en inj_p inj_n bb_clk vdd vss pulse_gen
Vinj    inj_set   vss pwl(%s)
Xinj_en vss vdd inj_set inj_en HB1xp67_ASAP7_75t_R
Cinj    inj_set   vss {cwire}
Xinj    inj_p inj_n p0 n0 vss inj_switch
Xbb     bb_clk p0 n0 p2 n2 %s bb_early bb_pol vdd vss bb_sampler
} [join $reference] [join $enable] [join [bench::trim_pins]]]
    append text "\n[onepulse::trim_sources $schedule]"

    set step [expr {[onepulse::step] * $scale}]
    append text "\n.control\n"
    if {$load} {
        set vectors "v(src_p0) v(p0) v(src_n0) v(n0) v(src_p2) v(p2) v(src_n2) v(n2)"
    } else {
        set vectors "v(inj_p) v(bb_clk) v(bb_early) v(bb_pol)"
    }
    append text "save $vectors\n"
    append text [format "tran %.4g %.4g 0 %.4g uic\n" [expr {$step / 10}] $stop $step]
    append text "wrdata scan.txt $vectors\n"
    append text ".endc\n.end\n"
    list $text $sources $kinds $origin $stop
}

# ==============================================================================
# Analysis
# ==============================================================================
# Returns a dict: clocks (sampler clock after its source edge, each drop),
# lag (when the deck had the lag pair), and decisions, one {phase code fast
# early pol} per drop with the phase the ring had at the clock less the lag.

proc trimscan::analyse {path drops sources kinds origin stop period timing} {
    variable read_share
    variable first_edge
    set vdd [dict get [bench::corner] vdd]
    set half [expr {$vdd / 2.0}]
    set columns [bench::run_columns $path 8 $stop trimscan]
    set time [lindex $columns 0]
    set clip [expr {$first_edge / 2.0}]
    set clocks {}
    foreach value [bench::crossings $time [lindex $columns 3] $half rise] {
        if {$value > $clip} { lappend clocks $value }
    }
    if {[llength $clocks] != [llength $sources]} {
        error "trimscan: [llength $clocks] sampler clock edges for [llength $sources] reference edges"
    }
    set result [dict create clocks {}]
    foreach clock [lrange $clocks 1 [llength $drops]] source [lrange $sources 1 [llength $drops]] {
        dict lappend result clocks [expr {$clock - $source}]
    }

    # lag of the last drop behind the pulse a reference cycle before it
    set pulse [lsearch -exact $kinds pulse]
    if {$pulse >= 0} {
        set rises [bench::crossings $time [lindex $columns 1] $half rise]
        set falls [bench::crossings $time [lindex $columns 1] $half fall]
        if {[llength $rises] != 1 || [llength $falls] != 1} {
            error "trimscan: [llength $rises] pulse rises and [llength $falls] falls for one pulse"
        }
        set centre [expr {([lindex $rises 0] + [lindex $falls 0]) / 2.0}]
        set lag [expr {([lindex $clocks end] - [lindex $sources end]) - ($centre - [lindex $sources $pulse])}]
        dict set result lag $lag
    } else {
        set lag [dict get $timing lag]
    }

    set spread [expr {[tcl::mathfunc::max {*}[dict get $result clocks]] - [tcl::mathfunc::min {*}[dict get $result clocks]]}]
    if {$spread > $::trimscan::clock_spread} {
        error [format "trimscan: the sampler clocks of the drops spread over %.3f ps" [expr {$spread * 1e12}]]
    }

    set decisions {}
    set next_clocks [lrange [concat [lrange $clocks 2 end] $stop] 0 [llength $drops]-1]
    foreach drop $drops clock [lrange $clocks 1 [llength $drops]] next $next_clocks {
        lassign $drop planned code
        set read [expr {$clock + $read_share * ($next - $clock)}]
        set levels {}
        set undecided 0
        foreach column {5 7} {
            set level [onepulse::Sample $time [lindex $columns $column] $read]
            if {$level > 0.2 * $vdd && $level < 0.8 * $vdd} {
                set undecided 1
            }
            lappend levels [expr {$level > $half}]
        }
        lassign $levels early pol
        set phase [expr {($clock - $lag - $origin) / $period}]
        if {$undecided} {
            # A drop that meets the null can leave the latch between the
            # rails. It is kept out of the scans, and counted.
            lappend decisions [list $phase $code undecided $early $pol]
            dict incr result undecided
            continue
        }
        set fast [expr {[pulseresp::sign $early $pol] > 0}]
        lappend decisions [list $phase $code $fast $early $pol]
    }
    if {[dict exists $result undecided] && [dict get $result undecided] > $::trimscan::undecided_limit} {
        error "trimscan: [dict get $result undecided] drops left the sampler undecided"
    }
    dict set result decisions $decisions
    return $result
}

# ==============================================================================
# Runs
# ==============================================================================
# JOBS maps a name to a dict: wave, resistance, drops, timing, lag, and
# cells (a seed's cells) where it applies. Decks run at most onepulse::jobs
# at once, each in its own folder under $SIGNOFF_DIR/trimscan. Returns a
# dict of name to the analysed run with the scale of the step it ran at, or
# for a load deck (no drops) to the wave with its load charge.
#
# A deck that stops on "timestep too small" runs again at half the step, and
# so does every replay deck after it at the corner, with any deck of the same
# call that ran through at the full step. At ff_cold the coarse decks stopped
# at 2.0 ps on the reference edge after the lag pair and ran through at
# 1.0 ps, and a search deck at 2.0 ps then met the ring 0.27 ps away from
# where the coarse deck's timing at 1.0 ps had placed it. The replay holds no
# ring whose frequency depends on the step, so the replay may take a step
# of its own, but every deck that the timing links must share it. A deck
# that stops at half the step fails the bench.

namespace eval trimscan {
    variable step_scale 1.0
}

proc trimscan::run {jobs} {
    variable step_scale
    set folder [file join [dict get [bench::corner] dir] trimscan]
    set queue [dict keys $jobs]
    set running [dict create]
    set failures {}
    set results [dict create]
    set scales [dict create]
    while {1} {
        while {[llength $queue] || [dict size $running]} {
            while {[llength $queue] && [dict size $running] < $::onepulse::jobs} {
                set queue [lassign $queue name]
                set cells [expr {[dict exists $jobs $name cells] ? [dict get $jobs $name cells] : ""}]
                dict with jobs $name {
                    lassign [deck $wave $resistance $drops $timing $lag $step_scale $cells] text sources kinds origin stop
                }
                set deck [file join $folder $name $name.sp]
                file delete -force [file join $folder $name scan.txt]
                bench::write $deck $text
                set channel [open |[list [info nameofexecutable] $::osc::script --deck $deck 2>@1] r]
                set ::osc::output($channel) ""
                fconfigure $channel -blocking 0
                fileevent $channel readable [list osc::drain $channel]
                dict set running $channel [list $name $deck $sources $kinds $origin $stop $step_scale]
            }
            vwait ::osc::finished
            set channel $::osc::finished
            lassign [dict get $running $channel] name deck sources kinds origin stop scale
            dict unset running $channel
            fconfigure $channel -blocking 1
            set status [catch {close $channel}]
            set message [string trim $::osc::output($channel)]
            unset ::osc::output($channel)
            if {$status} {
                if {[regexp -nocase {timestep too small} $message] && $scale == 1.0} {
                    if {$step_scale == 1.0} {
                        puts stderr "trimscan: $name stopped on timestep too small, every replay deck from here runs at half the step"
                        set step_scale 0.5
                    }
                    lappend queue $name
                    continue
                }
                lappend failures "$name: $message"
                continue
            }
            set job [dict get $jobs $name]
            set path [file join [file dirname $deck] scan.txt]
            if {![llength [dict get $job drops]]} {
                set status [catch {loads $path [dict get $job wave] [dict get $job resistance] \
                    [Load_start [dict get $job wave]] $stop} result]
            } else {
                set status [catch {analyse $path [dict get $job drops] $sources $kinds $origin $stop \
                    [dict get $job wave period] [dict get $job timing]} result]
            }
            if {$status} {
                lappend failures "$name: $result"
                continue
            }
            if {[llength [dict get $job drops]]} {
                dict set result scale $scale
            }
            dict set results $name $result
            dict set scales $name $scale
        }
        if {[llength $failures]} {
            error [join $failures "; "]
        }

        # decks that ran through at the full step before another stopped
        set stale {}
        dict for {name scale} $scales {
            if {$scale != $step_scale && [dict exists $results $name]} { lappend stale $name }
        }
        if {![llength $stale]} break
        puts stderr "trimscan: [join $stale {, }] run again at half the step"
        foreach name $stale {
            dict unset results $name
            lappend queue $name
        }
    }
    return $results
}

# ==============================================================================
# Search
# ==============================================================================
# Every label runs the same scans, labels side by side. trimscan::untrimmed
# takes TARGETS, a dict of label to a dict of run (the ring deck's response
# run), zeros (its two lock points, phases) and cells (a seed's cells, may
# be left out), and scans the null at the
# nominal code, coarse then fine. trimscan::trim takes its state and the
# targets with refined zeros and centres (the phase each lock point holds at
# the centre of the lock range), scans the codes around the expected trim
# with the ring at the centre together with the nulls at the two step codes,
# then the null at the chosen code. It returns a dict of label to a dict:
# resistance, lag, untrimmed (null at the nominal code, ps after each lock
# point), resolution, step (ps a code), codes (chosen, each lock point),
# centres_ps, nulls (at the chosen code), residuals (null less centre) and
# reads (resolution of each residual).

# labels of LABELS that a failure of the search names, in their order
proc trimscan::named {message labels} {
    set result {}
    foreach label $labels {
        if {[regexp "(^|\[ ;\])(trimscan: |coarse_|fine_|search_|residual_|wide_)[string map {. \\.} $label](\[ :_\]|$)" $message]} {
            lappend result $label
        }
    }
    return $result
}

# side of a scan that trimfit::null found wholly on one side of its null
proc trimscan::Miss_side {message} {
    if {![regexp {^trimfit: every point of the scan .* reads (fast|slow), the null lies (before|after) it$} \
            $message -> reading side]} {
        error "trimscan: not a scan that missed its null: $message"
    }
    if {($reading eq "fast") != ($side eq "before")} {
        error "trimscan: a scan that reads $reading cannot miss a null $side it: $message"
    }
    return $side
}

proc trimscan::Offsets {centre span step} {
    set result {}
    set count [expr {int(round(2.0 * $span / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend result [expr {$centre - $span + $k * $step}]
    }
    return $result
}

# drops that alternate between the lock points' lists
proc trimscan::Interleave {lists} {
    set result {}
    set longest [tcl::mathfunc::max {*}[lmap list $lists {llength $list}]]
    for {set k 0} {$k < $longest} {incr k} {
        foreach list $lists {
            if {$k < [llength $list]} { lappend result [lindex $list $k] }
        }
    }
    return $result
}

# {offset_ps fast} of the decisions at CODE, offsets after ZERO
proc trimscan::Scan {decisions code zero period} {
    set result {}
    foreach decision $decisions {
        lassign $decision phase used fast
        if {$used != $code || $fast eq "undecided"} continue
        set offset [expr {$phase - $zero}]
        set offset [expr {$offset - round($offset)}]
        if {abs($offset) > 0.25} continue
        lappend result [list [expr {$offset * $period * 1e12}] $fast]
    }
    return $result
}

proc trimscan::Job {state label drops {lag 0}} {
    set job [dict create wave [dict get $state $label wave] resistance [dict get $state $label resistance] \
        drops $drops timing [dict get $state $label timing] lag $lag]
    if {[dict exists $state $label cells]} {
        dict set job cells [dict get $state $label cells]
    }
    return $job
}

proc trimscan::untrimmed {targets} {
    variable coarse_span
    variable coarse_step
    variable fine_span
    variable fine_step
    variable step_scale
    set nominal $::bench::trim_nominal
    set bits $::bench::trim_bits
    set folder [file join [dict get [bench::corner] dir] trimscan]
    set step_scale 1.0

    # waves, resistance and the planning timing from the response run
    set state [dict create]
    dict for {label target} $targets {
        set run [dict get $target run]
        set cells [expr {[dict exists $target cells] ? [dict get $target cells] : ""}]
        set wave [wave $run]
        set resistance [resistance [dict get $wave peak] [file join $folder $label] $cells]
        set delays {}
        foreach record [dict get $run records] {
            lassign $record kind - - - - - source clock
            if {$kind eq "drop"} { lappend delays [expr {$clock - $source}] }
        }
        if {![llength $delays]} {
            error "trimscan: the $label response run has no dropped edge to time the sampler clock from"
        }
        set timing [dict create clock [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}] \
            lag [dict get $run offset]]
        dict set state $label [dict create wave $wave resistance $resistance timing $timing \
            period [dict get $wave period] cells $cells scale 1.0]
        puts stderr [format "trimscan: %s free cycle %.2f ps, ring peak %.3f V, source resistance %.0f ohm" \
            $label [expr {[dict get $wave period] * 1e12}] [dict get $wave peak] $resistance]
    }

    # load current of each node, on the replay at the recorded voltage
    set jobs [dict create]
    dict for {label target} $targets {
        dict set jobs loads_$label [Job $state $label {}]
    }
    set runs [run $jobs]
    dict for {label target} $targets {
        set wave [dict get $runs loads_$label]
        dict set state $label wave $wave
        set resistance [dict get $state $label resistance]
        set period [dict get $wave period]
        set parts {}
        foreach name {p0 n0 p2 n2} {
            set current [Slope [Fit $wave q_$name] $period]
            lset current 0 [dict get $wave dc_$name]
            set swing [lmap phase [Offsets 0.5 0.5 0.01] {Series $current $phase}]
            set charges [dict get $wave q_$name]
            lappend parts [format "%s %.2f fC, %.1f mV" $name \
                [expr {([tcl::mathfunc::max {*}$charges] - [tcl::mathfunc::min {*}$charges]) * 1e15}] \
                [expr {$resistance * [tcl::mathfunc::max {*}[lmap value $swing {expr {abs($value)}}]] * 1e3}]]
        }
        puts stderr "trimscan: $label load charge swing and peak source correction: [join $parts {; }]"
    }

    # coarse null at the nominal code
    set jobs [dict create]
    dict for {label target} $targets {
        set period [dict get $state $label period]
        set lists {}
        foreach zero [dict get $target zeros] {
            lappend lists [lmap offset [Offsets 0.0 $coarse_span $coarse_step] {
                list [expr {$zero + $offset * 1e-12 / $period}] $nominal
            }]
        }
        dict set jobs coarse_$label [Job $state $label [Interleave $lists] 1]
    }
    set runs [run $jobs]
    dict for {label target} $targets {
        set run [dict get $runs coarse_$label]
        set clocks [dict get $run clocks]
        dict set state $label scale [dict get $run scale]
        if {[dict get $run scale] != 1.0} {
            puts stderr [format "trimscan: %s runs every later deck at %.2f of the step, as its coarse deck" \
                $label [dict get $run scale]]
        }
        dict set state $label timing [dict create \
            clock [expr {[tcl::mathop::+ {*}$clocks] / [llength $clocks]}] lag [dict get $run lag]]
        set coarse {}
        foreach zero [dict get $target zeros] point {a b} {
            set scan [Scan [dict get $run decisions] $nominal $zero [dict get $state $label period]]
            if {[catch {trimfit::null $scan} found]} {
                error "trimscan: $label lock point $point, coarse scan at code $nominal: $found"
            }
            lappend coarse [lindex $found 0]
        }
        dict set state $label coarse $coarse
        puts stderr [format "trimscan: %s sampler clock %.2f ps after the pulse centre a reference cycle on, coarse nulls %s ps" \
            $label [expr {[dict get $run lag] * 1e12}] [join [lmap value $coarse {format %+.1f $value}] " and "]]
    }

    # fine null at the nominal code
    set jobs [dict create]
    dict for {label target} $targets {
        set period [dict get $state $label period]
        set lists {}
        foreach zero [dict get $target zeros] null [dict get $state $label coarse] {
            lappend lists [lmap offset [Offsets $null $fine_span $fine_step] {
                list [expr {$zero + $offset * 1e-12 / $period}] $nominal
            }]
        }
        dict set jobs fine_$label [Job $state $label [Interleave $lists]]
    }
    set runs [run $jobs]
    dict for {label target} $targets {
        set run [dict get $runs fine_$label]
        set period [dict get $state $label period]
        set untrimmed {}
        set resolution 0.0
        foreach zero [dict get $target zeros] point {a b} {
            set scan [Scan [dict get $run decisions] $nominal $zero $period]
            if {[catch {trimfit::null $scan} found]} {
                error "trimscan: $label lock point $point, fine scan at code $nominal: $found"
            }
            lappend untrimmed [lindex $found 0]
            set resolution [expr {max($resolution, [lindex $found 1])}]
        }
        dict set state $label resolution $resolution
        dict set state $label null_phases [lmap zero [dict get $target zeros] null $untrimmed {
            pulseresp::Fold [expr {$zero + $null * 1e-12 / $period}]
        }]
        puts stderr [format "trimscan: %s untrimmed nulls %s ps after the response's lock points" \
            $label [join [lmap value $untrimmed {format %+.2f $value}] " and "]]
    }
    return $state
}

# STATE from trimscan::untrimmed, TARGETS as there with the lock points
# refined and the centres given.
proc trimscan::trim {state targets} {
    variable step_codes
    variable step_span
    variable step_pitch
    variable step_guess
    variable search_half
    variable search_wide
    variable residual_span
    variable residual_step
    variable wide_span
    variable wide_step
    set nominal $::bench::trim_nominal
    set bits $::bench::trim_bits

    # untrimmed nulls and centres after the refined lock points
    dict for {label target} $targets {
        set period [dict get $state $label period]
        foreach key {untrimmed centres_ps} phases [list [dict get $state $label null_phases] [dict get $target centres]] {
            set offsets {}
            foreach zero [dict get $target zeros] phase $phases {
                set offset [expr {$phase - $zero}]
                lappend offsets [expr {($offset - round($offset)) * $period * 1e12}]
            }
            dict set state $label $key $offsets
        }
        puts stderr [format "trimscan: %s untrimmed nulls %s ps, centres of the lock range %s ps after the lock points" \
            $label [join [lmap value [dict get $state $label untrimmed] {format %+.2f $value}] " and "] \
            [join [lmap value [dict get $state $label centres_ps] {format %+.2f $value}] " and "]]
    }

    # Trim search with the ring at the centre, codes planned from the
    # expected step, and the nulls at the step codes at lock point a. A
    # search that misses its codes inside the trim runs again, wider, with
    # the measured step.
    set top [expr {(1 << $bits) - 1}]
    set chosen [dict create]
    set step_used $step_guess
    foreach half [list $search_half $search_wide] {
        set jobs [dict create]
        dict for {label target} $targets {
            if {[dict exists $chosen $label]} continue
            set period [dict get $state $label period]
            set step [expr {[dict exists $state $label step] ? [dict get $state $label step] : $step_guess}]
            set lists {}
            foreach zero [dict get $target zeros] centre [dict get $target centres] \
                    offset [dict get $state $label centres_ps] null [dict get $state $label untrimmed] \
                    point {a b} index {0 1} {
                if {[catch {trimfit::expected $nominal $null $step $offset $bits} code]} {
                    error "trimscan: $label lock point $point: $code"
                }
                set list {}
                for {set value [expr {max(0, $code - $half)}]} {$value <= min($top, $code + $half)} {incr value} {
                    lappend list [list $centre $value]
                }
                if {$index == 0 && ![dict exists $state $label step]} {
                    foreach other $step_codes {
                        set guess [expr {$null + ($other - $nominal) * $step_guess}]
                        lappend list {*}[lmap offset [Offsets $guess $step_span $step_pitch] {
                            list [expr {$zero + $offset * 1e-12 / $period}] $other
                        }]
                    }
                }
                lappend lists $list
            }
            dict set jobs search_${label}_$half [Job $state $label [Interleave $lists]]
        }
        if {![dict size $jobs]} break
        set runs [run $jobs]
        dict for {label target} $targets {
            if {![dict exists $runs search_${label}_$half]} continue
            set decisions [dict get $runs search_${label}_$half decisions]
            set period [dict get $state $label period]
            if {![dict exists $state $label step]} {
                set nulls {}
                foreach code $step_codes {
                    set scan [Scan $decisions $code [lindex [dict get $target zeros] 0] $period]
                    if {[catch {trimfit::null $scan} found]} {
                        error "trimscan: $label lock point a, step scan at code $code: $found"
                    }
                    lappend nulls [lindex $found 0]
                }
                dict set state $label step [trimfit::step [lindex $step_codes 0] [lindex $nulls 0] \
                    [lindex $step_codes 1] [lindex $nulls 1] $bits]
                puts stderr [format "trimscan: %s step %.4f ps a code, nulls %s ps at codes %s" \
                    $label [dict get $state $label step] \
                    [join [lmap value $nulls {format %+.2f $value}] " and "] [join $step_codes " and "]]
            }
            set codes {}
            set again 0
            foreach centre [dict get $target centres] point {a b} {
                set picked {}
                foreach decision $decisions {
                    lassign $decision phase code fast
                    set apart [expr {($phase - $centre) - round($phase - $centre)}]
                    if {abs($apart) > 1e-3 || $fast eq "undecided"} continue
                    if {abs($apart) * $period > $::trimscan::placement} {
                        error [format "trimscan: %s lock point %s: a search drop met the ring %.3f ps from the centre" \
                            $label $point [expr {$apart * $period * 1e12}]]
                    }
                    lappend picked [list $code $fast]
                }
                if {[catch {trimfit::pick $picked $bits} code]} {
                    if {[string match "*runs off*" $code] || $half == $search_wide} {
                        error "trimscan: $label lock point $point: $code"
                    }
                    set again 1
                    break
                }
                lappend codes $code
            }
            if {!$again} {
                dict set chosen $label $codes
            } else {
                puts stderr "trimscan: $label: the trim search missed within $half codes, searched again within $search_wide"
            }
        }
    }

    # null at the chosen code
    set jobs [dict create]
    dict for {label target} $targets {
        set period [dict get $state $label period]
        set lists {}
        foreach zero [dict get $target zeros] centre [dict get $state $label centres_ps] \
                code [dict get $chosen $label] {
            lappend lists [lmap offset [Offsets $centre $residual_span $residual_step] {
                list [expr {$zero + $offset * 1e-12 / $period}] $code
            }]
        }
        dict set jobs residual_$label [Job $state $label [Interleave $lists]]
    }
    set runs [run $jobs]
    set scans [dict create]
    set wide [dict create]
    dict for {label target} $targets {
        set run [dict get $runs residual_$label]
        set period [dict get $state $label period]
        set lists {}
        foreach zero [dict get $target zeros] centre [dict get $state $label centres_ps] \
                code [dict get $chosen $label] point {a b} {
            set scan [Scan [dict get $run decisions] $code $zero $period]
            dict set scans $label $point $scan
            if {[catch {trimfit::null $scan} found]} {
                if {[catch {Miss_side $found} side]} {
                    error "trimscan: $label lock point $point, scan at the chosen code $code: $found"
                }
                set middle [expr {$centre + ($side eq "after" ? $wide_span : -$wide_span)}]
                puts stderr [format "trimscan: %s lock point %s: the null at code %d lies %s the scan, scanned again from %+.2f to %+.2f ps" \
                    $label $point $code $side [expr {$middle - $wide_span}] [expr {$middle + $wide_span}]]
                dict set wide $label $point 1
                lappend lists [lmap offset [Offsets $middle $wide_span $wide_step] {
                    list [expr {$zero + $offset * 1e-12 / $period}] $code
                }]
            }
        }
        if {[llength $lists]} {
            dict set jobs wide_$label [Job $state $label [Interleave $lists]]
        }
    }
    set jobs [dict filter $jobs key wide_*]
    if {[dict size $jobs]} {
        set runs [run $jobs]
        dict for {label points} $wide {
            set period [dict get $state $label period]
            foreach point [dict keys $points] {
                set index [expr {$point eq "a" ? 0 : 1}]
                dict set scans $label $point [Scan [dict get $runs wide_$label decisions] \
                    [lindex [dict get $chosen $label] $index] [lindex [dict get $targets $label zeros] $index] $period]
            }
        }
    }

    set result [dict create]
    dict for {label target} $targets {
        set nulls {}
        set residuals {}
        set reads {}
        foreach centre [dict get $state $label centres_ps] code [dict get $chosen $label] point {a b} {
            if {[catch {trimfit::null [dict get $scans $label $point]} found]} {
                error "trimscan: $label lock point $point, scan at the chosen code $code: $found"
            }
            lappend nulls [lindex $found 0]
            lappend residuals [expr {[lindex $found 0] - $centre}]
            lappend reads [lindex $found 1]
        }
        dict set result $label [dict create \
            resistance [dict get $state $label resistance] \
            lag [dict get $state $label timing lag] \
            untrimmed [dict get $state $label untrimmed] \
            resolution [dict get $state $label resolution] \
            step [dict get $state $label step] \
            codes [dict get $chosen $label] \
            centres_ps [dict get $state $label centres_ps] \
            nulls $nulls residuals $residuals reads $reads]
    }
    return $result
}

# ==============================================================================
# bb_pol flips
# ==============================================================================
# bb_pol changes where the stage-2 sampler's instant meets a crossing of
# stage 2. Each flip at each code is guessed from stage 2's crossings in
# the replayed wave, placed as the early sampler's null at code 64 places
# stage 0's crossing, and moved by the step from code 64. The search
# starts with pol_first about the guess, scans outward at pol_spread where
# those drops all read one side, and splits the bracket until it is
# pol_resolution wide. Each round is one deck a label, the drops of one
# code together. The window reaches from the guess to pol_late before
# the guess at code 64, where a stage-2 clock of its own, later and not
# moved by the trim, would put the flip, and pol_margin beyond either.

namespace eval trimscan {
    variable pol_first      {-1.5 -0.5 0.5 1.5}
    variable pol_late       30.0
    variable pol_margin     4.0
    variable pol_spread     6.0
    variable pol_resolution 0.5
    variable pol_rounds     8
}

# Rising and falling zero crossings of NAME_P less NAME_N over the cycle of
# WAVE, folded phases {rise fall}. A cycle with more than one of each fails.
proc trimscan::crossings {wave name_p name_n} {
    set phases [dict get $wave phases]
    set values [lmap p [dict get $wave $name_p] n [dict get $wave $name_n] {expr {$p - $n}}]
    if {[llength $phases] < 2 || [llength $values] != [llength $phases]} {
        error "trimscan: the wave holds no cycle of $name_p and $name_n"
    }
    lappend phases [expr {[lindex $phases 0] + 1.0}]
    lappend values [lindex $values 0]
    set rises {}
    set falls {}
    foreach p0 [lrange $phases 0 end-1] p1 [lrange $phases 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {($v0 < 0) == ($v1 < 0)} continue
        set phase [pulseresp::Fold [expr {$p0 + ($p1 - $p0) * $v0 / ($v0 - $v1)}]]
        if {$v1 > $v0} { lappend rises $phase } else { lappend falls $phase }
    }
    if {[llength $rises] != 1 || [llength $falls] != 1} {
        error "trimscan: $name_p less $name_n crosses zero [llength $rises] times rising and [llength $falls] times falling in a cycle"
    }
    list [lindex $rises 0] [lindex $falls 0]
}

# Guesses {up down} at CODE, phases, for a label's STATE entry: stage 2's
# crossings less the early sampler's instant after the phase, read from
# the nulls at code 64 against stage 0's nearer crossing.
proc trimscan::Pol_guess {entry code step} {
    set wave [dict get $entry wave]
    set period [dict get $entry period]
    set zero [crossings $wave p0 n0]
    set instants {}
    foreach null [dict get $entry null_phases] {
        set best ""
        foreach crossing $zero {
            set apart [expr {$crossing - $null}]
            set apart [expr {$apart - round($apart)}]
            if {$best eq "" || abs($apart) < abs($best)} { set best $apart }
        }
        lappend instants $best
    }
    set instant [expr {[tcl::mathop::+ {*}$instants] / [llength $instants]}]
    set move [expr {($code - $::bench::trim_nominal) * $step * 1e-12 / $period}]
    lmap crossing [crossings $wave p2 n2] {
        pulseresp::Fold [expr {$crossing - $instant + $move}]
    }
}

# Next drops of one flip, offsets in ps after its guess. POINTS holds
# {offset pol} read so far, AFTER the level past the flip, WINDOW {low
# high}. Returns {drops} to run, or {} with the flip found, as {{} flip
# width}.
proc trimscan::Pol_next {points after window} {
    variable pol_first
    variable pol_spread
    variable pol_resolution
    lassign $window low high
    if {![llength $points]} {
        return [list [lmap offset $pol_first {expr {max($low, min($high, $offset))}}]]
    }
    set before {}
    set past {}
    foreach point $points {
        lassign $point offset pol
        if {$pol == $after} { lappend past $offset } else { lappend before $offset }
    }
    if {[llength $before] && [llength $past]} {
        set from [tcl::mathfunc::max {*}$before]
        set to [tcl::mathfunc::min {*}$past]
        if {$from > $to} {
            error [format "bb_pol reads %d at %+.2f ps and %d at %+.2f ps, not one flip" \
                [expr {1 - $after}] $from $after $to]
        }
        set width [expr {$to - $from}]
        if {$width <= 1.2 * $pol_resolution} {
            return [list {} [expr {($from + $to) / 2.0}] $width]
        }
        set count [expr {min(3, int(ceil($width / $pol_resolution - 1e-9)) - 1)}]
        set drops {}
        for {set k 1} {$k <= $count} {incr k} {
            lappend drops [expr {$from + $k * $width / ($count + 1)}]
        }
        return [list $drops]
    }
    if {[llength $past]} {
        set edge [tcl::mathfunc::min {*}$past]
        set end $low
    } else {
        set edge [tcl::mathfunc::max {*}$before]
        set end $high
    }
    if {abs($edge - $end) < 0.01} {
        error [format "bb_pol reads %d over the whole window from %+.1f to %+.1f ps" \
            [expr {[llength $past] ? $after : 1 - $after}] $low $high]
    }
    set count [expr {int(ceil(abs($end - $edge) / $pol_spread - 1e-9))}]
    set drops {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend drops [expr {$edge + $k * ($end - $edge) / $count}]
    }
    return [list $drops]
}

# STATE as trimscan::untrimmed returns it, with step (ps a code) where it is
# known, TARGETS as there and CODES the trim codes. Returns a dict of label
# to a dict: codes, up and down (the phase of each flip at each code, as the
# targets' zeros) and resolution_ps (widest bracket).
proc trimscan::pol_flips {state targets codes} {
    variable step_guess
    variable pol_late
    variable pol_margin
    variable pol_rounds
    if {![llength $codes]} {
        error "trimscan: no trim codes to find bb_pol's flips at"
    }
    set codes [lmap code $codes {bench::trim_code $code}]
    set nominal $::bench::trim_nominal

    # guesses and windows, one flip a label, code and sense
    set flips [dict create]
    dict for {label target} $targets {
        set entry [dict get $state $label]
        set step [expr {[dict exists $entry step] ? [dict get $entry step] : $step_guess}]
        foreach code $codes {
            set shift [expr {($code - $nominal) * $step}]
            set window [list [expr {min(0.0, -$shift - $pol_late) - $pol_margin}] \
                [expr {max(0.0, -$shift) + $pol_margin}]]
            foreach guess [Pol_guess $entry $code $step] sense {up down} after {1 0} {
                dict set flips [list $label $code $sense] [dict create guess $guess after $after \
                    window $window points {} found {}]
            }
        }
    }

    # Rounds of drops until every flip lies in a bracket of pol_resolution.
    # A deck run at half the step with the timing read at the full step
    # meets the ring away from the phase it was given (0.74 ps early at tt),
    # and a bracket split at the given phases then never closes. Each round
    # is therefore aimed by the label's mean miss in the round before.
    set aims [dict create]
    dict for {label target} $targets { dict set aims $label 0.0 }
    for {set round 1} {1} {incr round} {
        set jobs [dict create]
        set owners [dict create]
        dict for {key flip} $flips {
            if {[dict get $flip found] ne ""} continue
            lassign $key label code
            if {[catch {Pol_next [dict get $flip points] [dict get $flip after] [dict get $flip window]} next]} {
                error "trimscan: $label bb_pol [lindex $key 2] at code $code: $next"
            }
            lassign $next drops middle width
            if {![llength $drops]} {
                dict set flips $key found [list $middle $width]
                continue
            }
            set period [dict get $state $label period]
            set aim [dict get $aims $label]
            foreach offset $drops {
                dict lappend owners $label [list $code \
                    [expr {[dict get $flip guess] + ($offset - $aim) * 1e-12 / $period}] $key]
            }
        }
        if {![dict size $owners]} break
        if {$round > $pol_rounds} {
            error "trimscan: bb_pol flips still unbracketed after $pol_rounds rounds: [join [dict keys $owners] {, }]"
        }
        dict for {label list} $owners {
            # drops of one code together, in the order of CODES
            set sorted {}
            foreach code $codes {
                foreach drop [lsort -real -index 1 [lsearch -all -inline -exact -index 0 $list $code]] {
                    lappend sorted $drop
                }
            }
            dict set owners $label $sorted
            dict set jobs pol_${label}_$round [Job $state $label [lmap drop $sorted {
                list [pulseresp::Fold [lindex $drop 1]] [lindex $drop 0]
            }]]
        }
        set runs [run $jobs]
        dict for {label list} $owners {
            set period [dict get $state $label period]
            set misses {}
            foreach drop $list decision [dict get $runs pol_${label}_$round decisions] {
                lassign $drop code given key
                lassign $decision phase - - - pol
                set offset [expr {$phase - [dict get $flips $key guess]}]
                set offset [expr {($offset - round($offset)) * $period * 1e12}]
                set points [dict get $flips $key points]
                dict set flips $key points [linsert $points end [list $offset $pol]]
                set miss [expr {$phase - $given}]
                lappend misses [expr {($miss - round($miss)) * $period * 1e12}]
            }
            dict set aims $label [expr {[tcl::mathop::+ {*}$misses] / [llength $misses]}]
        }
    }

    set result [dict create]
    dict for {label target} $targets {
        set period [dict get $state $label period]
        set found [dict create up {} down {}]
        set widest 0.0
        set lines {}
        foreach code $codes {
            foreach sense {up down} {
                set flip [dict get $flips [list $label $code $sense]]
                lassign [dict get $flip found] offset width
                dict lappend found $sense [pulseresp::Fold [expr {[dict get $flip guess] + $offset * 1e-12 / $period}]]
                set widest [expr {max($widest, $width)}]
            }
            lappend lines [format "code %d up %.4f down %.4f" $code \
                [lindex [dict get $found up] end] [lindex [dict get $found down] end]]
        }
        dict set result $label [dict create codes $codes up [dict get $found up] \
            down [dict get $found down] resolution_ps $widest]
        puts stderr [format "trimscan: %s bb_pol flips (lock points at %s): %s, read to %.2f ps in %d rounds" \
            $label [join [lmap zero [dict get $target zeros] {format %.4f $zero}] " and "] \
            [join $lines ", "] $widest [expr {$round - 1}]]
    }
    return $result
}

# ==============================================================================
# Nulls and step without the trim search
# ==============================================================================
# The model's fit takes the untrimmed nulls (trimscan::untrimmed) and the
# step, read from the nulls at the step codes at lock point a, each scanned
# about the line through the fine null with the expected step. TARGETS as
# for trimscan::untrimmed. Returns a dict of label to a dict: resistance,
# lag, untrimmed (ps after each lock point), resolution (ps), step (ps a
# code), step_nulls (ps at the step codes), and bb_pol's flips at pol_codes
# (trimscan::pol_flips) as pol_codes, pol_up, pol_down and
# pol_resolution_ps.

namespace eval trimscan {
    variable pol_codes {0 64 127}
}

proc trimscan::nulls {targets} {
    variable pol_codes
    variable step_codes
    variable step_span
    variable step_pitch
    variable step_guess
    set nominal $::bench::trim_nominal
    set bits $::bench::trim_bits
    set state [untrimmed $targets]

    # step scans at lock point a
    set jobs [dict create]
    dict for {label target} $targets {
        set period [dict get $state $label period]
        set zero [lindex [dict get $target zeros] 0]
        set null [lindex [dict get $state $label null_phases] 0]
        set null_ps [expr {(($null - $zero) - round($null - $zero)) * $period * 1e12}]
        set lists {}
        foreach code $step_codes {
            set guess [expr {$null_ps + ($code - $nominal) * $step_guess}]
            lappend lists [lmap offset [Offsets $guess $step_span $step_pitch] {
                list [expr {$zero + $offset * 1e-12 / $period}] $code
            }]
        }
        dict set jobs step_$label [Job $state $label [Interleave $lists]]
    }
    set runs [run $jobs]

    set result [dict create]
    dict for {label target} $targets {
        set period [dict get $state $label period]
        set zeros [dict get $target zeros]
        set untrimmed [lmap zero $zeros null [dict get $state $label null_phases] {
            expr {(($null - $zero) - round($null - $zero)) * $period * 1e12}
        }]
        set nulls {}
        foreach code $step_codes {
            set scan [Scan [dict get $runs step_$label decisions] $code [lindex $zeros 0] $period]
            if {[catch {trimfit::null $scan} found]} {
                error "trimscan: $label lock point a, step scan at code $code: $found"
            }
            lappend nulls [lindex $found 0]
        }
        set step [trimfit::step [lindex $step_codes 0] [lindex $nulls 0] \
            [lindex $step_codes 1] [lindex $nulls 1] $bits]
        puts stderr [format "trimscan: %s step %.4f ps a code, nulls %s ps at codes %s" \
            $label $step [join [lmap value $nulls {format %+.2f $value}] " and "] [join $step_codes " and "]]
        dict set state $label step $step
        dict set result $label [dict create \
            resistance [dict get $state $label resistance] \
            lag [dict get $state $label timing lag] \
            untrimmed $untrimmed \
            resolution [dict get $state $label resolution] \
            step $step step_nulls $nulls]
    }

    # bb_pol's flips at the search's codes
    set mark [bench::cpu_children]
    set flips [pol_flips $state $targets $pol_codes]
    dict for {label found} $flips {
        foreach key {codes up down resolution_ps} {
            dict set result $label pol_$key [dict get $found $key]
        }
    }
    puts stderr [format "trimscan: bb_pol flips took %.1f CPU s" [expr {[bench::cpu_children] - $mark}]]
    return $result
}
