#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# osc.tcl    free-running ring tuning curve with its loads
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib tcl bench.tcl]
source [file join $root lib tcl split.tcl]
source [file join $root lib tcl settle.tcl]
source [file join $root lib tcl bandrule.tcl]

namespace eval osc {
    variable root $::root
    variable script [file normalize [info script]]

    # frequency plan
    variable max_coarse 45
    variable max_fine   189
    variable targets    {6g 6.0e9 3g 3.0e9}

    # Period guesses at the band ends, bands 0 to 3 (first ring, schematic).
    # Windows take the slow hot corner's periods plus 5%, and the step the
    # fast cold corner's.
    variable top_slow    {170e-12 190e-12 215e-12 250e-12}
    variable bottom_slow {375e-12 440e-12 515e-12 630e-12}
    variable top_fast    80e-12
    variable bottom_fast 225e-12

    # coarse codes of each sweep run, neighbours sharing their end code
    variable sweep_spans {{0 15} {15 30} {30 45}}

    # transient
    variable steps_per_cycle 35
    variable max_step        6e-12
    variable step_ceiling    10e-12
    variable skip            1
    variable start_skip      5
    variable slack           1.05
    variable coarse_weight   112
    variable edge            30e-12
    variable jobs            2
    variable fixed_step      {}

    # Run folder under $SIGNOFF_DIR, and a temperature for the next decks
    # in place of the corner's (empty keeps the corner's).
    variable folder          osc
    variable temp            {}

    # sampler trim of every deck
    variable trim_code       $::bench::trim_nominal

    # Runs that change band stopped on "timestep too small" at 6 ps at
    # ff_cold, and not at 5.2 ps.
    variable band_step       4.5e-12

    # The driven checks and the split run keep 50 steps a cycle and 6 ps,
    # at which a single fine step reads repeatably; the sweep's 35 does not.
    variable check_steps     50
    variable check_max_step  6e-12

    # run checks, relative
    variable pair_tolerance    2e-3
    variable history_tolerance 2e-4

