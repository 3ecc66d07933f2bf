# ------------------------------------------------------------------------------
# onepulse.tcl    one-pulse phase response of the ring on transistors
# ------------------------------------------------------------------------------

# The oscillator bench runs its own sequence when it is the main script, so
# argv0 is cleared while it is sourced.
if {![namespace exists ::osc]} {
    set ::onepulse_argv0 [expr {[info exists ::argv0] ? $::argv0 : ""}]
    set ::argv0 ""
    source [file join [file dirname [file normalize [info script]]] .. osc.tcl]
    set ::argv0 $::onepulse_argv0
}
source [file join $::osc::root lib tcl pulseresp.tcl]

namespace eval onepulse {
    variable root $::osc::root

    # reference
    variable f_ref 250e6

    # transient
    variable steps_per_cycle 50
    variable start_cycles    1.5
    variable settle_edge     5.0
    variable first_gap       3.0
    variable edge            25e-12
    variable jobs            2

    # The segment between two event centres needs one whole cycle clear of
    # the analysis guards, so centres are planned two cycles apart at least.
    # A dropped edge lags its source edge by a few ps less than a pulse, so
    # the deck refuses source edges under 1.9 cycles apart.
    variable least_spacing 1.9

    # The last segment needs a crossing 0.75 cycle past its centre, which
    # comes up to 0.7 cycle (113 ps at ss_hot, 6.0 GHz) after its source
    # edge. A tail of 2.2 cycles after the source edge left none at ss_hot.
    variable tail_delay  150e-12
    variable tail_cycles 2.0

    # sweep: pulses every spacing cycles, planned phase stepping by the
    # golden section so that the pull never locks the ring to the train
    variable pulse_spacing 2
    variable drop_spacing  2
    variable sweep_pulses  24
    variable sweep_drops   2
    variable sweep_step    0.381966
    variable sweep_gap     0.16

    # mismatch
    variable sigma_vt  0.030
    variable sigma_fin 1
    variable sigma_l   20e-9

    # code search
    variable fit_offsets {-8 0 8}
    variable fine_low    8
    variable fine_high   181
    variable searches    4
}

# ==============================================================================
# Time step
# ==============================================================================
# Every deck of a corner, code fits included, runs at one step, because trap
# reads a ring's frequency low by about 3.5 (step / period)^2 and a step
# that differed between a fit and a deck would move the ring by several fine
# steps. At ff_cold the one-pulse decks stopped on "timestep too small" at
# 3.3 ps, at the first reference edge, and ran through at 2.5 and 2.0 ps.
# At 2.5 ps the sampler null moved by 1.1 to 1.4 ps from the one at 1.65 ps,
# and at 2.0 ps by 0.6 ps at most, inside its scan's 0.8 ps. A corner not
# listed takes the least step.

namespace eval onepulse {
    variable corner_steps {
        tt      3.3e-12
        ss_hot  3.3e-12
        ff_cold 2.0e-12
    }
    variable step_scale 1.0
}

proc onepulse::step {} {
    variable corner_steps
    variable step_scale
    set name [dict get [bench::corner] name]
    if {[dict exists $corner_steps $name]} {
        set step [dict get $corner_steps $name]
    } else {
        set step [tcl::mathfunc::min {*}[dict values $corner_steps]]
    }
    expr {$step * $step_scale}
}

# A deck that stops on its step fails the whole sequence with this error
# code, so the caller can run every deck again at a smaller common step.
proc onepulse::Stalled {name} {
    return -code error -errorcode {ONEPULSE STALLED} \
        [format "onepulse: %s stopped on timestep too small at %.3g ps" $name [expr {[step] * 1e12}]]
}

# osc::run runs a stalled deck again at half the step on its own, so the
# step of the deck it kept is read back from the deck file. The band ends
# keep the oscillator bench's own step, because they only choose the band.
proc onepulse::Osc_run {runs} {
    set saved [list $osc::max_step $osc::fixed_step $osc::steps_per_cycle]
    set osc::max_step [step]
    set osc::fixed_step [step]
    set osc::steps_per_cycle $::onepulse::steps_per_cycle
    set osc::jobs $::onepulse::jobs
    set result [osc::run $runs]
    lassign $saved osc::max_step osc::fixed_step osc::steps_per_cycle
    foreach {name skip points} $runs {
        set path [file join [dict get [bench::corner] dir] $osc::folder $name $name.sp]
        set handle [open $path r]
        set text [read $handle]
        close $handle
        if {![regexp -line {^tran \S+ \S+ 0 (\S+) uic} $text -> used]} {
            error "onepulse: no transient line in $path"
        }
        if {abs($used / [step] - 1.0) > 1e-3} {
            Stalled $name
        }
    }
    return $result
}

# ==============================================================================
# Mismatch
# ==============================================================================
# Every transistor of the blocks gets a threshold offset through the
# BSIM-CMG instance parameter delvtrand, drawn from a fixed seed. The ring's
# stages and banks are instanced several times, so each instance gets its
# own copy of its subcircuit. The kit cells of the bench drive are left
# alone.

proc onepulse::Length {token} {
    if {![regexp {^([0-9.eE+-]+)([a-zA-Z]*)$} $token -> number unit]} {
        error "onepulse: cannot read length $token"
    }
    set scale [dict get {"" 1 n 1e-9 u 1e-6 p 1e-12} [string tolower $unit]]
    expr {$number * $scale}
}

proc onepulse::Gauss {} {
    set u1 [expr {max(rand(), 1e-12)}]
    set u2 [expr {rand()}]
    expr {sqrt(-2.0 * log($u1)) * cos(2.0 * acos(-1) * $u2)}
}

