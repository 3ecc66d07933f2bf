# ------------------------------------------------------------------------------
# ring_phase.test    Verilog-A ring against its own equations
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib tcl ringfit.tcl]

set osdi [file join $root build model ring_phase.osdi]
set folder [file join $root build model tests]

# ==============================================================================
# Deck
# ==============================================================================
# The ring alone at fixed codes. inj is high only around the rising edge of
# cycle pulse (-1 for none), and the offset input sets the phase there. The
# held phase is read once a cycle on the falling edges, as the bench does.

proc bits {value width} {
    set result {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($value >> $bit) & 1 ? "hi" : "lo"}]
    }
    return $result
}

proc ring_run {name cycles args} {
    global osdi folder
    if {![file readable $osdi]} {
        error "ring_phase.test: $osdi is missing (run make model)"
    }
    set options [dict merge {band 2 coarse 23 fine 95 modulus 8 temp 45 offset 0.0
                             pulse -1 late 0.0 extra {} raw 0 trim 64 noise 0 save hold2 omit {}} $args]
    dict with options {}
    set period 4e-9
    if {$pulse >= 0} {
        set rise [expr {2e-9 + ($pulse - 0.5) * $period + $late}]
        set fall [expr {$rise + $period}]
        set inj "pwl(0 0 $rise 0 [expr {$rise + 1e-12}] 0.7 $fall 0.7 [expr {$fall + 1e-12}] 0)"
    } else {
        set inj 0
    }
    set nodes [concat [bits $coarse 6] [bits $fine 8] [bits $band 2] [bits $modulus 4] \
        [bits $trim 7] lo inj temp off noise]
    file mkdir $folder
    set deck [file join $folder $name.cir]
    set handle [open $deck w]
    puts $handle "* ring_phase test $name"
    puts $handle "Vhi hi 0 0.7\nVlo lo 0 0\nVinj inj 0 $inj\nVtemp temp 0 $temp\nVoff off 0 $offset\nVnoise noise 0 $noise"
    puts $handle "N1 [join $nodes] th q1 q2 hold hold2 dc df clk div_i fd_i fd_q stage0 stage2 ring"
    set params [lsearch -all -inline -not -regexp [ringfit::va_params [ringfit::typed]] "^([join $omit |])="]
    puts $handle ".model ring ring_phase fref=2.5e8 vdd=0.7 ref_delay=2e-9 [join $params] $extra"
    puts $handle ".options method=gear maxord=1"
    puts $handle ".control\npre_osdi $osdi\nsave v(hold2) v(clk) v(stage0) v(stage2)\ntran 4e-09 [expr {($cycles + 1) * $period + 2e-9}] 0 4e-09 uic"
    if {$raw} {
        puts $handle "set wr_singlescale\nwrdata [file join $folder $name.txt] v(clk)\n.endc\n.end"
    } else {
        puts $handle "linearize v($save)\nset wr_singlescale\nwrdata [file join $folder $name.txt] v($save)\n.endc\n.end"
    }
    close $handle
    exec sh -c "cd '$folder' && ngspice -b '$name.cir' > '$name.log' 2>&1"
    if {$raw} {
        set handle [open [file join $folder $name.txt]]
        set rows [split [string trim [read $handle]] "\n"]
        close $handle
        return $rows
    }
    set handle [open [file join $folder $name.txt]]
    set phases {}
    while {[gets $handle line] >= 0} {
        if {[llength $line] == 2} {
            lappend phases [lindex $line 1]
        }
    }
    close $handle
    # row k + 1 is the falling edge after rising edge k
    return [lrange $phases 1 $cycles]
}

proc pull {phase params} {
    set error [expr {$phase - [dict get $params lock_phase]}]
    set error [expr {$error - floor(2.0 * $error + 0.5) / 2.0}]
    set peak [dict get $params [expr {$error < 0 ? "pull_advance" : "pull_delay"}]]
    set size [expr {abs($error)}]
    set size [expr {min([dict get $params pull_slope] * $size, $peak,
                        [dict get $params pull_fall] * (0.25 - $size))}]
    expr {$error < 0 ? $size : -$size}
}

