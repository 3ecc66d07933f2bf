# ------------------------------------------------------------------------------
# phasestep.tcl    reference phase step on the whole transistor deck
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. loop.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. lib tcl settling.tcl]

namespace eval phasestep {
    # Timing, in reference cycles from the first pulse. Each pulse takes out
    # about nine tenths of the error left, so the three pulses ahead of the
    # step leave under 0.0005 ring cycle at it (0.0186, 0.0018 and 0.0001
    # ahead of the first three at tt, 70 points).
    variable step_edge  3
    variable cycles     5
    variable tail       100e-12

    # Time points per ring cycle. The pulse takes out over 90% of the step,
    # so settling rests on the small error left after the first pulse, and
    # that needs a finer step than the loop bench's 50. At tt the first
    # error after the step read 0.0066 at 50 points, 0.0099 at 70 and 0.0100
    # at 100, and settling 3.45, 3.98 and 4.01 ns.
    variable steps      70

    # The first pulse is aimed at the second lock point, which the typical
    # run found 170 degrees after a rising p0 - n0 crossing of the run before
    # the first pulse at 50 time points and 177 at 70.
    variable aim_deg    170.0

    # Each pulse's error is read this many ring cycles ahead of its centre,
    # from the two free-running edges around that instant, so the pulse
    # itself never distorts the cycle it is read from.
    variable lead       1.5

    # The last pulse before the step may move the phase by no more, which
    # leaves its own reading within about 0.001 of the lock point.
    variable lock_limit 0.005
}

# ==============================================================================
# Loop settings
# ==============================================================================
# The loop bench's procs read its namespace variables, so a run sets them for
# its own length and restores them after.

proc phasestep::with_loop {settings script} {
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

proc phasestep::pulse_phases {ring pulses ratio} {
    variable lead
    variable ::loop::f_ref
    set ahead [expr {$lead / ($ratio * $f_ref)}]
    set samples [lmap time $pulses { expr {$time - $ahead} }]
    lockmeas::phase_errors $ring $samples $ratio
}

proc phasestep::wrap {value} {
    expr {$value - floor($value + 0.5)}
}

# ==============================================================================
# Step run
# ==============================================================================
# The run before the first pulse (injection off) gives the ring's edges, and
# the closed loop's reference is then shifted to put the first pulse on the
# lock point. After step_edge pulses in lock, the source's edges from that
# one on move by step_cycles of a ring cycle. Returns a dict of times (s) and
# errors (ring cycles) of the pulses from the step on, errors relative to the
# phase ahead of the last pulse before the step, positive when the ring leads,
# with settle_ns after the step's pulse at step_at_s, lock_error (phase moved
# by the last pulse before the step), pre_errors and cpu_s.

proc phasestep::transistors {band coarse fine n step_cycles} {
    variable step_edge
    variable cycles
    variable tail
    variable steps
    variable aim_deg
    variable lock_limit

    foreach {name value low high} [list band $band 0 3 coarse $coarse 0 45 \
            fine $fine 0 189 n $n 12 24] {
        if {![string is integer -strict $value] || $value < $low || $value > $high} {
            error "phasestep: $name $value is outside $low..$high"
        }
    }
    if {$n % 2} {
        error "phasestep: ratio $n is odd"
    }
    if {![string is double -strict $step_cycles] || abs($step_cycles) < 0.02
            || abs($step_cycles) > 0.2} {
        error "phasestep: step of $step_cycles ring cycle lies outside 0.02 to 0.2"
    }

    set f_ref $::loop::f_ref
    set ring_period [expr {1.0 / ($n * $f_ref)}]
    set shift_s [expr {$step_cycles * $ring_period}]
    set ref_delay $::loop::ref_delay
    set cpu 0.0

    # run before the first pulse
    set pre [with_loop [list ratio $n steps $steps ref_step {}] {
        loop::simulate phasestep_pre $band $coarse $fine 0 $ref_delay \
            [expr {$ref_delay + $::loop::pre_stop}]
    }]
    set cpu [expr {$cpu + [dict get $pre cpu]}]
    set first [lindex [dict get $pre ref] 0]
    set ring [dict get $pre ring]
    if {$first eq {} || [llength $ring] < 4} {
        error "phasestep: the run before the first pulse gave [llength $ring] ring edges\
               and no sampler clock edge"
    }
    set period [expr {([lindex $ring end] - [lindex $ring end-3]) / 3.0}]
    if {abs($period / $ring_period - 1.0) > 0.05} {
        error [format "phasestep: the ring runs at %.4f GHz, not within 5%% of %.4f GHz" \
            [expr {1e-9 / $period}] [expr {1e-9 / $ring_period}]]
    }
    set shift [loop::place $ring $first $period $aim_deg]
    set delay [expr {$ref_delay + $shift}]

    # closed loop with the step
    set stop [expr {$first + $shift + $cycles / $f_ref + max(0.0, $shift_s) + $tail}]
    # 70 points a cycle already hold the ff_cold run that the loop bench
    # starts at half its step
    set run [with_loop [list ratio $n steps $steps cycles $cycles \
            half_step_corners {} ref_step [list $step_edge $shift_s]] {
        loop::simulate phasestep $band $coarse $fine 1 $delay $stop
    }]
    set cpu [expr {$cpu + [dict get $run cpu]}]

    set vdd [dict get [bench::corner] vdd]
    if {[bench::meas [dict get $run log] inj_first] < 0.9 * $vdd} {
        error "phasestep: inj_en is low at the first pulse"
    }
    set pulses [dict get $run ref]
    if {[llength $pulses] != $cycles + 1} {
        error "phasestep: [llength $pulses] sampler clock edges, not [expr {$cycles + 1}]"
    }
    set phases [pulse_phases [dict get $run ring] $pulses $n]

    # lock before the step
    set locked [lindex $phases [expr {$step_edge - 1}]]
    set pre_errors [lmap value [lrange $phases 0 [expr {$step_edge - 1}]] {
        wrap [expr {$value - $locked}]
    }]
    set lock_error [wrap [expr {$locked - [lindex $phases [expr {$step_edge - 2}]]}]]
    if {abs($lock_error) > $lock_limit} {
        error [format "phasestep: not locked before the step, the last pulse ahead of it\
                moved the phase by %.4f ring cycle" $lock_error]
    }

    # errors from the step on
    set times [lrange $pulses $step_edge end]
    set errors [lmap value [lrange $phases $step_edge end] {
        wrap [expr {$value - $locked}]
    }]
    set landed [lindex $errors 0]
    if {abs($landed - $step_cycles) > 0.25 * abs($step_cycles) + 0.01} {
        error [format "phasestep: the step of %.4f ring cycle landed as %.4f" \
            $step_cycles $landed]
    }
    set step_at [lindex $times 0]
    set settle [settling::time $times $errors]

    dict create \
        times      $times \
        errors     $errors \
        settle_ns  [expr {($settle - $step_at) * 1e9}] \
        step_at_s  $step_at \
        lock_error $lock_error \
        pre_errors $pre_errors \
        cpu_s      $cpu
}
