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
        temp {0 25} offset {0 0} seed 1] [dict create {*}$args]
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
# Jitter sequence
# ==============================================================================

test model-deck-noise-times {one value a cycle from time 0, on the falling edges} -body {
    set lines [split [model_deck::noise_lines 3 7] "\n"]
    list [llength $lines] [lmap line $lines {lindex $line 0}]
} -result {4 {0 4e-09 8e-09 1.2e-08}}

test model-deck-noise-moments {the values are unit normals about zero} -body {
    set sum 0.0
    set squares 0.0
    set count 20000
    foreach line [split [model_deck::noise_lines [expr {$count - 1}] 3] "\n"] {
        set value [lindex $line 1]
        set sum [expr {$sum + $value}]
        set squares [expr {$squares + $value * $value}]
    }
    set mean [expr {$sum / $count}]
    set rms [expr {sqrt($squares / $count - $mean * $mean)}]
    list [expr {abs($mean) < 0.03}] [expr {abs($rms - 1.0) < 0.03}]
} -result {1 1}

test model-deck-noise-seed {a seed gives the same sequence again and another seed another} -body {
    list [expr {[model_deck::noise_lines 50 5] eq [model_deck::noise_lines 50 5]}] \
         [expr {[model_deck::noise_lines 50 5] eq [model_deck::noise_lines 50 6]}]
} -result {1 0}

test model-deck-noise-garbled {a seed that is not a positive integer fails} -body {
    model_deck::noise_lines 50 1.5
} -returnCodes error -match glob -result {*jitter seed '1.5'*}

test model-deck-noise-source {the ring reads the jitter file and the trim bits} -body {
    set text [model_deck::deck test [ringfit::typed] [scenario] c.txt k.txt /tmp/n.txt]
    list [regexp -line {^\.model jitter_source filesource file="/tmp/n.txt" .*amplstep=true$} $text] \
         [regexp -line {^Nring .* t6 t5 t4 t3 t2 t1 t0$} $text] [regexp -line {^\+ +pd inj temp off noise } $text] \
         [llength [regexp -all -inline -line {^Adac_t\d} $text]]
} -result {1 1 1 7}

test model-deck-noise-missing {a scenario without a jitter seed fails} -body {
    model_deck::deck test [ringfit::typed] [dict remove [scenario] seed]
} -returnCodes error -match glob -result {*lacks seed*}

test model-deck-pol {the ring takes bb_pol's flips and their movement from the parameters} -body {
    set params [dict merge [ringfit::typed] {pol_up 0.3286 pol_down 0.8291 pol_up_step_s 3.93e-13
                                             pol_down_step_s 3.87e-13}]
    set text [model_deck::deck test $params [scenario]]
    lmap name {pol_up pol_down pol_up_step pol_down_step} {
        lindex [regexp -line -inline "^\\+ $name=\\S+\$" $text] 0
    }
} -result {{+ pol_up=0.3286} {+ pol_down=0.8291} {+ pol_up_step=3.93e-13} {+ pol_down_step=3.87e-13}}

test model-deck-pol-missing {parameters without bb_pol's flips fail before a deck is written} -body {
    model_deck::deck test [dict remove [ringfit::typed] pol_up] [scenario]
} -returnCodes error -match glob -result {*lacks pol_up*}

# ==============================================================================
# Settling from a phase error
# ==============================================================================
# Inside the pull's linear part each pulse takes back pull_slope of the error,
# so an error decays by exactly 1 - pull_slope a pulse (0.5 with the typed
# pull).

proc settle_run {error_cycles args} {
    global root
    set codes [dict create band 0 coarse 16 fine 73 n 24 error_cycles $error_cycles]
    model_deck::settle_run [file join $root build model tests settle] [ringfit::typed] \
        [dict merge $codes [dict create {*}$args]]
}

proc rounded {values} {
    lmap value $values {format %.5f $value}
}

test model-deck-settle-decay {an error of 0.05 cycle halves at every pulse} -body {
    set result [settle_run 0.05 cycles 4]
    list [rounded [dict get $result errors]] [llength [dict get $result times]]
} -result {{0.05000 0.02500 0.01250 0.00625} 4}

test model-deck-settle-sign {an error the other way gives errors of the other sign} -body {
    rounded [dict get [settle_run -0.08 cycles 4] errors]
} -result {-0.08000 -0.04000 -0.02000 -0.01000}

test model-deck-settle-times {pulse times are the delayed reference edges from edge 0} -body {
    set times [dict get [settle_run 0.12] times]
    list [format %.4g [expr {[lindex $times 0] - [model_deck::edge_time 0]}]] \
         [format %.4g [expr {[lindex $times 1] - [lindex $times 0]}]] [llength $times]
} -result {0 4e-09 6}

test model-deck-settle-far {a ratio the codes cannot hold fails} -body {
    settle_run 0.05 n 12
} -returnCodes error -match glob -result {*beyond the pull*}

test model-deck-settle-missing {a run without codes fails} -body {
    model_deck::settle_run [file join $root build model tests settle] [ringfit::typed] \
        {band 0 coarse 16 n 24 error_cycles 0.1}
} -returnCodes error -match glob -result {*lacks fine*}

test model-deck-settle-garbled {an error that is not a number fails before any run} -body {
    settle_run 0.1x
} -returnCodes error -match glob -result {*error_cycles '0.1x' is not a number*}

test model-deck-settle-short {a run of fewer than three pulses fails} -body {
    settle_run 0.05 cycles 2
} -returnCodes error -match glob -result {*fewer than 3 pulses*}

test model-deck-settle-half {an error of half a cycle fails} -body {
    settle_run -0.5
} -returnCodes error -match glob -result {*not below half a cycle*}

cleanupTests
