# ------------------------------------------------------------------------------
# model_deck.tcl    phase-domain deck of the loop with the logic
# ------------------------------------------------------------------------------

namespace eval model_deck {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    variable f_ref     250e6
    variable vdd       0.7
    variable ref_delay 2e-9

    # Every bridge delay is set here. The logic's clock follows each
    # reference edge, on which the ring samples and pulls, by 20 ps, and the
    # codes reach the ring 20 + 1 ps later and halfway up a 10 ps ramp, 26 ps
    # after the edge, as the bank register beside the pulse generator does.
    # div_i reaches the logic 10 ps after the time point on which it turns.
    # The divider levels sampled on the edge are settled on the last point
    # before it. The sampler levels follow the first point after the edge by
    # 100 ps, as the sense-amplifier decisions follow bb_clk.
    variable timing {
        clk_delay    20p
        div_delay    10p
        detect_delay 100p
        ctl_delay    1p
        cosim_delay  1p
        dac_ramp     10p
    }

    variable inputs  {clk rst_n pm_req r2 r1 r0 div_i fd_i fd_q stage0 stage2 search_top}
    variable outputs {c5 c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 b1 b0 m3 m2 m1 m0
                      t6 t5 t4 t3 t2 t1 t0 inj pd}

    # outputs that the ring reads; the status comes from the log
    variable bridged {c5 c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 b1 b0 m3 m2 m1 m0
                      t6 t5 t4 t3 t2 t1 t0 inj pd}
}

proc model_deck::images {} {
    variable root
    set folder [file join $root build model]
    set paths [dict create osdi [file join $folder ring_phase.osdi] \
        logic [file join $folder model_logic.so]]
    dict for {key path} $paths {
        if {![file readable $path]} {
            error "model_deck: $path is missing (run make model)"
        }
    }
    return $paths
}

# ==============================================================================
# Schedule
# ==============================================================================
# Times are in reference cycles from the first rising edge. Controls change
# on falling edges, and a request raised on the falling edge before edge k is
# sampled on edge k.

proc model_deck::edge_time {cycle} {
    variable f_ref
    variable ref_delay
    return [expr {$ref_delay + $cycle / $f_ref}]
}

proc model_deck::fall_time {cycle} {
    variable f_ref
    return [expr {[edge_time $cycle] - 0.5 / $f_ref}]
}

proc model_deck::pwl {points} {
    set text {}
    foreach {time value} $points {
        lappend text [format %.12g $time] [format %.9g $value]
    }
    return "pwl([join $text])"
}

# The logic's clock is an event source read from a file, so its edges fall
# exactly clk_delay after the reference edges without an analog time point.
# Each line holds a time and a strong level.
proc model_deck::clock_lines {stop} {
    variable f_ref
    variable timing
    set delay [dict get $timing clk_delay]
    set delay [expr {[string map {p e-12} $delay]}]
    set lines [list "0 0s"]
    for {set k 0} {[edge_time $k] + $delay <= $stop} {incr k} {
        lappend lines [format "%.12g 1s" [expr {[edge_time $k] + $delay}]]
        lappend lines [format "%.12g 0s" [expr {[edge_time $k] + 0.5 / $f_ref + $delay}]]
    }
    return [join $lines "\n"]
}

# Reset, request strobe, ratio index and search direction change ctl_delay
# after the falling edge before the edge that samples them, and a request
# falls again one cycle later.
proc model_deck::control_lines {scenario} {
    variable timing
    set delay [expr {[string map {p e-12} [dict get $timing ctl_delay]]}]
    set ratio [dict get $scenario ratio]
    set state [dict create rst_n 0 pm_req 0 r2 [expr {($ratio >> 2) & 1}] \
        r1 [expr {($ratio >> 1) & 1}] r0 [expr {$ratio & 1}] top [dict get $scenario search_top]]
    set changes [list [list [fall_time [dict get $scenario release]] rst_n 1]]
    foreach {cycle index} [dict get $scenario requests] {
        lappend changes [list [fall_time $cycle] pm_req 1 r2 [expr {($index >> 2) & 1}] \
            r1 [expr {($index >> 1) & 1}] r0 [expr {$index & 1}]]
        lappend changes [list [fall_time [expr {$cycle + 1}]] pm_req 0]
    }
    set lines [list "0 [join [lmap value [dict values $state] {set value ${value}s}]]"]
    set last -1.0
    foreach change [lsort -real -index 0 $changes] {
        set time [expr {[lindex $change 0] + $delay}]
        dict for {key value} [lrange $change 1 end] {
            dict set state $key $value
        }
        set line "[format %.12g $time] [join [lmap value [dict values $state] {set value ${value}s}]]"
        if {$time == $last} {
            lset lines end $line
        } else {
            lappend lines $line
        }
        set last $time
    }
    return [join $lines "\n"]
}

