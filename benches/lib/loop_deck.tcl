# ------------------------------------------------------------------------------
# loop_deck.tcl    whole transistor deck with the logic, and the free-running ring
# ------------------------------------------------------------------------------
# The loop bench of benches/model.tcl runs the corner's whole deck from
# these procs: loop::simulate writes and runs one deck with the logic in
# d_cosim, loop::free_run times the ring with its loads and no logic, and
# loop::refine moves the fine code of a band until the free-running ring
# lies within one fine step of the target.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib tcl bench.tcl]
source [file join $root lib tcl lockmeas.tcl]
source [file join $root benches lib logic_cosim.tcl]

namespace eval loop {
    variable root $::root

    # frequency plan
    variable ratio      24
    variable f_ref      250e6
    variable f_target   6.0e9

    # timing
    # The closed loop runs cycles reference cycles after the first pulse and
    # ends post_stop after the last, about two ring cycles, which the edge
    # measurement needs.
    variable ref_delay  2.0e-9
    variable skip       3
    variable periods    4
    variable pre_stop   0.5e-9
    variable post_stop  0.4e-9
    variable kick_span  200e-12
    variable cycles     12
    variable steps      50

    # corners whose closed loop starts at corner_points a ring cycle
    # (loop::simulate)
    variable half_step_corners {ff_cold}
    variable corner_points     70

    # transient tolerance of the loop deck, empty for ngspice's own
    # ngspice lowers trtol from 7 to 1 in any deck with an XSPICE device, and
    # the free runs that choose the codes have none, so the closed loop and
    # the run before it take 7 back (closed_run::transistors).
    variable trtol       {}
    variable bench_trtol 7

    # logic
    variable rst_release 1.0e-9
    variable driver      INVx2_ASAP7_75t_R

    # The free runs hold the nominal trim through rail sources. In the
    # whole deck the logic drives the trim from its preset entry's trims,
    # those of the lock points with bb_pol 0 and 1.
    variable trim_code   $::bench::trim_nominal
    variable trims       [list $::bench::trim_nominal $::bench::trim_nominal]

    # parents, included after the leaf cells of $SIGNOFF_NETLIST
    variable parents [list \
        [file join $root circuits ring_osc.sp] \
        [file join $root circuits tileclock_analog.sp]]

    variable run_count 0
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
    lappend controls {*}[bench::trim_pins]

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
    # preset codes from the kicked start instead of gliding in from 0 V. The
    # trim lines start at the code that the logic holds in reset.
    set levels [code_levels $coarse $fine]
    lappend levels $inj_net 1 {*}[bench::trim_levels $::bench::trim_nominal]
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
} $inj_net [join [lmap {name level} [concat [code_levels $coarse $fine] [bench::trim_levels 0]] \
        {set name "v($name)"}]] \
        [expr {$trtol eq "" ? "" : "set xtrtol=$trtol\n"}] [expr {$step / 10}] $stop $step]

    # code lines at the first pulse, trim lines at the end
    foreach {name level} [code_levels $coarse $fine] {
        append text [format "meas tran at_%s find v(%s) at=%g\n" $name $name $ref_delay]
    }
    foreach name [bench::trim_pins] {
        append text [format "meas tran end_%s find v(%s) at=%g\n" $name $name [trim_check_time $stop]]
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

# The trim lines are read 100 ps before the stop, at least 300 ps after
# the last reference edge in both runs, so a trim that the logic changed on
# that edge has reached them.
proc loop::trim_check_time {stop} {
    expr {$stop - 100e-12}
}

# Code on the trim lines at the check against the logic's own trim then.
# LOG is the deck's log, RECORD the logic's run record. A line off its rails
# or a code that differs fails.
proc loop::check_trim {log record stop vdd} {
    set check [trim_check_time $stop]
    set code 0
    foreach name [bench::trim_pins] {
        set value [bench::meas $log end_$name]
        if {abs($value) > 0.1 * $vdd && abs($value - $vdd) > 0.1 * $vdd} {
            error "loop: trim line $name is at $value V at the check, off both rails"
        }
        set code [expr {2 * $code + ($value > $vdd / 2.0)}]
    }
    set driven ""
    foreach item [dict get $record trims] {
        lassign $item value time
        if {$time * 1e-12 <= $check - 200e-12} { set driven $value }
    }
    if {$driven eq ""} {
        error "loop: the logic reported no trim before the check at $check s"
    }
    if {$code != $driven} {
        error "loop: the trim lines read code $code at the check, the logic drives $driven"
    }
    return $code
}

# The reference source: 25 ps ramps, half a cycle high.
proc loop::reference {delay stop} {
    variable f_ref
    set period [expr {1.0 / $f_ref}]
    set ramp 25e-12
    format "Vref     ref_src   vss pulse(0 {vdd} %g 25p 25p %g %g)" \
        $delay [expr {$period / 2 - $ramp}] $period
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
    variable trims
    set image [logic_cosim::build $folder [expr {($ratio - 12) / 2}] $band $coarse $fine $trims]
    set deck [file join $folder $name.sp]

    # A run that stops on a collapsed step is run once more at half the
    # planned step. At ff_cold the closed loop has stopped this way in every
    # run at the planned step, so there it starts at corner_points, at which
    # the earlier phase step runs and this bench have run through (note "Loop
    # bench cost").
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
    set record [logic_cosim::check $log [expr {($ratio - 12) / 2}] $band $coarse $fine $trims]

    # every code line within 10% of its rail when the reference starts
    set vdd [dict get $corner vdd]
    foreach {line level} [code_levels $coarse $fine] {
        set value [bench::meas $log at_$line]
        if {abs($value - $level * $vdd) > 0.1 * $vdd} {
            error "loop: $name code line $line is at $value V, not at level $level"
        }
    }
    dict set record trim_end [check_trim $log $record $stop $vdd]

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
    variable trim_code
    variable parents
    variable skip
    variable periods
    variable f_target
    variable steps
    variable driver

    set codes [code_levels $coarse $fine]
    lassign [bits $band 2] bias1 bias0
    set controls [list bias1 $bias1 bias0 $bias0 pd 0 {*}[bench::trim_levels $trim_code]]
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
    append text "Xbb    vss p0 n0 p2 n2 [join [bench::trim_pins]] bb_early bb_pol vdd vss bb_sampler\n"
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
# Codes for the target
# ==============================================================================
# The codes that the band's points put nearest the target are a first
# guess: the points run on rail sources and this ring's lines run through
# the kit drivers, whose channel charge moves the ring by several fine
# steps. The fine code then moves by secants on the period, which is close
# to linear in F because every unit adds its own capacitance, until the
# free-running ring lies within one fine step of the target. The coarse
# code moves by one when the fine code would come within 8 codes of a rail.
# PER_FINE is the first guess of the period step of one fine code (s),
# PER_COARSE that of one coarse code. Returns {coarse fine free_run}.

proc loop::refine {band coarse fine per_fine per_coarse} {
    variable f_target
    foreach {name value} [list per_fine $per_fine per_coarse $per_coarse] {
        if {![string is double -strict $value] || $value <= 0} {
            error "loop: $name '$value' is not a positive period step"
        }
    }
    set target [expr {1.0 / $f_target}]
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
# first pulse a chosen angle after a rising p0 - n0 crossing
# (closed_run::transistors).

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
