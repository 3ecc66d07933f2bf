# ------------------------------------------------------------------------------
# model_deck.test    deck text of the phase-domain model
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib tcl bench.tcl]
source [file join $root lib tcl ringfit.tcl]
source [file join $root benches lib model_deck.tcl]

proc scenario {args} {
    dict merge [dict create cycles 100 release 4 ratio 0 search_top 0 requests {50 6} \
        temp {0 25} offset {0 0}] [dict create {*}$args]
}

proc deck {args} {
    model_deck::deck test [ringfit::typed] [scenario {*}$args]
}

test model-deck-bridge-delays {every bridge and the logic carry explicit delays} -body {
    set text [deck]
    set missing {}
    foreach line [split $text "\n"] {
        if {[regexp {^\.model (\S+) adc_bridge} $line -> name]
            && !([regexp {rise_delay=\S+} $line] && [regexp {fall_delay=\S+} $line])} {
            lappend missing $name
        }
        if {[regexp {^\.model (\S+) dac_bridge} $line -> name]
            && !([regexp {t_rise=\S+} $line] && [regexp {t_fall=\S+} $line])} {
            lappend missing $name
        }
        if {[regexp {^\.model (\S+) d_cosim} $line -> name] && ![regexp { delay=\S+} $line]} {
            lappend missing $name
        }
    }
    list $missing [llength [regexp -all -inline -line {^\.model \S+ (adc_bridge|dac_bridge|d_cosim)} $text]]
} -result {{} 8}

test model-deck-clock {the logic's clock turns 20 ps after each reference edge} -body {
    lrange [split [model_deck::clock_lines 1.2e-08] "\n"] 0 end
} -result {{0 0s} {2.02e-09 1s} {4.02e-09 0s} {6.02e-09 1s} {8.02e-09 0s} {1.002e-08 1s} {1.202e-08 0s}}

test model-deck-clock-source {the deck reads the clock from the file it is given} -body {
    regexp -line -inline {^\.model clock d_source.*$} [model_deck::deck test [ringfit::typed] [scenario] /tmp/c.txt]
} -result {{.model clock d_source input_file="/tmp/c.txt"}}

test model-deck-edges {edges fall 2 ns after the first at 4 ns spacing} -body {
    lmap time [list [model_deck::edge_time 0] [model_deck::edge_time 3] [model_deck::fall_time 3]] {
        format %.4g $time
    }
} -result {2e-09 1.4e-08 1.2e-08}

test model-deck-request {a request rises 1 ps after the falling edge before its edge and falls a cycle on} -body {
    set lines [split [model_deck::control_lines [scenario requests {50 5}]] "\n"]
    lmap line [lrange $lines 2 end] {lrange $line 0 2}
} -result {{2.00001e-07 1s 1s} {2.04001e-07 1s 0s}}

test model-deck-ratio-bits {the ratio index appears on its three bits with the request} -body {
    set lines [split [model_deck::control_lines [scenario ratio 3 requests {50 5}]] "\n"]
    list [lrange [lindex $lines 0] 3 5] [lrange [lindex $lines 2] 3 5] [lrange [lindex $lines 3] 3 5]
} -result {{0s 1s 1s} {1s 0s 1s} {1s 0s 1s}}

test model-deck-reset {reset releases 1 ps after the falling edge before the release edge} -body {
    set lines [split [model_deck::control_lines [scenario release 4 search_top 1 requests {}]] "\n"]
    list [lindex $lines 0] [lindex $lines 1] [llength $lines]
} -result {{0 0s 0s 0s 0s 0s 1s} {1.6001e-08 1s 0s 0s 0s 0s 1s} 2}

test model-deck-requests-order {requests given out of order still give controls in time order} -body {
    set lines [split [model_deck::control_lines [scenario requests {70 2 50 5}]] "\n"]
    set times [lmap line $lines {lindex $line 0}]
    expr {$times eq [lsort -real $times] && [llength $times] == 6}
} -result 1

test model-deck-late-request {a request beyond the run fails} -body {
    deck requests {100 3}
} -returnCodes error -match glob -result {*outside the run*}

test model-deck-missing-key {a scenario without temperatures fails} -body {
    model_deck::deck test [ringfit::typed] [dict remove [scenario] temp]
} -returnCodes error -match glob -result {*lacks temp*}

test model-deck-log {a log without the logic's start echo fails} -body {
    model_deck::check_log "Circuit: test\nNo. of Data Rows : 10\n" 0
} -returnCodes error -match glob -result {*start echo*}

