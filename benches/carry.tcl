#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# carry.tcl    coarse band overlap across the banks' major carry
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches osc.tcl]

namespace eval carry {
    # Stage k takes floor((C + k) / 3), so each stage's bank steps from 7
    # to 8, its only carry through all four lines, between C = 21 and 24.
    variable band 2
    variable span {20 25}

    # Windows take the slow hot corner's band 2 periods plus 5%, and the
    # step holds at least 40 points a cycle at the fast cold corner.
    variable step 4.5e-12
}

# ==============================================================================
# Sequence
# ==============================================================================

proc carry::main {} {
    variable band
    variable span
    variable step

    set cpu_start [bench::cpu_children]
    set wall_start [clock milliseconds]

    # one run up at F = 0 and back down at F = 189, first code repeated
    set osc::sweep_spans [list $span]
    set osc::fixed_step $step
    set runs [osc::sweep_runs $band [lindex $osc::top_slow $band] [lindex $osc::bottom_slow $band]]
    set results [osc::run $runs]

    lassign $runs name
    set values [dict get $results $name]
    set first [lindex $values 0 0]
    set again [lindex $values end 0]
    set drift [expr {abs($again - $first) / $first}]
    if {$drift > $osc::history_tolerance} {
        error [format "carry: %s gives %.6g and then %.6g GHz at its first code" \
            $name [expr {$first / 1e9}] [expr {$again / 1e9}]]
    }
    lassign [osc::band_ends [lrange $values 0 end-1]] high low
    if {[llength $high] != [lindex $span 1] - [lindex $span 0] + 1} {
        error "carry: the run gave [llength $high] coarse codes"
    }

    bench::figure overlap_min [osc::overlap $low $high]
    bench::figure f_high_ghz [expr {[lindex $high 0] / 1e9}]
    bench::figure f_low_ghz [expr {[lindex $low end] / 1e9}]
    bench::figure history_ppm [expr {$drift * 1e6}]
    bench::figure cpu_s [expr {[bench::cpu_children] - $cpu_start}]
    bench::figure wall_s [expr {([clock milliseconds] - $wall_start) / 1000.0}]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {carry::main} message]} {
        puts stderr "carry: $message"
        exit 1
    }
}
