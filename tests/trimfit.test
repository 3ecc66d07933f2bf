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
# Load current of the replay
# ==============================================================================

test trimfit-7.1 {the charge of a current is its trapezoid sum, and trap's ripple cancels} -body {
    set times {}
    set currents {}
    for {set k 0} {$k <= 40} {incr k} {
        lappend times [expr {$k * 2e-12}]
        lappend currents [expr {5e-6 + ($k % 2 ? -30e-6 : 30e-6)}]
    }
    set charge [trimscan::charge $times $currents]
    list [llength $charge] [near [lindex $charge 0] 0.0 1e-30] \
         [near [lindex $charge 2] 2e-17 1e-22] [near [lindex $charge end] 4e-16 1e-21]
} -result {41 1 1 1}

test trimfit-7.2 {a current whose times go back, or with a sample missing, fails} -body {
    list [catch {trimscan::charge {0 2e-12 1e-12} {1e-6 1e-6 1e-6}} message] \
         [string match "*go back*" $message] \
         [catch {trimscan::charge {0 1e-12 2e-12} {1e-6 1e-6}}] [catch {trimscan::charge {0} {1e-6}}]
} -result {1 1 1 1}

test trimfit-7.3 {a time repeated at a breakpoint adds no charge} -body {
    set charge [trimscan::charge {0 1e-12 1e-12 2e-12} {1e-6 1e-6 3e-6 3e-6}]
    list [near [lindex $charge 2] 1e-18 1e-24] [near [lindex $charge 3] 4e-18 1e-24]
} -result {1 1}

# A load deck's run: the node sits R Q w cos(w t) + R I below its source,
# so the load draws Q sin(w t) plus a flow I over the cycle. PHASES from 0.25.
proc load_run {charge flow resistance period} {
    set pi [expr {acos(-1)}]
    set omega [expr {2 * $pi / $period}]
    set times {}
    set sources {}
    set nodes {}
    for {set k 0} {$k <= 600} {incr k} {
        set time [expr {$k * $period / 200.0}]
        lappend times $time
        lappend sources 0.4
        lappend nodes [expr {0.4 - $resistance * ($charge * $omega * cos($omega * $time) + $flow)}]
    }
    list $times $sources $nodes
}

test trimfit-7.4 {the load charge is read at the cycle's phases, with its flow apart} -body {
    set pi [expr {acos(-1)}]
    set period 300e-12
    lassign [load_run 1.5e-15 2e-6 300.0 $period] times sources nodes
    # the cycle starts at t = period, where the charge drawn since is 0
    lassign [trimscan::load_charge $times $sources $nodes 300.0 $period $period {0.25 0.5 0.75 1.0}] charges flow
    list [near $flow 2e-6 1e-9] \
         [lmap value $charges {format %.2f [expr {$value / 1.5e-15 + 0.0}]}]
} -result {1 {0.00 1.00 0.00 -1.00}}

test trimfit-7.5 {source and node the other way round give the charge of the other sign} -body {
    set period 300e-12
    lassign [load_run 1.5e-15 2e-6 300.0 $period] times sources nodes
    lassign [trimscan::load_charge $times $nodes $sources 300.0 $period $period {0.25 0.5}] charges flow
    list [format %.2f [expr {[lindex $charges 1] / 1.5e-15}]] [near $flow -2e-6 1e-9]
} -result {-1.00 1}

test trimfit-7.6 {twice the resistance over the same drop halves the charge} -body {
    set period 300e-12
    lassign [load_run 1.5e-15 0.0 300.0 $period] times sources nodes
    lassign [trimscan::load_charge $times $sources $nodes 600.0 $period $period {0.25 0.5}] charges
    format %.2f [expr {[lindex $charges 1] / 1.5e-15}]
} -result 0.50

test trimfit-7.7 {a cycle outside the run, a phase past the cycle, or garbled input fails} -body {
    set period 300e-12
    lassign [load_run 1.5e-15 0.0 300.0 $period] times sources nodes
    list [catch {trimscan::load_charge $times $sources $nodes 300.0 2.5e-9 $period {0.25 0.5}} message] \
         [string match "*outside the run*" $message] \
         [catch {trimscan::load_charge $times $sources $nodes 300.0 $period $period {0.25 1.3}}] \
         [catch {trimscan::load_charge $times $sources $nodes 0.0 $period $period {0.25 0.5}}] \
         [catch {trimscan::load_charge $times [lrange $sources 1 end] $nodes 300.0 $period $period {0.25}}] \
         [catch {trimscan::load_charge $times [lreplace $sources 3 3 x] $nodes 300.0 $period $period {0.25}}] \
         [catch {trimscan::load_charge $times $sources $nodes 300.0 $period $period {}}]
} -result {1 1 1 1 1 1 1}

