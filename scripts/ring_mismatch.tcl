#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# ring_mismatch.tcl    sampler null and trim over five seeds
# ------------------------------------------------------------------------------
# Runs benches/ring.tcl in its mismatch mode at one corner of the
# specification, outside the sign-off run. The corner's header and the
# bench's cells are written as signoff writes them for the ring bench.

set root [file normalize [file join [file dirname [info script]] ..]]
if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh scripts/ring_mismatch.tcl CORNER ?DECKS?"
    exit 2
}
lassign $argv name decks
if {$decks eq ""} { set decks 2 }

proc fail {message} {
    puts stderr "ring_mismatch: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ==============================================================================
# Corner and cells from the configuration
# ==============================================================================

set corner ""
foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} \
        [slurp [file join $root signoff tileclock.limits.toml]]] \x01] 1 end] {
    set block [lindex [split [string map {"\n\[" \x02} $block] \x02] 0]
    if {[regexp -line {^name\s*=\s*"([^"]+)"} $block -> found] && $found eq $name} {
        set corner $block
    }
}
if {$corner eq ""} { fail "no corner $name in signoff/tileclock.limits.toml" }
set values [dict create]
foreach key {process vdd temp} {
    if {![regexp -line "^$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?" $corner -> value]} {
        fail "corner $name has no $key"
    }
    dict set values $key $value
}
foreach key {res_scale cap_scale} {
    if {![regexp "$key\\s*=\\s*(\[0-9.eE+-\]+)" $corner -> value]} {
        fail "corner $name has no $key"
    }
    dict set values $key $value
}

set config [slurp [file join $root signoff tileclock.toml]]
if {![regexp {name\s*=\s*"ring"\s*\ncommand[^\n]*\ncell\s*=\s*\[([^\]]*)\]} $config -> list]} {
    fail "no ring bench in signoff/tileclock.toml"
}
set cells [regexp -all -inline {[a-z0-9_]+} $list]

# ==============================================================================
# Run folder
# ==============================================================================

set folder [file join $root build ring_mismatch $name]
file delete -force $folder
file mkdir $folder
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set header [file join $folder header.spice]
set handle [open $header w]
puts $handle "* $name"
puts $handle ".include [file join $pdk asap7 models ngspice 7nm_[string toupper [dict get $values process]].pm]"
puts $handle ".option seed=1"
puts $handle ".temp [dict get $values temp]"
foreach key {vdd res_scale cap_scale} {
    puts $handle ".param $key=[dict get $values $key]"
}
close $handle

set netlist [file join $folder cells.spice]
set handle [open $netlist w]
puts $handle "* The cells of bench ring"
foreach cell $cells {
    puts $handle "* $cell"
    puts $handle [string trim [slurp [file join $root circuits $cell.sp]]]\n
}
close $handle

foreach {key value} [list CORNER $name PROCESS [dict get $values process] \
        VDD [dict get $values vdd] TEMP [dict get $values temp] \
        RES_SCALE [dict get $values res_scale] CAP_SCALE [dict get $values cap_scale] \
        DIR $folder HEADER $header NETLIST $netlist SEED ""] {
    set env(SIGNOFF_$key) $value
}

# ==============================================================================
# Run
# ==============================================================================

set log [file join $folder ring_mismatch.log]
puts "ring_mismatch: $name, log in $log"
if {[catch {exec [info nameofexecutable] [file join $root benches ring.tcl] mismatch $decks \
        |& tee $log >@ stdout} message]} {
    fail "the ring bench stopped: $message"
}