    # fine step fit, codes either side of the target
    variable fit_offsets {-8 -4 0 4 8}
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

# ==============================================================================
# Deck
# ==============================================================================
# Every code line and control is a PWL source, at the line itself or at the
# input of its kit driver (osc::code_sources).

# static trim lines of the timing sampler
proc osc::trim_sources {code} {
    set text "* sampler trim, code $code\n"
    foreach {pin level} [bench::trim_levels $code] {
        append text [format "Vset_%s %s vss %s\n" $pin $pin [lindex {0 {{vdd}}} $level]]
    }
    return $text
}

proc osc::netlist {} {
    variable root
    variable temp
    variable trim_code
    set text "* osc bench\n"
    append text [bench::prelude]
    if {$temp ne ""} {
        append text ".temp $temp\n"
    }
    append text ".include [file join $root circuits ring_osc.sp]\n"
    # Every node gets a path to ground (rshunt) because steps above about
    # 3 ps otherwise stop on "timestep too small". 1 Gohm draws under 1 nA.
    # KLU instead of the sparse solver warns of a singular matrix at ss_hot.
    append text ".option gmin=1e-15 method=trap rshunt=1e9\n\n"

    append text "* supplies\n"
    append text "Vvdd   vdd    0   {vdd}\n"
    append text "Vvss   vss    0   0\n"
    append text "Vhdr   vdd_hdr 0  {vdd}\n"
    # The power-down source carries breakpoints every 2 ps over the first
    # 200 ps, which hold the step small while the loads charge from uic.
    set points {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend points [expr {2 * $k}]p 0
    }
    append text "Vpd    pd     vss pwl([join $points " "])\n\n"

    set ports {}
    for {set stage 0} {$stage < 3} {incr stage} {
        foreach bit {3 2 1 0} { lappend ports coarse${stage}_$bit }
    }
    for {set stage 0} {$stage < 3} {incr stage} {
        foreach bit {5 4 3 2 1 0} { lappend ports fine${stage}_$bit }
    }

    append text "* ring and header\n"
    append text "Xbias  pd bias1 bias0 vring vdd_hdr vss bias_pd\n"
    append text "Xring  p0 n0 p1 n1 p2 n2\n+ [join $ports " "]\n+ vring vdd vss ring_osc\n\n"

    append text "* loads, each block held in its idle state\n"
    append text "Xinj   vss vdd p0 n0 vss inj_switch\n"
    append text "Xbb    vss p0 n0 p2 n2 [join [bench::trim_pins]] bb_early bb_pol vdd vss bb_sampler\n"
    append text "Xdiv   p1 div_out vdd vss div2_tspc\n"
    append text "Cdiv   div_out vss {4f*cap_scale}\n"
    append text "Xout   n1 vss vss vdd vss clk_out ref_selected vdd vss out_buf\n"
    append text "Cnear  clk_out vss {30f*cap_scale}\n"
    append text "Rspine clk_out spine_far {50*res_scale}\n"
    append text "Cfar   spine_far vss {70f*cap_scale}\n\n"
    append text [osc::trim_sources $trim_code]\n

    # The run starts from a kicked state with uic. The operating point with
    # the kick held needs gmin stepping at some codes, and the loads then
    # take a few cycles to settle, so the first point drops five cycles.
    append text ".ic v(p0)=0.5 v(n0)=0 v(p1)=0 v(n1)=0.5 v(p2)=0.5 v(n2)=0 v(vring)=0.5\n"
    return $text
}

# One continuous transient over a list of points {band coarse fine guess},
# each with an optional skip of its own. The codes step at the start of each
# point's window. The first crossing after a step ends a broken cycle and
# the next cycle still carries about a quarter of a coarse step's
# disturbance, so both are dropped (skip 1) and the frequency is taken over
# the two cycles after them. Two cycles are needed because the divider on p1
# loads alternate cycles unequally.
proc osc::deck {name points skip {scale 1}} {
    variable steps_per_cycle
    variable max_step
    variable start_skip
    variable fixed_step
    variable slack
    variable edge
    set corner [bench::corner]
    set vdd [dict get $corner vdd]

    # windows and step
    set starts {}
    set time 0.0
    set shortest 1.0
    set index 0
    set skips {}
    foreach point $points {
        lassign $point band coarse fine guess own
        set cycles [expr {$own eq "" ? $skip : $own}]
        set length [expr {($cycles + 3.2) * $guess * $slack}]
        if {$index == 0} {
            set cycles $start_skip
            set length [expr {($cycles + 4.2) * $guess * $slack}]
        }
        lappend skips $cycles
        lappend starts $time
        set time [expr {$time + $length}]
        if {$guess < $shortest} { set shortest $guess }
        incr index
    }
    set stop $time
    if {$fixed_step ne ""} {
        set shortest [expr {$fixed_step * $steps_per_cycle}]
    }
    set step [expr {min($shortest / $steps_per_cycle, $max_step) * $scale}]

    # code sources
    set text [osc::netlist]
    append text [osc::code_sources $points $starts]

    append text "\n.control\n"
    append text [format "tran %.4g %.4g 0 %.4g uic\n" [expr {$step / 10}] $stop $step]
    set index 0
    foreach start $starts cycles $skips {
        set first [expr {$cycles + 1}]
        set delay [format %.5g [expr {$start + ($index == 0 ? 0 : $edge)}]]
        foreach label {a b c} rise [list $first [expr {$first + 1}] [expr {$first + 2}]] {
            append text "meas tran ${label}$index when v(p0)=v(n0) rise=$rise td=$delay\n"
        }
        append text "meas tran ih$index avg i(vhdr) from=a$index to=c$index\n"
        incr index
    }
    append text ".endc\n.end\n"
    return [list $text $starts $stop]
}

# Runs decks, at most $jobs at once, each ngspice single-threaded under its
# own child tclsh and in its own folder, as every run writes a .spiceinit.
# Returns a dict of name to {freq power} per point.
proc osc::run {runs} {
    variable jobs
    variable script
    variable pair_tolerance
    set corner [bench::corner]
    set vdd [dict get $corner vdd]
    set folder [file join [dict get $corner dir] $osc::folder]

    set plans [dict create]
    set queue {}
    foreach {name skip points} $runs {
        dict set plans $name [list $points $skip 1]
        lappend queue $name
    }

    # Job pool. A run that stops on "timestep too small" is run again with
    # half the step, twice at most: the fast corner's first edges after the
    # kicked start can need less than the step the frequency needs.
    set running [dict create]
    set failures {}
    set decks [dict create]
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $jobs} {
            set queue [lassign $queue name]
            lassign [dict get $plans $name] points skip scale
            lassign [osc::deck $name $points $skip $scale] text starts stop
            set deck [file join $folder $name $name.sp]
            bench::write $deck $text
            dict set decks $name [list $deck $starts $stop]
            set channel [open |[list [info nameofexecutable] $script --deck $deck 2>@1] r]
            set ::osc::output($channel) ""
            fconfigure $channel -blocking 0
            fileevent $channel readable [list osc::drain $channel]
            dict set running $channel $name
        }
        vwait ::osc::finished
        set channel $::osc::finished
        set name [dict get $running $channel]
        dict unset running $channel
        fconfigure $channel -blocking 1
        set status [catch {close $channel}]
        set message [string trim $::osc::output($channel)]
        unset ::osc::output($channel)
        if {$status} {
            lassign [dict get $plans $name] points skip scale
            set log [file rootname [lindex [dict get $decks $name] 0]].log
            set stalled 0
            if {[file readable $log]} {
                set handle [open $log r]
                set stalled [regexp -nocase {timestep too small} [read $handle]]
                close $handle
            }
            if {$stalled && $scale > 0.3} {
                puts stderr "osc: $name stopped on timestep too small, run again with half the step"
                dict set plans $name [list $points $skip [expr {$scale / 2.0}]]
                lappend queue $name
                continue
            }
            lappend failures "$name: $message"
        }
    }
    if {[llength $failures]} {
        error [join $failures "; "]
    }

    set results [dict create]
    dict for {name plan} $decks {
        lassign $plan deck starts stop
        set handle [open [file rootname $deck].log r]
        set log [read $handle]
        close $handle
        set list {}
        set count [llength $starts]
        for {set k 0} {$k < $count} {incr k} {
            set ta [bench::meas $log a$k]
            set tb [bench::meas $log b$k]
            set tc [bench::meas $log c$k]
            set end [expr {$k + 1 < $count ? [lindex $starts $k+1] : $stop}]
            if {!($ta < $tb && $tb < $tc && $tc < $end)} {
                error "osc: point $k of $name does not fit its window"
            }
            set first [expr {$tb - $ta}]
            set second [expr {$tc - $tb}]
            if {abs($first - $second) > $pair_tolerance * ($first + $second) / 2} {
                error [format "osc: point %d of %s has not settled (periods %.4g and %.4g ps)" \
                    $k $name [expr {$first * 1e12}] [expr {$second * 1e12}]]
            }
            set power [expr {-[bench::meas $log ih$k] * $vdd}]
            lappend list [list [expr {2.0 / ($tc - $ta)}] $power]
        }
        dict set results $name $list
    }
    return $results
}

proc osc::drain {channel} {
    append ::osc::output($channel) [read $channel]
    if {[eof $channel]} {
        fileevent $channel readable {}
        set ::osc::finished $channel
    }
}

