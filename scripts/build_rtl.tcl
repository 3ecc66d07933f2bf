#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# build_rtl.tcl    compile the tracking top for d_cosim
# ------------------------------------------------------------------------------

set root   [file normalize [file join [file dirname [info script]] ..]]
set top    tileclock_track
set output [file join $root build rtl $top.vvp]

proc fail {message} {
    puts stderr "build_rtl: $message"
    exit 1
}

if {[auto_execok iverilog] eq ""} {
    fail "iverilog is not on the PATH"
}

set sources [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
if {![llength $sources]} {
    fail "no sources in [file join $root rtl]"
}

# ==============================================================================
# Compile
# ==============================================================================
# Icarus can exit 0 after printing an error for some constructs, so its
# output is read as well as its status.

file mkdir [file dirname $output]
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