# device line with its own delvtrand
proc onepulse::Seed_line {line} {
    variable sigma_vt
    variable sigma_fin
    variable sigma_l
    set comment ""
    set body $line
    set mark [string first "\$" $line]
    if {$mark >= 0} {
        set body [string range $line 0 [expr {$mark - 1}]]
        set comment [string range $line $mark end]
    }
    set nfin 1
    set count 1
    set length ""
    foreach token $body {
        if {[regexp -nocase {^nfin=(.*)$} $token -> value]} { set nfin $value }
        if {[regexp -nocase {^m=(.*)$} $token -> value]} { set count $value }
        if {[regexp -nocase {^l=(.*)$} $token -> value]} { set length [Length $value] }
    }
    if {$length eq ""} {
        error "onepulse: device line has no length: $line"
    }
    set sigma [expr {$sigma_vt / sqrt($nfin * $count * $length / ($sigma_fin * $sigma_l))}]
    format "%s delvtrand=%.5g %s" [string trimright $body] [expr {$sigma * [Gauss]}] $comment
}

# Subcircuits of TEXT as a dict of name to {header lines footer}.
proc onepulse::Subcircuits {text} {
    set result [dict create]
    set name ""
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> found]} {
            set name $found
            set header $line
            set lines {}
            continue
        }
        if {$name eq ""} continue
        if {[regexp -nocase {^\s*\.ends} $line]} {
            dict set result $name [list $header $lines $line]
            set name ""
            continue
        }
        lappend lines $line
    }
    return $result
}

proc onepulse::Seeded {name body new_name} {
    lassign $body header lines footer
    set text [regsub -nocase "^(\\s*\\.subckt\\s+)$name" $header "\\1$new_name"]\n
    foreach line $lines {
        if {[regexp {^N} $line]} {
            set line [Seed_line $line]
        }
        append text $line\n
    }
    append text "$footer\n\n"
    return $text
}

# Writes the seeded leaf cells and ring parent for SEED into FOLDER and
# returns {cells ring_osc}.
proc onepulse::seeded {seed folder} {
    variable root
    if {![string is integer -strict $seed] || $seed < 1} {
        error "onepulse: seed must be a positive integer, not \"$seed\""
    }
    set corner [bench::corner]
    set handle [open [dict get $corner netlist] r]
    set cells [Subcircuits [read $handle]]
    close $handle
    set handle [open [file join $root circuits ring_osc.sp] r]
    set parent [read $handle]
    close $handle

    expr {srand($seed)}
    set text "* leaf cells with threshold offsets, seed $seed\n\n"
    set ring "* ring parent with one cell copy per instance, seed $seed\n\n"
    set instanced {ring_stage cap_coarse cap_fine}
    dict for {name body} $cells {
        if {$name in $instanced} continue
        append text [Seeded $name $body $name]
    }
    foreach line [split $parent "\n"] {
        if {[regexp {^X(\S+)\s.*\s(\S+)\s*$} $line -> instance cell] && $cell in $instanced} {
            set copy ${cell}_$instance
            append text [Seeded $cell [dict get $cells $cell] $copy]
            set line [regsub "\\s$cell\\s*$" $line " $copy"]
        }
        append ring $line\n
    }
    set paths [list [file join $folder cells_seed$seed.sp] [file join $folder ring_osc_seed$seed.sp]]
    bench::write [lindex $paths 0] $text
    bench::write [lindex $paths 1] $ring
    return $paths
}

# ==============================================================================
# Deck
# ==============================================================================
# The ring with its loads as the oscillator bench builds it, the injection
# switch and samplers on the pulse generator, and the reference through the
# kit buffer and ref_buf. Every reference edge is placed by hand, so pulses
# can be spaced a few ring cycles apart at chosen phases. inj_en reaches the
# pulse generator through a kit buffer and is low for a dropped edge. One
# dropped edge before the events brings the reference path and samplers out
# of their start-up state.

# Trim lines for SCHEDULE, a list of {time code} from time 0, each code held
# from its time on. The lines move over one edge time, and only between
# decisions, as the logic would load a lock point's stored trim.
proc onepulse::trim_sources {schedule} {
    variable edge
    if {![llength $schedule] || [lindex $schedule 0 0] != 0} {
        error "onepulse: a trim schedule starts at time 0, not \"[lindex $schedule 0]\""
    }
    set waves [dict create]
    set last ""
    foreach pair $schedule {
        lassign $pair time code
        if {$last ne "" && $time <= $last} {
            error "onepulse: trim schedule times are not ascending at $time"
        }
        foreach {pin level} [bench::trim_levels $code] {
            set value [lindex {0 {{vdd}}} $level]
            if {$last eq ""} {
                dict set waves $pin [list 0 $value]
            } else {
                dict lappend waves $pin [format %.6g $time] [lindex [dict get $waves $pin] end] \
                    [format %.6g [expr {$time + $edge}]] $value
            }
        }
        set last $time
    }
    set text "* sampler trim, scheduled\n"
    dict for {pin wave} $waves {
        append text [format "Vset_%s %s vss pwl(%s)\n" $pin $pin [join $wave]]
    }
    return $text
}

# end of a deck whose last source edge comes at LAST
proc onepulse::stop_time {last period} {
    variable tail_delay
    variable tail_cycles
    expr {$last + $tail_delay + $tail_cycles * $period}
}