# child side of osc::run
proc osc::child {deck} {
    if {[catch {bench::ngspice $deck} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}

# ==============================================================================
# Code drive
# ==============================================================================
# The runs that judge single fine steps and code settling drive every code
# and bias line through the kit cell that the logic's bank register uses,
# from PWL sources with 30 ps edges. The band, end, sweep and fit runs keep
# rail sources, because the 32 drivers make a ring cycle up to 2.6 times as
# costly (code drive note). Their figures read the ring up to 1% slower than
# the driven lines do.

namespace eval osc {
    # rail or kit, for the next osc::deck
    variable drive  rail
    variable driver INVx2_ASAP7_75t_R

    # single fine steps, codes from the fitted code
    variable step_codes     {-2 -1 0 1 2 3}
    variable step_skip      3
    variable step_cycles    6
    variable step_tolerance 1e-4

    # Settling of the ratio changes in the 6.0 GHz walk. The short window
    # is tried first. A ring that has not settled by its tail is run
    # again with the long window, which less its tail exceeds the 5 ns
    # limit, and reads as that bound if it still has not settled.
    variable settle_lead    2e-9
    variable settle_windows {5e-9 8e-9}
    variable settle_tail    2.5e-9
    variable settle_reach   0.03
}

# Code and bias sources for one run over POINTS, each switching at its
# start. With kit drive an inverting cell gets the complement.
proc osc::code_sources {points starts} {
    variable drive
    variable driver
    variable edge
    set vdd [dict get [bench::corner] vdd]
    set kit [expr {$drive eq "kit"}]
    set invert [expr {$kit && [string match INV* $driver]}]

    set waves [dict create]
    foreach point $points start $starts {
        lassign $point band coarse fine
        foreach {pin level} [osc::code_levels $band $coarse $fine] {
            set value [expr {($level ^ $invert) ? $vdd : 0}]
            if {![dict exists $waves $pin]} {
                dict set waves $pin [list 0 $value]
                continue
            }
            set last [lindex [dict get $waves $pin] end]
            if {$last == $value} continue
            dict lappend waves $pin [format %.5g $start] $last \
                [format %.5g [expr {$start + $edge}]] $value
        }
    }

    if {!$kit} {
        set text "* codes and controls\n"
        dict for {pin wave} $waves {
            append text "Vset_$pin $pin vss pwl([join $wave " "])\n"
        }
        return $text
    }
    set text "* codes and controls through $driver\n"
    append text "Vcode  vdd_code vss {vdd}\n"
    dict for {pin wave} $waves {
        append text "Vset_$pin set_$pin vss pwl([join $wave " "])\n"
        append text "Xdrive_$pin vss vdd_code set_$pin $pin $driver\n"
        append text "Cset_$pin set_$pin vss {cwire}\n"
        append text "Cline_$pin $pin vss {cwire}\n"
    }
    return $text
}

# Job pool for the kit-driven runs, the same as osc::run's. JOBS holds name
# and a command prefix that takes the step scale and returns the deck text.
# Returns a dict of name to log text.
proc osc::spawn {jobs} {
    variable script
    set folder [file join [dict get [bench::corner] dir] $osc::folder]
    set queue {}
    set plans [dict create]
    foreach {name generator} $jobs {
        dict set plans $name [list $generator 1.0]
        lappend queue $name
    }
    set running [dict create]
    set failures {}
    set logs [dict create]
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $osc::jobs} {
            set queue [lassign $queue name]
            lassign [dict get $plans $name] generator scale
            set deck [file join $folder $name $name.sp]
            bench::write $deck [{*}$generator $scale]
            set channel [open |[list [info nameofexecutable] $script --deck $deck 2>@1] r]
            set ::osc::output($channel) ""
            fconfigure $channel -blocking 0
            fileevent $channel readable [list osc::drain $channel]
            dict set running $channel [list $name $deck]
        }
        vwait ::osc::finished
        set channel $::osc::finished
        lassign [dict get $running $channel] name deck
        dict unset running $channel
        fconfigure $channel -blocking 1
        set status [catch {close $channel}]
        set message [string trim $::osc::output($channel)]
        unset ::osc::output($channel)
        set log [file rootname $deck].log
        set text ""
        if {[file readable $log]} {
            set handle [open $log r]
            set text [read $handle]
            close $handle
        }
        if {$status} {
            lassign [dict get $plans $name] generator scale
            if {[regexp -nocase {timestep too small} $text] && $scale > 0.3} {
                puts stderr "osc: $name stopped on timestep too small, run again with half the step"
                dict set plans $name [list $generator [expr {$scale / 2.0}]]
                lappend queue $name
                continue
            }
            lappend failures "$name: $message"
            continue
        }
        dict set logs $name $text
    }
    if {[llength $failures]} {
        error [join $failures "; "]
    }
    return $logs
}

# ------------------------------------------------------------------------------
# Single fine steps
# ------------------------------------------------------------------------------
# One transient per target walks CODES in order at one fixed step and writes
# the three stage outputs. Each code is held for step_skip cycles and then
# timed over step_cycles, an even count, so the divider's unequal cycles
# cancel. Every code is timed on the rising and falling crossings of all
# three stages over the same cycles. Six cycles so timed read a code as
# repeatably as ten on the rising crossings of p0 - n0 alone (note on the
# oscillator bench's cost trials, section 4).
#
# With both targets in range the 6.0 GHz walk carries the ratio change both
# ways: the 3.0 GHz codes from the kicked start for settle_lead, the walk's
# first code for the settling window, the walk, and the 3.0 GHz codes again
# for another window. The first code is timed at the end of its window, once
# the ring has settled. The 3.0 GHz walk runs alone at its own coarser step.

# {points starts stop timings} of a walk through CODES, each code timed as
# {from to skip}. LEAD, if given, holds {band coarse fine} of the codes
# before and after the walk.
proc osc::step_layout {band coarse codes guess {lead {}} {window 0}} {
    variable start_skip
    variable slack
    variable step_skip
    variable step_cycles
    variable settle_lead
    variable edge
    set points {}
    set starts {}
    set timings {}
    set time 0.0
    if {[llength $lead]} {
        lappend points $lead
        lappend starts 0.0
        set time $settle_lead
    }
    foreach code $codes {
        set start $time
        if {[llength $lead] && ![llength $timings]} {
            set time [expr {$start + $window}]
            set skip 1
            set from [expr {$time - ($skip + $step_cycles + 1.5) * $guess * $slack}]
            if {$from < $start + $edge} {
                error "osc: a settling window of [expr {$window * 1e9}] ns is too short to time its code"
            }
        } else {
            set skip [expr {[llength $starts] ? $step_skip : $start_skip + $step_skip}]
            set from [expr {$start + ([llength $starts] ? $edge : 0.0)}]
            set time [expr {$start + ($skip + $step_cycles + 1.5) * $guess * $slack}]
        }
        lappend points [list $band $coarse $code]
        lappend starts $start
        lappend timings [list $from $time $skip]
    }
    if {[llength $lead]} {
        lappend points $lead
        lappend starts $time
        set time [expr {$time + $window}]
    }
    list $points $starts $time $timings
}