# One unit normal a reference cycle for the ring's jitter, from Tcl's seeded
# generator by Box-Muller. The value of edge k starts on the falling edge
# before it and holds through the high half in which the ring takes its kick.
proc model_deck::noise_lines {cycles seed} {
    if {![string is integer -strict $seed] || $seed < 1} {
        error "model_deck: jitter seed '$seed' is not a positive integer"
    }
    expr {srand($seed)}
    set lines {}
    for {set k 0} {$k <= $cycles} {incr k} {
        set u [expr {1.0 - rand()}]
        set z [expr {sqrt(-2.0 * log($u)) * cos(6.283185307179586 * rand())}]
        lappend lines [format "%.12g %.6f" [fall_time $k] $z]
    }
    return [join $lines "\n"]
}

# ==============================================================================
# Deck
# ==============================================================================
# scenario keys:
#   cycles       reference cycles to run
#   release      cycle on whose falling edge before it rst_n rises
#   ratio        pm_ratio index at reset
#   search_top   0 or 1
#   requests     {cycle index ...}: pm_req sampled on edge cycle
#   temp         {cycle celsius ...} piecewise linear, held beyond the ends
#   offset       {cycle ring_cycles ...} piecewise linear ring phase offset
#   seed         seed of the ring's jitter sequence

proc model_deck::deck {title params scenario {clock clock.txt} {controls controls.txt}
                       {noise noise.txt}} {
    variable vdd
    variable f_ref
    variable ref_delay
    variable timing
    variable inputs
    variable outputs
    variable bridged

    foreach key {cycles release ratio search_top requests temp offset seed} {
        if {![dict exists $scenario $key]} {
            error "model_deck: scenario lacks $key"
        }
    }
    set images [images]
    set cycles [dict get $scenario cycles]
    # one cycle more, so the last wanted grid point lies inside the run
    set stop [edge_time [expr {$cycles + 1}]]

    foreach {cycle index} [dict get $scenario requests] {
        if {$cycle < 1 || $cycle >= $cycles || $index < 0 || $index > 7} {
            error "model_deck: request '$cycle $index' is outside the run"
        }
    }
    set temp_points {}
    foreach {cycle value} [dict get $scenario temp] {
        lappend temp_points [fall_time $cycle] $value
    }
    set offset_points {}
    foreach {cycle value} [dict get $scenario offset] {
        lappend offset_points [fall_time $cycle] $value
    }

    set text "* $title\n"
    append text "* generated by benches/lib/model_deck.tcl\n"
    append text [format {
* ==============================================================================
* Reference and controls
* ==============================================================================
* The ring model takes the reference edges from time. The logic's clock and
* controls are event sources read from files, and so is the jitter sequence,
* a step a reference cycle that sets no breakpoint.
Aclock   [d_clk] clock
.model clock d_source input_file="%s"
Acontrol [d_rst_n d_pm_req d_r2 d_r1 d_r0 d_search_top] control
.model control d_source input_file="%s"
Anoise   [noise] jitter_source
.model jitter_source filesource file="%s" amploffset=[0] amplscale=[1] amplstep=true
Vtemp    temp     0 %s
Voff     off      0 %s
} $clock $controls $noise [pwl $temp_points] [pwl $offset_points]]

    append text [format {
* ==============================================================================
* Ring
* ==============================================================================
Nring    c5 c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 b1 b0 m3 m2 m1 m0 t6 t5 t4 t3 t2 t1 t0
+        pd inj temp off noise th q1 q2 hold hold2 dc df clk div_i fd_i fd_q stage0 stage2 ring
.model ring ring_phase fref=%g vdd=%g ref_delay=%g
+ %s
} $f_ref $vdd $ref_delay [join [ringfit::va_params $params] "\n+ "]]

    set d [dict create {*}$timing]
    set threshold [expr {$vdd / 2}]
    append text {
* ==============================================================================
* Bridges and logic
* ==============================================================================
* One bridge a signal, because XSPICE clears every output-input pair of a
* code model on each iteration, so a wide bridge costs the square of its width.
* Only the outputs that the ring reads are bridged. The logic prints its
* status instead, because those four bridges took 15% of the CPU time.
}
    foreach {model nodes} {div {div_i fd_i fd_q} det {stage0 stage2}} {
        foreach node $nodes {
            append text [format "A%-12s \[%s\] \[d_%s\] adc_%s\n" $node $node $node $model]
        }
    }
    append text [format {.model adc_div adc_bridge in_low=%g in_high=%g rise_delay=%s fall_delay=%s
.model adc_det adc_bridge in_low=%g in_high=%g rise_delay=%s fall_delay=%s
Alogic   [%s] [%s] logic
.model logic d_cosim simulation="%s" delay=%s
} {*}[lrepeat 2 $threshold] [dict get $d div_delay] [dict get $d div_delay] \
        {*}[lrepeat 2 $threshold] [dict get $d detect_delay] [dict get $d detect_delay] \
        [join [lmap name $inputs {set name d_$name}]] [join [lmap name $outputs {set name d_$name}]] \
        [dict get $images logic] [dict get $d cosim_delay]]
    foreach name $bridged {
        append text [format "Adac_%-10s \[d_%s\] \[%s\] dac\n" $name $name $name]
    }
    append text [format {.model dac dac_bridge out_low=0 out_high=%g out_undef=%g t_rise=%s t_fall=%s
} $vdd $threshold [dict get $d dac_ramp] [dict get $d dac_ramp]]

    append text [format {
* ==============================================================================
* Analysis
* ==============================================================================
* No operating point: the phases start at zero. First-order gear keeps a
* closed hold at exactly its last value, and the 4 ns step of the transient
* puts the linearized grid on the falling edges, where every held value is
* settled.
.options method=gear maxord=1
.control
pre_osdi %s
save v(hold2)
tran %g %.12g 0 %g uic
rusage totiter accept rejected
linearize v(hold2)
set wr_singlescale
wrdata grid.txt v(hold2)
.endc
.end
} [dict get $images osdi] [expr {1.0 / $f_ref}] $stop [expr {1.0 / $f_ref}]]
    return $text
}

