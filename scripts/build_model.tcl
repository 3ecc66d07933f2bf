#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# build_model.tcl    OSDI image of the phase-domain ring
# ------------------------------------------------------------------------------

set root   [file normalize [file join [file dirname [info script]] ..]]
set source [file join $root model ring_phase.va]
set folder [file join $root build model]
set output [file join $folder ring_phase.osdi]

proc fail {message} {
    puts stderr "build_model: $message"
    exit 1
}

if {[auto_execok openvaf] eq ""} {
    fail "openvaf is not on the PATH"
}
if {![file readable $source]} {
    fail "cannot read $source"
}

# OpenVAF prints warnings and still writes the image, so any warning fails
# here as an error does.
file mkdir $folder
file delete -force $output
set status [catch {exec openvaf $source -o $output 2>@1} result]
regsub -all {\x1b\[[0-9;]*m} $result {} result
if {$status} {
    puts $result
    fail "openvaf failed"
}
foreach line [split $result "\n"] {
    if {[regexp -nocase {warning|error} $line]} {
        puts $result
        fail "openvaf reported: [string trim $line]"
    }
}
if {![file exists $output] || [file size $output] == 0} {
    fail "$output was not written"
}
puts "build_model: [file tail $output] from [file tail $source]"