# the load run as wrdata writes it, p0 and n0 drawing Q and p2 and n2 Q / 4
proc load_file {name columns} {
    set period [dict get [recorded] period]
    lassign [load_run 1.2e-15 1e-6 300.0 $period] times sources nodes
    lassign [load_run 0.3e-15 0.0 300.0 $period] - - light
    set lines {}
    foreach time $times source $sources node $nodes other $light {
        set row {}
        foreach value [list $source $node $source $node $source $other $source $other] {
            lappend row $time $value
        }
        lappend lines [join [lrange $row 0 $columns-1] " "]
    }
    makeFile [join $lines \n] $name
}

test trimfit-7.8 {the load run gives each node its own charge at the wave's phases} -body {
    set wave [recorded]
    set period [dict get $wave period]
    set path [load_file loads.txt 16]
    # the cycle starts 1.25 periods in, at the phase of the wave's first point
    set wave [trimscan::loads $path $wave 300.0 [expr {1.25 * $period}] [expr {2.3 * $period}]]
    set pi [expr {acos(-1)}]
    set index [lsearch -bisect -real [dict get $wave phases] 0.5]
    set expected [expr {sin(2 * $pi * [lindex [dict get $wave phases] $index]) - 1.0}]
    list [format %.2f [expr {[lindex [dict get $wave q_p0] $index] / 1.2e-15 / $expected}]] \
         [format %.2f [expr {[lindex [dict get $wave q_p2] $index] / 1.2e-15 / $expected}]] \
         [near [dict get $wave dc_n0] 1e-6 1e-9] [near [dict get $wave dc_n2] 0.0 1e-9] \
         [llength [dict get $wave q_n2]] [llength [dict get $wave phases]]
} -cleanup {
    removeFile loads.txt
} -result {1.00 0.25 1 1 60 60}

test trimfit-7.9 {a missing, short or garbled load run fails} -body {
    set period [dict get [recorded] period]
    set short [load_file short.txt 14]
    set garbled [makeFile "0 0.4 0 0.3 0 0.4 0 0.3 0 0.4 0 x 0 0.4 0 0.3" garbled.txt]
    list [catch {trimscan::loads [file join [temporaryDirectory] no_such_run.txt] [recorded] 300.0 1e-9 2e-9} message] \
         [string match "*missing*" $message] \
         [catch {trimscan::loads $short [recorded] 300.0 [expr {1.25 * $period}] [expr {2.3 * $period}]} message] \
         [string match "*14 columns*" $message] \
         [catch {trimscan::loads $garbled [recorded] 300.0 0 0}] \
         [catch {trimscan::loads [load_file stopped.txt 16] [recorded] 300.0 [expr {1.25 * $period}] [expr {4.0 * $period}]} message] \
         [string match "*stopped*" $message]
} -cleanup {
    removeFile short.txt
    removeFile garbled.txt
    removeFile stopped.txt
} -result {1 1 1 1 1 1 1}

# the recorded cycle with a load that draws Q sin(2 pi phase) plus a flow
proc loaded {charge flow} {
    set pi [expr {acos(-1)}]
    set wave [recorded]
    foreach name {p0 n0 p2 n2} {
        dict set wave q_$name [lmap phase [dict get $wave phases] {expr {$charge * sin(2 * $pi * $phase)}}]
        dict set wave dc_$name $flow
    }
    return $wave
}

test trimfit-7.9 {the slope of a series is the derivative over the period} -body {
    set pi [expr {acos(-1)}]
    set slope [trimscan::Slope {0.5 {0.0 2.0} {1.0 0.0}} 100e-12]
    list [near [lindex $slope 0] 0.0 1e-12] \
         [near [lindex $slope 1 0] [expr {2 * $pi / 100e-12 * 2.0}] 1.0] \
         [near [lindex $slope 1 1] 0.0 1.0] \
         [near [lindex $slope 2 1] [expr {-4 * $pi / 100e-12}] 1.0]
} -result {1 1 1 1}

test trimfit-7.10 {the source leads the node by the resistance times the load current} -body {
    set pi [expr {acos(-1)}]
    set wave [loaded 1.5e-15 2e-9]
    set period [dict get $wave period]
    set terms [trimscan::drive $wave p0 300.0]
    set voltage [trimscan::fourier $wave p0]
    # at phase 0 the load draws 2 pi Q / T, at phase 0.5 as much the other way
    set current [expr {2 * $pi * 1.5e-15 / $period}]
    list [near [expr {[trimscan::Series $terms 0.0] - [trimscan::Series $voltage 0.0]}] [expr {300.0 * ($current + 2e-9)}] 2e-4] \
         [near [expr {[trimscan::Series $terms 0.5] - [trimscan::Series $voltage 0.5]}] [expr {300.0 * (-$current + 2e-9)}] 2e-4] \
         [near [expr {[trimscan::Series $terms 0.25] - [trimscan::Series $voltage 0.25]}] [expr {300.0 * 2e-9}] 2e-4]
} -result {1 1 1}