# ==============================================================================
# Run and results
# ==============================================================================
# Returns a dict: cycles (count), theta (ring phase at each rising edge from
# cycle 0 on), locked, cal_done, cal_fail (0/1 after each edge), tables (list
# of {when entries}, entries a list of {band coarse fine trim_zero trim_one},
# the trims those of the lock points with bb_pol 0 and 1), log.

proc model_deck::run {folder title params scenario} {
    variable f_ref
    variable ref_delay
    file mkdir $folder
    set clock [file join $folder clock.txt]
    set controls [file join $folder controls.txt]
    set noise [file join $folder noise.txt]
    set deck [bench::write [file join $folder model.cir] \
        [deck $title $params $scenario $clock $controls $noise]]
    bench::write $clock [clock_lines [edge_time [expr {[dict get $scenario cycles] + 1}]]]
    bench::write $controls [control_lines $scenario]
    bench::write $noise [noise_lines [expr {[dict get $scenario cycles] + 2}] [dict get $scenario seed]]
    file delete -force [file join $folder grid.txt]
    set log [bench::ngspice $deck]
    check_log $log [dict get $scenario search_top]

    set columns [bench::wrdata [file join $folder grid.txt]]
    if {[llength $columns] != 2} {
        error "model_deck: grid.txt holds [llength $columns] columns, not 2"
    }
    lassign $columns times hold
    set cycles [dict get $scenario cycles]

    # the grid point that belongs to edge c is the falling edge after it
    set result [dict merge [dict create cycles $cycles log $log theta {}] [status $log $cycles]]
    set period [expr {1.0 / $f_ref}]
    set index 0
    foreach time $times phase $hold {
        set cycle [expr {($time - $ref_delay - 0.5 * $period) / $period}]
        if {abs($cycle - round($cycle)) > 1e-3} {
            error "model_deck: grid time $time is not half a cycle after an edge"
        }
        if {round($cycle) < 0 || round($cycle) >= $cycles} continue
        if {round($cycle) != $index} {
            error "model_deck: grid jumps to cycle [expr {round($cycle)}] after $index"
        }
        dict lappend result theta $phase
        incr index
    }
    if {$index < $cycles} {
        error "model_deck: grid ends after $index cycles of $cycles"
    }

    # Verilator's time does not follow ngspice's, so each table is told
    # apart by its order and reason only.
    set tables {}
    set current {}
    foreach line [split $log "\n"] {
        if {[string match "model_logic: * entry *" $line]} {
            if {![regexp {^model_logic: (\w+) at \S+ entry (\d) band (\d+) coarse (\d+) fine (\d+) trim (\d+) (\d+)$} \
                     [string trim $line] -> when entry band coarse fine trim_zero trim_one]} {
                error "model_deck: table line not understood: $line"
            }
            if {$entry != [llength $current]} {
                error "model_deck: table line out of order: $line"
            }
            lappend current [list $band $coarse $fine $trim_zero $trim_one]
            if {$entry == 6} {
                lappend tables [list $when $current]
                set current {}
            }
        }
    }
    if {[llength $current]} {
        error "model_deck: the log ends inside a table"
    }
    dict set result tables $tables
    return $result
}