proc osc::step_deck {band coarse codes guess lead window scale} {
    variable check_steps
    variable check_max_step
    lassign [osc::step_layout $band $coarse $codes $guess $lead $window] points starts stop
    set step [expr {min($guess / $check_steps, $check_max_step) * $scale}]

    set drive $osc::drive
    set osc::drive kit
    set text [osc::netlist]
    append text [osc::code_sources $points $starts]
    set osc::drive $drive

    append text "\n.control\n"
    append text "save p0 n0 p1 n1 p2 n2\n"
    append text [format "tran %.4g %.4g 0 %.4g uic\n" [expr {$step / 10}] $stop $step]
    append text "wrdata steps.txt v(p0) v(n0) v(p1) v(n1) v(p2) v(n2)\n"
    append text ".endc\n.end\n"
    return $text
}

# Crossing lists of a walk's written stage outputs: rising and falling
# crossings of p - n for each stage, rising p0 - n0 first.
proc osc::stage_crossings {path stop} {
    set columns [bench::wrdata $path]
    if {[llength $columns] != 12} {
        error "osc: $path has [llength $columns] columns, not 12"
    }
    set times [lindex $columns 0]
    if {[lindex $times end] < 0.999 * $stop} {
        error "osc: the walk stopped at [lindex $times end] s, before $stop s"
    }
    set lists {}
    foreach {p n} {1 3 5 7 9 11} {
        set difference [lmap a [lindex $columns $p] b [lindex $columns $n] {expr {$a - $b}}]
        lappend lists [bench::crossings $times $difference 0.0 rise] \
            [bench::crossings $times $difference 0.0 fall]
    }
    return $lists
}

# Frequency of one held code from crossing LISTS, the first of which holds
# the rising crossings of p0 - n0. Timing starts at the SKIP-th of those
# after FROM, as ngspice's rise=SKIP td=FROM, and every list is timed over
# CYCLES cycles from its first crossing at or after that start, all before
# TO. The divider's unequal cycles would split an odd half, so the first
# and the last CYCLES - 2 cycles are compared instead, and they must agree
# within step_tolerance.
proc osc::span_freq {lists from to skip cycles} {
    variable step_tolerance
    if {![string is integer -strict $cycles] || $cycles < 4 || $cycles % 2} {
        error "osc: a code must be timed over an even number of cycles from 4, not '$cycles'"
    }
    if {![string is integer -strict $skip] || $skip < 1} {
        error "osc: the skip before a timed code must be a whole count of 1 or more, not '$skip'"
    }
    if {[catch {llength $lists} count] || $count < 1} {
        error "osc: no crossing lists to time a code on"
    }
    set checked {}
    foreach list $lists {
        set last -Inf
        foreach edge $list {
            if {![string is double -strict $edge] || $edge != $edge || abs($edge) == Inf} {
                error "osc: ring crossing '$edge' is not a time"
            }
            if {$edge <= $last} {
                error "osc: ring crossing at $edge s does not follow $last s"
            }
            set last $edge
        }
        lappend checked $list
    }

    set after {}
    foreach edge [lindex $checked 0] {
        if {$edge > $from} { lappend after $edge }
    }
    if {[llength $after] < $skip} {
        error [format "osc: %d rising crossings after %.4g ns, fewer than the %d to skip" \
            [llength $after] [expr {$from * 1e9}] $skip]
    }
    set start [lindex $after $skip-1]

    set span 0.0
    set first 0.0
    set last 0.0
    foreach list $checked {
        set index 0
        while {$index < [llength $list] && [lindex $list $index] < $start} {
            incr index
        }
        set end [lindex $list $index+$cycles]
        if {$end eq "" || $end > $to} {
            error [format "osc: the code from %.4g ns ends before %d cycles are timed" \
                [expr {$from * 1e9}] $cycles]
        }
        set begin [lindex $list $index]
        set span [expr {$span + $end - $begin}]
        set first [expr {$first + [lindex $list [expr {$index + $cycles - 2}]] - $begin}]
        set last [expr {$last + $end - [lindex $list $index+2]}]
    }
    if {$first <= 0 || $last <= 0} {
        error "osc: a timed code has a span of no length"
    }
    if {abs($first - $last) > $step_tolerance * ($first + $last) / 2} {
        set count [llength $checked]
        error [format "osc: the code from %.4g ns has not settled (first and last %d cycles %.6g and %.6g ps)" \
            [expr {$from * 1e9}] [expr {$cycles - 2}] [expr {$first * 1e12 / $count}] \
            [expr {$last * 1e12 / $count}]]
    }
    expr {$cycles * [llength $checked] / $span}
}

# Steps between consecutive codes over their mean, {least largest mean}.
# Frequency falls as the code rises, so a step is f(k) - f(k + 1) and a
# step the wrong way reads below zero.
proc osc::step_spread {freqs} {
    if {[llength $freqs] < 3} {
        error "osc: [llength $freqs] frequencies give fewer than two fine steps"
    }
    set steps {}
    foreach freq [lrange $freqs 0 end-1] next [lrange $freqs 1 end] {
        foreach value [list $freq $next] {
            if {![string is double -strict $value] || $value != $value || $value <= 0} {
                error "osc: fine-step frequency '$value' is not a frequency"
            }
        }
        lappend steps [expr {$freq - $next}]
    }
    set mean [expr {([lindex $freqs 0] - [lindex $freqs end]) / double([llength $steps])}]
    if {$mean <= 0} {
        error "osc: frequency does not fall over the fine-step codes"
    }
    set least 1e99
    set largest -1e99
    foreach step $steps {
        set share [expr {$step / $mean}]
        if {$share < $least} { set least $share }
        if {$share > $largest} { set largest $share }
    }
    return [list $least $largest $mean]
}

# ------------------------------------------------------------------------------
# Code settling
# ------------------------------------------------------------------------------
# The 6.0 GHz walk gives the settling of both ratio changes: the rising
# crossings of p0 - n0 from each step, the start of the drivers' input edge,
# to the end of its window, against the fine step at the new frequency.

# Kit-driven run through POINTS {band coarse fine}, each from its start,
# that writes the ring's nodes to settle.txt.
proc osc::driven_deck {points starts stop guess scale} {
    variable check_steps
    variable check_max_step
    set step [expr {min($guess / $check_steps, $check_max_step) * $scale}]

    set drive $osc::drive
    set osc::drive kit
    set text [osc::netlist]
    append text [osc::code_sources $points $starts]
    set osc::drive $drive

    append text "\n.control\n"
    append text "save p0 n0\n"
    append text [format "tran %.4g %.4g 0 %.4g uic\n" [expr {$step / 10}] $stop $step]
    append text "wrdata settle.txt v(p0) v(n0)\n"
    append text ".endc\n.end\n"
    return $text
}

