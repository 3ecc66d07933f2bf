# ------------------------------------------------------------------------------
# trimfit.test    sampler null, trim step, trim choice and replay of the ring
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib trimscan.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# decisions of a sampler whose null lies at NULL, offsets FROM to TO by STEP
proc scan {null from to step} {
    set result {}
    for {set offset $from} {$offset <= $to + 1e-9} {set offset [expr {$offset + $step}]} {
        lappend result [list $offset [expr {$offset > $null}]]
    }
    return $result
}

# ==============================================================================
# Null of one scan
# ==============================================================================

test trimfit-1.1 {a null after the lock point is read midway between its neighbours} -body {
    lassign [trimfit::null [scan 1.3 -1.0 3.0 0.4]] null resolution
    list [near $null 1.2 1e-9] [near $resolution 0.4 1e-9]
} -result {1 1}

test trimfit-1.2 {a null before the lock point keeps its sign, at any scan order} -body {
    lassign [trimfit::null [lreverse [scan -2.7 -5.0 1.0 0.4]]] null
    near $null -2.8 1e-9
} -result 1

test trimfit-1.3 {a scan that reads fast behind the change fails} -body {
    trimfit::null [lmap pair [scan 0.5 -2.0 2.0 0.4] {list [lindex $pair 0] [expr {1 - [lindex $pair 1]}]}]
} -returnCodes error -match glob -result {*reads fast behind the change*}

test trimfit-1.4 {a scan wholly ahead of the null fails with its side} -body {
    trimfit::null [scan -9.0 -2.0 2.0 0.4]
} -returnCodes error -match glob -result {*null lies before it*}

test trimfit-1.5 {a scan wholly behind the null fails with its side} -body {
    trimfit::null [scan 9.0 -2.0 2.0 0.4]
} -returnCodes error -match glob -result {*null lies after it*}

test trimfit-1.6 {a garbled decision fails} -body {
    trimfit::null {{0.0 0} {0.4 x} {0.8 1}}
} -returnCodes error -match glob -result {*not 0 or 1*}

test trimfit-1.7 {a garbled offset fails} -body {
    trimfit::null {{0.0 0} {abc 1} {0.8 1}}
} -returnCodes error -match glob -result {*not a finite number*}

test trimfit-1.8 {a missing scan fails} -body {
    trimfit::null {}
} -returnCodes error -match glob -result {*two points or more*}

# ==============================================================================
# Trim step
# ==============================================================================

test trimfit-2.1 {the step is ps a code, whichever code comes first} -body {
    list [near [trimfit::step 16 -18.0 112 20.4] 0.4 1e-12] \
         [near [trimfit::step 112 20.4 16 -18.0] 0.4 1e-12]
} -result {1 1}

test trimfit-2.2 {a null that moves earlier as the code rises fails} -body {
    trimfit::step 16 20.4 112 -18.0
} -returnCodes error -match glob -result {*not later as the code rises*}

test trimfit-2.3 {equal codes fail} -body {
    trimfit::step 64 0.0 64 1.0
} -returnCodes error -match glob -result {*two different codes*}

test trimfit-2.4 {a code outside the trim fails} -body {
    trimfit::step 16 0.0 128 1.0
} -returnCodes error -match glob -result {*outside 0 to 127*}

# ==============================================================================
# Trim choice
# ==============================================================================

test trimfit-3.1 {the expected code moves the null onto the target} -body {
    list [trimfit::expected 64 -3.0 0.4 1.0] [trimfit::expected 64 3.0 0.4 1.0]
} -result {74 59}

test trimfit-3.2 {an expected code below the trim fails at the bottom end} -body {
    trimfit::expected 64 0.0 0.4 -30.0
} -returnCodes error -match glob -result {*runs off its bottom end*code -11*}

test trimfit-3.3 {an expected code above the trim fails at the top end} -body {
    trimfit::expected 64 0.0 0.4 30.0
} -returnCodes error -match glob -result {*runs off its top end*code 139*}

# decisions at the centre of a sampler whose code C nulls at NULL + STEP (C - 64)
proc centre {null step codes} {
    lmap code $codes {list $code [expr {0.0 > $null + $step * ($code - 64)}]}
}

test trimfit-3.4 {the lowest code that reads slow is chosen, in any order} -body {
    set codes {67 68 69 70 71 72 73}
    list [trimfit::pick [centre -2.7 0.4 $codes]] [trimfit::pick [lreverse [centre -2.7 0.4 $codes]]]
} -result {71 71}