# ==============================================================================
# Cases
# ==============================================================================

test ring-phase-free {free-running phase per cycle is f_free over f_ref} -body {
    set phases [ring_run free 20 band 1 coarse 17 fine 91 temp 70]
    set step [expr {([lindex $phases end] - [lindex $phases 5]) / ([llength $phases] - 6)}]
    set f [ringfit::f_free [ringfit::typed] 1 17 91 70]
    expr {abs($step - $f / 250e6) < 1e-6}
} -result 1

test ring-phase-pull {one edge pulls by dtheta at the held phase, both lock points} -body {
    set params [ringfit::typed]
    set f [ringfit::f_free $params 2 23 95 45]
    set verdicts {}
    foreach offset {0.05 0.21 0.55 0.71 0.95} {
        set phases [ring_run pull 12 offset $offset pulse 6]
        set phase [lindex $phases 6]
        set jump [expr {[lindex $phases 7] - $phase - $f / 250e6}]
        set quiet [expr {[lindex $phases 6] - [lindex $phases 5] - $f / 250e6}]
        set wanted [pull [expr {$phase - floor($phase)}] $params]
        lappend verdicts [expr {abs($jump - $wanted) < 1e-6 && abs($quiet) < 1e-6 && abs($wanted) > 0.005}]
    }
    set verdicts
} -result {1 1 1 1 1}

# Unequal sides and a steep fall. The pulse meets the ring 0.565 cycle past
# the offset, so the four offsets land on the delaying side's flat top
# (-0.110), its fall (-0.071), the advancing side's fall (0.029) and its
# flat top (0.060), each against its own side's figure.
test ring-phase-pull-sides {each side pulls with its own peak, the fall with its slope} -body {
    set params [ringfit::typed]
    foreach {key value} {pull_slope 0.8 pull_advance 0.06 pull_delay 0.11 pull_fall 2.0} {
        dict set params $key $value
    }
    set extra "pull_slope=0.8 pull_advance=0.06 pull_delay=0.11 pull_fall=2.0"
    set f [ringfit::f_free $params 2 23 95 45]
    set verdicts {}
    foreach offset {0.1 0.15 0.2 0.3} {
        set phases [ring_run sides 12 offset $offset pulse 6 extra $extra]
        set phase [lindex $phases 6]
        set jump [expr {[lindex $phases 7] - $phase - $f / 250e6}]
        set wanted [pull [expr {$phase - floor($phase)}] $params]
        lappend verdicts [expr {abs($jump - $wanted) < 1e-6 && abs($wanted) > 0.005}]
    }
    set verdicts
} -result {1 1 1 1}

test ring-phase-edges {edges 4 ns apart hold f_free times 4 ns, split or not} -body {
    # the codes glide in from zero at the start, so edge 2 is the origin, and
    # wrdata prints about 1e-6 cycle
    set f [ringfit::f_free [ringfit::typed] 2 23 95 45]
    set runs {}
    foreach extra {{} period_split=0.02} {
        lappend runs [ring_run edges 12 extra $extra]
    }
    set worst 0.0
    foreach plain [lindex $runs 0] split [lindex $runs 1] k [lsearch -all [lindex $runs 0] *] {
        if {$k >= 2} {
            set wanted [expr {[lindex $runs 0 2] + $f * ($k - 2) * 4e-9}]
            set worst [expr {max($worst, abs($plain - $wanted), abs($split - $plain))}]
        }
    }
    expr {$worst < 1e-5}
} -result 1

test ring-phase-clock {the clock rises on the first point at or after each edge and falls likewise} -body {
    set rows [ring_run clock 8 raw 1]
    set last_time -1.0
    set last_level 0
    set wrong 0
    set rises 0
    foreach row $rows {
        lassign $row time level
        set high [expr {$level > 0.35}]
        if {$high != $last_level} {
            # the edge this transition belongs to lies in (last_time, time]
            set edge [expr {$high ? 2e-9 + ceil(($last_time - 2e-9) / 4e-9 + 1e-9) * 4e-9
                                  : 4e-9 + ceil(($last_time - 4e-9) / 4e-9 + 1e-9) * 4e-9}]
            if {!($edge > $last_time && $edge <= $time + 1e-18)} {
                incr wrong
            }
            incr rises $high
        }
        set last_time $time
        set last_level $high
    }
    list $wrong $rises
} -result {0 10}

