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

# calibration judged only when it ended before the bench's window

proc calibration_result {done fail} {
    set length [expr {$model::cal_cycles + 10}]
    set flags [lrepeat $length 0]
    if {$done >= 0} {
        set flags [lreplace $flags $done end {*}[lrepeat [expr {$length - $done}] 1]]
    }
    set failed [lrepeat $length 0]
    if {$fail} {
        lset failed end 1
    }
    dict create cal_done $flags cal_fail $failed tables {{request {}}}
}

test model-cal-window-late {a calibration that ends inside the settle window counts every entry} -body {
    set late [expr {$model::cal_cycles - $model::settle_cycles + 1}]
    model::cal_errors {} [calibration_result $late 0] 25
} -output "note: calibration at 25 C ended on cycle [expr {$model::cal_cycles - $model::settle_cycles + 1}], later than the [expr {$model::cal_cycles - $model::settle_cycles}] that the bench allows\n" -result 7

test model-cal-window-last {a calibration ending on the window's last cycle goes on to the table} -body {
    set last [expr {$model::cal_cycles - $model::settle_cycles}]
    list [catch {model::cal_errors {} [calibration_result $last 0] 25} message] $message
} -result {1 {model: the first table printed is 'request', not the calibrated one}}

test model-cal-window-never {a calibration that never ends counts every entry} -body {
    model::cal_errors {} [calibration_result -1 0] 25
} -output "note: calibration at 25 C failed or did not end\n" -result 7

test model-cal-window-failed {cal_fail counts every entry, however early calibration ended} -body {
    model::cal_errors {} [calibration_result 100 1] 25
} -output "note: calibration at 25 C failed or did not end\n" -result 7

cleanupTests