test trimfit-3.5 {a trim whose top code still reads fast runs off the top end} -body {
    trimfit::pick [centre -80.0 0.4 {123 124 125 126 127}]
} -returnCodes error -match glob -result {*runs off its top end*}

test trimfit-3.6 {a trim whose code 0 reads slow runs off the bottom end} -body {
    trimfit::pick [centre 80.0 0.4 {0 1 2 3}]
} -returnCodes error -match glob -result {*runs off its bottom end*}

test trimfit-3.7 {a change above the scanned codes asks for a search above} -body {
    trimfit::pick [centre -10.0 0.4 {60 61 62}]
} -returnCodes error -match glob -result {*search above 62*}

test trimfit-3.8 {a change below the scanned codes asks for a search below} -body {
    trimfit::pick [centre 10.0 0.4 {60 61 62}]
} -returnCodes error -match glob -result {*search below 60*}

test trimfit-3.9 {decisions that read fast again above a slow code fail} -body {
    trimfit::pick {{60 1} {61 0} {62 1}}
} -returnCodes error -match glob -result {*not monotonic*}

test trimfit-3.10 {a garbled or missing decision list fails} -body {
    list [catch {trimfit::pick {{60 1} {61}}}] [catch {trimfit::pick {{60 1} {x 0}}}] [catch {trimfit::pick {}}]
} -result {1 1 1}

# ==============================================================================
# Worst
# ==============================================================================

test trimfit-4.1 {the worst keeps its sign, in either order} -body {
    list [trimfit::worst {0.3 -0.8 0.5}] [trimfit::worst {0.5 -0.8 0.3}] \
         [trimfit::worst {-0.2 0.9}] [trimfit::worst {0.9 -0.2}]
} -result {-0.8 -0.8 0.9 0.9}

test trimfit-4.2 {a missing or garbled value fails} -body {
    list [catch {trimfit::worst {}}] [catch {trimfit::worst {0.1 nan}}] [catch {trimfit::worst {0.1 x}}]
} -result {1 1 1}

# ==============================================================================
# Replay of the ring and decisions of a scan
# ==============================================================================
# A recorded cycle of a known waveform: one cosine harmonic and a third,
# sampled unevenly from a quarter cycle to a quarter cycle on.

proc recorded {} {
    set pi [expr {acos(-1)}]
    set wave [dict create period 166.7e-12 phases {} p0 {} n0 {} p2 {} n2 {} peak 0.6]
    for {set k 0} {$k < 60} {incr k} {
        set phase [expr {0.25 + ($k + 0.3 * sin($k)) / 60.0}]
        dict lappend wave phases $phase
        foreach name {p0 n0 p2 n2} sign {1 -1 1 -1} {
            dict lappend wave $name [expr {0.3 + $sign * (0.25 * sin(2 * $pi * $phase) + 0.04 * sin(6 * $pi * $phase))}]
        }
    }
    return $wave
}

test trimfit-5.1 {the Fourier series gives back the harmonics of the cycle} -body {
    set terms [trimscan::fourier [recorded] p0]
    list [near [lindex $terms 0] 0.3 2e-3] [near [lindex $terms 1 1] 0.25 3e-3] \
         [near [lindex $terms 1 0] 0.0 3e-3] [near [lindex $terms 3 1] 0.04 3e-3]
} -result {1 1 1 1}

test trimfit-5.2 {the series is read at the phase asked, not a quarter cycle off} -body {
    set terms [trimscan::fourier [recorded] n0]
    list [near [trimscan::Series $terms 0.25] [expr {0.3 - 0.25 + 0.04}] 5e-3] \
         [near [trimscan::Series $terms 0.0] 0.3 5e-3]
} -result {1 1}

test trimfit-5.3 {a cycle the harmonics cannot follow fails} -body {
    set wave [recorded]
    set values [dict get $wave p2]
    lset values 30 [expr {[lindex $values 30] + 0.2}]
    dict set wave p2 $values
    trimscan::fourier $wave p2
} -returnCodes error -match glob -result {*harmonics miss the recorded p2*}

test trimfit-5.4 {a scan keeps its own code and lock point, offsets in ps after the zero} -body {
    set period 200e-12
    set decisions [list \
        [list 0.10 64 0 1 1] [list 0.11 64 1 1 0] [list 0.61 64 1 0 0] \
        [list 0.12 70 1 1 0] [list 0.995 64 0 1 1]]
    lmap pair [trimscan::Scan $decisions 64 0.1 $period] {
        list [format %.1f [lindex $pair 0]] [lindex $pair 1]
    }
} -result {{0.0 0} {2.0 1} {-21.0 0}}