proc onepulse::deck {band coarse fine period events options} {
    variable settle_edge
    variable edge
    set corner [bench::corner]
    set vdd [dict get $corner vdd]

    set text [osc::netlist]
    foreach {pattern line} [list \
        {Xinj\s[^\n]*inj_switch\n} \
        "Xinj   inj_p inj_n p0 n0 vss inj_switch\n" \
        {Xbb\s[^\n]*bb_sampler\n} \
        "Xbb    bb_clk p0 n0 p2 n2 [join [bench::trim_pins]] bb_early bb_pol vdd vss bb_sampler\n" \
    ] {
        if {[regsub -- $pattern $text $line text] != 1} {
            error "onepulse: the oscillator netlist has no single line matching $pattern"
        }
    }
    if {[dict exists $options cells]} {
        lassign [dict get $options cells] cells ring
        foreach {old new} [list [dict get $corner netlist] $cells \
                [file join $::onepulse::root circuits ring_osc.sp] $ring] {
            set line ".include $old\n"
            if {[string first $line $text] < 0} {
                error "onepulse: the deck does not include $old"
            }
            set text [string map [list $line ".include $new\n"] $text]
        }
    }
    if {[dict exists $options temp]} {
        set text [regsub {(\.include [^\n]*\n)} $text "\\1.temp [dict get $options temp]\n"]
    }
    if {[dict exists $options trim]} {
        set block [osc::trim_sources $::osc::trim_code]
        if {[string first $block $text] < 0} {
            error "onepulse: the oscillator netlist has no trim sources to replace"
        }
        set text [string map [list $block [trim_sources [dict get $options trim]]] $text]
    }

    # reference and enable waves
    set times [list [expr {$settle_edge * $period}]]
    set kinds [list drop]
    foreach event $events {
        lassign $event kind time
        if {$kind ni {pulse drop}} {
            error "onepulse: event kind \"$kind\" is not pulse or drop"
        }
        if {$time < [lindex $times end] + $::onepulse::least_spacing * $period} {
            error [format "onepulse: event at %.6g s comes %.2f ring cycles after the one before, under %.2f" \
                $time [expr {($time - [lindex $times end]) / $period}] $::onepulse::least_spacing]
        }
        lappend times $time
        lappend kinds $kind
    }
    set stop [stop_time [lindex $times end] $period]
    set reference [list 0 0]
    set enable [list 0 0]
    set level 0
    foreach time $times kind $kinds next [concat [lrange $times 1 end] $stop] {
        set high [expr {min(($next - $time) / 2.0, 2e-9)}]
        lappend reference [format %.6g $time] 0 [format %.6g [expr {$time + $edge}]] {{vdd}} \
            [format %.6g [expr {$time + $high}]] {{vdd}} \
            [format %.6g [expr {$time + $high + $edge}]] 0
        set want [expr {$kind eq "pulse"}]
        set switch [expr {$time + 0.75 * ($next - $time)}]
        set after [lindex $kinds [expr {[lsearch -exact $times $time] + 1}]]
        set after_want [expr {$after eq "pulse"}]
        if {$after ne "" && $after_want != $level} {
            lappend enable [format %.6g $switch] [lindex {0 {{vdd}}} $level] \
                [format %.6g [expr {$switch + $edge}]] [lindex {0 {{vdd}}} $after_want]
            set level $after_want
        }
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
} [join $reference] [join $enable]]

    append text "\n* codes\n"
    foreach {pin level} [osc::code_levels $band $coarse $fine] {
        append text [format "Vset_%s %s vss %s\n" $pin $pin [expr {$level ? $vdd : 0}]]
    }

    set step [step]
    append text "\n.control\n"
    append text "save v(p0) v(n0) v(inj_p) v(bb_clk) v(bb_early) v(bb_pol) v(p2) v(n2)\n"
    append text [format "tran %.4g %.4g 0 %.4g uic\n" [expr {$step / 10}] $stop $step]
    append text "wrdata wave.txt v(p0) v(n0) v(inj_p) v(bb_clk) v(bb_early) v(bb_pol) v(p2) v(n2)\n"
    append text ".endc\n.end\n"
    return [list $text $times $kinds $stop]
}

# ==============================================================================
# Runs
# ==============================================================================
# JOBS is a list of name and deck spec {band coarse fine period events
# options}. Decks run at most $jobs at once, each in its own folder under
# $SIGNOFF_DIR/onepulse. A deck that stops on "timestep too small" fails
# the sequence (onepulse::Stalled), because a deck run again at a step of
# its own would put the ring off its fitted code. Returns a dict of name to
# the analysed run.

proc onepulse::run_jobs {jobs} {
    set folder [file join [dict get [bench::corner] dir] onepulse]
    set queue {}
    set plans [dict create]
    foreach {name spec} $jobs {
        dict set plans $name $spec
        lappend queue $name
    }
    set running [dict create]
    set failures {}
    set stalled {}
    set results [dict create]
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $::onepulse::jobs} {
            set queue [lassign $queue name]
            lassign [dict get $plans $name] band coarse fine period events options
            lassign [deck $band $coarse $fine $period $events $options] text times kinds stop
            set deck [file join $folder $name $name.sp]
            file delete -force [file join $folder $name wave.txt]
            bench::write $deck $text
            set channel [open |[list [info nameofexecutable] $::osc::script --deck $deck 2>@1] r]
            set ::osc::output($channel) ""
            fconfigure $channel -blocking 0
            fileevent $channel readable [list osc::drain $channel]
            dict set running $channel [list $name $deck $times $kinds $stop $period]
        }
        vwait ::osc::finished
        set channel $::osc::finished
        lassign [dict get $running $channel] name deck times kinds stop period
        dict unset running $channel
        fconfigure $channel -blocking 1
        set status [catch {close $channel}]
        set message [string trim $::osc::output($channel)]
        unset ::osc::output($channel)
        if {$status} {
            if {[regexp -nocase {timestep too small} $message]} {
                lappend stalled $name
                continue
            }
            lappend failures "$name: $message"
            continue
        }
        if {[catch {analyse [file join [file dirname $deck] wave.txt] $times $kinds $stop $period} result]} {
            lappend failures "$name: $result"
            continue
        }
        dict set results $name $result
    }
    if {[llength $failures]} {
        error [join $failures "; "]
    }
    if {[llength $stalled]} {
        Stalled [join $stalled ", "]
    }
    return $results
}

