# ------------------------------------------------------------------------------
# onepulse.test    planning, lock-point figures and mismatch of the ring bench
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib onepulse.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ==============================================================================
# Mismatch
# ==============================================================================
# The spread of many draws must follow 30 mV / sqrt(nfin m L / 20 nm).

proc spread {line count} {
    expr {srand(7)}
    set sum 0.0
    for {set k 0} {$k < $count} {incr k} {
        regexp {delvtrand=(\S+)} [onepulse::Seed_line $line] -> value
        set sum [expr {$sum + $value * $value}]
    }
    expr {sqrt($sum / $count)}
}

test onepulse-1.1 {one fin at 20 nm draws 30 mV} -body {
    near [spread "Nf0 f0 node f0 vdd pmos_lvt l=20n nfin=1" 4000] 0.030 0.0015
} -result 1

test onepulse-1.2 {fins, multiplier and length each shrink the spread as a square root} -body {
    list [near [spread "Nu0 c0 node c0 vdd pmos_lvt l=80n nfin=4 m=2" 4000] [expr {0.030 / sqrt(32)}] 0.0003] \
         [near [spread "Nmpa outp inp vring vring pmos_slvt l=40n nfin=48" 4000] [expr {0.030 / sqrt(96)}] 0.0002]
} -result {1 1}

test onepulse-1.3 {the comment stays after the offset} -body {
    expr {srand(1)}
    regexp {^Nsw +outp inj_p outn vss nmos_slvt l=20n nfin=48 delvtrand=\S+ \$ main$} \
        [onepulse::Seed_line {Nsw   outp inj_p outn vss nmos_slvt l=20n nfin=48  $ main}]
} -result 1

test onepulse-1.4 {a device without a length fails} -body {
    onepulse::Seed_line {Nsw outp inj_p outn vss nmos_slvt nfin=48}
} -returnCodes error -match glob -result {*no length*}

test onepulse-1.5 {the same seed draws the same offsets} -body {
    set line {Nsw outp inj_p outn vss nmos_slvt l=20n nfin=48}
    expr {srand(3)}
    set first [onepulse::Seed_line $line]
    expr {srand(3)}
    string equal $first [onepulse::Seed_line $line]
} -result 1

# ==============================================================================
# Planning
# ==============================================================================
# With no pull, every event lands on its phase of the free ring.

set base [dict create origin 1.0e-9 period 200e-12 delay 90e-12]

test onepulse-2.1 {events land on their phases of the free ring} -body {
    lassign [onepulse::plan $base {} 0.0 {{pulse phase 0.25 3} {drop phase 0.9 2} {pulse phase 0.05 3}}] events phases
    set result {}
    foreach event $events {
        lassign $event kind source
        set centre [expr {$source + 90e-12}]
        lappend result $kind [format %.4f [pulseresp::Fold [expr {($centre - 1.0e-9) / 200e-12}]]]
    }
    set result
} -result {pulse 0.2500 drop 0.9000 pulse 0.0500}

test onepulse-2.2 {a pull moves the later events with the ring} -body {
    # a pulse at 0.25 pulls the ring 0.1 cycles ahead, so the next event
    # must come 0.1 cycles early on the free timeline
    set response {{0.0 0.1} {0.5 0.1} {0.99 0.1}}
    lassign [onepulse::plan $base $response 0.0 {{pulse phase 0.25 3} {pulse phase 0.25 3}}] events
    set first [lindex $events 0 1]
    set second [lindex $events 1 1]
    format %.4f [expr {($second - $first) / 200e-12}]
} -result 3.9000

test onepulse-2.3 {an edge a reference cycle after the last} -body {
    lassign [onepulse::plan $base {} 0.0 {{pulse phase 0.3 3} {drop after 4e-9}}] events
    format %.4g [expr {[lindex $events 1 1] - [lindex $events 0 1]}]
} -result 4e-09

test onepulse-2.4 {an unknown item fails} -body {
    onepulse::plan $base {} 0.0 {{pulse sometime 0.3 3}}
} -returnCodes error -match glob -result {*neither phase nor after*}

# A response that falls through lock points 0.2 and 0.7, -0.5 a cycle.