test trimfit-7.11 {no resistance gives back the recorded voltage} -body {
    set wave [loaded 1.5e-15 2e-9]
    set terms [trimscan::drive $wave n0 0.0]
    near [trimscan::Series $terms 0.25] [expr {0.3 - 0.25 + 0.04}] 5e-3
} -result 1

test trimfit-7.12 {a load current the harmonics cannot follow fails} -body {
    set wave [loaded 1.5e-15 0.0]
    set values [dict get $wave q_p2]
    lset values 30 [expr {[lindex $values 30] + 0.5e-15}]
    dict set wave q_p2 $values
    trimscan::drive $wave p2 300.0
} -returnCodes error -match glob -result {*harmonics miss the load current of p2*}

test trimfit-7.13 {a negative or garbled resistance, or a missing load, fails} -body {
    list [catch {trimscan::drive [loaded 1.5e-15 0.0] p0 -1.0}] \
         [catch {trimscan::drive [loaded 1.5e-15 0.0] p0 abc}] \
         [catch {trimscan::drive [recorded] p0 300.0}]
} -result {1 1 1}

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
# Preset trims
# ==============================================================================
# A response with pulses every 0.03 cycle, bb_pol 1 over 0.35 to 0.85 and 0
# elsewhere, and lock points at 0.47 and 0.97.

proc pol_response {} {
    set result {}
    for {set k 0} {$k < 33} {incr k} {
        set phase [expr {$k * 0.03 + 0.005}]
        lappend result [list $phase 0.0 0 [expr {$phase >= 0.35 && $phase < 0.85}]]
    }
    return $result
}

test trimfit-7.1 {bb_pol at each lock point is the polarity its pulses read} -body {
    list [trimfit::lock_pol [pol_response] 0.47] [trimfit::lock_pol [pol_response] 0.97] \
         [trimfit::lock_pol [pol_response] -0.03]
} -result {1 0 0}

test trimfit-7.2 {pulses near a lock point that disagree fail} -body {
    trimfit::lock_pol [pol_response] 0.35
} -returnCodes error -match glob -result {*read bb_pol 0 and 1*}

test trimfit-7.3 {no pulse near the lock point fails} -body {
    trimfit::lock_pol {{0.1 0.0 0 1} {0.6 0.0 0 0}} 0.35
} -returnCodes error -match glob -result {*no pulse of the response*}

test trimfit-7.4 {a garbled record or polarity fails} -body {
    list [catch {trimfit::lock_pol {{0.47 0.0 0}} 0.47}] [catch {trimfit::lock_pol {{0.47 0.0 0 2}} 0.47}] \
         [catch {trimfit::lock_pol {{x 0.0 0 1}} 0.47}] [catch {trimfit::lock_pol {} 0.47}]
} -result {1 1 1 1}

test trimfit-7.5 {each lock point's code goes to its own polarity, in either order} -body {
    # a: null -0.33, centre +1.22, 0.403 ps a code: 64 + round(3.846) = 68
    # b: null +2.00, centre +1.22: 64 + round(-1.935) = 62
    list [trimfit::preset {-0.33 2.0} {1.22 1.22} 0.403 {1 0}] \
         [trimfit::preset {-0.33 2.0} {1.22 1.22} 0.403 {0 1}]
} -result {{62 68} {68 62}}

test trimfit-7.6 {a centre before the null takes a lower code, and twice the step half the move} -body {
    list [trimfit::preset {4.0 4.0} {0.0 0.0} 0.4 {0 1}] [trimfit::preset {4.0 4.0} {0.0 0.0} 0.8 {0 1}]
} -result {{54 54} {59 59}}

test trimfit-7.7 {two lock points of one polarity, a missing point or a code off the trim fail} -body {
    list [catch {trimfit::preset {0 0} {1 1} 0.4 {1 1}} one] [string match *one\ of\ each* $one] \
         [catch {trimfit::preset {0} {1} 0.4 {1}}] \
         [catch {trimfit::preset {-30 0} {0 0} 0.4 {0 1}} off] [string match *runs\ off* $off]
} -result {1 1 1 1 1}

# ==============================================================================
# Nulls and step without the trim search
# ==============================================================================
# trimscan::untrimmed and trimscan::run are replaced by a sampler at 6.0 GHz
# whose null lies NULL_A and NULL_B ps after lock points 0.47 and 0.97 at
# code 64 and moves STEP ps a code. The ring's stage 0 falls at 0.5 and
# stage 2 rises at 1/3 and falls at 5/6. bb_pol is stage 2's sign at the
# early sampler's instant, LATE ps later and, with TRIMMED 0, not moved by
# the trim. The decks meet the ring ::fake_miss ps after the phase they are
# given, the first of its two values in the first call of trimscan::run and
# the second in every later one.

set fake_miss {0.0 0.0}