# Level of column VALUES at TIME, linear between samples.
proc onepulse::Sample {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "onepulse: no sample at $time s"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} { return $v0 }
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# Records of one run. TIMES and KINDS list the source edges, the settling
# edge first. Returns a dict: records (one {kind phase dtheta early pol
# centre source} per event), period, origin (crossing of cycle 0 on the line
# after the settling edge), delay (pulse centre after its source edge) and
# residual.
proc onepulse::analyse {path times kinds stop period {drop_offset ""}} {
    variable start_cycles
    set vdd [dict get [bench::corner] vdd]
    set half [expr {$vdd / 2.0}]
    set columns [bench::run_columns $path 16 $stop onepulse]
    set time [lindex $columns 0]
    set ring [lmap p [lindex $columns 1] n [lindex $columns 3] {expr {$p - $n}}]
    set crossings [bench::crossings $time $ring 0.0 rise]
    set first [lindex $times 0]
    set clip [expr {$first - $period}]
    set rises {}
    foreach value [bench::crossings $time [lindex $columns 5] $half rise] {
        if {$value > $clip} { lappend rises $value }
    }
    set falls {}
    foreach value [bench::crossings $time [lindex $columns 5] $half fall] {
        if {$value > $clip} { lappend falls $value }
    }
    set clocks {}
    foreach value [bench::crossings $time [lindex $columns 7] $half rise] {
        if {$value > $clip} { lappend clocks $value }
    }
    set sources [concat [list $first] [lrange $times 1 end]]
    if {[llength $clocks] != [llength $sources]} {
        error "onepulse: [llength $clocks] sampler clock edges for [llength $sources] reference edges"
    }
    set pulses [llength [lsearch -all -exact $kinds pulse]]
    if {[llength $rises] != $pulses || [llength $falls] != $pulses} {
        error "onepulse: [llength $rises] pulse rises and [llength $falls] falls for $pulses pulses"
    }

    # pulse centres, and the sampler clock's lead over them for dropped edges
    set centres {}
    set offsets {}
    set delays {}
    set index 0
    foreach kind $kinds clock $clocks source $sources {
        set centre ""
        if {$kind eq "pulse"} {
            set rise [lindex $rises $index]
            set fall [lindex $falls $index]
            incr index
            if {$fall <= $rise || abs(($rise + $fall) / 2 - $clock) > 0.75 * $period} {
                error "onepulse: pulse $index does not sit at its sampler clock edge"
            }
            set centre [expr {($rise + $fall) / 2}]
            lappend offsets [expr {$clock - $centre}]
            lappend delays [expr {$centre - $source}]
        }
        lappend centres $centre
    }
    if {![llength $offsets]} {
        error "onepulse: a run needs one pulse at least"
    }
    set offset [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
    set delay [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
    set shift [expr {$drop_offset eq "" ? $offset : $drop_offset}]
    set centres [lmap kind $kinds clock $clocks centre $centres {
        expr {$kind eq "pulse" ? $centre : $clock - $shift}
    }]

    set fit [pulseresp::events $crossings $centres [expr {$start_cycles * $period}]]
    set records {}
    set next_times [concat [lrange $clocks 1 end] $stop]
    foreach kind $kinds event [dict get $fit events] centre $centres \
            clock $clocks next $next_times source $sources {
        lassign $event phase dtheta
        set read [expr {$clock + 0.6 * ($next - $clock)}]
        set decisions {}
        foreach column {9 11} {
            set level [Sample $time [lindex $columns $column] $read]
            if {$level > 0.2 * $vdd && $level < 0.8 * $vdd} {
                error [format "onepulse: sampler output at %.2f V, undecided, at %.4g s" $level $read]
            }
            lappend decisions [expr {$level > $half}]
        }
        lappend records [list $kind $phase $dtheta {*}$decisions $centre $source $clock]
    }

    # a crossing on the line after the settling edge, for planning
    set period [dict get $fit period]
    lassign [lindex $records 0] - phase dtheta - - centre
    set origin [expr {$centre - ($phase + $dtheta) * $period}]
    set drop_delays {}
    foreach record [lrange $records 1 end] {
        if {[lindex $record 0] eq "drop"} {
            lappend drop_delays [expr {[lindex $record 5] - [lindex $record 6]}]
        }
    }
    set drop_delay [expr {[llength $drop_delays]
        ? [tcl::mathop::+ {*}$drop_delays] / [llength $drop_delays] : $delay}]
    dict create records [lrange $records 1 end] period $period origin $origin \
        delay $delay drop_delay $drop_delay offset $offset residual [dict get $fit residual] \
        input [list $path $times $kinds $stop $period]
}

# The same run analysed again with the drop centres OFFSET before their
# sampler clock edges.
proc onepulse::reanalyse {run offset} {
    analyse {*}[dict get $run input] $offset
}

# ==============================================================================
# Planning
# ==============================================================================
# Places events on the ring's predicted timeline. BASE holds origin, period
# and delay from an earlier run of the same deck start, kick is the phase
# change of a dropped edge and RESPONSE (records of phase and dtheta) predicts
# each pulse's pull. An item is {kind phase PHASE GAP}, the first centre at
# least GAP cycles after the last one that meets the ring at PHASE, or {kind
# after SECONDS}, an edge that many seconds after the last source edge.
# Returns {events phases}, events as {kind source_time}.

proc onepulse::plan {base response kick items} {
    variable settle_edge
    variable first_gap
    variable least_spacing
    foreach key {origin period delay} {
        set $key [dict get $base $key]
    }
    set drop_delay [expr {[dict exists $base drop_delay] ? [dict get $base drop_delay] : $delay}]
    set source [expr {$settle_edge * $period}]
    set centre [expr {$source + $delay}]
    set shift 0.0
    set events {}
    set phases {}
    foreach item $items {
        lassign $item kind how value gap
        set lag [expr {$kind eq "pulse" ? $delay : $drop_delay}]
        if {$how eq "phase"} {
            if {![llength $events]} {
                set gap [expr {max($gap, $first_gap)}]
            }
            set line [expr {$origin - $shift * $period}]
            set earliest [expr {$centre + $gap * $period}]
            set cycle [expr {ceil(($earliest - $line) / $period - $value)}]

            # a pulse after a dropped edge has its own lag, so the source
            # edges can come closer than the centres
            while {$line + ($cycle + $value) * $period - $lag < $source + $least_spacing * $period} {
                set cycle [expr {$cycle + 1}]
            }
            set centre [expr {$line + ($cycle + $value) * $period}]
            set source [expr {$centre - $lag}]
        } elseif {$how eq "after"} {
            set source [expr {$source + $value}]
            set centre [expr {$source + $lag}]
        } else {
            error "onepulse: plan item \"$item\" is neither phase nor after"
        }
        set line [expr {$origin - $shift * $period}]
        set phase [pulseresp::Fold [expr {($centre - $line) / $period}]]
        lappend events [list $kind $source]
        lappend phases $phase
        if {$kind eq "pulse"} {
            if {[llength $response]} {
                set shift [expr {$shift + [pulseresp::at $response $phase]}]
            }
        } else {
            set shift [expr {$shift + $kick}]
        }
    }
    list $events $phases
}

# phase and dtheta of the pulse records of a run
proc onepulse::pairs {records {kind pulse}} {
    set result {}
    foreach record $records {
        if {[lindex $record 0] eq $kind} {
            lappend result [lrange $record 1 2]
        }
    }
    return $result
}

# mean phase change of the dropped edges of a run, 0 if there are none
proc onepulse::kick {records} {
    set values [lmap pair [pairs $records drop] {lindex $pair 1}]
    if {![llength $values]} { return 0.0 }
    expr {[tcl::mathop::+ {*}$values] / [llength $values]}
}

# ==============================================================================
# Sweep
# ==============================================================================
# Pulses every pulse_spacing cycles plus a share of a cycle that steps by the
# golden section, with sweep_drops edges dropped evenly among them. A train
# whose phase step stays inside the pull would lock the ring, and this one
# never does. The phases come from the ring's edges, not from the plan.

proc onepulse::sweep_events {period} {
    variable settle_edge
    variable first_gap
    variable pulse_spacing
    variable sweep_pulses
    variable sweep_drops
    variable sweep_step
    set time [expr {($settle_edge + $first_gap) * $period}]
    set events {}
    set share 0.0
    set total [expr {$sweep_pulses + $sweep_drops}]
    set every [expr {max(1, $total / max(1, $sweep_drops))}]
    for {set k 0} {$k < $total} {incr k} {
        set kind [expr {($k % $every == $every - 1) ? "drop" : "pulse"}]
        lappend events [list $kind $time]
        set share [expr {fmod($share + $sweep_step, 1.0)}]
        set time [expr {$time + ($pulse_spacing + $share) * $period}]
    }
    return $events
}

# Pulses that fill the gaps a sweep left wider than sweep_gap, planned on
# the sweep's timeline with its response. A strong pull bunches the sweep's
# phases (0.162 cycle at ss_hot, 6.0 GHz, with 24 pulses), and a few planned
# pulses cost less than a longer sweep. Returns the deck's events, or an
# empty list when no gap needs filling.
proc onepulse::fill_events {run} {
    variable sweep_gap
    variable pulse_spacing
    set pulses [pairs [dict get $run records]]
    set phases [pulseresp::fill $pulses $sweep_gap]
    if {![llength $phases]} {
        return {}
    }
    set items [lmap phase $phases {list pulse phase $phase $pulse_spacing}]
    lindex [plan $run $pulses [kick [dict get $run records]] $items] 0
}

proc onepulse::Options {args names} {
    set options [dict create]
    foreach {name value} $args {
        if {$name ni $names} {
            error "onepulse: unknown option $name, expected one of [join $names {, }]"
        }
        dict set options [string range $name 1 end] $value
    }
    if {[llength $args] % 2} {
        error "onepulse: option [lindex $args end] has no value"
    }
    return $options
}

# deck options for a seed and a temperature
proc onepulse::Deck_options {options name} {
    set result [dict create]
    if {[dict exists $options seed] && [dict get $options seed] ne ""} {
        set folder [file join [dict get [bench::corner] dir] onepulse $name]
        dict set result cells [seeded [dict get $options seed] $folder]
    }
    if {[dict exists $options temp]} {
        set temp [dict get $options temp]
        if {![string is double -strict $temp]} {
            error "onepulse: temperature \"$temp\" is not a number"
        }
        dict set result temp $temp
    }
    return $result
}

# Free-running frequency of one code, rail-driven, as the code search reads it.
proc onepulse::free_hz {band coarse fine guess} {
    set result [Osc_run [list free_c${coarse}_f$fine 1 [list [list $band $coarse $fine [expr {1.0 / $guess}]]]]]
    lindex [dict get $result free_c${coarse}_f$fine] 0 0
}

# ==============================================================================
# Contract procs
# ==============================================================================

# Sweep of single pulses over the ring cycle. Options -seed, -temp, -phases
# (pulses in the sweep, 16 or more) and -f_hz (the ring's frequency, measured
# when not given). Returns one {phase dtheta early pol} per pulse, in time
# order, the decisions latched at that pulse's sampler clock. Pulses that
# fill a gap in the sweep come last, from a run of their own.
proc onepulse::response {band coarse fine args} {
    pulse_records [sweep $band $coarse $fine {*}$args]
}

# {phase dtheta early pol} of every pulse of a sweep run
proc onepulse::pulse_records {run} {
    set records {}
    foreach record [dict get $run records] {
        if {[lindex $record 0] eq "pulse"} {
            lappend records [lrange $record 1 4]
        }
    }
    return $records
}

# The sweep run itself, returning the analysed run (onepulse::analyse) with
# the records of any filling pulses after its own. own_records counts the
# sweep's own, the ones that share its waveform file.
proc onepulse::sweep {band coarse fine args} {
    variable sweep_pulses
    variable sweep_gap
    set options [Options $args {-seed -temp -phases -f_hz -name}]
    set saved $sweep_pulses
    if {[dict exists $options phases]} {
        set count [dict get $options phases]
        if {![string is integer -strict $count] || $count < 16} {
            error "onepulse: -phases must be 16 or more, not \"$count\""
        }
        set sweep_pulses $count
    }
    if {[dict exists $options f_hz]} {
        set f_hz [dict get $options f_hz]
    } else {
        set f_hz [free_hz $band $coarse $fine 4e9]
    }
    set name [expr {[dict exists $options name] ? [dict get $options name] : "sweep_c${coarse}_f$fine"}]
    set period [expr {1.0 / $f_hz}]
    set events [sweep_events $period]
    set sweep_pulses $saved
    set result [dict get [run_jobs [list $name [list $band $coarse $fine $period $events \
        [Deck_options $options $name]]]] $name]
    dict set result own_records [llength [dict get $result records]]
    set events [fill_events $result]
    if {[llength $events]} {
        set fill [dict get [run_jobs [list ${name}_fill [list $band $coarse $fine $period $events \
            [Deck_options $options ${name}_fill]]]] ${name}_fill]
        dict lappend result records {*}[dict get $fill records]
    }
    set pulses [pairs [dict get $result records]]
    set gap [pulseresp::largest_gap $pulses]
    if {$gap > $sweep_gap} {
        error [format "onepulse: the sweep leaves a gap of %.3f cycles between pulse phases" $gap]
    }
    return $result
}

# Lock range from the least and greatest dtheta of a response.
proc onepulse::lock_range {response f_ref_hz} {
    pulseresp::lock_range $response $f_ref_hz
}

# ==============================================================================
# Codes
# ==============================================================================
# Band ends as the oscillator bench measures them, kept for the life of the
# process so that both targets share them, at the corner's step where that
# is the coarser, then a search in the chosen band
# with 1/f taken as linear in x = 112 C + F. Each search run fits 1/f over
# three fine codes, and the code that the fit puts nearest the target is
# taken once the target lies inside the fitted span.

namespace eval onepulse {
    variable ends {}
}

proc onepulse::band_ends {} {
    variable ends
    set key [list [dict get [bench::corner] name] [dict get [bench::corner] dir]]
    if {[dict exists $ends $key]} {
        return [dict get $ends $key]
    }
    set osc::jobs $::onepulse::jobs
    set result [dict create]
    set runs {}
    foreach {name coarse fine slow} [list tops 0 0 $osc::top_slow \
            bottoms $osc::max_coarse $osc::max_fine $osc::bottom_slow] {
        set points {}
        foreach band {0 1 2 3} {
            lappend points [list $band $coarse $fine [lindex $slow $band]]
        }
        lappend runs $name 3 $points
    }
    set osc::fixed_step [expr {max(min($osc::top_fast / $osc::steps_per_cycle, $osc::band_step), [step])}]
    set values [osc::run $runs]
    set osc::fixed_step {}
    foreach band {0 1 2 3} top [dict get $values tops] bottom [dict get $values bottoms] {
        dict set result $band [list [lindex $top 0] [lindex $bottom 0]]
    }
    dict set ends $key $result
    return $result
}

# 1/f over CODES at BAND, COARSE: {slope intercept freqs}
proc onepulse::Fine_fit {band coarse codes target} {
    set points [lmap code $codes {list $band $coarse $code [expr {1.0 / $target}]}]
    set name fit_b${band}_c${coarse}_f[lindex $codes 0]
    set freqs [lmap value [dict get [Osc_run [list $name 1 $points]] $name] {lindex $value 0}]
    lassign [osc::fit $codes [lmap f $freqs {expr {1.0 / $f}}]] slope intercept
    if {$slope <= 0} {
        error "onepulse: the period does not grow with F at band $band, C $coarse"
    }
    list $slope $intercept $freqs
}

# Codes for TARGET_HZ: dict band coarse fine f_hz step_hz, step_hz the fine
# step at the code from the fit.
proc onepulse::codes {target_hz} {
    variable fit_offsets
    variable fine_low
    variable fine_high
    variable searches
    set ends [band_ends]
    set band [dict get [bandrule::choose $ends $target_hz] band]
    lassign [dict get $ends $band] top bottom
    set full [expr {$osc::max_coarse * $osc::coarse_weight + $osc::max_fine}]
    set x [expr {$full * (1.0 / $target_hz - 1.0 / $top) / (1.0 / $bottom - 1.0 / $top)}]
    set coarse [expr {max(0, min($osc::max_coarse, round(($x - 95) / $osc::coarse_weight)))}]
    set fine [expr {max($fine_low, min($fine_high, round($x - $osc::coarse_weight * $coarse)))}]
    for {set attempt 0} {$attempt < $searches} {incr attempt} {
        set codes [lmap offset $fit_offsets {expr {$fine + $offset}}]
        lassign [Fine_fit $band $coarse $codes $target_hz] slope intercept freqs
        set best [expr {round((1.0 / $target_hz - $intercept) / $slope)}]
        if {$best >= [lindex $codes 0] && $best <= [lindex $codes end]
                && $best >= $fine_low && $best <= $fine_high} {
            set f_hz [expr {1.0 / ($intercept + $slope * $best)}]
            set step [expr {$f_hz * $f_hz * $slope}]
            if {abs($f_hz - $target_hz) > $step} {
                error "onepulse: code $best gives [expr {$f_hz / 1e9}] GHz, more than a step from the target"
            }
            return [dict create band $band coarse $coarse fine $best f_hz $f_hz step_hz $step \
                slope $slope intercept $intercept]
        }
        # one coarse unit is taken as 112 fine units until the ends say more
        if {$best > $fine_high && $coarse < $osc::max_coarse} {
            incr coarse
            set best [expr {$best - $osc::coarse_weight}]
        } elseif {$best < $fine_low && $coarse > 0} {
            incr coarse -1
            set best [expr {$best + $osc::coarse_weight}]
        }
        set fine [expr {max($fine_low - [lindex $fit_offsets 0], min($fine_high - [lindex $fit_offsets end], $best))}]
    }
    error "onepulse: no code within one step of [expr {$target_hz / 1e9}] GHz after $searches fits"
}

# ==============================================================================
# Lock points, sampler null and peaks
# ==============================================================================

namespace eval onepulse {
    # pulses either side of a lock point, cycles
    variable zero_offset 0.02

    # dropped edges across the expected sampler null
    variable scan_count   8
    variable scan_step_ps 0.8

    # pulses before each dropped decision edge
    variable hold_pulses 1
}

# The two stable lock points of a response and the peaks of their branches:
# a list of {zero greatest_phase least_phase}, the greatest dtheta taken
# within half a cycle before the zero and the least within half a cycle
# after it.
proc onepulse::branches {pulses} {
    set points [pulseresp::lock_points $pulses]
    if {[llength $points] != 2} {
        error "onepulse: the response has [llength $points] stable lock points, not 2"
    }
    set apart [expr {abs([lindex $points 1 0] - [lindex $points 0 0])}]
    if {abs($apart - 0.5) > 0.15} {
        error [format "onepulse: the lock points lie %.3f cycles apart, not near half a cycle" $apart]
    }
    set result {}
    foreach point $points {
        set zero [lindex $point 0]
        set greatest {}
        set least {}
        foreach pair $pulses {
            lassign $pair phase dtheta
            set offset [expr {$phase - $zero - round($phase - $zero)}]
            if {$offset <= 0 && ($greatest eq "" || $dtheta > [lindex $greatest 1])} {
                set greatest $pair
            }
            if {$offset >= 0 && ($least eq "" || $dtheta < [lindex $least 1])} {
                set least $pair
            }
        }
        lappend result [list $zero [lindex $greatest 0] [lindex $least 0]]
    }
    return $result
}

# Items of the run at the lock points: two pulses around each zero, a scan
# of dropped edges around each expected null, and a pulse at each peak.
# NULLS holds the expected null of each lock point (phases).
proc onepulse::point_items {branches nulls period} {
    variable zero_offset
    variable scan_count
    variable scan_step_ps
    variable pulse_spacing
    variable drop_spacing
    set step [expr {$scan_step_ps * 1e-12 / $period}]
    set items {}
    foreach branch $branches null $nulls {
        lassign $branch zero greatest least
        lappend items [list pulse phase [pulseresp::Fold [expr {$zero - $zero_offset}]] $pulse_spacing]
        lappend items [list pulse phase [pulseresp::Fold [expr {$zero + $zero_offset}]] $pulse_spacing]
        for {set k 0} {$k < $scan_count} {incr k} {
            set phase [expr {$null + ($k - ($scan_count - 1) / 2.0) * $step}]
            lappend items [list drop phase [pulseresp::Fold $phase] $drop_spacing]
        }
        lappend items [list pulse phase $greatest $pulse_spacing]
        lappend items [list pulse phase $least $pulse_spacing]
    }
    return $items
}

# Figures of one run at the lock points, from its records in item order.
# Returns a dict: zeros, nulls (phases), errors_ps (null after zero, ps,
# per lock point), resolution_ps, wrong (dropped edges whose sign points the
# wrong way), status per lock point, pulses (phase and dtheta of every
# pulse) and range (lock_range). A status is ok, or below or above when the
# scan lies wholly on the fast or the slow side of the null, or outside when
# the two pulses do not bracket the lock point.
proc onepulse::point_figures {records period} {
    variable scan_count
    set per [expr {4 + $scan_count}]
    if {[llength $records] != 2 * $per} {
        error "onepulse: a lock-point run gave [llength $records] records, not [expr {2 * $per}]"
    }
    set result [dict create zeros {} nulls {} errors_ps {} resolution_ps {} wrong 0 status {} bounds_ps {}]
    for {set point 0} {$point < 2} {incr point} {
        set group [lrange $records [expr {$point * $per}] [expr {($point + 1) * $per - 1}]]
        lassign [lindex $group 0] - p0 d0
        lassign [lindex $group 1] - p1 d1
        set p1 [expr {$p0 + ($p1 - $p0) - round($p1 - $p0)}]
        if {$d0 == $d1} {
            error "onepulse: the pulses around lock point $point gave equal dtheta"
        }
        set zero [expr {$p0 + $d0 * ($p1 - $p0) / ($d0 - $d1)}]
        set status ok
        if {$d0 * $d1 > 0} {
            set status outside
        }
        set scan {}
        set fast 0
        foreach record [lrange $group 2 end-2] {
            lassign $record kind phase - early pol
            set offset [expr {$phase - $zero - round($phase - $zero)}]
            set sign [pulseresp::sign $early $pol]
            lappend scan [list $offset [expr {$sign > 0}]]
            incr fast [expr {$sign > 0}]
        }
        set flip ""
        set resolution ""
        set offsets [lmap pair $scan {lindex $pair 0}]
        set bound ""
        if {$status eq "ok"} {
            # A null beyond the scan is bounded only by the scan's far end,
            # and only when that end lies on the far side of the lock point.
            if {$fast == $scan_count} {
                set status below
                set end [tcl::mathfunc::min {*}$offsets]
                if {$end < 0} { set bound [expr {$end * $period * 1e12}] }
            } elseif {$fast == 0} {
                set status above
                set end [tcl::mathfunc::max {*}$offsets]
                if {$end > 0} { set bound [expr {$end * $period * 1e12}] }
            } else {
                lassign [pulseresp::flip $scan] flip resolution
                # a ring ahead of the null must read fast
                foreach pair $scan {
                    lassign $pair offset fast
                    if {($offset > $flip) != $fast} {
                        dict incr result wrong
                    }
                }
            }
        }
        dict lappend result status $status
        dict lappend result bounds_ps $bound
        dict lappend result zeros [pulseresp::Fold $zero]
        if {$flip eq ""} {
            dict lappend result nulls {}
            dict lappend result errors_ps {}
            dict lappend result resolution_ps {}
        } else {
            dict lappend result nulls [pulseresp::Fold [expr {$zero + $flip}]]
            dict lappend result errors_ps [expr {$flip * $period * 1e12}]
            dict lappend result resolution_ps [expr {$resolution * $period * 1e12}]
        }
    }
    set pulses [pairs $records]
    dict set result pulses $pulses
    dict set result range [pulseresp::lock_range $pulses $::onepulse::f_ref]
    return $result
}

# Items of a decision run: at each lock point a pulse at the phase that holds
# the ring against DRIFT (cycles gained per reference cycle), hold_pulses - 1
# more a reference cycle apart, and a dropped edge a reference cycle later.
proc onepulse::decision_items {pulses zeros drift} {
    variable hold_pulses
    variable first_gap
    variable f_ref
    set items {}
    set holds {}
    foreach zero $zeros {
        set hold [pulseresp::hold_phase $pulses $zero [expr {-$drift}]]
        lappend holds $hold
        # A hold pulse follows the edge before it by first_gap cycles,
        # because a closer edge moves the pulse against its source edge.
        lappend items [list pulse phase $hold $first_gap]
        for {set k 1} {$k < $hold_pulses} {incr k} {
            lappend items [list pulse after [expr {1.0 / $f_ref}]]
        }
        lappend items [list drop after [expr {1.0 / $f_ref}]]
    }
    list $items $holds
}

# Items of a trim run: at each lock point a pulse at the phase that holds
# the ring against DRIFT, a dropped edge a reference cycle later, and for
# each further code of CODES a pulse and a dropped edge each a reference
# cycle after the edge before. Returns {items holds trims}, trims holding
# the code of each item.
proc onepulse::trim_items {pulses zeros drift codes} {
    variable first_gap
    variable f_ref
    if {![llength $codes]} {
        error "onepulse: a trim run needs one code at least"
    }
    set items {}
    set holds {}
    set trims {}
    foreach zero $zeros {
        set hold [pulseresp::hold_phase $pulses $zero [expr {-$drift}]]
        lappend holds $hold
        set pulse [list pulse phase $hold $first_gap]
        foreach code $codes {
            set code [bench::trim_code $code]
            lappend items $pulse [list drop after [expr {1.0 / $f_ref}]]
            lappend trims $code $code
            set pulse [list pulse after [expr {1.0 / $f_ref}]]
        }
    }
    list $items $holds $trims
}

# Trim schedule of EVENTS ({kind source_time} each, from onepulse::plan)
# with the code of each in TRIMS. The lines move halfway between the two
# source edges where the code changes.
proc onepulse::trim_schedule {events trims} {
    if {![llength $events] || [llength $events] != [llength $trims]} {
        error "onepulse: [llength $trims] trim codes for [llength $events] events"
    }
    set schedule [list [list 0 [bench::trim_code [lindex $trims 0]]]]
    foreach before [lrange $events 0 end-1] after [lrange $events 1 end] \
            was [lrange $trims 0 end-1] code [lrange $trims 1 end] {
        if {[bench::trim_code $code] != $was} {
            lappend schedule [list [expr {([lindex $before 1] + [lindex $after 1]) / 2.0}] $code]
        }
    }
    return $schedule
}

# Items of a seeded run at the response's peaks: a pulse at the lock point,
# which pulls a ring that has drifted from the planned timeline back onto
# it, the greatest pull, the lock point again and the least pull. BRANCH is
# {zero greatest_phase least_phase} (onepulse::branches).
proc onepulse::peak_items {branch} {
    variable pulse_spacing
    lassign $branch zero greatest least
    lmap phase [list $zero $greatest $zero $least] {
        list pulse phase [pulseresp::Fold $phase] $pulse_spacing
    }
}

# Lock range of a peak run from its two peak pulses, with the phases they
# met: dict range (lock_range), greatest and least ({phase dtheta}).
proc onepulse::peak_figures {records} {
    set pulses [pairs $records]
    if {[llength $pulses] != 4 || [llength $records] != 4} {
        error "onepulse: a peak run gave [llength $records] records, not 4 pulses"
    }
    set greatest [lindex $pulses 1]
    set least [lindex $pulses 3]
    if {[lindex $greatest 1] <= [lindex $least 1]} {
        error "onepulse: the pulse at the greatest pull moved the ring less than the one at the least"
    }
    dict create greatest $greatest least $least \
        range [pulseresp::lock_range [list $greatest $least] $::onepulse::f_ref]
}

# ==============================================================================
# Lock-point runs with re-centring
# ==============================================================================
# JOBS maps a name to a dict: spec {band coarse fine period options}, base,
# response, kick, branches and nulls (onepulse::plan, point_items). A run
# whose scan misses its null or whose pulses miss their lock point is planned
# again around what it found, twice at most. Returns a dict of name to
# {run figures}.

namespace eval onepulse {
    variable point_attempts 2
}

proc onepulse::point_runs {jobs} {
    variable point_attempts
    variable scan_count
    variable scan_step_ps
    variable zero_offset
    set done [dict create]
    set last [dict create]
    set pending $jobs
    for {set attempt 1} {[dict size $pending] && $attempt <= $point_attempts} {incr attempt} {
        set list {}
        dict for {name job} $pending {
            dict with job {
                lassign $spec band coarse fine period options
                set items [point_items $branches $nulls [dict get $base period]]
                lassign [plan $base $response $kick $items] events
                lappend list ${name}_try$attempt [list $band $coarse $fine $period $events $options]
            }
        }
        set runs [run_jobs $list]
        set again [dict create]
        dict for {name job} $pending {
            set run [dict get $runs ${name}_try$attempt]
            set run_period [dict get $run period]
            set figures [point_figures [dict get $run records] $run_period]
            dict set last $name [list $run $figures]
            if {[lsearch -exact -not [dict get $figures status] ok] < 0} {
                dict set done $name [list $run $figures]
                continue
            }
            set span [expr {$scan_count * $scan_step_ps * 1e-12 / $run_period}]
            set branches {}
            set nulls {}
            foreach branch [dict get $job branches] null [dict get $job nulls] \
                    status [dict get $figures status] zero [dict get $figures zeros] {
                switch -- $status {
                    below   { set null [expr {$null - 0.8 * $span}] }
                    above   { set null [expr {$null + 0.8 * $span}] }
                    outside {
                        set null [expr {$null + $zero - [lindex $branch 0]}]
                        lset branch 0 $zero
                    }
                }
                lappend branches $branch
                lappend nulls [pulseresp::Fold $null]
            }
            puts stderr "onepulse: $name missed ([dict get $figures status]), planned again"
            dict set job branches $branches
            dict set job nulls $nulls
            dict set again $name $job
        }
        set pending $again
    }
    dict for {name job} $pending {
        puts stderr "onepulse: $name kept its last run, whose scan or pulses still miss"
        dict set done $name [dict get $last $name]
    }
    return $done
}

# Figures of a lock-point run again, its dropped edges taken OFFSET after
# the centres they stand for.
proc onepulse::point_refigure {run offset} {
    set again [reanalyse $run $offset]
    list $again [point_figures [dict get $again records] [dict get $again period]]
}

# Short run to the first pulse, for the origin, period and delays of a deck.
# A dropped edge pilot_free cycles before the pulse leaves free cycles that
# the trim scan replays, and times a dropped edge's sampler clock.
namespace eval onepulse {
    variable pilot_free 5
}

proc onepulse::pilot_spec {band coarse fine period options} {
    variable settle_edge
    variable first_gap
    variable pilot_free
    set drop [expr {($settle_edge + $first_gap) * $period}]
    list $band $coarse $fine $period \
        [list [list drop $drop] [list pulse [expr {$drop + $pilot_free * $period}]]] $options
}