test ring-phase-late-enable {an enable that rises after the edge pulls on the next edge only} -body {
    set params [ringfit::typed]
    set f [ringfit::f_free $params 2 23 95 45]
    set phases [ring_run late 12 offset 0.05 pulse 6 late 2.03e-9]
    set quiet [expr {[lindex $phases 7] - [lindex $phases 6] - $f / 250e6}]
    set jump [expr {[lindex $phases 8] - [lindex $phases 7] - $f / 250e6}]
    set wanted [pull [expr {[lindex $phases 7] - floor([lindex $phases 7])}] $params]
    list [expr {abs($quiet) < 1e-6}] [expr {abs($jump - $wanted) < 1e-6 && abs($wanted) > 0.005}]
} -result {1 1}

test ring-phase-split {the period split leaves the mean frequency alone} -body {
    set phases [ring_run split 20 extra period_split=0.02]
    set step [expr {([lindex $phases end] - [lindex $phases 5]) / ([llength $phases] - 6)}]
    expr {abs($step - [ringfit::f_free [ringfit::typed] 2 23 95 45] / 250e6) < 1e-6}
} -result 1

# ==============================================================================
# Samplers and jitter
# ==============================================================================
# Levels on the falling edge after rising edge k belong to the phase held on
# edge k. The ring runs free, and the offset input sets its phase on edge 6.

# The offset moves the held phase by a little less than itself from a start
# at rest, so it is corrected twice.
proc levels_at {name phase args} {
    set offset 0.0
    for {set pass 0} {$pass < 3} {incr pass} {
        set held [lindex [ring_run $name 8 offset $offset {*}$args] 6]
        set offset [expr {$offset + $phase - $held}]
    }
    set held [lindex [ring_run $name 8 offset $offset {*}$args] 6]
    set stage0 [lindex [ring_run $name 8 offset $offset save stage0 {*}$args] 6]
    set stage2 [lindex [ring_run $name 8 offset $offset save stage2 {*}$args] 6]
    list [expr {abs($held - $phase) < 1e-6}] [expr {$stage0 > 0.35}] [expr {$stage2 > 0.35}]
}

# Lock point a at 0.1, b at 0.6. Modulus 8 is N = 16, a third of the way
# from 12 to 24, so the null at a is -8 + (4 + 8) / 3 = -4 ps, at b
# 6 + (-6 - 6) / 3 = 2 ps, and trim 72 moves both 4 ps later. Each phase
# lies 0.4 ps either side of the trimmed null, so a null at N = 12 or 24, a
# trim of the other sign or twice the size would turn a level.
set sampler_extra "lock_phase=0.1 null_a_n12=-8e-12 null_a_n24=4e-12 null_b_n12=6e-12\
    null_b_n24=-6e-12 trim_step=0.5e-12 trim_nominal=64"

test ring-phase-timing-null {the timing decision changes sign at the trimmed null of each lock point} -body {
    set f [ringfit::f_free [ringfit::typed] 2 23 95 45]
    set verdicts {}
    foreach {point null} {0.1 0.0 0.6 6e-12} {
        foreach side {-0.4e-12 0.4e-12} {
            set phase [expr {$point + ($null + $side) * $f}]
            lappend verdicts {*}[lrange [levels_at timing $phase trim 72 extra $sampler_extra] 0 1]
        }
    }
    set verdicts
} -result {1 1 1 0 1 0 1 1}

test ring-phase-trim-sign {trim_sign -1 moves the null earlier by the same step} -body {
    set f [ringfit::f_free [ringfit::typed] 2 23 95 45]
    set phase [expr {0.1 + (-8e-12 + 0.4e-12) * $f}]
    lrange [levels_at sign $phase trim 72 extra "$sampler_extra trim_sign=-1"] 0 1
} -result {1 0}

