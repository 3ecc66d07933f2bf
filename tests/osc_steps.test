# ------------------------------------------------------------------------------
# osc_steps.test    single fine-step spread of the oscillator bench
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set ::argv0 [info script]
source [file join $root benches osc.tcl]

# frequencies falling from FIRST by the listed steps (Hz)
proc walk {first steps} {
    set freqs [list $first]
    foreach step $steps {
        lappend freqs [expr {[lindex $freqs end] - $step}]
    }
    return $freqs
}

proc rounded {values} {
    lmap value $values {format %.4f $value}
}

# ==============================================================================
# Known answers
# ==============================================================================

test steps-1.1 {equal steps read one} -body {
    rounded [lrange [osc::step_spread [walk 6e9 {1.6e6 1.6e6 1.6e6 1.6e6 1.6e6}]] 0 1]
} -result {1.0000 1.0000}

test steps-1.2 {a carry of twice the others is found first} -body {
    rounded [lrange [osc::step_spread [walk 6e9 {3.2e6 1.6e6 1.6e6 1.6e6 1.6e6}]] 0 1]
} -result {0.8333 1.6667}

test steps-1.3 {a carry of twice the others is found last} -body {
    rounded [lrange [osc::step_spread [walk 6e9 {1.6e6 1.6e6 1.6e6 1.6e6 3.2e6}]] 0 1]
} -result {0.8333 1.6667}

test steps-1.4 {a small step is the least in either place} -body {
    list [rounded [lindex [osc::step_spread [walk 3e9 {0.2e6 0.4e6 0.4e6 0.4e6 0.4e6}]] 0]] \
         [rounded [lindex [osc::step_spread [walk 3e9 {0.4e6 0.4e6 0.4e6 0.4e6 0.2e6}]] 0]]
} -result {0.5556 0.5556}

test steps-1.5 {a step the wrong way reads below zero} -body {
    expr {[lindex [osc::step_spread [walk 6e9 {1.6e6 1.6e6 -0.4e6 1.6e6 1.6e6}]] 0] < 0}
} -result 1

test steps-1.6 {the mean step in Hz} -body {
    format %.1f [lindex [osc::step_spread [walk 6e9 {1.0e6 2.0e6 3.0e6}]] 2]
} -result 2000000.0

# ==============================================================================
# Bad input
# ==============================================================================

test steps-2.1 {two codes give no spread} -body {
    osc::step_spread {6e9 5.999e9}
} -returnCodes error -match glob -result {*fewer than two*}

test steps-2.2 {a rising walk fails} -body {
    osc::step_spread [walk 6e9 {-1.6e6 -1.6e6 -1.6e6}]
} -returnCodes error -match glob -result {*does not fall*}

test steps-2.3 {a garbled frequency fails} -body {
    osc::step_spread {6e9 5.998e9 abc 5.995e9}
} -returnCodes error -match glob -result {*not a frequency*}

test steps-2.4 {no frequencies fail} -body {
    osc::step_spread {}
} -returnCodes error -match glob -result {*fewer than two*}

# ==============================================================================
# Timed codes
# ==============================================================================
# Crossing lists of a ring at PERIOD from 0.1 ns, the rising p0 - n0 list
# first, each further list offset by a share of a period. STRETCH
# lengthens every period from AT on by that factor.

proc ring_lists {period count offsets {at Inf} {stretch 1.0}} {
    set lists {}
    foreach offset $offsets {
        set list {}
        set time [expr {0.1e-9 + $offset * $period}]
        for {set k 0} {$k < $count} {incr k} {
            lappend list $time
            set time [expr {$time + ($time >= $at ? $stretch : 1.0) * $period}]
        }
        lappend lists $list
    }
    return $lists
}

test steps-3.1 {six lists over four cycles give the frequency} -body {
    set lists [ring_lists [expr {1.0 / 6e9}] 20 {0 0.17 0.33 0.5 0.67 0.83}]
    format %.6g [osc::span_freq $lists 0.0 10e-9 3 4]
} -result 6e+09

test steps-3.2 {a ring at half the rate reads half the frequency} -body {
    set lists [ring_lists [expr {1.0 / 3e9}] 20 {0 0.5}]
    format %.6g [osc::span_freq $lists 0.0 10e-9 3 4]
} -result 3e+09