proc fake_wave {} {
    set pi [expr {acos(-1)}]
    set wave [dict create period [expr {1.0 / 6.0e9}] phases {} p0 {} n0 {} p2 {} n2 {}]
    for {set k 0} {$k < 80} {incr k} {
        set phase [expr {0.25 + ($k + 0.3 * sin($k)) / 80.0}]
        dict lappend wave phases $phase
        foreach name {p0 n0 p2 n2} sign {1 -1 1 -1} shift {0.0 0.0 0.3333333333 0.3333333333} {
            dict lappend wave $name [expr {0.3 + $sign * 0.25 * sin(2 * $pi * ($phase - $shift))}]
        }
    }
    return $wave
}

proc with_fake_sampler {null_a null_b step body {late 0.0} {trimmed 1}} {
    set ::fake [list $null_a $null_b $step $late $trimmed]
    rename trimscan::untrimmed trimscan::untrimmed_saved
    rename trimscan::run trimscan::run_saved
    proc trimscan::untrimmed {targets} {
        lassign $::fake null_a null_b
        set period [expr {1.0 / 6.0e9}]
        set state [dict create]
        dict for {label target} $targets {
            lassign [dict get $target zeros] zero_a zero_b
            dict set state $label [dict create wave [fake_wave] resistance 332.0 \
                timing {clock 1e-10 lag -3.9e-11} period $period resolution 0.8 \
                null_phases [list [expr {$zero_a + $null_a * 1e-12 / $period}] \
                                  [expr {$zero_b + $null_b * 1e-12 / $period}]]]
        }
        return $state
    }
    set ::fake_calls 0
    proc trimscan::run {jobs} {
        lassign $::fake null_a null_b step late trimmed
        set period [expr {1.0 / 6.0e9}]
        set miss [lindex $::fake_miss [expr {min(1, $::fake_calls)}]]
        incr ::fake_calls
        set result [dict create]
        dict for {name job} $jobs {
            set decisions {}
            foreach drop [dict get $job drops] {
                lassign $drop phase code
                set phase [expr {$phase + $miss * 1e-12 / $period}]
                set offset [expr {($phase - 0.47) * $period * 1e12}]
                set null [expr {$null_a + ($code - 64) * $step}]
                set instant [expr {0.03 - $null_a * 1e-12 / $period + $late * 1e-12 / $period}]
                if {$trimmed} {
                    set instant [expr {$instant - ($code - 64) * $step * 1e-12 / $period}]
                }
                set pol [expr {[pulseresp::Fold [expr {$phase + $instant - 1.0 / 3.0}]] < 0.5}]
                lappend decisions [list $phase $code [expr {$offset > $null}] 0 $pol]
            }
            dict set result $name [dict create decisions $decisions clocks {}]
        }
        return $result
    }
    set status [catch {uplevel 1 $body} result]
    rename trimscan::untrimmed {}
    rename trimscan::run {}
    rename trimscan::untrimmed_saved trimscan::untrimmed
    rename trimscan::run_saved trimscan::run
    return -code $status $result
}

# the fake sampler's flips {up down} at CODE, phases
proc fake_flips {null_a step late trimmed code} {
    set period [expr {1.0 / 6.0e9}]
    set instant [expr {0.03 - $null_a * 1e-12 / $period + $late * 1e-12 / $period}]
    if {$trimmed} {
        set instant [expr {$instant - ($code - 64) * $step * 1e-12 / $period}]
    }
    list [pulseresp::Fold [expr {1.0 / 3.0 - $instant}]] [pulseresp::Fold [expr {5.0 / 6.0 - $instant}]]
}

# largest distance in ps of the flips FOUND (trimscan::pol_flips) from the fake's
proc flip_error {found null_a step late trimmed} {
    set worst 0.0
    foreach code [dict get $found codes] up [dict get $found up] down [dict get $found down] {
        foreach value [list $up $down] truth [fake_flips $null_a $step $late $trimmed $code] {
            set apart [expr {$value - $truth}]
            set worst [expr {max($worst, abs($apart - round($apart)) * 6.0e9 ** -1 * 1e12)}]
        }
    }
    return $worst
}

set step_targets {sweep {run {} zeros {0.47 0.97}}}

test trimfit-8.1 {untrimmed nulls after each lock point and the step between codes 16 and 112} -body {
    set fit [with_fake_sampler -0.3 0.5 0.43 { dict get [trimscan::nulls $step_targets] sweep }]
    list [lmap value [dict get $fit untrimmed] {format %.2f $value}] \
         [near [dict get $fit step] 0.43 0.01] [dict get $fit resistance]
} -result {{-0.30 0.50} 1 332.0}