test model-deck-log-marker {a log with a cosim failure marker fails} -body {
    model_deck::check_log "model_logic: start\nError: time reversal (1 -> 0) in shim\n" 0
} -returnCodes error -match glob -result {*time reversal*}

test model-deck-vtime-equal {a cosim time equal to the accepted time passes} -body {
    model_deck::check_log "model_logic: start\nInstance: alogic   Message: XSPICE time is behind vtime:\nXSPICE 0.00108\nCosim  0.00108\n" 0
} -result {}

test model-deck-vtime-ahead {a cosim time after the accepted time fails} -body {
    model_deck::check_log "model_logic: start\nInstance: alogic   Message: XSPICE time is behind vtime:\nXSPICE 0.00107\nCosim  0.00108\n" 0
} -returnCodes error -match glob -result {*ran ahead*}

# status lines of the logic
proc status_log {args} {
    set lines {"model_logic: start"}
    foreach {edge locked done fail} $args {
        lappend lines "model_logic: status edge $edge locked $locked done $done fail $fail"
    }
    join $lines "\n"
}

test model-deck-status-hold {each status holds from its own edge to the next} -body {
    set result [model_deck::status [status_log 0 0 0 0 3 1 0 0 5 0 1 0 6 1 1 1] 8]
    list [dict get $result locked] [dict get $result cal_done] [dict get $result cal_fail]
} -result {{0 0 0 1 1 0 1 1} {0 0 0 0 0 1 1 1} {0 0 0 0 0 0 1 1}}

test model-deck-status-beyond {a change after the last cycle is dropped} -body {
    dict get [model_deck::status [status_log 0 1 0 0 4 0 0 0] 3] locked
} -result {1 1 1}

test model-deck-status-first {a log without the status of edge 0 fails} -body {
    model_deck::status [status_log 2 1 0 0] 4
} -returnCodes error -match glob -result {*no status for edge 0*}

test model-deck-status-order {a status line that goes back in edges fails} -body {
    model_deck::status [status_log 0 0 0 0 5 1 0 0 4 0 0 0] 8
} -returnCodes error -match glob -result {*out of order*}

test model-deck-status-garbled {a status line with a level other than 0 or 1 fails} -body {
    model_deck::status "[status_log 0 0 0 0]\nmodel_logic: status edge 3 locked x done 0 fail 0" 8
} -returnCodes error -match glob -result {*not understood*}

# ==============================================================================
# Phase step
# ==============================================================================
# Inside the pull's linear part each pulse takes back pull_slope of the error,
# so a step decays by exactly 1 - pull_slope a pulse (0.5 with the typed pull).

proc step_run {step_cycles args} {
    global root
    set codes [dict create band 0 coarse 16 fine 73 n 24 step_cycles $step_cycles]
    model_deck::phase_step [file join $root build model tests step] [ringfit::typed] \
        [dict merge $codes [dict create {*}$args]]
}

proc rounded {values} {
    lmap value $values {format %.5f $value}
}

test model-deck-step-decay {a step of 0.05 cycle halves at every pulse after it} -body {
    set result [step_run 0.05]
    list [rounded [dict get $result errors]] [llength [dict get $result times]]
} -result {{0.05000 0.02500 0.01250 0.00625} 4}

test model-deck-step-sign {a step the other way gives errors of the other sign} -body {
    rounded [dict get [step_run -0.08 edge 2 cycles 7] errors]
} -result {-0.08000 -0.04000 -0.02000 -0.01000}

test model-deck-step-times {pulse times are the delayed reference edges after the step} -body {
    set result [step_run 0.12]
    set times [dict get $result times]
    list [format %.4g [expr {[lindex $times 0] - [model_deck::edge_time 2]}]] \
         [format %.4g [expr {[lindex $times 1] - [lindex $times 0]}]] \
         [format %.4g [dict get $result step_at_s]]
} -result {2e-11 4e-09 7e-09}

test model-deck-step-far {a ratio the codes cannot hold fails} -body {
    step_run 0.05 n 12
} -returnCodes error -match glob -result {*beyond the pull*}

test model-deck-step-missing {a step without codes fails} -body {
    model_deck::phase_step [file join $root build model tests step] [ringfit::typed] \
        {band 0 coarse 16 n 24 step_cycles 0.1}
} -returnCodes error -match glob -result {*lacks fine*}

test model-deck-step-garbled {a step size that is not a number fails before any run} -body {
    step_run 0.1x
} -returnCodes error -match glob -result {*step_cycles '0.1x' is not a number*}

test model-deck-step-short {a step that leaves fewer than three pulses fails} -body {
    step_run 0.05 edge 3 cycles 6
} -returnCodes error -match glob -result {*fewer than 3 pulses*}

cleanupTests
