# ------------------------------------------------------------------------------
# closed_run.tcl    closed loop on the whole transistor deck from a phase error
# ------------------------------------------------------------------------------
# One transient per corner gives lock, settling and power: the whole deck
# with the logic in d_cosim, started from preset codes with the first pulse
# placed a phase error away from the lock point, run for loop::cycles
# reference cycles. A run before it with injection off gives the ring's
# edges, from which the first pulse is placed.

source [file join [file dirname [file normalize [info script]]] loop_deck.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. lib tcl settling.tcl]

namespace eval closed_run {
    # Time points per ring cycle. Settling rests on the small error left
    # after the first pulse, which needs a finer step than 50: in the
    # reference phase step that came before this run, at tt, the first
    # error after the step read 0.0066 ring cycle at 50 points, 0.0099 at
    # 70 and 0.0100 at 100, and settling 3.45, 3.98 and 4.01 ns (note on the
    # phase step's time step). The whole run keeps one step, because the
    # step moves the ring's frequency and with it the lock point.
    variable steps 70

    # The first pulse's centre lands this far from the lock point that the
    # one-pulse response gives at the run's codes, in ring cycles, well inside
    # its basin. The sampler clock edge that places it leads or trails the
    # pulse centre by a corner's own offset, so the caller gives both.
    variable start_error -0.17

    # Each pulse's error is read this many ring cycles ahead of its centre,
    # from the two free-running edges around that instant, so the pulse
    # itself never distorts the cycle it is read from.
    variable lead 1.5

    # lock window of lockmeas::analyse, in reference cycles; the run holds
    # window + 2
    variable window 10
}

# ==============================================================================
# Loop settings
# ==============================================================================
# The deck's procs read the loop namespace's variables, so a run sets them
# for its own length and restores them after.

proc closed_run::with_loop {settings script} {
    set saved {}
    foreach {name value} $settings {
        lappend saved $name [set ::loop::$name]
        set ::loop::$name $value
    }
    catch {uplevel 1 $script} result options
    foreach {name value} $saved {
        set ::loop::$name $value
    }
    return -options $options $result
}

# ==============================================================================
# Per-pulse phase
# ==============================================================================
# Ring phase (cycles) ahead of every pulse, each sample moved back by the
# lead. The lead is common to all pulses, so it drops out of any difference.

proc closed_run::pulse_phases {ring pulses ratio} {
    variable lead
    variable ::loop::f_ref
    set ahead [expr {$lead / ($ratio * $f_ref)}]
    set samples [lmap time $pulses { expr {$time - $ahead} }]
    lockmeas::phase_errors $ring $samples $ratio
}

proc closed_run::wrap {value} {
    expr {$value - floor($value + 0.5)}
}

# Errors of every pulse against the final lock phase: the circular mean of
# the last COUNT phases, each error wrapped to half a cycle, positive when
# the ring leads.
proc closed_run::errors_to_final {phases count} {
    if {$count < 1 || [llength $phases] < $count} {
        error "closed_run: [llength $phases] pulse phases, need $count or more for the final phase"
    }
    set final [lockmeas::circular_mean [lrange $phases end-[expr {$count - 1}] end]]
    lmap value $phases { wrap [expr {$value - $final}] }
}

# ==============================================================================
# Run
# ==============================================================================
# TRIMS holds the logic's preset trims for the lock points with bb_pol 0
# and 1. Returns a dict: times (s, the sampler clock's rising edges, one a pulse),
# errors (ring cycles against the final phase, read ahead of each pulse),
# settle_ns (from the first pulse, as lib/tcl/settling.tcl defines it),
# lock (lockmeas::analyse's dict), initial_error_deg (against the
# free-running period of the run before), power_mw (every whole reference
# cycle after settling), logic (the logic's own account), cpu_pre_s,
# cpu_closed_s, ring_cycles and period_s (free-running, run before).

