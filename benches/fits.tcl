#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# fits.tcl    block runs of the ring model at one corner
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib fits.tcl]

namespace eval fitsbench {
    variable temps   {-20 45 110}
    variable targets {3g 3.0e9 6g 6.0e9}
}

# ==============================================================================
# Sequence
# ==============================================================================

proc fitsbench::main {} {
    variable temps
    variable targets
    set cpu_start [bench::cpu_children]
    set wall_start [clock milliseconds]
    set temp [dict get [bench::corner] temp]

    # free-running frequency
    set mark [bench::cpu_children]
    set points [fits::freq_points $temps]
    set cpu_points [expr {[bench::cpu_children] - $mark}]
    foreach record $points {
        lassign $record at band coarse fine freq
        bench::figure [format "f_%s_b%d_c%d_f%d_ghz" [fits::Tag $at] $band $coarse $fine] \
            [expr {$freq / 1e9}]
    }

    # codes at the corner's temperature
    set codes [dict create]
    foreach {label target} $targets {
        set choice [fits::codes_for $points $temp $target]
        dict set codes $label $choice
        foreach key {band coarse fine} {
            bench::figure ${key}_$label [dict get $choice $key]
        }
    }

    # code lag both ways
    set cpu_lag {}
    foreach {name from to} {up 3g 6g down 6g 3g} {
        set mark [bench::cpu_children]
        set lag [fits::code_lag [dict get $codes $from] [dict get $codes $to]]
        lappend cpu_lag [expr {[bench::cpu_children] - $mark}]
        bench::figure tau_${name}_ns [dict get $lag tau_ns]
        bench::figure settle_${name}_ns [dict get $lag settle_ns]
        bench::figure from_${name}_ghz [expr {[dict get $lag from_hz] / 1e9}]
        bench::figure to_${name}_ghz [expr {[dict get $lag to_hz] / 1e9}]
        bench::figure fine_step_${name}_mhz [expr {[dict get $lag fine_step_hz] / 1e6}]
        bench::figure fit_residual_${name}_pct [expr {100 * [dict get $lag fit_rms_hz]
            / abs([dict get $lag to_hz] - [dict get $lag from_hz])}]
    }

    # period split at the 6.0 GHz codes
    set mark [bench::cpu_children]
    set split [fits::period_split {*}[dict values [dict get $codes 6g]]]
    set cpu_split [expr {[bench::cpu_children] - $mark}]
    bench::figure period_split $split

    bench::figure cpu_points_s $cpu_points
    bench::figure cpu_lag_up_s [lindex $cpu_lag 0]
    bench::figure cpu_lag_down_s [lindex $cpu_lag 1]
    bench::figure cpu_split_s $cpu_split
    bench::figure cpu_s [expr {[bench::cpu_children] - $cpu_start}]
    bench::figure wall_s [expr {([clock milliseconds] - $wall_start) / 1000.0}]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {fitsbench::main} message]} {
        puts stderr "fits: $message"
        exit 1
    }
}