test steps-3.3 {timing starts at the skip-th rising crossing after the start} -body {
    # periods stretch by 2% after the fifth crossing, so only a start
    # at the fifth crossing or later reads the stretched rate alone
    set period 200e-12
    set lists [ring_lists $period 20 {0 0.5} [expr {0.1e-9 + 3.5 * $period}] 1.02]
    list [format %.5g [osc::span_freq $lists 0.0 10e-9 5 4]] \
        [format %.5g [osc::span_freq $lists 0.2e-9 10e-9 4 4]]
} -result {4.902e+09 4.902e+09}

test steps-3.4 {halves that differ fail as unsettled} -body {
    set period 200e-12
    set lists [ring_lists $period 20 {0 0.5} [expr {0.1e-9 + 4.5 * $period}] 1.001]
    osc::span_freq $lists 0.0 10e-9 3 4
} -returnCodes error -match glob -result {*not settled*}

test steps-3.5 {a window too short for the timed cycles fails} -body {
    set lists [ring_lists 200e-12 20 {0 0.5}]
    osc::span_freq $lists 0.0 1.2e-9 3 4
} -returnCodes error -match glob -result {*before 4 cycles*}

test steps-3.6 {too few crossings to skip fail} -body {
    osc::span_freq [ring_lists 200e-12 2 {0}] 0.0 10e-9 3 4
} -returnCodes error -match glob -result {*fewer than the 3*}

test steps-3.7 {a garbled crossing fails} -body {
    set lists [ring_lists 200e-12 20 {0 0.5}]
    lset lists 1 6 abc
    osc::span_freq $lists 0.0 10e-9 3 4
} -returnCodes error -match glob -result {*not a time*}

test steps-3.8 {crossings out of order fail} -body {
    set lists [ring_lists 200e-12 20 {0 0.5}]
    lset lists 0 6 [lindex $lists 0 4]
    osc::span_freq $lists 0.0 10e-9 3 4
} -returnCodes error -match glob -result {*does not follow*}

test steps-3.9 {an odd count of timed cycles fails} -body {
    osc::span_freq [ring_lists 200e-12 20 {0}] 0.0 10e-9 3 5
} -returnCodes error -match glob -result {*even number*}

test steps-3.11 {two timed cycles fail} -body {
    osc::span_freq [ring_lists 200e-12 20 {0}] 0.0 10e-9 3 2
} -returnCodes error -match glob -result {*even number*}

test steps-3.12 {alternating cycles of the divider cancel over six cycles} -body {
    # periods 200.1 and 199.9 ps in turn: a three-cycle half would differ by
    # 0.03%, three times the tolerance
    set list {}
    set time 0.1e-9
    for {set k 0} {$k < 20} {incr k} {
        lappend list $time
        set time [expr {$time + ($k % 2 ? 199.9e-12 : 200.1e-12)}]
    }
    format %.6g [osc::span_freq [list $list] 0.0 10e-9 3 6]
} -result 5e+09

test steps-3.10 {no crossing lists fail} -body {
    osc::span_freq {} 0.0 10e-9 3 4
} -returnCodes error -match glob -result {*no crossing lists*}

# ==============================================================================
# Written stage outputs
# ==============================================================================

# wrdata text of three stages as sines at FREQ, stage k lagging by k/3 of
# a cycle, every vector with its own time column
proc stage_file {path freq stop {points 4000}} {
    set handle [open $path w]
    for {set k 0} {$k <= $points} {incr k} {
        set time [expr {$stop * $k / $points}]
        set line {}
        foreach stage {0 1 2} {
            set phase [expr {2 * acos(-1) * ($freq * $time - $stage / 3.0)}]
            set p [expr {0.35 + 0.3 * sin($phase)}]
            set n [expr {0.35 - 0.3 * sin($phase)}]
            lappend line [format %.9e $time] [format %.9e $p] [format %.9e $time] [format %.9e $n]
        }
        puts $handle " [join $line "  "]"
    }
    close $handle
    return $path
}

test steps-4.1 {six crossing lists at the written frequency} -body {
    set path [stage_file [makeFile {} stages.txt] 5e9 4e-9]
    set lists [osc::stage_crossings $path 4e-9]
    list [llength $lists] [format %.4g [osc::span_freq $lists 0.0 4e-9 3 4]]
} -cleanup {
    removeFile stages.txt
} -result {6 5e+09}

