#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# pending.tcl    prints the list of open items
# ------------------------------------------------------------------------------

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/pending.tcl FILE"
    exit 2
}
set path [lindex $argv 0]
if {![file readable $path]} {
    puts stderr "pending: cannot read $path"
    exit 1
}

set handle [open $path r]
set rows 0
set number 0
puts "Open items ($path):"
while {[gets $handle line] >= 0} {
    incr number
    if {[regexp {^\s*(#|$)} $line]} continue
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
        close $handle
        puts stderr "pending: line $number has a key but no reason: $line"
        exit 1
    }
    puts [format "  %-40s %s" $key $reason]
    incr rows
}
close $handle
puts "pending: $rows open items"
