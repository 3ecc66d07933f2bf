# ------------------------------------------------------------------------------
# model_bench.test    ratio-change plan of the model bench
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set argv0 [file join $root tests model_bench.test]
source [file join $root benches model.tcl]

test model-circuit-pairs {every ordered pair of ratios once, none to itself} -body {
    set pairs [model::circuit 3]
    list [llength $pairs] [llength [lsort -unique $pairs]] \
         [llength [lsearch -all -inline -regexp $pairs {^(\d) \1$}]]
} -result {42 42 0}

test model-circuit-chain {each change starts where the last ended, from the start index} -body {
    set pairs [model::circuit 6]
    set at 6
    set broken 0
    foreach pair $pairs {
        lassign $pair from to
        if {$from != $at} {
            incr broken
        }
        set at $to
    }
    list $broken [lindex $pairs 0 0] $at
} -result {0 6 6}

test model-changes-offsets {the offset steps by phase / 8 after each request, in time order} -body {
    lassign [model::changes 0 1000 {3}] requests offset plan stop
    set times [lmap {time value} $offset {set time}]
    set values [lmap {time value} $offset {set value}]
    list [llength $requests] [expr {$times eq [lsort -real $times]}] \
         [format %.4f [lindex $values end]] [lindex $plan 1] $stop
} -result {84 1 15.7500 {1048 1 2 3} 3016}

# one-pulse sweep run again at a smaller step

source [file join $root benches lib onepulse.tcl]

proc stalling_response {stalls} {
    set ::calls {}
    proc ::onepulse::response {band coarse fine args} [format {
        lappend ::calls $onepulse::step_scale
        if {[llength $::calls] <= %d} {
            return -code error -errorcode {ONEPULSE STALLED} "onepulse: sweep stopped on timestep too small"
        }
        return [list [list 0.25 0.01 0 1]]
    } $stalls]
}

test model-response-retry {a stalled sweep runs once more at 0.8 of the step, which is then restored} -setup {
    rename ::onepulse::response ::saved_response
    stalling_response 1
} -body {
    set records [model::response 0 1 2 -phases 32]
    list $records $::calls $onepulse::step_scale
} -cleanup {
    rename ::onepulse::response {}
    rename ::saved_response ::onepulse::response
} -result {{{0.25 0.01 0 1}} {1.0 0.8} 1.0}

test model-response-stalls-twice {a second stall fails with the sweep's error} -setup {
    rename ::onepulse::response ::saved_response
    stalling_response 2
} -body {
    list [catch {model::response 0 1 2} message options] $message \
        [lrange [dict get $options -errorcode] 0 1] $::calls $onepulse::step_scale
} -cleanup {
    rename ::onepulse::response {}
    rename ::saved_response ::onepulse::response
} -result {1 {onepulse: sweep stopped on timestep too small} {ONEPULSE STALLED} {1.0 0.8} 1.0}

test model-response-other-error {any other error fails at once, without a second run} -setup {
    rename ::onepulse::response ::saved_response
    set ::calls {}
    proc ::onepulse::response {args} {
        lappend ::calls $onepulse::step_scale
        error "onepulse: no clean crossing"
    }
} -body {
    list [catch {model::response 0 1 2} message] $message $::calls
} -cleanup {
    rename ::onepulse::response {}
    rename ::saved_response ::onepulse::response
} -result {1 {onepulse: no clean crossing} 1.0}

cleanupTests
