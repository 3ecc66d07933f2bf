# ------------------------------------------------------------------------------
# rtl.test    Icarus testbenches, reset test and synthesis check of the logic
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# last line and status of a testbench run by tests/rtl/run.tcl
proc run_bench {bench} {
    global root
    set status [catch {exec tclsh [file join $root tests rtl run.tcl] $bench 2>@1} output]
    set last [lindex [split [string trim $output] "\n"] end]
    if {![regexp {^(\d+) passed, (\d+) failed$} $last -> passed failed]} {
        return "no closing line: $last"
    }
    list $status [expr {$passed > 0}] $failed
}

# A copy of rtl/ and scripts/ with an optional deliberate bug applied, so a
# planted case never touches the product sources.
proc planted_tree {name patch} {
    global root
    set tree [file join $root build tests $name]
    file delete -force $tree
    file mkdir $tree
    file copy [file join $root rtl] [file join $tree rtl]
    file copy [file join $root scripts] [file join $tree scripts]
    file mkdir [file join $tree benches logic] [file join $tree benches loop]
    file copy [file join $root benches logic tb_reset.sv] [file join $tree benches logic tb_reset.sv]
    file copy [file join $root benches loop loop_logic.sv] [file join $tree benches loop loop_logic.sv]
    if {$patch ne ""} {
        exec patch -s -p1 -d $tree -i [file join $root tests rtl $patch]
    }
    return $tree
}

# unknown_outputs of the reset test on the logic in tree
proc reset_count {tree} {
    set image [file join $tree build tb_reset.vvp]
    file mkdir [file dirname $image]
    set sources [lsort [glob -directory [file join $tree rtl] *.sv]]
    lappend sources [file join $tree benches logic tb_reset.sv]
    exec iverilog -g2012 -s tb_reset -o $image {*}$sources 2>@1
    set output [exec vvp -n $image 2>@1]
    set count {}
    foreach line [split $output "\n"] {
        if {[regexp {^unknown_outputs = (\d+)$} $line -> value]} {
            lappend count $value
        }
    }
    return $count
}

test rtl-1.1 {tracking filter testbench passes every check} -body {
    run_bench tb_bb_track
} -result {0 1 0}

test rtl-1.2 {directed tests of the logic's parts pass} -body {
    run_bench tb_logic_parts
} -result {0 1 0}

test rtl-1.3 {registers, counting and failure paths of the logic top pass} -body {
    run_bench tb_logic_top
} -result {0 1 0}

test rtl-1.4 {the loop bench's top drives the preset trim of each lock point} -body {
    run_bench tb_loop_trim
} -result {0 1 0}

test rtl-2.1 {reset test finds no unknown output} -body {
    reset_count [planted_tree rtl_reset ""]
} -result 0

test rtl-2.2 {reset test counts a flop without a reset value} -body {
    set count [reset_count [planted_tree rtl_reset_park park_without_reset.patch]]
    expr {[llength $count] == 1 && $count > 0}
} -result 1

test rtl-3.1 {synthesis check fails on a latch} -body {
    set tree [planted_tree rtl_latch read_latch.patch]
    set status [catch {exec tclsh [file join $tree scripts build_rtl.tcl] 2>@1} output]
    list $status [regexp {synthesises \d+ latches} $output]
} -result {1 1}

cleanupTests
