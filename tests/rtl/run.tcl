#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# run.tcl    run the fine tracking testbench in Icarus
# ------------------------------------------------------------------------------

set root   [file normalize [file join [file dirname [info script]] .. ..]]
set folder [file join $root build tests rtl]
set image  [file join $folder tb_bb_track.vvp]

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
# Compile
# ==============================================================================

set sources [list \
    [file join $root rtl bb_track.sv] \
    [file join $root rtl code_spread.sv] \
    [file join $root rtl tileclock_track.sv] \
    [file join $root tests rtl tb_bb_track.sv]]
foreach source $sources {
    if {![file readable $source]} {
        fail "cannot read $source"
    }
}

file mkdir $folder
file delete -force $image
if {[catch {exec iverilog -g2012 -Wall -s tb_bb_track -o $image {*}$sources 2>@1} result]} {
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
# The top's preset is given as plusargs, the way d_cosim passes it, and the
# testbench expects exactly these values.

set status [catch {
    exec vvp -n $image +fine=100 +coarse=31 2>@1
} output]
set lines [split [string trim $output] "\n"]
if {$status && [lindex $lines end] eq "child process exited abnormally"} {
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