test trimfit-5.5 {an undecided drop is kept out of its scan} -body {
    set decisions [list [list 0.10 64 0 1 1] [list 0.11 64 undecided 1 0] [list 0.12 64 1 1 0]]
    lmap pair [trimscan::Scan $decisions 64 0.1 200e-12] {lindex $pair 1}
} -result {0 1}

test trimfit-5.6 {offsets spread over a span by a step, centred} -body {
    lmap value [trimscan::Offsets 1.0 0.4 0.2] {format %.1f $value}
} -result {0.6 0.8 1.0 1.2 1.4}

# ==============================================================================
# Trim lines
# ==============================================================================

test trimfit-6.1 {a schedule moves each line over one edge time} -body {
    set text [onepulse::trim_sources {{0 64} {1e-9 5}}]
    list [regexp {Vset_trim6 trim6 vss pwl\(0 \{vdd\} 1e-09 \{vdd\} 1.025e-09 0\)} $text] \
         [regexp {Vset_trim2 trim2 vss pwl\(0 0 1e-09 0 1.025e-09 \{vdd\}\)} $text] \
         [regexp {Vset_trim0 trim0 vss pwl\(0 0 1e-09 0 1.025e-09 \{vdd\}\)} $text]
} -result {1 1 1}

test trimfit-6.2 {a schedule that does not start at 0, goes back or holds a bad code fails} -body {
    list [catch {onepulse::trim_sources {{1e-9 64}}}] [catch {onepulse::trim_sources {{0 64} {2e-9 3} {1e-9 4}}}] \
         [catch {onepulse::trim_sources {{0 200}}}] [catch {onepulse::trim_sources {}}]
} -result {1 1 1 1}

# ==============================================================================
# Seeds
# ==============================================================================

test trimfit-7.1 {the margin counts codes to the nearer end of the trim} -body {
    lmap code {64 10 120 0 127} {trimfit::margin $code}
} -result {63 10 7 0 0}

test trimfit-7.2 {a margin of a code outside the trim or garbled fails} -body {
    list [catch {trimfit::margin 128}] [catch {trimfit::margin -1}] [catch {trimfit::margin 6x}] \
         [catch {trimfit::margin ""}]
} -result {1 1 1 1}

# A response of two straight branches through lock points ZEROS, dtheta
# -SLOPE per cycle of offset, peaks SLOPE times 0.04 and -0.08 cycles.
proc branches {zeros slope} {
    set result {}
    foreach zero $zeros {
        foreach offset {-0.2 -0.04 -0.02 0.0 0.02 0.04 0.08 0.2} {
            set dtheta [expr {$slope * max(-0.08, min(0.04, -$offset))}]
            lappend result [list [pulseresp::Fold [expr {$zero + $offset}]] $dtheta]
        }
    }
    return $result
}

proc nominal {} {
    dict create pulses [branches {0.1 0.6} 0.5] zeros {0.1 0.6} near [branches {0.1 0.6} 0.5]
}

test trimfit-7.3 {a seed's centre sits after its own lock point, scaled by its slope} -body {
    set seed [dict create pulses [branches {0.11 0.61} 1.0] zeros {0.11 0.61}]
    set found [trimfit::seed_centres [nominal] $seed 250e6]
    list [format %.4g [expr {[dict get $found offset_hz] / 1e6}]] \
         {*}[lmap value [dict get $found centres] {format %.4f $value}] \
         {*}[lmap value [dict get $found slopes] {format %.3f $value}] \
         {*}[lmap value [dict get $found own] {format %.4f $value}]
} -result {5 0.1300 0.6300 2.000 2.000 0.1300 0.6300}

test trimfit-7.4 {the nominal devices give the nominal centres} -body {
    set found [trimfit::seed_centres [nominal] [nominal] 250e6]
    list [format %.4g [expr {[dict get $found offset_hz] / 1e6}]] \
         {*}[lmap value [dict get $found centres] {format %.4f $value}]
} -result {2.5 0.1200 0.6200}

