#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# logic.tcl    logic bench in Verilator and reset test in Icarus
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib tcl bench.tcl]

namespace eval logic {
    variable root $::root

    # packages first, then the blocks of the model
    variable model_files {
        ring_fit.sv free_run.sv bench_report.sv ring_model.sv div_model.sv
        bb_sampler_model.sv fd_rot_model.sv out_buf_model.sv analog_model.sv
        model_checks.sv
    }

    # The model's delays are computed at run time, where a zero one is meant,
    # and the bench widens codes into int and real arithmetic throughout.
    variable verilator_flags {
        --cc --exe --main --timing -Wno-ZERODLY -Wno-WIDTH
    }

    # -O1 gives the least CPU for build and run together. -Os takes longer
    # to compile for no faster run, and -O0 runs several times slower.
    variable make_flags {OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O1}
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

# ==============================================================================
# Verilator
# ==============================================================================
# The self-checking bench runs about twenty times faster verilated than in
# Icarus. Verilator has no X, so unknown outputs are judged by the reset test
# in Icarus. Every warning left on fails the build.

proc logic::verilate {top folder sources} {
    variable verilator_flags
    variable make_flags
    foreach source $sources {
        if {![file readable $source]} {
            error "logic: cannot read $source"
        }
    }
    file delete -force $folder
    file mkdir $folder
    if {[catch {
        exec verilator {*}$verilator_flags --top-module $top -Mdir $folder {*}$sources 2>@1
    } output]} {
        puts $output
        error "logic: verilator failed on $top"
    }
    if {[regexp -line {^%(Error|Warning)\S*:.*$} $output line]} {
        puts $output
        error "logic: verilator reported '$line' on $top"
    }

    set jobs 2
    catch {set jobs [exec nproc]}
    if {[catch {
        exec make -s -C $folder -f V$top.mk -j $jobs {*}$make_flags V$top 2>@1
    } output]} {
        puts $output
        error "logic: the C++ build of $top failed"
    }
    set image [file join $folder V$top]
    if {![file executable $image]} {
        error "logic: the build left no image for $top"
    }

    # objects and precompiled headers, about 150 MB
    file delete {*}[glob -nocomplain -directory $folder *.o *.a *.gch]
    return $image
}

# ==============================================================================
# Runs
# ==============================================================================

# Output of a run; an abnormal exit or a message on stderr voids it. The line
# that a verilated $finish prints is left out of the transcript.
proc logic::simulate {command log} {
    set status [catch {exec {*}$command > $log 2> $log.err} message]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set handle [open $log.err r]
    set errors [string trim [read $handle]]
    close $handle
    set name [file rootname [file tail $log]]
    if {$status} {
        error "logic: the run of $name failed: $message (log $log)"
    }
    if {$errors ne ""} {
        error "logic: the run of $name wrote to stderr: [lindex [split $errors \n] 0]"
    }
    regsub -all -line {^- \S+:\d+: Verilog \$finish\n?} $text {} text
    return $text
}

proc logic::main {} {
    variable root
    variable model_files

    foreach tool {iverilog vvp verilator make} {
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
    set image [logic::verilate tb_logic [file join $folder tb_logic] \
                   [concat $model $rtl [list [file join $root benches logic tb_logic.sv]]]]
    set text [logic::simulate [list $image +verilator+quiet] [file join $folder tb_logic.log]]
    foreach line [split [string trimright $text] "\n"] {
        puts "tb_logic: $line"
    }
    set result [logic::parse $text]

    # reset test
    set image [file join $folder tb_reset.vvp]
    logic::compile tb_reset $image [concat $rtl [list [file join $root benches logic tb_reset.sv]]]
    set reset_text [logic::simulate [list vvp -n $image] [file join $folder tb_reset.log]]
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
