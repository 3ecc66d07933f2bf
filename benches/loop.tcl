#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# loop.tcl    closed loop on transistors at N = 24
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib tcl bench.tcl]
source [file join $root lib tcl lockmeas.tcl]
source [file join $root benches lib logic_cosim.tcl]

namespace eval loop {
    variable root $::root

    # frequency plan
    variable ratio      24
    variable f_ref      250e6
    variable f_target   6.0e9
    variable f_band     3.8e9
    variable mid_coarse 23
    variable mid_fine   95
    variable first_band 2

    # timing
    # The lock measurement needs window + 2 reference cycles, so the closed
    # loop runs 12 cycles after the first pulse and ends post_stop after the
    # last, about two ring cycles, which the edge measurement needs. The
    # logic declares lock on the 15th reference edge after reset release,
    # two cycles later, which no figure of the bench reads.
    variable ref_delay  2.0e-9
    variable skip       3
    variable periods    4
    variable pre_stop   0.5e-9
    variable post_stop  0.4e-9
    variable kick_span  200e-12
    variable cycles     12
    variable window     10
    variable steps      50
    variable start_deg  120.0

    # corners whose closed loop starts at corner_points a ring cycle
    # (loop::simulate)
    variable half_step_corners {ff_cold}
    variable corner_points     70

    # transient tolerance of the loop deck, empty for ngspice's own
    # ngspice lowers trtol from 7 to 1 in any deck with an XSPICE device, and
    # the free runs that choose the codes have none, so the closed loop and
    # the run before it take 7 back (loop::closed_loop). The phase step
    # bench's decks keep ngspice's own.
    variable trtol       {}
    variable bench_trtol 7

    # reference phase step {edge shift_s}, none in this bench
    variable ref_step   {}

    # logic
    variable rst_release 1.0e-9
    variable driver      INVx2_ASAP7_75t_R

    # parents, included after the leaf cells of $SIGNOFF_NETLIST
    variable parents [list \
        [file join $root circuits ring_osc.sp] \
        [file join $root circuits tileclock_analog.sp]]

    variable run_count 0
    variable cpu [dict create search 0.0 pre 0.0 loop 0.0]
}

# ==============================================================================
# Codes
# ==============================================================================

# stage k takes floor((code + k) / 3)
proc loop::share {code stage} {
    expr {($code + $stage) / 3}
}

