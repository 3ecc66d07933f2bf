#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# logic.tcl    logic bench and reset test in Icarus
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib tcl bench.tcl]

namespace eval logic {
    variable root $::root

    # packages first, then the blocks of the model
    variable model_files {
        ring_fit.sv bench_report.sv ring_model.sv div_model.sv bb_sampler_model.sv
        fd_rot_model.sv out_buf_model.sv analog_model.sv model_checks.sv
    }
}

# ==============================================================================
# Transcript of tb_logic
# ==============================================================================
# Every line is a case result, a note, a figure or blank. The summary must
# agree with the case lines: as many cases as lines, and failures zero
# exactly when no case failed.

proc logic::parse {text} {
    set cases {}
    set figures [dict create]
    set row 0
    foreach line [split $text "\n"] {
        incr row
        set line [string trimright $line]
        if {$line eq ""} continue
        if {[regexp {^case ([A-Za-z0-9_]+): PASS$} $line -> name]} {
            set result pass
            set reason ""
        } elseif {[regexp {^case ([A-Za-z0-9_]+): FAIL (\S.*)$} $line -> name reason]} {
            set result fail
        } elseif {[regexp {^note: \S} $line]} {
            continue
        } elseif {[regexp {^([A-Za-z][A-Za-z0-9_]*) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value] || $value != $value} {
                error "logic: line $row: $name is not a number: $value"
            }
            if {[dict exists $figures $name]} {
                error "logic: line $row: $name printed twice"
            }
            dict set figures $name $value
            continue
        } else {
            error "logic: line $row cannot be parsed: $line"
        }
        if {[dict exists $cases $name]} {
            error "logic: line $row: case $name reported twice"
        }
        dict set cases $name [list $result $reason]
    }

    foreach name {cases failures} {
        if {![dict exists $figures $name]} {
            error "logic: the summary line '$name = N' is missing"
        }
        if {![string is integer -strict [dict get $figures $name]]
            || [dict get $figures $name] < 0} {
            error "logic: $name is not a count: [dict get $figures $name]"
        }
    }
    set failed 0
    dict for {name outcome} $cases {
        if {[lindex $outcome 0] eq "fail"} { incr failed }
    }
    if {[dict get $figures cases] != [dict size $cases]} {
        error "logic: the summary gives [dict get $figures cases] cases, the transcript [dict size $cases]"
    }
    if {[dict get $figures failures] < $failed
        || ([dict get $figures failures] > 0) != ($failed > 0)} {
        error "logic: the summary gives [dict get $figures failures] failures for $failed failed cases"
    }
    return [dict create cases $cases figures $figures]
}

# ==============================================================================
# Transcript of tb_reset
# ==============================================================================

proc logic::parse_reset {text} {
    set count {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*unknown_outputs\s*=\s*(\S+)\s*$} $line -> value]} {
            if {$count ne ""} {
                error "logic: unknown_outputs printed twice by the reset test"
            }
            if {![string is integer -strict $value] || $value < 0} {
                error "logic: unknown_outputs is not a count: $value"
            }
            set count $value
        }
    }
    if {$count eq ""} {
        error "logic: the reset test printed no unknown_outputs"
    }
    return $count
}

# ==============================================================================
# Icarus
# ==============================================================================

proc logic::compile {top image sources} {
    foreach source $sources {
        if {![file readable $source]} {
            error "logic: cannot read $source"
        }
    }
    file delete -force $image
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$sources 2>@1} output]} {
        puts $output
        error "logic: iverilog failed on $top"
    }
    if {[regexp -nocase -line {^.*(error|sorry).*$} $output line]} {
        puts $output
        error "logic: iverilog reported '$line' on $top"
    }
    if {![file exists $image]} {
        error "logic: iverilog left no image for $top"
    }
}

# vvp output; an abnormal exit or a message on stderr voids the run
proc logic::simulate {image log} {
    set status [catch {exec vvp -n $image > $log 2> $log.err} message]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set handle [open $log.err r]
    set errors [string trim [read $handle]]
    close $handle
    if {$status} {
        error "logic: vvp failed on [file tail $image]: $message (log $log)"
    }
    if {$errors ne ""} {
        error "logic: vvp wrote to stderr on [file tail $image]: [lindex [split $errors \n] 0]"
    }
    return $text
}

proc logic::main {} {
    variable root
    variable model_files

    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "logic: $tool is not on the PATH"
        }
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic]
    }
    file mkdir $folder

    set rtl [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
    if {![llength $rtl]} {
        error "logic: no RTL in [file join $root rtl]"
    }
    set model {}
    foreach name $model_files {
        lappend model [file join $root benches logic $name]
    }

    # self-checking bench
    set start [bench::cpu_children]
    set image [file join $folder tb_logic.vvp]
    logic::compile tb_logic $image [concat $model $rtl [list [file join $root benches logic tb_logic.sv]]]
    set text [logic::simulate $image [file join $folder tb_logic.log]]
    foreach line [split [string trimright $text] "\n"] {
        puts "tb_logic: $line"
    }
    set result [logic::parse $text]

    # reset test
    set image [file join $folder tb_reset.vvp]
    logic::compile tb_reset $image [concat $rtl [list [file join $root benches logic tb_reset.sv]]]
    set reset_text [logic::simulate $image [file join $folder tb_reset.log]]
    foreach line [split [string trimright $reset_text] "\n"] {
        puts "tb_reset: $line"
    }
    set unknown [logic::parse_reset $reset_text]
    set cpu [expr {[bench::cpu_children] - $start}]

    set figures [dict get $result figures]
    dict for {name outcome} [dict get $result cases] {
        if {[lindex $outcome 0] eq "fail"} {
            puts "failed case: $name ([lindex $outcome 1])"
        }
    }
    bench::figure failures [dict get $figures failures]
    bench::figure cases [dict get $figures cases]
    bench::figure unknown_outputs $unknown
    if {[dict exists $figures relock_worst_ns]} {
        bench::figure relock_worst_ns [dict get $figures relock_worst_ns]
    }
    bench::figure cpu_s $cpu
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main} message]} {
        puts stderr $message
        exit 1
    }
}
