#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# phasestep_run.tcl    reference phase step at N = 24, one corner
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib phasestep.tcl]

namespace eval phasestep_run {
    variable ratio 24

    # A quarter cycle would put the ring on the watershed between the two
    # lock points of the differential injection, half a cycle apart. An
    # eighth lands where the pull of that half-cycle-periodic response is
    # near its peak and still well inside the lock point's own basin.
    variable step_cycles 0.125
}

proc phasestep_run::main {} {
    variable ratio
    variable step_cycles

    # codes, searched unless given as band, coarse and fine
    set before [bench::cpu_seconds]
    if {[llength $::argv] == 3} {
        lassign $::argv band coarse fine
        set free [loop::free_run $band $coarse $fine [expr {$ratio * $loop::f_ref}]]
    } else {
        lassign [loop::pick_band] band f_mid
        lassign [loop::pick_codes $band $f_mid] coarse fine free
    }
    set search [expr {[bench::cpu_seconds] - $before}]

    set result [phasestep::transistors $band $coarse $fine $ratio $step_cycles]

    bench::figure band $band
    bench::figure code_c $coarse
    bench::figure code_f $fine
    bench::figure f_free_ghz [expr {[dict get $free frequency] * 1e-9}]
    bench::figure step_cycles $step_cycles
    bench::figure lock_error [dict get $result lock_error]
    set index 0
    foreach value [dict get $result pre_errors] {
        bench::figure pre_error_$index $value
        incr index
    }
    set step_at [dict get $result step_at_s]
    set index 0
    foreach time [dict get $result times] value [dict get $result errors] {
        bench::figure pulse_ns_$index [expr {($time - $step_at) * 1e9}]
        bench::figure error_$index $value
        incr index
    }
    bench::figure settle_ns [dict get $result settle_ns]
    bench::figure cpu_search_s $search
    bench::figure cpu_step_s [dict get $result cpu_s]
    bench::figure cpu_s [bench::cpu_seconds]
}

if {[info script] eq $::argv0} {
    if {[catch {phasestep_run::main} message]} {
        puts stderr $message
        exit 1
    }
}