# Stage 2 crosses at 1/3 and 5/6. 0.30 and 0.36 both lie nearer lock point
# b, and 0.80 and 0.86 nearer a.
test ring-phase-pol-stage2 {bb_pol follows stage 2's sign, not the nearer lock point} -body {
    set verdicts {}
    foreach phase {0.30 0.36 0.80 0.86} {
        lassign [levels_at pol $phase extra $sampler_extra] placed stage0 stage2
        lappend verdicts $placed $stage2
    }
    set verdicts
} -result {1 0 1 1 1 1 1 0}

# The fixed rule reads stage 2 high for the held phase in [1/3, 5/6). The
# model's own defaults, and the same flips as the bench writes them, must
# give its level 1e-5 cycle either side of each flip and at the phases
# above, at either end of the trim.
proc fixed_rule {phase} {
    set part [expr {$phase - 1.0 / 3.0 - floor($phase - 1.0 / 3.0)}]
    expr {$part < 0.5}
}

test ring-phase-pol-fixed {flips at 1/3 and 5/6 without movement give the fixed rule's bb_pol} -body {
    set phases {0.30 0.36 0.80 0.86}
    foreach flip [list [expr {1.0 / 3.0}] [expr {5.0 / 6.0}]] {
        lappend phases [expr {$flip - 1e-5}] [expr {$flip + 1e-5}]
    }
    set wrong {}
    foreach omit {{pol_up pol_down pol_up_step pol_down_step} {}} {
        foreach trim {0 127} {
            foreach phase $phases {
                lassign [levels_at fixed $phase trim $trim omit $omit extra $sampler_extra] placed - stage2
                if {!$placed || $stage2 != [fixed_rule $phase]} {
                    lappend wrong [list $omit $trim $phase]
                }
            }
        }
    }
    set wrong
} -result {}

# Flips at 0.25 and 0.75 at code 64, moving 0.4 and 0.3 ps a code later.
# Code 127 moves them 63 codes, code 0 back 64; each phase lies 0.005
# cycle either side of a moved flip, so a step twice the size, of the
# other sign, or the other flip's step would turn a level.
set pol_extra "pol_up=0.25 pol_down=0.75 pol_up_step=0.4e-12 pol_down_step=0.3e-12"

test ring-phase-pol-trim {each bb_pol flip moves with the trim by its own step} -body {
    set f [ringfit::f_free [ringfit::typed] 2 23 95 45]
    set verdicts {}
    foreach trim {127 0} {
        foreach flip {0.25 0.75} step {0.4e-12 0.3e-12} {
            set moved [expr {$flip + $step * ($trim - 64) * $f}]
            foreach side {-0.005 0.005} {
                lassign [levels_at moved [expr {$moved + $side}] trim $trim \
                    extra "$sampler_extra $pol_extra"] placed - stage2
                lappend verdicts $placed$stage2
            }
        }
    }
    set verdicts
} -result {10 11 11 10 10 11 11 10}

test ring-phase-pol-nominal {at code 64 the flips lie where they are given} -body {
    set verdicts {}
    foreach phase {0.245 0.255 0.745 0.755} {
        lassign [levels_at nominal $phase extra "$sampler_extra $pol_extra"] placed - stage2
        lappend verdicts $placed$stage2
    }
    set verdicts
} -result {10 11 11 10}

# A noise level of +1 or -1 adds jitter x f x sqrt(f / f_ref) to every
# reference cycle's phase step, 0.0146 cycle at 1 ps and 3.78 GHz.
test ring-phase-jitter {the noise input kicks the phase once an edge, scaled by the jitter} -body {
    set f [ringfit::f_free [ringfit::typed] 2 23 95 45]
    set kick [expr {1e-12 * $f * sqrt($f / 250e6)}]
    set verdicts {}
    foreach level {1 -1 0} {
        set phases [ring_run jitter 12 noise $level extra jitter=1e-12]
        set step [expr {([lindex $phases end] - [lindex $phases 5]) / ([llength $phases] - 6)}]
        lappend verdicts [expr {abs($step - $f / 250e6 - $level * $kick) < 1e-6}]
    }
    lappend verdicts [expr {abs($kick - 0.0146) < 0.0005}]
} -result {1 1 1 1}

cleanupTests
