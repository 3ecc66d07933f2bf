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
# A log with the two spans of each code, as ngspice prints them.

proc step_log {spans} {
    set text ""
    set index 0
    foreach {first second} $spans {
        append text "first$index              =  $first targ=  0 trig=  0\n"
        append text "second$index             =  $second targ=  0 trig=  0\n"
        incr index
    }
    return $text
}

test steps-3.1 {twelve cycles give the frequency} -body {
    set osc::step_cycles 12
    format %.6g [lindex [osc::step_freqs [step_log {1e-9 1e-9}] 1] 0]
} -result 6e+09

test steps-3.2 {halves that differ fail as unsettled} -body {
    osc::step_freqs [step_log {1e-9 1.001e-9}] 1
} -returnCodes error -match glob -result {*not settled*}

test steps-3.3 {a failed measure fails} -body {
    osc::step_freqs "first0 = 1e-9\nsecond0 = failed\n" 1
} -returnCodes error -match glob -result {*second0*}

test steps-3.4 {a missing code fails} -body {
    osc::step_freqs [step_log {1e-9 1e-9}] 2
} -returnCodes error -match glob -result {*first1*}

cleanupTests