proc falling {} {
    set result {}
    foreach zero {0.2 0.7} {
        foreach offset {-0.1 -0.05 0.0 0.05 0.1} {
            lappend result [list [pulseresp::Fold [expr {$zero + $offset}]] [expr {-0.5 * $offset}]]
        }
    }
    return $result
}

test onepulse-2.7 {a trim run holds each lock point and gives each code a pulse and a dropped edge} -body {
    lassign [onepulse::trim_items [falling] {0.2 0.7} 0.01 {64 0 127 64}] items holds trims
    list [lmap hold $holds {format %.3f $hold}] [llength $items] [lmap item [lrange $items 0 3] {
        lassign $item kind how value
        list $kind $how [format %.4g $value]
    }] [lindex $items 8 0] [lindex $items 8 1] $trims
} -result {{0.220 0.720} 16 {{pulse phase 0.22} {drop after 4e-09} {pulse after 4e-09} {drop after 4e-09}} pulse phase {64 64 0 0 127 127 64 64 64 64 0 0 127 127 64 64}}

test onepulse-2.8 {no codes or a code off the trim fail} -body {
    list [catch {onepulse::trim_items [falling] {0.2 0.7} 0.01 {}}] \
         [catch {onepulse::trim_items [falling] {0.2 0.7} 0.01 {64 128}}]
} -result {1 1}

test onepulse-2.9 {the trim lines move halfway between the edges where the code changes} -body {
    set schedule [onepulse::trim_schedule {{pulse 1e-9} {drop 5e-9} {pulse 9e-9} {drop 13e-9} {pulse 17e-9}} {64 64 0 0 127}]
    lmap pair $schedule {list [format %.4g [lindex $pair 0]] [lindex $pair 1]}
} -result {{0 64} {7e-09 0} {1.5e-08 127}}

test onepulse-2.10 {a code for every event, each on the trim, or the schedule fails} -body {
    list [catch {onepulse::trim_schedule {{pulse 1e-9} {drop 5e-9}} {64}}] \
         [catch {onepulse::trim_schedule {} {}}] \
         [catch {onepulse::trim_schedule {{pulse 1e-9} {drop 5e-9}} {64 x}}]
} -result {1 1 1}

# Schedules with close events, typed in tests/cases.