test steps-4.2 {a run that stopped early fails} -body {
    set path [stage_file [makeFile {} stages.txt] 5e9 4e-9]
    osc::stage_crossings $path 8e-9
} -cleanup {
    removeFile stages.txt
} -returnCodes error -match glob -result {*stopped at*}

test steps-4.3 {a file of two vectors fails} -body {
    set path [makeFile " 0 0.1 0 0.2\n 1e-12 0.2 1e-12 0.1\n" stages.txt]
    osc::stage_crossings $path 1e-12
} -cleanup {
    removeFile stages.txt
} -returnCodes error -match glob -result {*not 12*}

test steps-4.4 {a missing file fails} -body {
    osc::stage_crossings /nonexistent/stages.txt 1e-9
} -returnCodes error -match glob -result {*missing*}

# ==============================================================================
# Walks after a ratio change
# ==============================================================================

test steps-5.1 {a walk without a lead starts from the kicked start} -body {
    lassign [osc::step_layout 0 16 {83 84 85} 200e-12] points starts stop timings
    list $points [lmap timing $timings {lindex $timing 2}] [format %.4g [lindex $timings 1 0]]
} -result {{{0 16 83} {0 16 84} {0 16 85}} {8 3 3} 3.285e-09}

test steps-5.2 {after a lead the first code is timed at the end of its window} -body {
    lassign [osc::step_layout 0 16 {83 84} 200e-12 {3 26 79} 5e-9] points starts stop timings
    lassign [lindex $timings 0] from to skip
    list [lindex $points 0] [lrange $starts 0 1] [format %.4g $from] [format %.4g $to] $skip \
        [format %.4g [lindex $timings 1 0]]
} -result {{3 26 79} {0.0 2e-9} 5.215e-09 7e-09 1 7.03e-09}

test steps-5.3 {the walk ends back on the lead codes for another window} -body {
    lassign [osc::step_layout 0 16 {83 84} 200e-12 {3 26 79} 5e-9] points starts stop timings
    list [lindex $points end] [format %.4g [lindex $starts end]] [format %.4g $stop] [llength $timings]
} -result {{3 26 79} 9.205e-09 1.421e-08 2}

test steps-5.4 {a window too short to time its code fails} -body {
    osc::step_layout 3 26 {77 78} 333e-12 {0 16 85} 2e-9
} -returnCodes error -match glob -result {*too short to time*}

# rising crossings of a ring at FIRST Hz that steps to SECOND Hz at STEP
proc stepped_edges {first second step stop} {
    set edges {}
    set time [expr {0.3 / $first}]
    while {$time < $stop} {
        lappend edges $time
        set time [expr {$time + 1.0 / ($time < $step ? $first : $second)}]
    }
    return $edges
}

test steps-5.5 {a clean ratio change settles at once on its new frequency} -body {
    set edges [stepped_edges 3e9 6e9 2e-9 7e-9]
    lassign [osc::walk_settle $edges 2e-9 5e-9 1e6 6e9] settle final
    list [expr {$settle < 0.2e-9}] [format %.5g $final]
} -result {1 6e+09}

test steps-5.6 {a ratio change that lands far from its target fails} -body {
    osc::walk_settle [stepped_edges 3e9 6e9 2e-9 7e-9] 2e-9 5e-9 1e6 3e9
} -returnCodes error -match glob -result {*not near 3.0000 GHz*}

test steps-5.7 {a ring still drifting in its tail has never settled} -body {
    set edges {}
    set time 0.0
    set freq 6e9
    while {$time < 7e-9} {
        lappend edges $time
        if {$time > 2e-9} { set freq [expr {$freq + 2e5}] }
        set time [expr {$time + 1.0 / $freq}]
    }
    osc::walk_settle $edges 2e-9 5e-9 1e6 6e9
} -returnCodes error -match glob -result {*never settled*}

test steps-5.8 {only the window after its own step is read} -body {
    set edges [stepped_edges 3e9 6e9 2e-9 7e-9]
    set later [lmap edge [stepped_edges 6e9 3e9 2e-9 5e-9] {expr {$edge + 7e-9}}]
    lassign [osc::walk_settle [concat $edges $later] 2e-9 5e-9 1e6 6e9] settle final
    format %.5g $final
} -result 6e+09

cleanupTests
