#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# plots.tcl    datasheet plots from a bench's run folder
# ------------------------------------------------------------------------------
# usage: tclsh scripts/plots.tcl RUN_DIR LABEL
# RUN_DIR holds lock_transient.dat as the loop bench writes it, and LABEL
# names the run in the plot's data file. gnuplot comes from Debian's
# gnuplot-nox, installed here when it is missing.

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh scripts/plots.tcl RUN_DIR LABEL"
}
lassign $argv run_dir label
set source [file join $run_dir lock_transient.dat]
if {![file readable $source]} {
    fail "cannot read $source"
}

# ==============================================================================
# gnuplot
# ==============================================================================

if {[auto_execok gnuplot] eq ""} {
    if {[catch {exec apt-get install -y gnuplot-nox >@ stdout 2>@ stderr}]} {
        exec apt-get update >@ stdout 2>@ stderr
        exec apt-get install -y gnuplot-nox >@ stdout 2>@ stderr
    }
}

# ==============================================================================
# Data
# ==============================================================================
# Rows: pulse, time after the first pulse (ns) and error (ring cycles), first the
# transistors' and then the model's.

set handle [open $source r]
set rows {}
while {[gets $handle line] >= 0} {
    if {[regexp {^\s*(#|$)} $line]} continue
    if {[llength $line] != 5} {
        close $handle
        fail "garbled line in $source: $line"
    }
    foreach value $line {
        if {![string is double -strict $value]} {
            close $handle
            fail "not a number in $source: $line"
        }
    }
    lappend rows $line
}
close $handle
if {[llength $rows] < 3} {
    fail "$source holds [llength $rows] pulses, fewer than 3"
}

set folder [file join $root doc plots]
file mkdir $folder
set data [file join $folder lock_transient.dat]
set handle [open $data w]
puts $handle "# Written by scripts/plots.tcl from the loop bench, $label."
puts $handle "# pulse  transistors_ns  transistors_cycles  model_ns  model_cycles"
foreach row $rows {
    puts $handle $row
}
close $handle

# ==============================================================================
# Lock transient
# ==============================================================================
# The error's magnitude on a log scale, with the 1% band of the settling
# definition.

set script [file join $folder lock_transient.gp]
set handle [open $script w]
puts $handle [join [list \
    "set terminal pngcairo size 640,420 font ',10'" \
    "set output '[file join $folder lock_transient.png]'" \
    "set title 'Closed loop from a phase error, N = 24, $label' font ',10'" \
    "set xlabel 'time after the first pulse (ns)'" \
    "set ylabel '|phase error| (ring cycles)'" \
    "set logscale y" \
    "set yrange \[1e-5:0.3\]" \
    "set grid" \
    "set key top right" \
    "plot '$data' using 2:(abs(\$3)) with linespoints pt 7 title 'transistors', \\" \
    "     '' using 4:(abs(\$5)) with linespoints pt 5 title 'model', \\" \
    "     0.01 with lines dt 2 lc rgb 'gray40' title 'settling band'"] \n]
close $handle
exec gnuplot $script
file delete $script
puts "plots: [file join $folder lock_transient.png]"