# {settle final} of the ratio change at FROM, from the rising crossings
# EDGES up to FROM + WINDOW, with STEP the fine step and TARGET the
# frequency the new codes were fitted to.
proc osc::walk_settle {edges from window step target} {
    variable settle_tail
    variable settle_reach
    lassign [settle::time $edges $from [expr {$from + $window}] $step $settle_tail] settle final
    if {abs($final / $target - 1) > $settle_reach} {
        error [format "osc: the ratio change ends at %.4f GHz, not near %.4f GHz" \
            [expr {$final / 1e9}] [expr {$target / 1e9}]]
    }
    list $settle $final
}

# ------------------------------------------------------------------------------
# Both checks
# ------------------------------------------------------------------------------
# CODES maps 3g and 6g to {band coarse fine} at the fitted codes. Runs the
# fine-step walk at each target through the kit drivers, the 6.0 GHz one
# with the ratio change both ways when both targets are in range, and
# returns a dict of figures.

proc osc::drive_checks {codes targets} {
    variable step_codes
    variable max_fine
    variable settle_windows
    variable settle_tail
    variable settle_lead

    set cpu_start [bench::cpu_children]
    set walks [dict create]
    set guesses [dict create]
    foreach {label target} $targets {
        if {![dict exists $codes $label]} continue
        set fine [lindex [dict get $codes $label] 2]
        set list {}
        foreach offset $step_codes {
            set code [expr {$fine + $offset}]
            if {$code < 0 || $code > $max_fine} {
                error "osc: the fine-step codes near $label run past a fine rail"
            }
            lappend list $code
        }
        dict set walks $label $list
        dict set guesses $label [expr {1.0 / $target}]
    }
    if {![dict size $walks]} {
        error "osc: no target to walk fine steps at"
    }
    set carrier {}
    if {[dict exists $walks 3g] && [dict exists $walks 6g]} {
        set carrier 6g
        set lead [dict get $codes 3g]
    } else {
        puts stderr "osc: code settling needs both targets in range, so it was not run"
    }

    # Walks. The 6.0 GHz walk is run again with the long window if a ratio
    # change has not settled by its tail. One that never settles reads as
    # the long window less its tail, and a first code that could not be
    # timed is then left out of the walk.
    set pending [dict keys $walks]
    set freqs_at [dict create]
    set failures [dict create]
    set settles {}
    foreach window $settle_windows {
        set jobs {}
        foreach label $pending {
            lassign [dict get $codes $label] band coarse
            file delete -force [file join [dict get [bench::corner] dir] $osc::folder steps_$label steps.txt]
            set arguments [list $band $coarse [dict get $walks $label] [dict get $guesses $label]]
            if {$label eq $carrier} {
                lappend arguments $lead $window
            } else {
                lappend arguments {} 0
            }
            lappend jobs steps_$label [list osc::step_deck {*}$arguments]
        }
        osc::spawn $jobs

        foreach label $pending {
            dict unset failures $label
            lassign [dict get $codes $label] band coarse
            set arguments [list $band $coarse [dict get $walks $label] [dict get $guesses $label]]
            if {$label eq $carrier} {
                lappend arguments $lead $window
            }
            lassign [osc::step_layout {*}$arguments] - starts stop timings
            set path [file join [dict get [bench::corner] dir] $osc::folder steps_$label steps.txt]
            set lists [osc::stage_crossings $path $stop]
            if {$label eq $carrier} {
                set edges [lindex $lists 0]
                set back [lindex $starts end]
            }
            set freqs {}
            foreach timing $timings {
                lassign $timing from to skip
                if {[catch {osc::span_freq $lists $from $to $skip $osc::step_cycles} freq]} {
                    dict lappend failures $label $freq
                    set freq {}
                }
                lappend freqs $freq
            }
            dict set freqs_at $label $freqs
        }
        if {$carrier eq ""} break

        # settling to 6.0 GHz and back to 3.0 GHz
        set means [dict create]
        foreach label {6g 3g} {
            set timed {}
            foreach freq [dict get $freqs_at $label] {
                if {$freq ne ""} { lappend timed $freq }
            }
            if {[llength $timed] < 3} {
                error [join [dict get $failures $label] "; "]
            }
            dict set means $label [lindex [osc::step_spread $timed] 2]
        }
        set settles {}
        set again 0
        foreach label {6g 3g} from [list $settle_lead $back] {
            if {[catch {osc::walk_settle $edges $from $window [dict get $means $label] \
                    [dict get $targets $label]} result]} {
                if {![string match "*never settled*" $result]} {
                    error $result
                }
                puts stderr "osc: settling to $label: $result"
                set again 1
                set result [list [expr {$window - $settle_tail}] {}]
            }
            lappend settles $label [lindex $result 0]
        }
        if {!$again || $window == [lindex $settle_windows end]} {
            if {$again && [lindex [dict get $freqs_at 6g] 0] eq ""} {
                dict set freqs_at 6g [lrange [dict get $freqs_at 6g] 1 end]
                dict set failures 6g [lrange [dict get $failures 6g] 1 end]
            }
            break
        }
        set pending [list $carrier]
    }
    dict for {label freqs} $freqs_at {
        if {"" in $freqs} {
            error [join [dict get $failures $label] "; "]
        }
    }

    set figures [dict create]
    set least 1e99
    set largest -1e99
    foreach {label target} $targets {
        if {![dict exists $freqs_at $label]} continue
        set freqs [dict get $freqs_at $label]
        lassign [osc::step_spread $freqs] low high mean
        set least [expr {min($least, $low)}]
        set largest [expr {max($largest, $high)}]
        set index [lsearch -exact $osc::step_codes 0]
        if {[llength $freqs] < [llength $osc::step_codes]} {
            incr index -1
        }
        puts stderr [format "osc: fine steps near %s through %s: %s MHz" $label $osc::driver \
            [join [lmap a [lrange $freqs 0 end-1] b [lrange $freqs 1 end] {format %.4f [expr {($a - $b) / 1e6}]}] " "]]
        dict set figures fine_step_driven_${label}_mhz [expr {$mean / 1e6}]
        dict set figures f_driven_${label}_ghz [expr {[lindex $freqs $index] / 1e9}]
    }
    dict set figures fine_step_spread_min $least
    dict set figures fine_step_spread_max $largest
    if {[llength $settles]} {
        puts stderr [format "osc: code settling %.3f ns to 6.0 GHz, %.3f ns back to 3.0 GHz" \
            [expr {[dict get $settles 6g] * 1e9}] [expr {[dict get $settles 3g] * 1e9}]]
        dict set figures code_settle_ns [expr {max([dict get $settles 6g], [dict get $settles 3g]) * 1e9}]
    }
    dict set figures cpu_steps_s [expr {[bench::cpu_children] - $cpu_start}]
    return $figures
}

