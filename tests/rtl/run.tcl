#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# run.tcl    run one logic testbench in Icarus
# ------------------------------------------------------------------------------
# Usage: run.tcl ?BENCH?, BENCH one of tb_bb_track (the default),
# tb_logic_parts, tb_logic_top and tb_loop_trim.

set root   [file normalize [file join [file dirname [info script]] .. ..]]
set folder [file join $root build tests rtl]

proc fail {message} {
    puts stderr "tests/rtl: $message"
    exit 1
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}

# ==============================================================================
# Benches
# ==============================================================================

set logic_sources [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]

set benches [dict create \
    tb_bb_track [dict create \
        sources [list rtl/bb_track.sv rtl/code_spread.sv] \
        plusargs {}] \
    tb_logic_parts [dict create \
        sources [list rtl/divider.sv rtl/lock_detect.sv rtl/rotation_check.sv \
                     rtl/bb_track.sv rtl/coarse_equiv.sv] \
        plusargs {}] \
    tb_logic_top [dict create \
        sources $logic_sources \
        plusargs {}] \
    tb_loop_trim [dict create \
        sources [concat $logic_sources benches/loop/loop_logic.sv] \
        plusargs {}]]

set bench tb_bb_track
if {[llength $argv] > 1} {
    fail "usage: run.tcl ?bench?"
}
if {[llength $argv] == 1} {
    set bench [lindex $argv 0]
}
if {![dict exists $benches $bench]} {
    fail "unknown bench $bench"
}

set sources {}
foreach source [dict get $benches $bench sources] {
    lappend sources [file join $root $source]
}
lappend sources [file join $root tests rtl $bench.sv]
foreach source $sources {
    if {![file readable $source]} {
        fail "cannot read $source"
    }
}

# ==============================================================================
# Compile
# ==============================================================================

set image [file join $folder $bench.vvp]
file mkdir $folder
file delete -force $image
if {[catch {exec iverilog -g2012 -Wall -s $bench -o $image {*}$sources 2>@1} result]} {
    puts $result
    fail "iverilog failed"
}
if {[regexp -nocase {error|sorry} $result]} {
    puts $result
    fail "iverilog reported an error"
}

# ==============================================================================
# Simulate
# ==============================================================================

set status [catch {
    exec vvp -n $image {*}[dict get $benches $bench plusargs] 2>@1
} output]
set lines [split [string trim $output] "\n"]
if {$status && [lindex $lines end] eq "child process exited abnormally"} {
    set lines [lrange $lines 0 end-1]
}
if {[regexp {\$finish called} [lindex $lines end]]} {
    set lines [lrange $lines 0 end-1]
}
puts [join $lines "\n"]

set summary [lindex $lines end]
if {![regexp {^(\d+) passed, (\d+) failed$} $summary -> passed failed]} {
    fail "no summary line from the testbench"
}
if {$status || $failed > 0 || $passed == 0} {
    fail "$failed failed"
}
