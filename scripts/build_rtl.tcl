#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# build_rtl.tcl    d_cosim image and synthesis check of the logic
# ------------------------------------------------------------------------------

set root    [file normalize [file join [file dirname [info script]] ..]]
set folder  [file join $root build rtl]
set top     loop_logic
set output  [file join $folder $top.vvp]
set logic   tileclock_logic
set yosys_log [file join $folder $logic.yosys.log]

proc fail {message} {
    puts stderr "build_rtl: $message"
    exit 1
}

foreach tool {iverilog yosys} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}

set logic_sources [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
if {![llength $logic_sources]} {
    fail "no sources in [file join $root rtl]"
}
set sources [concat $logic_sources [list [file join $root benches loop $top.sv]]]

# ==============================================================================
# Icarus image of the loop bench's d_cosim top
# ==============================================================================
# The loop bench compiles its own image with its preset. This one, at the
# top's default preset, checks the top and the logic with -Wall. Icarus can
# exit 0 after printing an error for some constructs, so its output is read
# as well as its status.

file mkdir $folder
file delete -force $output

set status [catch {
    exec iverilog -g2012 -Wall -s $top -o $output {*}$sources 2>@1
} result]
if {$result ne ""} {
    puts $result
}
if {$status} {
    fail "iverilog failed"
}
foreach line [split $result "\n"] {
    if {[regexp -nocase {error|sorry} $line]} {
        fail "iverilog reported: $line"
    }
}
if {![file exists $output] || [file size $output] == 0} {
    fail "$output was not written"
}

puts "build_rtl: [file tail $output] from [llength $sources] sources"

# ==============================================================================
# Synthesis of the logic
# ==============================================================================
# Generic cells only, mapped by ABC with a plain strash and map script,
# which takes a quarter of the default script's time. The check pass reports
# multiple drivers, undriven bits and loops, and any latch left after proc is
# counted from the cell list.

set script [join [list \
    "read_slang [join $logic_sources] --top $logic" \
    "hierarchy -check -top $logic" \
    "synth -top $logic -flatten -noabc" \
    "abc -script +strash;map" \
    "opt_clean" \
    "check" \
    "stat"] "; "]

file delete -force $yosys_log
set status [catch {exec yosys -q -l $yosys_log -p $script 2>@1} result]
if {$status} {
    puts $result
    fail "yosys failed on $logic"
}
if {![file readable $yosys_log]} {
    fail "$yosys_log was not written"
}
set handle [open $yosys_log]
set text [read $handle]
close $handle
if {[string first "End of script" $text] < 0} {
    fail "$yosys_log has no end of script"
}

# Warnings that are understood. Anything else fails.
#   ABC is handed the combinational logic only, the flops staying outside,
#   and notes that the network is combinational.
set allowed {
    {ABC: Warning: The network is combinational}
}
foreach line [split $text "\n"] {
    if {![regexp -nocase {warning} $line]} continue
    if {[regexp {^Build succeeded: \d+ errors, 0 warnings$} [string trim $line]]} continue
    set known 0
    foreach pattern $allowed {
        if {[string first $pattern $line] >= 0} {
            set known 1
        }
    }
    if {!$known} {
        fail "yosys warned: [string trim $line]"
    }
}

# check pass verdict
if {![regexp {Found and reported (\d+) problems} $text -> problems]} {
    fail "$yosys_log has no check result"
}
if {$problems != 0} {
    fail "yosys check found $problems problems on $logic"
}
foreach pattern {{multiple conflicting drivers} {is used but has no driver}} {
    if {[string first $pattern $text] >= 0} {
        fail "yosys reported '$pattern' on $logic"
    }
}

# cell counts from the last statistics
set start [string last "=== $logic ===" $text]
if {$start < 0} {
    fail "$yosys_log has no statistics of $logic"
}
set statistics [string range $text $start end]
if {![regexp {(\d+)\s+cells} $statistics -> cells]} {
    fail "$yosys_log gives no cell count"
}
set latches 0
set flops 0
foreach line [split $statistics "\n"] {
    if {[regexp {^\s*(\d+)\s+\$(\S+)\s*$} $line -> number cell]} {
        if {[regexp -nocase {latch} $cell]} {
            incr latches $number
        }
        if {[regexp -nocase {^_?(s?dff|adff|dffe|aldff)} $cell]} {
            incr flops $number
        }
    }
}
if {$latches != 0} {
    fail "$logic synthesises $latches latches"
}
if {$flops == 0} {
    fail "$yosys_log lists no flops for $logic"
}

puts "build_rtl: $logic synthesised, $cells cells, $flops flops, no latches"