# ==============================================================================
# Tuning curve arithmetic
# ==============================================================================
# Frequency goes nearly as 1/C, so guesses and interpolations use 1/f.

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
# f(C, F = max) to f(C, F = 0), and the share is the part of it that band
# C + 1 also covers. A band that lands above its neighbour, as after a wrong
# carry, counts only where the two still meet.
proc osc::overlap {low high} {
    set least 1e9
    for {set c 0} {$c < [llength $low] - 1} {incr c} {
        set next [expr {$c + 1}]
        set bottom [lindex $low $c]
        set width [expr {[lindex $high $c] - $bottom}]
        if {$width <= 0} {
            error "osc: coarse code $c has a band of no width"
        }
        set top [expr {min([lindex $high $c], [lindex $high $next])}]
        set base [expr {max($bottom, [lindex $low $next])}]
        set share [expr {($top - $base) / $width}]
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

# Period guess for a code from the two ends of the curve, 1/f linear in
# capacitance, with a coarse unit taken as its planned 112 fine units.
proc osc::guess {coarse fine t_fast t_slow} {
    variable max_coarse
    variable max_fine
    variable coarse_weight
    set share [expr {($coarse * $coarse_weight + $fine) / double($max_coarse * $coarse_weight + $max_fine)}]
    expr {$t_fast + $share * ($t_slow - $t_fast)}
}

# Sweep runs over one band: each span up at F = 0 and back down at F = max,
# so that every step but the turn moves one coarse unit. The turn adds the
# whole fine range, 1.7 coarse units, and drops one cycle more. Each run
# ends on its first point again, after a long jump.
proc osc::sweep_runs {band t_fast t_slow} {
    variable sweep_spans
    variable max_fine
    variable skip
    set runs {}
    foreach span $sweep_spans {
        lassign $span from to
        set points {}
        for {set c $from} {$c <= $to} {incr c} {
            lappend points [list $band $c 0 [osc::guess $c 0 $t_fast $t_slow]]
        }
        set own [expr {$skip + 1}]
        for {set c $to} {$c >= $from} {incr c -1} {
            lappend points [list $band $c $max_fine [osc::guess $c $max_fine $t_fast $t_slow] $own]
            set own {}
        }
        lappend points [concat [lindex $points 0] 4]
        lappend runs sweep_b${band}_c$from $skip $points
    }
    return $runs
}

# {high low}: the F = 0 and F = max frequencies of a sweep run in coarse
# order, from its results without the repeated first point
proc osc::band_ends {results} {
    set count [llength $results]
    if {$count % 2} {
        error "osc: a sweep run gave $count points, not pairs"
    }
    set high {}
    foreach result [lrange $results 0 [expr {$count / 2 - 1}]] {
        lappend high [lindex $result 0]
    }
    set low {}
    foreach result [lreverse [lrange $results [expr {$count / 2}] end]] {
        lappend low [lindex $result 0]
    }
    list $high $low
}

# Fine codes from the target to the nearer end of its band, with the step
# growing as f squared from its value at the target.
proc osc::rail_codes {target step top bottom} {
    if {$step <= 0 || !($bottom < $target && $target < $top)} {
        error "osc: [expr {$target / 1e9}] GHz lies outside its band or has no step"
    }
    set scale [expr {$target * $target / $step}]
    expr {min($scale * (1.0 / $target - 1.0 / $top), $scale * (1.0 / $bottom - 1.0 / $target))}
}

# ==============================================================================
# Period split
# ==============================================================================
# One transient of the ring at the 6.0 GHz codes with the reference running
# through ref_buf and pulse_gen, injection held off and the samplers on
# bb_clk. The reference starts high, so pulse_gen sees a falling edge
# before the first rising one, and the cycle from that rising edge is
# measured. The ring settles from the kicked start within a nanosecond.

namespace eval osc {
    variable split_period   4e-9
    variable split_start    0.5e-9
    variable split_settle   0.5
    variable split_cycles   1
}

proc osc::split_deck {band coarse fine {scale 1}} {
    variable split_period
    variable split_start
    variable split_settle
    variable split_cycles
    variable check_steps
    variable targets
    set vdd [dict get [bench::corner] vdd]

    # reference path and sampler clock in place of the idle loads
    set text [osc::netlist]
    foreach {pattern line} [list \
        {Xinj\s[^\n]*inj_switch\n} \
        "Xinj   inj_p inj_n p0 n0 vss inj_switch\n" \
        {Xbb\s[^\n]*bb_sampler\n} \
        "Xbb    bb_clk p0 n0 p2 n2 [join [bench::trim_pins]] bb_early bb_pol vdd vss bb_sampler\n" \
    ] {
        if {[regsub -- $pattern $text $line text] != 1} {
            error "osc: the oscillator netlist has no single line matching $pattern"
        }
    }

    set stop [expr {$split_start + ($split_settle + $split_cycles + 0.1) * $split_period}]
    append text [format {
* reference through the kit buffer, injection held off
Vref    ref_src   vss pulse({vdd} 0 %g 25p 25p %g %g)
Rref    ref_src   ref_drive {50*res_scale}
Xrefdrv vss vdd ref_drive ref_in BUFx4_ASAP7_75t_R
Xref    ref_in refclk refclk_b vdd vss ref_buf
Xpulse  refclk inj_en inj_p inj_n bb_clk vdd vss pulse_gen
Xinj_en vss vdd vss inj_en HB1xp67_ASAP7_75t_R
} $split_start [expr {$split_period / 2 - 25e-12}] $split_period]

    append text "\n* codes\n"
    foreach {pin level} [osc::code_levels $band $coarse $fine] {
        append text [format "Vset_%s %s vss %s\n" $pin $pin [expr {$level ? $vdd : 0}]]
    }

    set step [expr {$scale / ([dict get $targets 6g] * $check_steps)}]
    append text "\n.control\n"
    append text "save v(p0) v(n0) v(refclk)\n"
    append text [format "tran %.4g %.4g 0 %.4g uic\n" [expr {$step / 10}] $stop $step]
    append text "let ring = v(p0) - v(n0)\n"
    append text "wrdata split.txt ring v(refclk)\n"
    append text ".endc\n.end\n"
    return $text
}

# Runs the split transient and returns the dict of split::halves.
proc osc::split {band coarse fine} {
    variable split_period
    variable split_start
    variable split_settle
    variable split_cycles
    set corner [bench::corner]
    set vdd [dict get $corner vdd]
    set folder [file join [dict get $corner dir] $osc::folder split]
    file delete -force [file join $folder split.txt]

    # A run that stops on "timestep too small" is run again with a smaller
    # step, twice at most. At ss_hot and ff_cold the full step stopped at
    # the first falling reference edge, and 0.75 of it ran through.
    set deck [file join $folder split.sp]
    foreach scale {1 0.75 0.5} {
        bench::write $deck [osc::split_deck $band $coarse $fine $scale]
        if {![catch {bench::ngspice $deck} message]} break
        if {$scale == 0.5 || ![regexp -nocase {timestep too small} $message]} {
            error $message
        }
        puts stderr "osc: split stopped on timestep too small at step scale $scale, run again with a smaller step"
    }
    lassign [bench::wrdata [file join $folder split.txt]] time ring - refclk

    # Whole cycles after the settling ones. Ring crossings are kept from a
    # few ring cycles earlier, because the phase at the first reference
    # edge needs two crossings before it.
    set from [expr {$split_start + $split_settle * $split_period}]
    set keep {}
    foreach list [list \
        [bench::crossings $time $ring 0.0 rise] \
        [bench::crossings $time $refclk [expr {$vdd / 2}] rise] \
        [bench::crossings $time $refclk [expr {$vdd / 2}] fall]] \
        after [list [expr {$from - $split_period / 8}] $from $from] {
        set later {}
        foreach edge $list {
            if {$edge >= $after} { lappend later $edge }
        }
        lappend keep $later
    }
    set result [split::halves {*}$keep]
    if {[dict get $result cycles] != $split_cycles} {
        error "osc: the split run measured [dict get $result cycles] reference cycles, not $split_cycles"
    }
    return $result
}

# ==============================================================================
# Sequence
# ==============================================================================

proc osc::main {} {
    variable max_coarse
    variable max_fine
    variable targets
    variable fit_offsets
    variable history_tolerance
    variable top_slow
    variable bottom_slow
    variable top_fast
    variable bottom_fast
    variable steps_per_cycle
    variable band_step
    variable max_step
    variable step_ceiling
    variable skip

    set cpu_start [bench::cpu_children]
    set wall_start [clock milliseconds]

    # Band ends, as calibration counts them. Tops and bottoms run apart,
    # each stepped for its own fastest period, because one run would step
    # the slow bottoms at the step of the fastest top. A band change moves
    # vring, which takes two more cycles to settle.
    set ends [dict create]
    foreach {name coarse fine slow fast} [list \
            tops 0 0 $top_slow $top_fast \
            bottoms $max_coarse $max_fine $bottom_slow $bottom_fast] {
        set points {}
        foreach band {0 1 2 3} {
            lappend points [list $band $coarse $fine [lindex $slow $band]]
        }
        set osc::fixed_step [expr {min($fast / $steps_per_cycle, $band_step)}]
        foreach band {0 1 2 3} result [dict get [osc::run [list $name 3 $points]] $name] {
            dict lappend ends $band [lindex $result 0]
        }
    }
    set osc::fixed_step {}
    set cpu_ends [expr {[bench::cpu_children] - $cpu_start}]

    # Steps over 6 ps stopped on "timestep too small" at ff_cold, and 10 ps
    # held at ss_hot, so the limit follows the corner's speed, read from the
    # top of band 0 against the fast corner's period there.
    set limit [expr {min($max_step / ($top_fast * [lindex [dict get $ends 0] 0]), $step_ceiling)}]
    set osc::max_step $limit

    # band per target
    set choices [dict create]
    set bands {}
    foreach {label target} $targets {
        set choice [bandrule::choose $ends $target]
        dict set choices $label $choice
        if {[dict get $choice band] ni $bands} {
            lappend bands [dict get $choice band]
        }
        puts stderr [format "osc: %.1f GHz in band %d" [expr {$target / 1e9}] [dict get $choice band]]
    }

    # Every coarse code at both fine ends in each chosen band, each run
    # stepped for its own shortest period. Trap reads the frequency low by
    # about 3.5 (step / period)^2, 0.29% at 35 steps a cycle. Neighbouring
    # coarse codes always share a run and so a step, which keeps that error
    # out of the overlap. A step per run with the fine ends in separate runs
    # gave a least overlap 0.024 low at tt.
    set cpu_mark [bench::cpu_children]
    set runs {}
    foreach band $bands {
        lassign [dict get $ends $band] top bottom
        lappend runs {*}[osc::sweep_runs $band [expr {1.0 / $top}] [expr {1.0 / $bottom}]]
    }
    set sweep [osc::run $runs]
    set cpu_sweep [expr {[bench::cpu_children] - $cpu_mark}]

    # The repeated first point must agree with the first, which bounds what
    # the kicked start and the code history leave in the figures.
    set curves [dict create]
    set overlap 1e9
    set history 0.0
    foreach {name - points} $runs {
        set values [dict get $sweep $name]
        set first [lindex $values 0 0]
        set again [lindex $values end 0]
        set drift [expr {abs($again - $first) / $first}]
        if {$drift > $history} { set history $drift }
        if {$drift > $history_tolerance} {
            error [format "osc: %s gives %.6g and then %.6g GHz at its first code" \
                $name [expr {$first / 1e9}] [expr {$again / 1e9}]]
        }
        lassign [osc::band_ends [lrange $values 0 end-1]] high low
        set overlap [expr {min($overlap, [osc::overlap $low $high])}]

        # join the runs of a band, each shared code taken once
        lassign [lindex $points 0] band from
        if {![dict exists $curves $band]} {
            dict set curves $band [list {} {}]
        }
        lassign [dict get $curves $band] highs lows
        set drop [expr {[llength $highs] - $from}]
        dict set curves $band [list [concat $highs [lrange $high $drop end]] \
            [concat $lows [lrange $low $drop end]]]
    }
    dict for {band curve} $curves {
        if {[llength [lindex $curve 0]] != $max_coarse + 1} {
            error "osc: the sweep of band $band does not give every coarse code"
        }
    }
    set band_6g [dict get $choices 6g band]
    set band_3g [dict get $choices 3g band]
    set fmax [tcl::mathfunc::max {*}[concat {*}[dict get $curves $band_6g]]]
    set fmin [tcl::mathfunc::min {*}[concat {*}[dict get $curves $band_3g]]]

    # fine step by a straight-line fit around each target in its own band
    set cpu_mark [bench::cpu_children]
    set runs {}
    set fit_codes [dict create]
    set reached {}
    foreach {label target} $targets {
        set band [dict get $choices $label band]
        lassign [dict get $curves $band] high low
        set top [tcl::mathfunc::max {*}$high {*}$low]
        set bottom [tcl::mathfunc::min {*}$high {*}$low]
        # A target outside its band already fails range_low or range_high,
        # so its codes and step are left out and the range figures stand.
        if {$target < $bottom || $target > $top} {
            puts stderr "osc: [expr {$target / 1e9}] GHz lies outside band $band, so no codes or fine step are given for it"
            continue
        }
        lappend reached $label $target
        lassign [osc::locate $low $high $target] coarse fine
        set codes {}
        set points {}
        foreach offset $fit_offsets {
            set code [expr {$fine + $offset}]
            if {$code < 0 || $code > $max_fine} {
                error "osc: [expr {$target / 1e9}] GHz lies within [lindex $fit_offsets end] codes of a fine rail"
            }
            lappend codes $code
            lappend points [list $band $coarse $code [expr {1.0 / $target}]]
        }
        dict set fit_codes $label [list $coarse $codes $top $bottom]
        lappend runs fit_$label $skip $points
    }
    set fit_results [osc::run $runs]
    set cpu_fit [expr {[bench::cpu_children] - $cpu_mark}]
    set fits {}
    foreach {label target} $reached {
        lassign [dict get $fit_codes $label] coarse codes top bottom
        set freqs {}
        set powers {}
        foreach result [dict get $fit_results fit_$label] {
            lappend freqs [lindex $result 0]
            lappend powers [lindex $result 1]
        }
        lassign [osc::fit $codes $freqs] slope intercept
        if {$slope >= 0} {
            error "osc: frequency does not fall with the fine code near $label"
        }
        set code_f [expr {round(($target - $intercept) / $slope)}]
        set rail [osc::rail_codes $target [expr {-$slope}] $top $bottom]
        if {$rail < [lindex $fit_offsets end]} {
            puts stderr [format "osc: %s lies %.1f fine codes from an end of band %d" \
                $label $rail [dict get $choices $label band]]
        }
        dict set fits $label [list $coarse $code_f [expr {-$slope / 1e6}] \
            [lindex $powers [expr {[llength $powers] / 2}]] $rail]
    }

    # period split at the 6.0 GHz codes
    set halves {}
    if {[dict exists $fits 6g]} {
        set split_cpu [bench::cpu_children]
        lassign [dict get $fits 6g] coarse code_f
        set halves [osc::split [dict get $choices 6g band] $coarse $code_f]
        set split_cpu [expr {[bench::cpu_children] - $split_cpu}]
    }

    # single fine steps and code settling through the kit drivers
    set driven_codes [dict create]
    foreach {label target} $reached {
        dict set driven_codes $label [concat [dict get $choices $label band] [lrange [dict get $fits $label] 0 1]]
    }
    set driven [osc::drive_checks $driven_codes $reached]

    # figures
    foreach {label target} $targets {
        set choice [dict get $choices $label]
        bench::figure band_$label [dict get $choice band]
        bench::figure margin_${label}_low_pct [expr {100 * [dict get $choice spare_low]}]
        bench::figure margin_${label}_high_pct [expr {100 * [dict get $choice spare_high]}]
    }
    foreach band {0 1 2 3} {
        lassign [dict get $ends $band] top bottom
        bench::figure f_top_band${band}_ghz [expr {$top / 1e9}]
        bench::figure f_bottom_band${band}_ghz [expr {$bottom / 1e9}]
    }
    bench::figure fmin_ghz [expr {$fmin / 1e9}]
    bench::figure fmax_ghz [expr {$fmax / 1e9}]
    bench::figure overlap_min $overlap
    foreach {label target} $reached {
        lassign [dict get $fits $label] coarse code_f step power rail
        bench::figure code_c_$label $coarse
        bench::figure code_f_$label $code_f
        bench::figure fine_step_${label}_mhz $step
        bench::figure ring_power_${label}_mw [expr {$power * 1e3}]
        bench::figure rail_codes_$label $rail
    }
    bench::figure history_ppm [expr {$history * 1e6}]
    bench::figure step_limit_ps [expr {$limit * 1e12}]
    bench::figure cpu_ends_s $cpu_ends
    bench::figure cpu_sweep_s $cpu_sweep
    bench::figure cpu_fit_s $cpu_fit
    if {[llength $halves]} {
        bench::figure period_split_pct [dict get $halves split_pct]
        bench::figure period_split_signed_pct [dict get $halves split_signed_pct]
        bench::figure period_high_ps [expr {[dict get $halves period_high] * 1e12}]
        bench::figure period_low_ps [expr {[dict get $halves period_low] * 1e12}]
        bench::figure split_cpu_s $split_cpu
    }
    dict for {name value} $driven {
        bench::figure $name $value
    }
    bench::figure cpu_s [expr {[bench::cpu_children] - $cpu_start}]
    bench::figure wall_s [expr {([clock milliseconds] - $wall_start) / 1000.0}]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[lindex $::argv 0] eq "--deck"} {
        osc::child [lindex $::argv 1]
    }
    if {[catch {osc::main} message]} {
        puts stderr "osc: $message"
        exit 1
    }
}