proc close_case {} {
    set handle [open [file join $::root tests cases onepulse_close_events.txt] r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text "\n"] {
        if {![regexp {^\s*#} $line]} { lappend lines $line }
    }
    join $lines "\n"
}

test onepulse-2.5 {a pulse after a dropped edge with a shorter lag keeps its source edge apart} -body {
    set case [dict get [close_case] close]
    set period [expr {[dict get $case period_ps] * 1e-12}]
    set close_base [dict create origin 1.0e-9 period $period \
        delay [expr {[dict get $case delay_ps] * 1e-12}] \
        drop_delay [expr {[dict get $case drop_delay_ps] * 1e-12}]]
    lassign [onepulse::plan $close_base {} 0.0 [dict get $case items]] events phases
    set sources [lmap event $events {lindex $event 1}]
    list [lmap phase $phases {format %.2f $phase}] \
         [lmap this [lrange $sources 0 end-1] that [lrange $sources 1 end] {
             format %.2f [expr {($that - $this) / $period}]
         }]
} -result {{0.50 0.50 0.10} {2.75 2.60}}

test onepulse-2.6 {the first event keeps the first gap after the settling edge} -body {
    lassign [onepulse::plan $base {} 0.0 {{pulse phase 0.05 2}}] events
    set settle [expr {$onepulse::settle_edge * 200e-12 + 90e-12}]
    format %.2f [expr {([lindex $events 0 1] + 90e-12 - $settle) / 200e-12}]
} -result 3.60

# Sweep records with one gap of 0.2 cycle, from 0.30 to 0.50, and no pull.
proc gap_run {} {
    set records {}
    foreach phase {0.0 0.1 0.2 0.3 0.5 0.6 0.7 0.8 0.9} {
        lappend records [list pulse $phase 0.0 0 0]
    }
    dict create records $records origin 1.0e-9 period 200e-12 delay 90e-12
}

test onepulse-2.7 {a sweep's gap over the limit gets one pulse planned into it} -body {
    set events [onepulse::fill_events [gap_run]]
    lmap event $events {
        lassign $event kind source
        list $kind [format %.4f [pulseresp::Fold [expr {($source + 90e-12 - 1.0e-9) / 200e-12}]]]
    }
} -result {{pulse 0.4000}}

test onepulse-2.8 {a sweep without a wide gap gets no pulses} -body {
    set run [gap_run]
    dict lappend run records {pulse 0.4 0.0 0 0}
    onepulse::fill_events $run
} -result {}

# The ss_hot tail: the run stopped 2.2 cycles after the last source edge
# left no crossing clear of the guard after the last centre, and the
# analysis stopped there. The deck's end now leaves one.
proc tail_run {stop_cycles} {
    set case [close_case]
    set period [expr {[dict get $case period_ps] * 1e-12}]
    set centres {}
    foreach {kind source lag} [dict get $case events] {
        lappend centres [expr {($source + $lag) * $period}]
        set last $source
    }
    set stop [expr {$stop_cycles eq "deck" ? [onepulse::stop_time [expr {$last * $period}] $period]
        : ($last + $stop_cycles) * $period}]
    set crossings {}
    for {set k 0} {($k + [dict get $case crossing]) * $period <= $stop} {incr k} {
        lappend crossings [expr {($k + [dict get $case crossing]) * $period}]
    }
    pulseresp::events $crossings $centres [expr {1.5 * $period}]
}

test onepulse-2.9 {a tail of 2.2 cycles after the last edge leaves no clean crossing} -body {
    tail_run 2.2
} -returnCodes error -result {pulseresp: no clean crossing between events 5 and 6}

test onepulse-2.10 {the deck's end leaves a clean crossing after the last event} -body {
    llength [dict get [tail_run deck] events]
} -result 5

# ==============================================================================
# Lock-point figures
# ==============================================================================
# Records in item order: two pulses around each zero, the scan, two peaks.
# Lock points at 0.96 and 0.46, the null 0.5 ps after the first and 0.8 ps
# before the second, 6 GHz. The scan reads the null to the midpoint of its
# neighbours, 0.617 and -0.583 ps.

set period 166.667e-12
set onepulse::scan_count 6
set onepulse::scan_step_ps 0.6
proc point_records {zero null_ps {wrong -1} {reverse 0}} {
    set step [expr {0.6e-12 / $::period}]
    set records [list [list pulse [pulseresp::Fold [expr {$zero - 0.02}]] 0.012 0 0] \
                      [list pulse [pulseresp::Fold [expr {$zero + 0.02}]] -0.012 0 0]]
    set null [expr {$null_ps * 1e-12 / $::period}]
    for {set k 0} {$k < $onepulse::scan_count} {incr k} {
        set offset [expr {($k - ($onepulse::scan_count - 1) / 2.0) * $step + 0.0001}]
        set fast [expr {($offset > $null) ^ $reverse}]
        if {$k == $wrong} { set fast [expr {!$fast}] }
        lappend records [list drop [pulseresp::Fold [expr {$zero + $offset}]] 0.001 $fast 0]
    }
    lappend records [list pulse [pulseresp::Fold [expr {$zero - 0.2}]] 0.10 0 0]
    lappend records [list pulse [pulseresp::Fold [expr {$zero + 0.2}]] -0.12 0 0]
    return $records
}

test onepulse-3.1 {null errors of both lock points, with their signs} -body {
    set records [concat [point_records 0.96 0.5] [point_records 0.46 -0.8]]
    set figures [onepulse::point_figures $records $period]
    list [lmap value [dict get $figures zeros] {format %.3f $value}] \
         [lmap value [dict get $figures errors_ps] {format %.2f $value}] \
         [dict get $figures wrong] \
         [format %.1f [expr {[dict get $figures range range_hz] / 1e6}]]
} -result {{0.960 0.460} {0.62 -0.58} 0 55.0}

test onepulse-3.2 {a stray scan edge is counted and leaves the null in place} -body {
    set figures [onepulse::point_figures [concat [point_records 0.96 0.0 0] [point_records 0.46 0.0]] $period]
    list [dict get $figures wrong] [format %.2f [lindex [dict get $figures errors_ps] 0]]
} -result {1 0.02}

test onepulse-3.3 {a run with a record missing fails} -body {
    set records [concat [point_records 0.96 0.5] [lrange [point_records 0.46 -0.8] 0 end-1]]
    onepulse::point_figures $records $period
} -returnCodes error -match glob -result {*records, not*}

test onepulse-3.5 {a sampler that reads fast behind its null counts every scan edge wrong} -body {
    set records [concat [point_records 0.96 0.5 -1 1] [point_records 0.46 -0.8]]
    dict get [onepulse::point_figures $records $period] wrong
} -result 6

test onepulse-3.6 {pulses beside their lock point and a scan above its null are told apart} -body {
    set first [point_records 0.96 3.0]
    set second [point_records 0.46 -3.0]
    lset first 1 2 0.005
    dict get [onepulse::point_figures [concat $first $second] $period] status
} -result {outside below}

test onepulse-3.7 {a scan wholly on the fast side reads below} -body {
    dict get [onepulse::point_figures [concat [point_records 0.96 -3.0] [point_records 0.46 0.0]] $period] status
} -result {below ok}

test onepulse-3.8 {a scan wholly on the slow side reads above} -body {
    dict get [onepulse::point_figures [concat [point_records 0.96 0.0] [point_records 0.46 3.0]] $period] status
} -result {ok above}

test onepulse-3.9 {a null beyond either end of a scan is bounded by that end} -body {
    set figures [onepulse::point_figures [concat [point_records 0.96 -3.0] [point_records 0.46 3.0]] $period]
    list [format %.2f [lindex [dict get $figures bounds_ps] 0]] \
         [format %.2f [lindex [dict get $figures bounds_ps] 1]]
} -result {-1.48 1.52}

test onepulse-3.4 {the branches of a known response} -body {
    set response {}
    for {set k 0} {$k < 40} {incr k} {
        set phase [expr {$k / 40.0}]
        lappend response [list $phase [expr {-0.1 * sin(4 * acos(-1) * ($phase - 0.05))}]]
    }
    lmap branch [onepulse::branches $response] {lmap value $branch {format %.3f $value}}
} -result {{0.050 0.925 0.175} {0.550 0.425 0.675}}

# ==============================================================================
# Peaks of a seeded run
# ==============================================================================

test onepulse-4.1 {peak items visit the lock point before each peak} -body {
    lmap item [onepulse::peak_items {0.96 0.80 1.15}] {
        lassign $item kind how phase gap
        list $kind [format %.2f $phase] $gap
    }
} -result {{pulse 0.96 2} {pulse 0.80 2} {pulse 0.96 2} {pulse 0.15 2}}

proc peak_records {greatest least} {
    list [list pulse 0.96 0.001 0 0] [list pulse 0.80 $greatest 0 0] \
         [list pulse 0.96 -0.002 0 0] [list pulse 0.15 $least 0 0]
}

test onepulse-4.2 {the lock range of a peak run comes from its two peaks} -body {
    set figures [onepulse::peak_figures [peak_records 0.10 -0.12]]
    list [dict get $figures greatest] [dict get $figures least] \
         [format %.1f [expr {[dict get $figures range low_hz] / 1e6}]] \
         [format %.1f [expr {[dict get $figures range high_hz] / 1e6}]]
} -result {{0.80 0.10} {0.15 -0.12} -25.0 30.0}

test onepulse-4.3 {peaks in the wrong order fail} -body {
    onepulse::peak_figures [peak_records -0.12 0.10]
} -returnCodes error -match glob -result {*less than the one at the least*}

test onepulse-4.4 {a peak run with a pulse missing fails} -body {
    onepulse::peak_figures [lrange [peak_records 0.10 -0.12] 0 2]
} -returnCodes error -match glob -result {*not 4 pulses*}

test onepulse-4.5 {a dropped edge in place of a peak pulse fails} -body {
    set records [peak_records 0.10 -0.12]
    lset records 3 0 drop
    onepulse::peak_figures $records
} -returnCodes error -match glob -result {*not 4 pulses*}

# ==============================================================================
# Time step of a corner
# ==============================================================================
# The corner comes from the environment, as signoff sets it.

set runs [makeDirectory onepulse_runs]
set header [makeFile "* header" step_header.sp $runs]
set netlist [makeFile "* cells" step_cells.sp $runs]
proc with_corner {name body} {
    set saved [array get ::env SIGNOFF_*]
    foreach {key value} [list CORNER $name PROCESS tt VDD 0.7 TEMP 25 RES_SCALE 1 \
            CAP_SCALE 1 DIR $::runs HEADER $::header NETLIST $::netlist] {
        set ::env(SIGNOFF_$key) $value
    }
    set status [catch {uplevel 1 $body} result]
    foreach key [array names ::env SIGNOFF_*] { unset ::env($key) }
    array set ::env $saved
    return -code $status $result
}

test onepulse-5.1 {each corner has its own step and an unknown one the least} -body {
    lmap name {tt ss_hot ff_cold nocorner} {
        with_corner $name { format %.3g [expr {[onepulse::step] * 1e12}] }
    }
} -result {3.3 3.3 2 2}

test onepulse-5.2 {the step scale halves every deck's step} -body {
    set onepulse::step_scale 0.5
    set value [with_corner tt { onepulse::step }]
    set onepulse::step_scale 1.0
    format %.3g [expr {$value * 1e12}]
} -result 1.65

test onepulse-5.3 {a stalled deck raises the stall error code} -body {
    with_corner ff_cold { catch {onepulse::Stalled fit_b3} message options }
    list [dict get $options -errorcode] $message
} -result {{ONEPULSE STALLED} {onepulse: fit_b3 stopped on timestep too small at 2 ps}}

# osc::run is replaced by one that leaves a deck at half the step, as the
# oscillator bench's own retry does.
test onepulse-5.4 {a fit that osc ran again at half the step fails as stalled} -setup {
    rename osc::run osc::run_saved
    proc osc::run {runs} {
        set step [expr {$osc::fixed_step * [lindex $::osc_scale 0]}]
        foreach {name skip points} $runs {
            set path [file join [dict get [bench::corner] dir] $osc::folder $name $name.sp]
            bench::write $path [format "* deck\n.control\ntran %.4g 1e-9 0 %.4g uic\n.endc\n" \
                [expr {$step / 10}] $step]
        }
        return {}
    }
} -body {
    set result {}
    foreach ::osc_scale {1.0 0.5} {
        with_corner tt {
            set status [catch {onepulse::Osc_run {fit_b0 1 {}}} message options]
            lappend result $status [expr {$status ? [lrange [dict get $options -errorcode] 0 1] : ""}]
        }
    }
    set result
} -cleanup {
    rename osc::run {}
    rename osc::run_saved osc::run
} -result {0 {} 1 {ONEPULSE STALLED}}

test onepulse-5.5 {the fit leaves the oscillator bench's own step as it was} -setup {
    rename osc::run osc::run_saved
    proc osc::run {runs} {
        foreach {name skip points} $runs {
            set path [file join [dict get [bench::corner] dir] $osc::folder $name $name.sp]
            bench::write $path [format "tran %.4g 1e-9 0 %.4g uic\n" \
                [expr {$osc::fixed_step / 10}] $osc::fixed_step]
        }
        return {}
    }
} -body {
    set before [list $osc::max_step $osc::fixed_step $osc::steps_per_cycle]
    with_corner tt { onepulse::Osc_run {fit_b0 1 {}} }
    expr {$before eq [list $osc::max_step $osc::fixed_step $osc::steps_per_cycle]}
} -cleanup {
    rename osc::run {}
    rename osc::run_saved osc::run
} -result 1

test onepulse-5.6 {events closer than two cycles fail in the deck} -setup {
    rename osc::netlist osc::netlist_saved
    proc osc::netlist {} { return "* ring\nXinj a b inj_switch\nXbb c d bb_sampler\n" }
} -body {
    with_corner tt {
        onepulse::deck 0 1 103 200e-12 {{pulse 1.8e-9} {pulse 2.15e-9}} {}
    }
} -cleanup {
    rename osc::netlist {}
    rename osc::netlist_saved osc::netlist
} -returnCodes error -match glob -result {*1.75 ring cycles after the one before, under 1.90*}

removeDirectory onepulse_runs
cleanupTests
