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

cleanupTests