proc closed_run::transistors {band coarse fine n trims lock_phase clock_offset} {
    variable steps
    variable start_error
    variable window

    foreach {name value low high} [list band $band 0 3 coarse $coarse 0 45 \
            fine $fine 0 189 n $n 12 24] {
        if {![string is integer -strict $value] || $value < $low || $value > $high} {
            error "closed_run: $name $value is outside $low..$high"
        }
    }
    if {$n % 2} {
        error "closed_run: ratio $n is odd"
    }
    if {![string is double -strict $lock_phase] || $lock_phase < 0.0 || $lock_phase >= 1.0} {
        error "closed_run: lock phase \"$lock_phase\" is not within 0 to 1 cycle"
    }
    if {![string is double -strict $clock_offset]} {
        error "closed_run: sampler clock offset \"$clock_offset\" is not a number"
    }

    set f_ref $::loop::f_ref
    set ring_period [expr {1.0 / ($n * $f_ref)}]
    set ref_delay $::loop::ref_delay
    set cycles $::loop::cycles
    if {$cycles < $window + 2} {
        error "closed_run: $cycles reference cycles hold no lock window of $window"
    }

    # run before the first pulse
    set pre [with_loop [list ratio $n steps $steps trtol $::loop::bench_trtol trims $trims] {
        loop::simulate pre $band $coarse $fine 0 $ref_delay \
            [expr {$ref_delay + $::loop::pre_stop}]
    }]
    set first [lindex [dict get $pre ref] 0]
    set ring [dict get $pre ring]
    if {$first eq {} || [llength $ring] < 4} {
        error "closed_run: the run before the first pulse gave [llength $ring] ring edges\
               and no sampler clock edge"
    }
    set period [expr {([lindex $ring end] - [lindex $ring end-3]) / 3.0}]
    if {abs($period / $ring_period - 1.0) > 0.05} {
        error [format "closed_run: the ring runs at %.4f GHz, not within 5%% of %.4f GHz" \
            [expr {1e-9 / $period}] [expr {1e-9 / $ring_period}]]
    }
    set start [expr {$lock_phase + $start_error + $clock_offset / $period}]
    set start_deg [expr {360.0 * ($start - floor($start))}]
    set shift [loop::place $ring $first $period $start_deg]
    set delay [expr {$ref_delay + $shift}]

    # closed loop
    set stop [expr {$first + $shift + $cycles / $f_ref + $::loop::post_stop}]
    set run [with_loop [list ratio $n steps $steps half_step_corners {} \
            trtol $::loop::bench_trtol trims $trims] {
        loop::simulate closed $band $coarse $fine 1 $delay $stop
    }]

    set corner [bench::corner]
    set vdd [dict get $corner vdd]
    set log [dict get $run log]
    if {[bench::meas $log inj_first] < 0.9 * $vdd} {
        error "closed_run: inj_en is [bench::meas $log inj_first] V at the first pulse"
    }
    set pulses [dict get $run ref]
    if {[llength $pulses] != $cycles + 1} {
        error "closed_run: [llength $pulses] sampler clock edges, not [expr {$cycles + 1}]"
    }
    set ring [dict get $run ring]
    set lock [lockmeas::analyse $ring $pulses $n -window $window]

    # per-pulse errors against the final phase, the last window's mean
    set errors [errors_to_final [pulse_phases $ring $pulses $n] $window]
    # A run that never settles prints no settling, agreement or power, and
    # the lock judgement says why.
    if {[catch {settling::time $pulses $errors} settle]} {
        puts stderr "closed_run: $settle"
        set settle_ns {}
    } else {
        set settle_ns [expr {($settle - [lindex $pulses 0]) * 1e9}]
    }

    # Power counts every whole reference cycle that starts after settling,
    # each cycle taken from the source's edges. A run that settles too late
    # for window - 1 such cycles gives no power figure.
    set power {}
    set from $cycles
    if {$settle_ns ne {}} {
        set from [expr {int(ceil($settle_ns * 1e-9 * $f_ref - 1e-9))}]
    }
    if {$cycles - $from >= $window - 1} {
        set sum 0.0
        for {set cycle $from} {$cycle < $cycles} {incr cycle} {
            set sum [expr {$sum + [bench::meas $log i_core$cycle] + [bench::meas $log i_out$cycle]}]
        }
        set power [expr {-$sum / ($cycles - $from) * $vdd * 1e3}]
    } else {
        puts stderr "closed_run: [expr {$cycles - $from}] whole cycles after settling,\
                     fewer than [expr {$window - 1}], so no power figure"
    }

    dict create \
        times             $pulses \
        errors            $errors \
        settle_ns         $settle_ns \
        lock              $lock \
        initial_error_deg [loop::initial_error $ring [lindex $pulses 0] $period] \
        power_mw          $power \
        power_cycles      [expr {$cycles - $from}] \
        logic             [dict get $run logic] \
        cpu_pre_s         [dict get $pre cpu] \
        cpu_closed_s      [dict get $run cpu] \
        ring_cycles       [llength $ring] \
        period_s          $period
}