# locked, cal_done and cal_fail (0/1) after each edge from 0 to cycles - 1,
# from the logic's status lines, each of which holds from its edge on
proc model_deck::status {log cycles} {
    set changes {}
    foreach line [split $log "\n"] {
        if {[string match "model_logic: status*" $line]} {
            if {![regexp {^model_logic: status edge (\d+) locked ([01]) done ([01]) fail ([01])$} \
                    [string trim $line] -> edge locked done fail]} {
                error "model_deck: status line not understood: $line"
            }
            if {[llength $changes] && $edge <= [lindex $changes end 0]} {
                error "model_deck: status line out of order: $line"
            }
            lappend changes [list $edge $locked $done $fail]
        }
    }
    if {![llength $changes] || [lindex $changes 0 0] != 0} {
        error "model_deck: the log holds no status for edge 0"
    }
    set result [dict create locked {} cal_done {} cal_fail {}]
    lappend changes [list $cycles]
    for {set k 0} {$k + 1 < [llength $changes]} {incr k} {
        lassign [lindex $changes $k] edge locked done fail
        if {$edge >= $cycles} break
        set count [expr {min([lindex $changes $k+1 0], $cycles) - $edge}]
        dict lappend result locked {*}[lrepeat $count $locked]
        dict lappend result cal_done {*}[lrepeat $count $done]
        dict lappend result cal_fail {*}[lrepeat $count $fail]
    }
    return $result
}

# d_cosim reports a failed load only as text and carries on with frozen
# outputs, so the start echo must be there and no failure marker.
#
# d_cosim warns "XSPICE time is behind vtime" whenever an accepted time is
# not after the co-simulator's own time. Equal times are the normal case of
# a logic output that stopped the co-simulator on that very time point; an
# earlier XSPICE time would mean the logic ran ahead of a rejected step.
proc model_deck::check_log {log search_top} {
    if {[string first "model_logic: start" $log] < 0} {
        error "model_deck: the log lacks the logic's start echo"
    }
    foreach {match xspice cosim} [regexp -all -inline \
            {XSPICE time is behind vtime:\s*XSPICE\s+(\S+)\s+Cosim\s+(\S+)} $log] {
        if {![string is double -strict $xspice] || ![string is double -strict $cosim]
            || $xspice < $cosim} {
            error "model_deck: d_cosim ran ahead of ngspice (XSPICE $xspice, cosim $cosim)"
        }
    }
    foreach marker {
        {d_cosim failed} {Icarus shim failed} {Cannot open shared library}
        {Unable to open input file} {mismatched XSPICE/co-simulator} {FATAL}
        {no entry function} {time reversal} {impossible delay}
        {simulated event is in the past} {requested output in the past}
        {queue overflow} {is not 0 or 1}
    } {
        if {[string first $marker $log] >= 0} {
            error "model_deck: the log reports '$marker'"
        }
    }
}

# ==============================================================================
# Settling from a phase error
# ==============================================================================
# The ring alone at static codes with a pulse on every edge, as the loop
# runs between two of the tracker's dropped pulses. No logic runs, so the
# tracker cannot act. The ring starts error_cycles ring cycles away from
# its lock point for the free-running offset at the codes, so the first
# pulse (edge 0) meets that error, and the phase ahead of every pulse is
# returned against the final lock point.
#
# start keys: band coarse fine n error_cycles, and optionally cycles
# (default 6) and temp (default 25).
# Returns a dict: times (s, the delayed reference edges 0 to cycles - 1)
# and errors (ring cycles, signed, positive when the ring is ahead).

proc model_deck::lock_point {params band coarse fine n temp} {
    variable f_ref
    set f [ringfit::f_free $params $band $coarse $fine $temp]
    set excess [expr {$f / $f_ref - $n}]
    set slope [dict get $params pull_slope]
    # a fast ring leads, and the delaying side holds it
    set peak [dict get $params [expr {$excess > 0 ? "pull_delay" : "pull_advance"}]]
    if {abs($excess) > $peak} {
        error [format "model_deck: ratio %d is %.4f cycles a reference cycle off the codes' %.4f GHz,\
            beyond the pull of %.4f" $n $excess [expr {$f / 1e9}] $peak]
    }
    return [expr {[dict get $params lock_phase] + $excess / $slope}]
}

