# ------------------------------------------------------------------------------
# settling.test    phase settling on known pulse errors
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib tcl settling.tcl]

# ==============================================================================
# Pulse trains
# ==============================================================================
# Pulses every 4 ns from 10 ns, the error falling by RATIO a pulse from
# FIRST. With 0.2 and 0.4 the error meets 0.01 at pulse
# log(20) / log(2.5) = 3.26941, which is 23.0776 ns.

proc pulse_times {count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {10e-9 + 4e-9 * $k}]
    }
    return $result
}

proc decay {first ratio count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$first * pow($ratio, $k)}]
    }
    return $result
}

proc ns {seconds} {
    format %.4f [expr {$seconds * 1e9}]
}

proc entry {first ratio band} {
    expr {10e-9 + 4e-9 * log(abs($first) / $band) / log(1.0 / $ratio)}
}

# ==============================================================================
# Known answers
# ==============================================================================

test settling-1.1 {geometric decay enters the band where it crosses 1%} -body {
    ns [settling::time [pulse_times 7] [decay 0.2 0.4 7]]
} -result 23.0776

test settling-1.2 {the same decay against its exact crossing} -body {
    expr {abs([settling::time [pulse_times 7] [decay 0.2 0.4 7]] - [entry 0.2 0.4 0.01]) < 1e-15}
} -result 1

# A doubled error must move the entry by log(2) / log(2.5) pulse, 3.03 ns.
test settling-1.3 {a doubled error settles later by a known time} -body {
    ns [settling::time [pulse_times 7] [decay 0.4 0.4 7]]
} -result 26.1035

test settling-1.4 {a band of 2% is entered earlier by the same time} -body {
    ns [settling::time [pulse_times 7] [decay 0.2 0.4 7] 0.02]
} -result 20.0518

test settling-1.5 {pulse times doubled from the first give a doubled span} -body {
    set times [lmap time [pulse_times 7] { expr {10e-9 + 2 * ($time - 10e-9)} }]
    ns [expr {[settling::time $times [decay 0.2 0.4 7]] - 10e-9}]
} -result 26.1553

# Linear interpolation would read 23.4584 ns here.
test settling-1.6 {interpolation is on a log scale, not linear} -body {
    expr {abs([settling::time [pulse_times 7] [decay 0.2 0.4 7]] - 23.4584e-9) > 0.3e-9}
} -result 1

# ==============================================================================
# Signs and zeros
# ==============================================================================

test settling-2.1 {a negative error settles as its magnitude does} -body {
    ns [settling::time [pulse_times 7] [decay -0.2 0.4 7]]
} -result 23.0776

# An overshooting loop alternates in sign, and its magnitude is the envelope.
test settling-2.2 {sign change between pulses interpolates the magnitude} -body {
    ns [settling::time [pulse_times 7] [decay 0.2 -0.4 7]]
} -result 23.0776

# From 0.08 to exactly 0 the interval is linear in |error|: 7/8 of it.
test settling-2.3 {zero error after the last pulse outside} -body {
    ns [settling::time [pulse_times 5] {0.2 0.08 0.0 0.0 0.001}]
} -result 17.5000

test settling-2.4 {zero errors ahead of a late exit do not count} -body {
    ns [settling::time [pulse_times 6] {0.0 0.0 0.05 0.02 0.005 -0.002}]
} -result 24.0000

test settling-2.5 {every pulse inside enters at the first pulse} -body {
    ns [settling::time [pulse_times 4] {0.005 -0.003 0.001 0.0}]
} -result 10.0000

# A pulse on the band's edge is inside it.
test settling-2.6 {an error equal to the band is inside} -body {
    ns [settling::time [pulse_times 4] {0.2 0.04 0.01 0.002}]
} -result 18.0000

test settling-2.7 {leaving and re-entering counts the last entry} -body {
    ns [settling::time [pulse_times 6] {0.2 0.005 0.03 0.012 0.004 0.001}]
} -result 22.6638

# ==============================================================================
# Failures
# ==============================================================================

test settling-3.1 {an error that never enters fails} -body {
    settling::time [pulse_times 6] {0.2 0.15 0.12 0.1 0.09 0.08}
} -returnCodes error -match glob -result {*never settled*}

test settling-3.2 {an error that leaves the band at the last pulse fails} -body {
    settling::time [pulse_times 5] {0.2 0.005 0.002 0.001 0.03}
} -returnCodes error -match glob -result {*never settled*}

test settling-3.3 {two pulses fail} -body {
    settling::time [pulse_times 2] {0.2 0.001}
} -returnCodes error -match glob -result {*2 pulses, need 3*}

test settling-3.4 {no pulses fail} -body {
    settling::time {} {}
} -returnCodes error -match glob -result {*0 pulses*}

test settling-3.5 {a garbled error fails} -body {
    settling::time [pulse_times 4] {0.2 0.0x5 0.002 0.001}
} -returnCodes error -match glob -result {*error 1 is not a finite number*}

test settling-3.6 {a garbled time fails} -body {
    settling::time {10e-9 14e-9 ns 22e-9} {0.2 0.05 0.002 0.001}
} -returnCodes error -match glob -result {*time 2 is not a finite number*}

test settling-3.7 {NaN fails} -body {
    settling::time [pulse_times 4] {0.2 NaN 0.002 0.001}
} -returnCodes error -match glob -result {*not a finite number*}

test settling-3.8 {an empty error fails} -body {
    settling::time [pulse_times 4] {0.2 {} 0.002 0.001}
} -returnCodes error -match glob -result {*not a finite number*}

test settling-3.9 {unequal lists fail} -body {
    settling::time [pulse_times 5] {0.2 0.05 0.002 0.001}
} -returnCodes error -match glob -result {*5 pulse times and 4 errors*}

test settling-3.10 {times out of order fail} -body {
    settling::time {10e-9 18e-9 14e-9 22e-9} {0.2 0.05 0.002 0.001}
} -returnCodes error -match glob -result {*pulse 2*does not follow*}

test settling-3.11 {an error beyond half a cycle fails} -body {
    settling::time [pulse_times 4] {0.7 0.05 0.002 0.001}
} -returnCodes error -match glob -result {*outside half a ring cycle*}

test settling-3.12 {a band of zero fails} -body {
    settling::time [pulse_times 4] {0.2 0.05 0.002 0.001} 0
} -returnCodes error -match glob -result {*band 0*}

test settling-3.13 {a garbled band fails} -body {
    settling::time [pulse_times 4] {0.2 0.05 0.002 0.001} 1%
} -returnCodes error -match glob -result {*band is not a finite number*}

# ==============================================================================
# Agreement
# ==============================================================================

test settling-4.1 {model slower than the transistors} -body {
    format %.4f [settling::error_pct 12.0 10.0]
} -result 20.0000

test settling-4.2 {the same runs in the other order} -body {
    format %.4f [settling::error_pct 10.0 12.0]
} -result 16.6667

test settling-4.3 {equal runs agree} -body {
    settling::error_pct 9.5 9.5
} -result 0.0

test settling-4.4 {zero transistor settling fails} -body {
    settling::error_pct 9.5 0
} -returnCodes error -match glob -result {*not above zero*}

test settling-4.5 {negative model settling fails} -body {
    settling::error_pct -1 9.5
} -returnCodes error -match glob -result {*negative*}

test settling-4.6 {a garbled settling time fails} -body {
    settling::error_pct 9.5 Inf
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