test trimfit-8.4 {the nulls carry bb_pol's flips at codes 0, 64 and 127} -body {
    set fit [with_fake_sampler -0.3 -0.3 0.43 { dict get [trimscan::nulls $step_targets] sweep }]
    set found [dict create codes [dict get $fit pol_codes] up [dict get $fit pol_up] down [dict get $fit pol_down]]
    list [dict get $fit pol_codes] [expr {[flip_error $found -0.3 0.43 0.0 1] <= 0.35}] \
         [expr {[dict get $fit pol_resolution_ps] <= 0.6}]
} -result {{0 64 127} 1 1}

test trimfit-8.2 {a step twice the planned one leaves the step scan without its null and fails} -body {
    with_fake_sampler -0.3 0.5 0.80 { trimscan::nulls $step_targets }
} -returnCodes error -match glob -result {*step scan at code 16*}

test trimfit-8.3 {a trim that moves the null earlier fails} -body {
    with_fake_sampler -0.3 0.5 -0.39 { trimscan::nulls $step_targets }
} -returnCodes error -match glob -result {*step scan at code*}

# ==============================================================================
# bb_pol against the trim
# ==============================================================================

test trimfit-10.1 {bb_pol is high from its rise to its fall, across the wrap too} -body {
    list [trimfit::pol_level 0.3 0.8 0.5] [trimfit::pol_level 0.3 0.8 0.9] [trimfit::pol_level 0.3 0.8 0.3] \
         [trimfit::pol_level 0.8 0.3 0.9] [trimfit::pol_level 0.8 0.3 0.05] [trimfit::pol_level 0.8 0.3 0.5] \
         [trimfit::pol_level 0.8 0.3 -0.1]
} -result {1 0 1 1 1 0 1}

test trimfit-10.2 {the margin is the distance to the nearer flip, in ps of the period} -body {
    # centre 0.47, flips at 0.29 and 0.79: 0.18 cycle to the rise
    list [format %.2f [trimfit::pol_margin 0.47 200e-12 {0.29 0.79} {0.29 0.79}]] \
         [format %.2f [trimfit::pol_margin 0.47 400e-12 {0.29 0.79} {0.29 0.79}]] \
         [format %.2f [trimfit::pol_margin 0.97 200e-12 {0.29 0.79} {0.29 0.79}]] \
         [format %.2f [trimfit::pol_margin 0.47 200e-12 {0.40 0.90} {0.29 0.79}]]
} -result {36.00 72.00 36.00 14.00}

test trimfit-10.3 {a flip carried past the centre gives a negative margin, at either lock point} -body {
    # the trim moves both flips 0.19 cycle later, past the centres 0.47 and 0.97,
    # and back from there
    list [format %.2f [trimfit::pol_margin 0.47 200e-12 {0.48 0.98} {0.29 0.79}]] \
         [format %.2f [trimfit::pol_margin 0.97 200e-12 {0.48 0.98} {0.29 0.79}]] \
         [format %.2f [trimfit::pol_margin 0.47 200e-12 {0.29 0.79} {0.48 0.98}]]
} -result {-2.00 -2.00 -36.00}

test trimfit-10.4 {a margin across the wrap at phase 0} -body {
    # centre 0.99, flips at 0.02 and 0.52 against 0.97 and 0.47 at code 64
    list [format %.2f [trimfit::pol_margin 0.99 200e-12 {0.02 0.52} {0.97 0.47}]] \
         [format %.2f [trimfit::pol_margin 0.01 200e-12 {0.97 0.47} {0.97 0.47}]] \
         [format %.2f [trimfit::pol_margin -0.01 200e-12 {0.02 0.52} {0.02 0.52}]]
} -result {-6.00 8.00 6.00}

test trimfit-10.5 {garbled or missing flips, centre or period fail} -body {
    list [catch {trimfit::pol_margin 0.47 200e-12 {0.29} {0.29 0.79}}] \
         [catch {trimfit::pol_margin 0.47 200e-12 {0.29 0.79} {}}] \
         [catch {trimfit::pol_margin x 200e-12 {0.29 0.79} {0.29 0.79}}] \
         [catch {trimfit::pol_margin 0.47 0 {0.29 0.79} {0.29 0.79}}] \
         [catch {trimfit::pol_margin 0.47 200e-12 {0.29 nan} {0.29 0.79}}] \
         [catch {trimfit::pol_margin 0.47 200e-12 {0.29 1.29} {0.29 0.79}} message] \
         [string match "*same phase*" $message]
} -result {1 1 1 1 1 1 1}

test trimfit-10.6 {the least margin keeps its name, in either order} -body {
    set rows {{n12_a_c0 81.1} {n24_a_c127 -1.8} {n24_b_c127 5.1}}
    list [trimfit::least $rows] [trimfit::least [lreverse $rows]] \
         [trimfit::least {{x 2.0} {y 3.5}}] [trimfit::least {{y 3.5} {x 2.0}}]
} -result {{n24_a_c127 -1.8} {n24_a_c127 -1.8} {x 2.0} {x 2.0}}