proc loop::bits {value width} {
    set result {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

# ==============================================================================
# Deck
# ==============================================================================
# One deck serves the run before the first pulse (injection off) and the
# closed loop, so the ring starts alike in both and the first run gives its
# phase at the first pulse.

proc loop::deck {title image band coarse fine inject ref_delay stop} {
    variable trtol
    variable kick_span
    variable parents
    variable ratio
    variable f_ref
    variable steps
    variable rst_release
    variable driver
    variable cycles

    set period [expr {1.0 / $f_ref}]
    set step [expr {1.0 / ($f_ref * $ratio * $steps)}]

    # held controls
    set held [dict create rst_n 1 pd 0 sel_ring 1 en 1 park 0]
    foreach name {m3 m2 m1 m0} bit [bits [expr {$ratio / 2}] 4] {
        dict set held $name $bit
    }
    foreach name {bias1 bias0} bit [bits $band 2] {
        dict set held $name $bit
    }
    set controls {}
    foreach name {m3 m2 m1 m0 rst_n} {
        lappend controls [lindex {hold_lo hold_hi} [dict get $held $name]]
    }
    lappend controls [expr {$inject ? "inj_en" : "hold_lo"}]
    foreach name {bias1 bias0 pd sel_ring en park} {
        lappend controls [lindex {hold_lo hold_hi} [dict get $held $name]]
    }

    append text "* $title\n"
    append text [bench::prelude]
    foreach parent $parents {
        if {![file readable $parent]} {
            error "loop: cannot read $parent"
        }
        append text ".include $parent\n"
    }
    # start-up breakpoints
    # From the kicked start at ff_cold the first steps ran past the fast
    # edges of the start and stopped on "timestep too small" near 34 ps. The
    # logic supply therefore carries breakpoints every half step over the
    # first 200 ps, which holds the step down there and nowhere else.
    set points {}
    for {set index 0} {$index * $step / 2 <= $kick_span} {incr index} {
        lappend points [format %.6g [expr {$index * $step / 2}]] "{vdd}"
    }

    append text [format {
* ==============================================================================
* Supplies
* ==============================================================================
* The power figure counts vdd (every analog block) and vdd_out (out_buf and
* the spine load). vdd_logic feeds the reference's BUFx4, the kit cells after
* the bridges (code lines, inj_en) and the held controls, and is left out.
Vgnd     vss       0   0
Vcore    vdd       vss {vdd}
Vout     vdd_out   vss {vdd}
Vlogic   vdd_logic vss pwl(%s)

* ==============================================================================
* Reference
* ==============================================================================
%s
Rref     ref_src   ref_drive {50*res_scale}
Xrefdrv  vss vdd_logic ref_drive ref_in BUFx4_ASAP7_75t_R

* ==============================================================================
* Analog blocks and the spine load
* ==============================================================================
Xana     ref_in clk_out
+        coarse0_3 coarse0_2 coarse0_1 coarse0_0
+        coarse1_3 coarse1_2 coarse1_1 coarse1_0
+        coarse2_3 coarse2_2 coarse2_1 coarse2_0
+        fine0_5 fine0_4 fine0_3 fine0_2 fine0_1 fine0_0
+        fine1_5 fine1_4 fine1_3 fine1_2 fine1_1 fine1_0
+        fine2_5 fine2_4 fine2_3 fine2_2 fine2_1 fine2_0
+        %s
+        refclk fd_up fd_beat bb_early bb_pol div_i ref_selected
+        vdd vdd_out vss tileclock_analog
Cspine1  clk_out   vss {30f*cap_scale}
Rspine   clk_out   spine_end {50*res_scale}
Cspine2  spine_end vss {70f*cap_scale}

* ==============================================================================
* Held controls
* ==============================================================================
* Controls that stay put for the whole run (modulus 12, bias band %d) share
* one kit buffer per level. The logic drives the same levels, and its d_cosim
* top reports any cycle in which it does not. sel_ring is the exception: the
* logic raises it only once it has declared lock, and it is held at 1 so that
* out_buf and the spine carry the ring for the whole run, as the power figure
* needs.
Xhold_hi vss vdd_logic vdd_logic hold_hi HB1xp67_ASAP7_75t_R
Xhold_lo vss vdd_logic vss       hold_lo HB1xp67_ASAP7_75t_R

* ==============================================================================
* Logic reset
* ==============================================================================
Vrst     logic_rst vss pwl(0 0 %g 0 %g {vdd})
} [join $points] [reference $ref_delay $stop] [join $controls] \
        $band $rst_release [expr {$rst_release + 25e-12}]]

    # The injection enable comes from the logic in the closed loop. The run
    # before the first pulse ties the pulse generator's enable low and leaves
    # the logic's inj_en driver on a spare net.
    set inj_net [expr {$inject ? "inj_en" : "inj_spare"}]

    append text "\n[logic_cosim::deck -image $image -clk refclk -rst_n logic_rst \
        -bb_early bb_early -bb_pol bb_pol -fd_up fd_up -fd_beat fd_beat -div_i div_i \
        -ref_selected ref_selected -inj_en $inj_net -cell $driver \
        -vdd vdd_logic -vss vss]"

    # Code lines and inj_en start at their levels, so the ring runs at its
    # preset codes from the kicked start instead of gliding in from 0 V.
    set levels [code_levels $coarse $fine]
    lappend levels $inj_net 1
    set ic {}
    foreach {name level} $levels {
        lappend ic "v($name)=[lindex {0 {{vdd}}} $level]"
    }
    append text "\n.ic [join $ic]\n"


    # analysis
    append text [format {
* ==============================================================================
* Analysis
* ==============================================================================
* The ring starts from a fixed kicked state with uic, so the run before the
* first pulse and the closed loop start alike. The operating point of the
* whole deck is not solved, because its latch nodes make the matrix singular.
* Without rshunt the step collapsed at the end of the third reference ramp, as
* it does at the oscillator bench's static nodes. 1 Gohm draws under 1 nA.
.ic v(xana.p0)=0.5 v(xana.n0)=0 v(xana.p1)=0 v(xana.n1)=0.5 v(xana.p2)=0.5
+   v(xana.n2)=0 v(xana.vring)=0.5
.options method=trap gmin=1e-15 rshunt=1e9
.control
save v(xana.p0) v(xana.n0) v(xana.bb_clk) v(%s) i(vcore) i(vout)
save %s
%stran %g %g 0 %g uic
rusage totiter accept rejected
} $inj_net [join [lmap {name level} [code_levels $coarse $fine] {set name "v($name)"}]] \
        [expr {$trtol eq "" ? "" : "set xtrtol=$trtol\n"}] [expr {$step / 10}] $stop $step]

    # code lines at the first pulse
    foreach {name level} [code_levels $coarse $fine] {
        append text [format "meas tran at_%s find v(%s) at=%g\n" $name $name $ref_delay]
    }

    # supply current and enable, one reference cycle at a time
    if {$inject} {
        append text [format "meas tran inj_first find v(inj_en) at=%g\n" $ref_delay]
        for {set cycle 0} {$cycle < $cycles} {incr cycle} {
            set from [expr {$ref_delay + $cycle * $period}]
            set to [expr {$from + $period}]
            if {$to > $stop} {
                error "loop: cycle $cycle ends at $to s, after the stop at $stop s"
            }
            append text [format "meas tran i_core%d avg i(vcore) from=%g to=%g\n" $cycle $from $to]
            append text [format "meas tran i_out%d  avg i(vout)  from=%g to=%g\n" $cycle $from $to]
        }
    }
    append text {wrdata edges.txt v(xana.p0) v(xana.n0) v(xana.bb_clk)
.endc
.end
}
    return $text
}

# The reference source. With ref_step set, every source edge from rising
# edge number edge on (the first is 0) comes shift_s later, through the same
# 25 ps ramps, so one reference cycle is stretched or shortened by shift_s.
proc loop::reference {delay stop} {
    variable f_ref
    variable ref_step
    set period [expr {1.0 / $f_ref}]
    set ramp 25e-12
    if {![llength $ref_step]} {
        return [format "Vref     ref_src   vss pulse(0 {vdd} %g 25p 25p %g %g)" \
            $delay [expr {$period / 2 - $ramp}] $period]
    }

    lassign $ref_step edge shift
    if {![string is integer -strict $edge] || $edge < 1
            || ![string is double -strict $shift]
            || abs($shift) > $period / 2 - 2 * $ramp} {
        error "loop: reference step '$ref_step' is not {edge shift_s}\
               with edge 1 or more and |shift_s| under half a cycle"
    }
    set points [list 0 0]
    for {set index 0} {1} {incr index} {
        set rise [expr {$delay + $index * $period + ($index >= $edge ? $shift : 0.0)}]
        if {$rise > $stop} break
        foreach time [list $rise [expr {$rise + $ramp}] \
                [expr {$rise + $period / 2}] [expr {$rise + $period / 2 + $ramp}]] \
                level {0 {{vdd}} {{vdd}} 0} {
            lappend points [format %.9g $time] $level
        }
    }
    if {$index <= $edge} {
        error "loop: the stop at $stop s comes before reference step edge $edge"
    }
    return "Vref     ref_src   vss pwl([join $points])"
}

# name and level of every code line
proc loop::code_levels {coarse fine} {
    set levels {}
    foreach stage {0 1 2} {
        foreach bit {3 2 1 0} {
            lappend levels coarse${stage}_$bit [expr {([share $coarse $stage] >> $bit) & 1}]
        }
        foreach bit {5 4 3 2 1 0} {
            lappend levels fine${stage}_$bit [expr {([share $fine $stage] >> $bit) & 1}]
        }
    }
    return $levels
}

# ==============================================================================
# Runs
# ==============================================================================

proc loop::simulate {name band coarse fine inject ref_delay stop} {
    set corner [bench::corner]
    set folder [file join [dict get $corner dir] $name]
    file mkdir $folder
    variable ratio
    set image [logic_cosim::build $folder [expr {($ratio - 12) / 2}] $band $coarse $fine]
    set deck [file join $folder $name.sp]

    # A run that stops on a collapsed step is run once more at half the
    # planned step. At ff_cold the closed loop has stopped this way in every
    # run at the planned step, so there it starts at corner_points, at which
    # the phase step bench and this bench have run through (note "Loop bench
    # cost").
    variable steps
    set planned $steps
    set points [attempt_points [dict get $corner name] $inject]
    set before [bench::cpu_seconds]
    foreach attempt {1 2} {
        set steps [lindex $points [expr {$attempt - 1}]]
        bench::write $deck [deck "loop $name, band $band, C $coarse, F $fine" \
            $image $band $coarse $fine $inject $ref_delay $stop]
        set failed [catch {bench::ngspice $deck} log options]
        set steps $planned
        if {!$failed} break
        if {$attempt == 2 || ![string match -nocase "*timestep too small*" $log]} {
            return -options $options $log
        }
        puts stderr "loop: $name stopped on a collapsed step ($log), run again at half the step"
    }
    set cpu [expr {[bench::cpu_seconds] - $before}]
    set record [logic_cosim::check $log [expr {($ratio - 12) / 2}] $band $coarse $fine]

    # every code line within 10% of its rail when the reference starts
    set vdd [dict get $corner vdd]
    foreach {line level} [code_levels $coarse $fine] {
        set value [bench::meas $log at_$line]
        if {abs($value - $level * $vdd) > 0.1 * $vdd} {
            error "loop: $name code line $line is at $value V, not at level $level"
        }
    }

    # wrdata pairs: time p0, time n0, time bb_clk
    set columns [bench::wrdata [file join $folder edges.txt]]
    if {[llength $columns] != 6} {
        error "loop: $name edges.txt has [llength $columns] columns, not 6"
    }
    set times [lindex $columns 0]
    if {[lindex $times end] < 0.999 * $stop} {
        error "loop: $name stopped at [lindex $times end] s, before $stop s"
    }
    set difference [lmap p [lindex $columns 1] n [lindex $columns 3] {expr {$p - $n}}]
    set ring [bench::crossings $times $difference 0.0 rise]
    set half [expr {[dict get $corner vdd] / 2.0}]

    # bb_clk rises once as the supplies come up from uic, before any
    # reference, so only edges after the source's first edge count
    set ref {}
    foreach time [bench::crossings $times [lindex $columns 5] $half rise] {
        if {$time > $ref_delay} { lappend ref $time }
    }
    dict create log $log cpu $cpu ring $ring ref $ref stop $stop logic $record
}

# points a ring cycle of the first run and of the rerun
proc loop::attempt_points {corner inject} {
    variable steps
    variable half_step_corners
    variable corner_points
    set first $steps
    if {$inject && $corner in $half_step_corners} {
        set first [expr {max($steps, $corner_points)}]
    }
    list $first [expr {2 * $steps}]
}

# ==============================================================================
# Free-running ring
# ==============================================================================
# The code search runs the ring with its header and the first gate of every
# block that hangs on it, each block idle. Every code line is driven by the
# same kit cell as in the closed loop, because the varactors' channel charge
# through that cell moves the ring by several fine steps. The counter,
# detector and logic only load the divider's output and are left out to keep
# the search cheap.

proc loop::ring_deck {band coarse fine stop} {
    variable parents
    variable skip
    variable periods
    variable f_target
    variable steps
    variable driver

    set codes [code_levels $coarse $fine]
    lassign [bits $band 2] bias1 bias0
    set controls [list bias1 $bias1 bias0 $bias0 pd 0]
    set invert [string match INV* $driver]

    append text "* loop code search, band $band C $coarse F $fine\n"
    append text [bench::prelude]
    append text ".include [lindex $parents 0]\n"
    append text "\n* supplies\n"
    append text "Vgnd   vss     0   0\n"
    append text "Vcore  vdd     vss {vdd}\n"
    append text "Vlogic vdd_logic vss {vdd}\n\n"
    append text "* controls\n"
    foreach {name level} $controls {
        append text [format "Vset_%-10s %-10s vss %s\n" $name $name [lindex {0 {{vdd}}} $level]]
    }
    append text "\n* codes through $driver\n"
    foreach {name level} $codes {
        set input [lindex {0 {{vdd}}} [expr {$level ^ $invert}]]
        append text [format "Vset_%-10s set_%-10s vss %s\n" $name $name $input]
        append text [format "Xdrv_%-10s vss vdd_logic set_%s %s %s\n" $name $name $name $driver]
        append text [format "Cset_%-10s set_%-10s vss {cwire}\n" $name $name]
        append text [format "Cline_%-9s %-10s vss {cwire}\n" $name $name]
    }
    set ports {}
    foreach {name level} $codes { lappend ports $name }
    set ports [concat \
        [lsearch -all -inline $ports coarse*] [lsearch -all -inline $ports fine*]]
    append text "\n* ring and header\n"
    append text "Xbias  pd bias1 bias0 vring vdd vss bias_pd\n"
    append text "Xring  p0 n0 p1 n1 p2 n2 [join $ports] vring vdd vss ring_osc\n\n"
    append text "* loads, each block idle\n"
    append text "Xinj   vss vdd p0 n0 vss inj_switch\n"
    append text "Xbb    vss p0 n0 p2 n2 bb_early bb_pol vdd vss bb_sampler\n"
    append text "Xdiv   p1 div_out vdd vss div2_tspc\n"
    append text "Cdiv   div_out vss {4f*cap_scale}\n"
    append text "Xout   n1 vss vss vdd vss clk_out ref_selected vdd vss out_buf\n"
    append text "Cnear  clk_out vss {30f*cap_scale}\n"
    append text "Rspine clk_out spine_far {50*res_scale}\n"
    append text "Cfar   spine_far vss {70f*cap_scale}\n\n"
    append text ".ic v(p0)=0.5 v(n0)=0 v(p1)=0 v(n1)=0.5 v(p2)=0.5 v(n2)=0 v(vring)=0.5\n"
    foreach {name level} [concat $codes $controls] {
        append text ".ic v($name)=[lindex {0 {{vdd}}} $level]\n"
    }
    append text ".options method=trap gmin=1e-15\n"
    append text ".control\n"
    append text [format "tran %g %g 0 %g uic\n" [expr {0.1 / ($f_target * $steps)}] \
        $stop [expr {1.0 / ($f_target * $steps)}]]
    append text "meas tran t_first when v(p0)=v(n0) rise=$skip\n"
    append text "meas tran t_last when v(p0)=v(n0) rise=[expr {$skip + $periods}]\n"
    append text ".endc\n.end\n"
    return $text
}

# free-running frequency of the ring and its loads
proc loop::free_run {band coarse fine guess} {
    variable skip
    variable periods
    variable run_count
    incr run_count

    # The last timed rise comes 6.3 to 6.6 periods after the kicked start,
    # so skip + periods cycles of a ring at 0.8 of the guess hold it. A
    # slower ring gets one run twice as long.
    set stop [expr {($skip + $periods) / (0.8 * $guess)}]
    set corner [bench::corner]
    set folder [file join [dict get $corner dir] free$run_count]
    set deck [file join $folder free$run_count.sp]
    set cpu 0.0
    foreach length [list $stop [expr {2 * $stop}]] {
        bench::write $deck [ring_deck $band $coarse $fine $length]
        set before [bench::cpu_seconds]
        set log [bench::ngspice $deck {t_first t_last}]
        set cpu [expr {$cpu + [bench::cpu_seconds] - $before}]
        if {![catch {
            set first [bench::meas $log t_first]
            set last [bench::meas $log t_last]
        }]} break
    }
    set first [bench::meas $log t_first]
    set last [bench::meas $log t_last]
    if {$last <= $first} {
        error "loop: free run $run_count has no period"
    }
    set period [expr {($last - $first) / $periods}]
    puts stderr [format "loop: free run %d band %d C %d F %d: %.4f GHz, %.1f CPU s" \
        $run_count $band $coarse $fine [expr {1e-9 / $period}] $cpu]
    dict create period $period frequency [expr {1.0 / $period}] cpu $cpu
}

# ==============================================================================
# Preset codes
# ==============================================================================
# Preset band: the band whose middle code runs closest to f_band on a log
# scale. Calibration picks a band per ratio by its bounds over the
# temperature ramp, which needs every band's ends; the loop only needs a
# band that holds 6.0 GHz clear of its rails, and this walk measures two or
# three bands at one code. Band 3 is the slowest. The walk starts at the
# typical band and stops once the target lies between two measured bands.
# Bands step by about 1.2 in frequency, so a band within 5% of the target is
# taken without measuring its neighbour.

proc loop::pick_band {} {
    variable f_band
    variable first_band
    variable mid_coarse
    variable mid_fine

    set band $first_band
    set measured [dict create]
    set f [dict get [free_run $band $mid_coarse $mid_fine $f_band] frequency]
    if {abs(log($f / $f_band)) < log(1.05)} {
        return [list $band $f]
    }
    dict set measured $band $f
    set step [expr {[dict get $measured $band] > $f_band ? 1 : -1}]
    for {set next [expr {$band + $step}]} {$next >= 0 && $next <= 3} {incr next $step} {
        set f [dict get [free_run $next $mid_coarse $mid_fine $f_band] frequency]
        dict set measured $next $f
        if {($f - $f_band) * ([dict get $measured $band] - $f_band) <= 0} break
        set band $next
    }

    set best {}
    dict for {band f} $measured {
        set distance [expr {abs(log($f / $f_band))}]
        if {$best eq {} || $distance < [lindex $best 2]} {
            set best [list $band $f $distance]
        }
    }
    return [lrange $best 0 1]
}

# The ring period is close to linear in C and F because every unit adds its
# own capacitance, so C and F come from secants on the period.
proc loop::pick_codes {band f_mid} {
    variable f_target
    variable mid_coarse
    variable mid_fine
    set target [expr {1.0 / $f_target}]
    set t_mid [expr {1.0 / $f_mid}]

    # coarse slope from C = 0
    set t_zero [dict get [free_run $band 0 $mid_fine $f_target] period]
    set per_coarse [expr {($t_mid - $t_zero) / $mid_coarse}]
    if {$per_coarse <= 0} {
        error "loop: period does not grow with C (C 0: $t_zero s, C $mid_coarse: $t_mid s)"
    }
    set coarse [expr {max(0, min(45, int(round(($target - $t_zero) / $per_coarse))))}]

    # A coarse unit is taken as 112 fine units until two fine codes are known.
    set per_fine [expr {$per_coarse / 112.0}]
    set fine $mid_fine
    set known {}
    for {set attempt 0} {$attempt < 4} {incr attempt} {
        set run [free_run $band $coarse $fine $f_target]
        set period [dict get $run period]
        if {[llength $known] && [lindex $known 1] != $fine} {
            set slope [expr {($period - [lindex $known 0]) / ($fine - [lindex $known 1])}]
            if {$slope > 0} { set per_fine $slope }
        }
        set known [list $period $fine]
        set error_steps [expr {($target - $period) / $per_fine}]
        if {abs($error_steps) < 1.0} {
            return [list $coarse $fine $run]
        }
        set next [expr {int(round($fine + $error_steps))}]
        # keep 8 codes of headroom, moving the coarse code if needed
        if {$next > 181 && $coarse < 45} {
            incr coarse
            set next [expr {int(round($next - $per_coarse / $per_fine))}]
            set known {}
        } elseif {$next < 8 && $coarse > 0} {
            incr coarse -1
            set next [expr {int(round($next + $per_coarse / $per_fine))}]
            set known {}
        }
        set fine [expr {max(0, min(189, $next))}]
    }
    error [format "loop: no fine code within one step of %.3f GHz after 4 runs\
            (band %d C %d F %d gave %.4f GHz)" [expr {$f_target * 1e-9}] \
            $band $coarse $fine [expr {1e-9 / $period}]]
}

# ==============================================================================
# Closed loop
# ==============================================================================
# The run before the first pulse gives the ring's edges with the reference
# running, so shifting the reference by less than half a ring cycle places the
# first pulse start_deg after a rising p0 - n0 crossing. The closed loop then
# runs exactly cycles reference cycles from that pulse.

proc loop::closed_loop {band coarse fine} {
    variable trtol
    variable bench_trtol
    set saved $trtol
    set trtol $bench_trtol
    try {
        return [closed_runs $band $coarse $fine]
    } finally {
        set trtol $saved
    }
}

proc loop::closed_runs {band coarse fine} {
    variable ref_delay
    variable pre_stop
    variable post_stop
    variable start_deg
    variable cycles
    variable f_ref
    variable cpu

    # the loop deck with injection off, up to just after the first pulse
    set pre [simulate pre $band $coarse $fine 0 $ref_delay [expr {$ref_delay + $pre_stop}]]
    dict set cpu pre [dict get $pre cpu]
    set first [lindex [dict get $pre ref] 0]
    set ring [dict get $pre ring]
    if {$first eq {} || [llength $ring] < 4} {
        error "loop: the run before the first pulse gave [llength $ring] ring edges\
               and no sampler clock edge"
    }
    set period [expr {([lindex $ring end] - [lindex $ring end-3]) / 3.0}]
    set shift [place $ring $first $period $start_deg]
    set delay [expr {$ref_delay + $shift}]
    set stop [expr {$first + $shift + $cycles / $f_ref + $post_stop}]
    set run [simulate closed $band $coarse $fine 1 $delay $stop]
    dict set cpu loop [dict get $run cpu]
    dict set run delay $delay
    dict set run period $period
    return $run
}

# least shift of the reference that puts FIRST DEGREES after a ring edge
proc loop::place {ring first period degrees} {
    set shift {}
    foreach edge $ring {
        set candidate [expr {$edge + $degrees / 360.0 * $period - $first}]
        if {$shift eq {} || abs($candidate) < abs($shift)} {
            set shift $candidate
        }
    }
    return $shift
}

# The first pulse shortens the ring cycle that holds it, so the error at the
# first pulse is taken against the free-running period of the run before it,
# from the last ring edge ahead of the pulse.
proc loop::initial_error {ring first period} {
    set before {}
    foreach edge $ring {
        if {$edge >= $first} break
        set before $edge
    }
    if {$before eq {}} {
        error "loop: no ring edge before the first pulse at $first s"
    }
    set cycles [expr {($first - $before) / $period}]
    expr {360.0 * ($cycles - floor($cycles + 0.5))}
}

proc loop::report {band coarse fine free run} {
    variable ratio
    variable window
    variable f_ref
    variable cycles
    variable cpu

    set corner [bench::corner]
    set vdd [dict get $corner vdd]
    set ring [dict get $run ring]
    set ref [dict get $run ref]
    set log [dict get $run log]
    if {[llength $ref] != $cycles + 1} {
        error "loop: [llength $ref] sampler clock edges, not [expr {$cycles + 1}]"
    }

    # The logic must hold inj_en high at the first pulse, or the start
    # phase would not be the one placed.
    if {[bench::meas $log inj_first] < 0.9 * $vdd} {
        error "loop: inj_en is [bench::meas $log inj_first] V at the first pulse"
    }
    set result [lockmeas::analyse $ring $ref $ratio -window $window]

    # the logic's own account of the run, times from the first pulse
    set logic [dict get $run logic]
    set first [lindex $ref 0]
    set modes {}
    foreach item [dict get $logic modes] {
        lassign $item mode time
        lappend modes [format "%d from %.1f ns" $mode [expr {$time * 1e-3 - $first * 1e9}]]
    }
    puts stderr "loop: logic mode [join $modes {, mode }]"
    foreach what {inject tracking locked sel_ring} {
        set time [dict get $logic $what]
        if {$time eq ""} {
            puts stderr "loop: logic $what did not start within the run"
        } else {
            puts stderr [format "loop: logic %s at %.1f ns" $what [expr {$time * 1e-3 - $first * 1e9}]]
        }
    }
    if {[llength [dict get $logic window]]} {
        lassign [dict get $logic window] rise fall pol time
        puts stderr [format "loop: logic lock window at %.1f ns: runs of %d, %d and %d good cycles\
                (count rising, count falling, lock point) of the 8 that lock needs" \
                [expr {$time * 1e-3 - $first * 1e9}] $rise $fall $pol]
    }
    if {[llength [dict get $logic inj_low]]} {
        puts stderr "loop: logic dropped inj_en at [join [dict get $logic inj_low] {, }] ps"
    }
    if {[dict get $logic locked] ne ""} {
        bench::figure logic_lock_ns [expr {[dict get $logic locked] * 1e-3 - $first * 1e9}]
    }

    bench::figure f_free_ghz [expr {[dict get $free frequency] * 1e-9}]
    bench::figure band $band
    bench::figure code_c $coarse
    bench::figure code_f $fine
    bench::figure initial_error_deg [initial_error $ring [lindex $ref 0] [dict get $run period]]
    bench::figure locked [dict get $result locked]
    bench::figure lock_point [dict get $result lock_point]
    bench::figure slips [dict get $result slips]
    bench::figure cpu_s_per_ring_cycle [expr {[dict get $run cpu] / [llength $ring]}]
    foreach phase {search pre loop} {
        bench::figure cpu_${phase}_s [dict get $cpu $phase]
    }

    set settle [dict get $result settle_ns]
    if {![string is double -strict $settle] || $settle == Inf} {
        puts stderr "loop: the phase error never settled"
        return
    }
    bench::figure settle_ns $settle
    bench::figure settled_error_deg [expr {[dict get $result settled_error] * 360.0}]

    # Power counts every whole reference cycle after settling, each cycle
    # taken from the source's edges.
    set from [expr {int(round($settle * 1e-9 * $f_ref))}]
    if {$cycles - $from < $window - 1} {
        puts stderr "loop: settled at $settle ns, fewer than [expr {$window - 1}] cycles before the stop"
        return
    }
    set sum 0.0
    for {set cycle $from} {$cycle < $cycles} {incr cycle} {
        set sum [expr {$sum + [bench::meas $log i_core$cycle] + [bench::meas $log i_out$cycle]}]
    }
    bench::figure power_mw [expr {-$sum / ($cycles - $from) * $vdd * 1e3}]
}

proc loop::main {} {
    variable cpu
    set before [bench::cpu_seconds]
    lassign [pick_band] band f_mid
    lassign [pick_codes $band $f_mid] coarse fine free
    dict set cpu search [expr {[bench::cpu_seconds] - $before}]
    set run [closed_loop $band $coarse $fine]
    report $band $coarse $fine $free $run
}

if {[info script] eq $::argv0} {
    if {[catch {loop::main} message]} {
        puts stderr $message
        exit 1
    }
}
