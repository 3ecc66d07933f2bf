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
} -result {{} 12}

test model-deck-edges {edges fall 2 ns after the first at 4 ns spacing} -body {
    lmap time [list [model_deck::edge_time 0] [model_deck::edge_time 3] [model_deck::fall_time 3]] {
        format %.4g $time
    }
} -result {2e-09 1.4e-08 1.2e-08}

test model-deck-request {a request rises on the falling edge before its edge and falls on the next} -body {
    set text [deck requests {50 5}]
    regexp -line {^Vreq\s+pm_req\s+0\s+pwl\((.*)\)$} $text -> points
    lrange $points 2 end
} -result {2e-07 0 2.00001e-07 0.7 2.04e-07 0.7 2.04001e-07 0}

test model-deck-ratio-bits {the ratio index appears on its three bits} -body {
    set text [deck requests {50 5}]
    set levels {}
    foreach bit {r2 r1 r0} {
        regexp -line "^V$bit\\s+$bit\\s+0\\s+pwl\\((.*)\\)\$" $text -> points
        lappend levels [lindex $points end]
    }
    set levels
} -result {0.7 0 0.7}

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

cleanupTests