test trimfit-10.7 {a missing or garbled row fails} -body {
    list [catch {trimfit::least {}}] [catch {trimfit::least {{a}}}] [catch {trimfit::least {{a x}}}]
} -result {1 1 1}

test trimfit-10.8 {changes count against the first edge at code 64} -body {
    list [trimfit::pol_changes {{64 1} {64 1} {0 1} {0 1} {127 0} {127 0} {64 1} {64 1}}] \
         [trimfit::pol_changes {{64 0} {64 0} {0 0} {0 1} {127 1} {127 1} {64 0} {64 0}}] \
         [trimfit::pol_changes {{0 1} {0 0} {64 0} {127 0}}] \
         [trimfit::pol_changes {{64 1} {0 1} {127 1} {64 1}}]
} -result {2 3 1 0}

test trimfit-10.9 {no edge at code 64, a garbled edge or a code off the trim fails} -body {
    list [catch {trimfit::pol_changes {{0 1} {127 0}}} message] [string match "*nominal code 64*" $message] \
         [catch {trimfit::pol_changes {{64 1} {0}}}] [catch {trimfit::pol_changes {{64 1} {0 2}}}] \
         [catch {trimfit::pol_changes {{64 1} {128 1}}}] [catch {trimfit::pol_changes {}}]
} -result {1 1 1 1 1 1}

test trimfit-10.10 {end pairs that read the same are counted} -body {
    list [trimfit::end_errors {{1 0} {0 1}}] [trimfit::end_errors {{1 1} {0 1} {0 0}}]
} -result {0 2}

test trimfit-10.11 {missing or garbled end pairs fail} -body {
    list [catch {trimfit::end_errors {}}] [catch {trimfit::end_errors {{1}}}] [catch {trimfit::end_errors {{1 x}}}]
} -result {1 1 1}

# ==============================================================================
# bb_pol flips on the replay
# ==============================================================================

test trimfit-11.1 {stage 2's crossings in the wave, rise and fall} -body {
    lassign [trimscan::crossings [fake_wave] p2 n2] rise fall
    lassign [trimscan::crossings [fake_wave] p0 n0] rise0 fall0
    list [format %.3f $rise] [format %.3f $fall] [format %.3f $rise0] [format %.3f $fall0]
} -result {0.333 0.833 0.000 0.500}

test trimfit-11.2 {a wave that crosses more than twice a cycle fails} -body {
    set wave [fake_wave]
    set values [dict get $wave p2]
    lset values 5 1.0
    dict set wave p2 $values
    trimscan::crossings $wave p2 n2
} -returnCodes error -match glob -result {*crosses zero 2 times rising*}

test trimfit-11.3 {the first drops of a flip lie about its guess, inside the window} -body {
    list [trimscan::Pol_next {} 1 {-34.0 4.0}] [trimscan::Pol_next {} 1 {-1.0 4.0}]
} -result {{{-1.5 -0.5 0.5 1.5}} {{-1.0 -0.5 0.5 1.5}}}

test trimfit-11.4 {a bracket is split until it is 0.5 ps wide, for either sense} -body {
    set up [trimscan::Pol_next {{-1.5 0} {-0.5 0} {0.5 1} {1.5 1}} 1 {-34.0 4.0}]
    set down [trimscan::Pol_next {{-1.5 1} {-0.5 0} {0.5 0} {1.5 0}} 0 {-34.0 4.0}]
    set wide [trimscan::Pol_next {{-4.0 0} {4.0 1}} 1 {-34.0 4.0}]
    set found [trimscan::Pol_next {{-1.5 0} {-0.5 0} {0.0 1} {0.5 1}} 1 {-34.0 4.0}]
    list $up $down $wide $found
} -result {0.0 -1.0 {{-2.0 0.0 2.0}} {{} -0.25 0.5}}

test trimfit-11.5 {drops that all read past the flip step back to the window's end} -body {
    set back [trimscan::Pol_next {{-1.5 1} {-0.5 1} {0.5 1} {1.5 1}} 1 {-34.0 4.0}]
    set ahead [trimscan::Pol_next {{-1.5 1} {-0.5 1} {0.5 1} {1.5 1}} 0 {-34.0 4.0}]
    list [lmap value [lindex $back 0] {format %.1f $value}] [lmap value [lindex $ahead 0] {format %.1f $value}]
} -result {{-6.9 -12.3 -17.8 -23.2 -28.6 -34.0} 4.0}

test trimfit-11.6 {one level over the whole window, or two flips in a bracket, fail} -body {
    list [catch {trimscan::Pol_next {{-34.0 1} {-1.5 1} {1.5 1}} 1 {-34.0 4.0}} one] \
         [string match "*reads 1 over the whole window*" $one] \
         [catch {trimscan::Pol_next {{-2.0 1} {0.0 0} {2.0 1}} 1 {-34.0 4.0}} two] \
         [string match "*not one flip*" $two]
} -result {1 1 1 1}