test trimfit-7.10 {a short, rising, garbled or missing response or lock point fails} -body {
    set seed [dict create pulses [branches {0.11 0.61} 1.0] zeros {0.11 0.61}]
    set rising [lmap pair [branches {0.11 0.61} 1.0] {list [lindex $pair 0] [expr {-[lindex $pair 1]}]}]
    list [catch {trimfit::seed_centres [nominal] [dict replace $seed pulses {{0.1 0.02} {0.2 -0.04}}] 250e6}] \
         [catch {trimfit::seed_centres [nominal] [dict replace $seed pulses $rising] 250e6}] \
         [catch {trimfit::seed_centres [nominal] [dict replace $seed pulses [lreplace [dict get $seed pulses] 3 3 {0.1 x}]] 250e6}] \
         [catch {trimfit::seed_centres [nominal] [dict replace $seed zeros {0.11}] 250e6}] \
         [catch {trimfit::seed_centres [nominal] [dict replace $seed zeros {0.11 abc}] 250e6}] \
         [catch {trimfit::seed_centres [dict remove [nominal] near] $seed 250e6}]
} -result {1 1 1 1 1 1}

test trimfit-7.5 {the worst residual keeps its sign and name, in either order} -body {
    set rows {{seed1_n12_a 0.3 70} {seed2_n24_b -1.4 5} {seed3_n12_b 1.2 120}}
    set one [trimfit::seed_summary $rows 1.0]
    set two [trimfit::seed_summary [lreverse $rows] 1.0]
    list [dict get $one worst] [dict get $one worst_name] [dict get $one misses] \
         [dict get $one margin] [dict get $one margin_name] \
         [dict get $two worst] [dict get $two worst_name] [dict get $two margin_name]
} -result {-1.4 seed2_n24_b 2 5 seed2_n24_b -1.4 seed2_n24_b seed2_n24_b}

test trimfit-7.6 {the least margin is taken at either end, in either order} -body {
    set rows {{a 0.1 9} {b 0.2 121} {c 0.0 64}}
    list [dict get [trimfit::seed_summary $rows 1.0] margin_name] \
         [dict get [trimfit::seed_summary [lreverse $rows] 1.0] margin_name] \
         [dict get [trimfit::seed_summary $rows 1.0] misses]
} -result {b b 0}

test trimfit-7.7 {a residual on the limit is within it, one past is a miss} -body {
    list [dict get [trimfit::seed_summary {{a 1.0 64}} 1.0] misses] \
         [dict get [trimfit::seed_summary {{a -1.01 64}} 1.0] misses]
} -result {0 1}

test trimfit-7.8 {missing or garbled seed rows fail} -body {
    list [catch {trimfit::seed_summary {} 1.0}] [catch {trimfit::seed_summary {{a 0.2}} 1.0}] \
         [catch {trimfit::seed_summary {{a nan 64}} 1.0}] [catch {trimfit::seed_summary {{a 0.2 200}} 1.0}] \
         [catch {trimfit::seed_summary {{a 0.2 64}} x}]
} -result {1 1 1 1 1}

test trimfit-7.9 {a pilot drops an edge pilot_free cycles before its pulse} -body {
    lassign [onepulse::pilot_spec 2 3 90 1e-10 {}] band coarse fine period events
    lassign $events drop pulse
    list [lindex $drop 0] [lindex $pulse 0] \
         [format %.3f [expr {([lindex $pulse 1] - [lindex $drop 1]) / $period}]] \
         [format %.3f [expr {[lindex $drop 1] / $period}]]
} -result {drop pulse 5.000 8.000}

test trimfit-7.11 {a scan that missed gives the side of its null} -body {
    list [catch {trimfit::null [scan 9.0 -2.0 2.0 0.4]} one] [trimscan::Miss_side $one] \
         [catch {trimfit::null [scan -9.0 -2.0 2.0 0.4]} two] [trimscan::Miss_side $two]
} -result {1 after 1 before}

test trimfit-7.12 {any other failure, a garbled or contradictory message gives no side} -body {
    list [catch {trimscan::Miss_side "trimfit: a scan needs two points or more"}] \
         [catch {trimscan::Miss_side ""}] \
         [catch {trimscan::Miss_side "trimfit: every point of the scan from -2.00 to +2.00 ps reads fast, the null lies after it"}]
} -result {1 1 1}

test trimfit-7.13 {a failure names the labels of its scans and no others} -body {
    set labels {seed1_n12 seed1_n24}
    list [trimscan::named "trimscan: seed1_n12 lock point b: trimfit: not monotonic" $labels] \
         [trimscan::named "search_seed1_n24_16: ngspice stopped; fine_seed1_n12: x" $labels] \
         [trimscan::named "trimscan: seed11_n12 lock point a: x" $labels] \
         [trimscan::named "" $labels]
} -result {seed1_n12 {seed1_n12 seed1_n24} {} {}}

cleanupTests
