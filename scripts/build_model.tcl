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

# ==============================================================================
# Verilator library of the model's logic top
# ==============================================================================
# d_cosim runs the logic through Verilator, which costs about a third of
# Icarus per reference cycle. ngspice's vlnggen script names the library
# after the first source ending in .v, so the top is copied under that name.
# vlnggen stops without an error status, so the library's presence decides.

if {[auto_execok verilator] eq ""} {
    fail "verilator is not on the PATH"
}
set top     model_logic
set library [file join $folder $top.so]
set work    [file join $folder verilator]
file delete -force $work $library
file mkdir $work
file copy [file join $root benches model $top.sv] [file join $work $top.v]
set sources [list $top.v [file join $root benches logic out_buf_model.sv]]
foreach source [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]] {
    if {[file tail $source] ne "tileclock_track.sv"} {
        lappend sources $source
    }
}
set status [catch {
    exec sh -c "cd '$work' && exec ngspice vlnggen [join $sources]" 2>@1
} result]
set built [file join $work $top.so]
if {$status || ![file exists $built]} {
    puts $result
    fail "vlnggen did not build $top.so"
}
foreach line [split $result "\n"] {
    if {[regexp {^%(Error|Warning)} $line]} {
        puts $result
        fail "verilator reported: [string trim $line]"
    }
}
file rename $built $library
puts "build_model: [file tail $library] from [llength $sources] sources"