test trimfit-11.7 {the flips at codes 0, 64 and 127 follow the trimmed clock to 0.5 ps} -body {
    with_fake_sampler -0.3 -0.3 0.4 {
        set state [trimscan::untrimmed $step_targets]
        dict set state sweep step 0.4
        set found [dict get [trimscan::pol_flips $state $step_targets {0 64 127}] sweep]
    }
    list [dict get $found codes] [expr {[flip_error $found -0.3 0.4 0.0 1] <= 0.35}] \
         [expr {[dict get $found resolution_ps] <= 0.6}]
} -result {{0 64 127} 1 1}

test trimfit-11.8 {a stage-2 clock 22 ps later and not trimmed is found at every code} -body {
    with_fake_sampler -0.3 -0.3 0.4 {
        set state [trimscan::untrimmed $step_targets]
        dict set state sweep step 0.4
        set found [dict get [trimscan::pol_flips $state $step_targets {127 0 64}] sweep]
    } 22.0 0
    list [expr {[flip_error $found -0.3 0.4 22.0 0] <= 0.35}] \
         [expr {abs([lindex [dict get $found up] 0] - [lindex [dict get $found up] 1]) * 6.0e9 ** -1 * 1e12 < 0.5}]
} -result {1 1}

test trimfit-11.11 {decks that meet the ring 0.74 ps early from the second round still close every bracket} -setup {
    set fake_miss {0.0 -0.74}
} -body {
    with_fake_sampler -0.3 -0.3 0.4 {
        set state [trimscan::untrimmed $step_targets]
        dict set state sweep step 0.4
        set found [dict get [trimscan::pol_flips $state $step_targets {0 64 127}] sweep]
    } 22.0 0
    list [expr {[flip_error $found -0.3 0.4 22.0 0] <= 0.35}] [expr {[dict get $found resolution_ps] <= 0.6}]
} -cleanup {
    set fake_miss {0.0 0.0}
} -result {1 1}

test trimfit-11.12 {decks that meet the ring 0.9 ps late throughout still close every bracket} -setup {
    set fake_miss {0.9 0.9}
} -body {
    with_fake_sampler -0.3 -0.3 0.4 {
        set state [trimscan::untrimmed $step_targets]
        dict set state sweep step 0.4
        set found [dict get [trimscan::pol_flips $state $step_targets {0 64 127}] sweep]
    } 22.0 0
    list [expr {[flip_error $found -0.3 0.4 22.0 0] <= 0.35}] [expr {[dict get $found resolution_ps] <= 0.6}]
} -cleanup {
    set fake_miss {0.0 0.0}
} -result {1 1}

test trimfit-11.9 {a flip beyond the window fails and names its code} -body {
    with_fake_sampler -0.3 -0.3 0.4 {
        set state [trimscan::untrimmed $step_targets]
        trimscan::pol_flips $state $step_targets {64}
    } 45.0 0
} -returnCodes error -match glob -result {*bb_pol up at code 64*whole window*}

test trimfit-11.10 {no codes or a code off the trim fail} -body {
    with_fake_sampler -0.3 -0.3 0.4 {
        set state [trimscan::untrimmed $step_targets]
        list [catch {trimscan::pol_flips $state $step_targets {}}] \
             [catch {trimscan::pol_flips $state $step_targets {0 128}}]
    }
} -result {1 1}

# ==============================================================================
# Seeds
# ==============================================================================

test trimfit-9.1 {the margin counts codes to the nearer end of the trim} -body {
    lmap code {64 10 120 0 127} {trimfit::margin $code}
} -result {63 10 7 0 0}