proc model_deck::settle_run {folder params start} {
    variable vdd
    variable f_ref
    variable ref_delay
    set start [dict merge {cycles 6 temp 25} $start]
    foreach key {band coarse fine n error_cycles cycles temp} {
        if {![dict exists $start $key]} {
            error "model_deck: settling run lacks $key"
        }
        if {![string is double -strict [dict get $start $key]]} {
            error "model_deck: settling run $key '[dict get $start $key]' is not a number"
        }
    }
    dict with start {}
    if {$n % 2 || $n < 12 || $n > 24} {
        error "model_deck: ratio $n is not an even number from 12 to 24"
    }
    if {$cycles < 3} {
        error "model_deck: $cycles cycles hold fewer than 3 pulses"
    }
    if {abs($error_cycles) >= 0.5} {
        error "model_deck: an error of $error_cycles ring cycles is not below half a cycle"
    }
    set lock [lock_point $params $band $coarse $fine $n $temp]

    # The phase starts so that it lies error_cycles from the lock point at
    # edge 0, and the code nodes start at their levels, so the code lag has
    # nothing to glide.
    set origin [expr {$lock + $error_cycles
                      - [ringfit::f_free $params $band $coarse $fine $temp] * $ref_delay}]

    # static codes, modulus n / 2, the nominal trim, injection on every edge
    set levels {}
    foreach {value width} [list $coarse 6 $fine 8 $band 2 [expr {$n / 2}] 4 \
                               [expr {int([dict get $params trim_nominal])}] 7] {
        for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
            lappend levels [expr {($value >> $bit) & 1 ? "hi" : "lo"}]
        }
    }
    set images [images]
    set text "* model settling from a phase error\n"
    append text "* generated by benches/lib/model_deck.tcl\n"
    append text [format {
Vhi      hi       0 %g
Vlo      lo       0 0
Vtemp    temp     0 %g
Voff     off      0 %.12g
Nring    %s lo hi temp off lo
+        th q1 q2 hold hold2 dc df clk div_i fd_i fd_q stage0 stage2 ring
.model ring ring_phase fref=%g vdd=%g ref_delay=%g
+ %s
.ic v(hi)=%g
.options method=gear maxord=1
.control
pre_osdi %s
save v(hold2)
tran %g %.12g 0 %g uic
linearize v(hold2)
set wr_singlescale
wrdata settle.txt v(hold2)
.endc
.end
} $vdd $temp $origin [join $levels] $f_ref $vdd $ref_delay \
        [join [ringfit::va_params $params] "\n+ "] $vdd [dict get $images osdi] \
        [expr {1.0 / $f_ref}] [edge_time [expr {$cycles + 1}]] [expr {1.0 / $f_ref}]]

    file mkdir $folder
    set deck [bench::write [file join $folder settle.cir] $text]
    file delete -force [file join $folder settle.txt]
    bench::ngspice $deck
    lassign [bench::wrdata [file join $folder settle.txt]] times held
    set period [expr {1.0 / $f_ref}]

    # the grid point after edge k holds the phase on edge k
    set phases {}
    foreach time $times phase $held {
        set cycle [expr {($time - $ref_delay - 0.5 * $period) / $period}]
        if {abs($cycle - round($cycle)) > 1e-3} {
            error "model_deck: settling grid time $time is not half a cycle after an edge"
        }
        if {round($cycle) >= 0 && round($cycle) < $cycles} {
            lappend phases $phase
        }
    }
    if {[llength $phases] != $cycles} {
        error "model_deck: the settling run holds [llength $phases] edges, not $cycles"
    }
    foreach phase $phases {
        if {[regexp -nocase {inf|nan} $phase]} {
            error "model_deck: the settling run holds phase '$phase'"
        }
    }

    # relative phase at each edge, in the reference's frame
    set base [expr {[lindex $phases 0] - $lock - $error_cycles}]
    if {abs($base - round($base)) > 1e-3} {
        error "model_deck: the settling run starts [format %.4f [expr {$base - round($base)}]]\
               cycle off its planned phase"
    }
    set relative {}
    set result [dict create times {} errors {}]
    for {set k 0} {$k < $cycles} {incr k} {
        lappend relative [expr {[lindex $phases $k] - $n * $k - round($base)}]
        dict lappend result times [format %.12g [edge_time $k]]
    }

    # the final lock point is the start's or the other one half a cycle on
    set last [lindex $relative end]
    set final [expr {$lock + round(2.0 * ($last - $lock)) / 2.0}]
    foreach value $relative {
        dict lappend result errors [format %.6g [expr {$value - $final}]]
    }
    return $result
}