test trimfit-9.2 {a margin of a code outside the trim or garbled fails} -body {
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

test trimfit-9.3 {a seed's centre sits after its own lock point, scaled by its slope} -body {
    set seed [dict create pulses [branches {0.11 0.61} 1.0] zeros {0.11 0.61}]
    set found [trimfit::seed_centres [nominal] $seed 250e6]
    list [format %.4g [expr {[dict get $found offset_hz] / 1e6}]] \
         {*}[lmap value [dict get $found centres] {format %.4f $value}] \
         {*}[lmap value [dict get $found slopes] {format %.3f $value}] \
         {*}[lmap value [dict get $found own] {format %.4f $value}]
} -result {5 0.1300 0.6300 2.000 2.000 0.1300 0.6300}

test trimfit-9.4 {the nominal devices give the nominal centres} -body {
    set found [trimfit::seed_centres [nominal] [nominal] 250e6]
    list [format %.4g [expr {[dict get $found offset_hz] / 1e6}]] \
         {*}[lmap value [dict get $found centres] {format %.4f $value}]
} -result {2.5 0.1200 0.6200}

test trimfit-9.10 {a short, rising, garbled or missing response or lock point fails} -body {
    set seed [dict create pulses [branches {0.11 0.61} 1.0] zeros {0.11 0.61}]
    set rising [lmap pair [branches {0.11 0.61} 1.0] {list [lindex $pair 0] [expr {-[lindex $pair 1]}]}]
    list [catch {trimfit::seed_centres [nominal] [dict replace $seed pulses {{0.1 0.02} {0.2 -0.04}}] 250e6}] \
         [catch {trimfit::seed_centres [nominal] [dict replace $seed pulses $rising] 250e6}] \
         [catch {trimfit::seed_centres [nominal] [dict replace $seed pulses [lreplace [dict get $seed pulses] 3 3 {0.1 x}]] 250e6}] \
         [catch {trimfit::seed_centres [nominal] [dict replace $seed zeros {0.11}] 250e6}] \
         [catch {trimfit::seed_centres [nominal] [dict replace $seed zeros {0.11 abc}] 250e6}] \
         [catch {trimfit::seed_centres [dict remove [nominal] near] $seed 250e6}]
} -result {1 1 1 1 1 1}

test trimfit-9.5 {the worst residual keeps its sign and name, in either order} -body {
    set rows {{seed1_n12_a 0.3 70} {seed2_n24_b -1.4 5} {seed3_n12_b 1.2 120}}
    set one [trimfit::seed_summary $rows 1.0]
    set two [trimfit::seed_summary [lreverse $rows] 1.0]
    list [dict get $one worst] [dict get $one worst_name] [dict get $one misses] \
         [dict get $one margin] [dict get $one margin_name] \
         [dict get $two worst] [dict get $two worst_name] [dict get $two margin_name]
} -result {-1.4 seed2_n24_b 2 5 seed2_n24_b -1.4 seed2_n24_b seed2_n24_b}

test trimfit-9.6 {the least margin is taken at either end, in either order} -body {
    set rows {{a 0.1 9} {b 0.2 121} {c 0.0 64}}
    list [dict get [trimfit::seed_summary $rows 1.0] margin_name] \
         [dict get [trimfit::seed_summary [lreverse $rows] 1.0] margin_name] \
         [dict get [trimfit::seed_summary $rows 1.0] misses]
} -result {b b 0}

test trimfit-9.7 {a residual on the limit is within it, one past is a miss} -body {
    list [dict get [trimfit::seed_summary {{a 1.0 64}} 1.0] misses] \
         [dict get [trimfit::seed_summary {{a -1.01 64}} 1.0] misses]
} -result {0 1}

test trimfit-9.8 {missing or garbled seed rows fail} -body {
    list [catch {trimfit::seed_summary {} 1.0}] [catch {trimfit::seed_summary {{a 0.2}} 1.0}] \
         [catch {trimfit::seed_summary {{a nan 64}} 1.0}] [catch {trimfit::seed_summary {{a 0.2 200}} 1.0}] \
         [catch {trimfit::seed_summary {{a 0.2 64}} x}]
} -result {1 1 1 1 1}

test trimfit-9.9 {a pilot drops an edge pilot_free cycles before its pulse} -body {
    lassign [onepulse::pilot_spec 2 3 90 1e-10 {}] band coarse fine period events
    lassign $events drop pulse
    list [lindex $drop 0] [lindex $pulse 0] \
         [format %.3f [expr {([lindex $pulse 1] - [lindex $drop 1]) / $period}]] \
         [format %.3f [expr {[lindex $drop 1] / $period}]]
} -result {drop pulse 5.000 8.000}

test trimfit-9.11 {a scan that missed gives the side of its null} -body {
    list [catch {trimfit::null [scan 9.0 -2.0 2.0 0.4]} one] [trimscan::Miss_side $one] \
         [catch {trimfit::null [scan -9.0 -2.0 2.0 0.4]} two] [trimscan::Miss_side $two]
} -result {1 after 1 before}

test trimfit-9.12 {any other failure, a garbled or contradictory message gives no side} -body {
    list [catch {trimscan::Miss_side "trimfit: a scan needs two points or more"}] \
         [catch {trimscan::Miss_side ""}] \
         [catch {trimscan::Miss_side "trimfit: every point of the scan from -2.00 to +2.00 ps reads fast, the null lies after it"}]
} -result {1 1 1}

test trimfit-9.13 {a failure names the labels of its scans and no others} -body {
    set labels {seed1_n12 seed1_n24}
    list [trimscan::named "trimscan: seed1_n12 lock point b: trimfit: not monotonic" $labels] \
         [trimscan::named "search_seed1_n24_16: ngspice stopped; fine_seed1_n12: x" $labels] \
         [trimscan::named "trimscan: seed11_n12 lock point a: x" $labels] \
         [trimscan::named "" $labels]
} -result {seed1_n12 {seed1_n12 seed1_n24} {} {}}

cleanupTests
