# ------------------------------------------------------------------------------
# logic.test    transcript parsing of the logic bench
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches logic.tcl]

proc case_text {name} {
    set handle [open [file join $::root tests cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

test logic-1.1 {a clean transcript gives its counts and figures} -body {
    set result [logic::parse [case_text logic_good.txt]]
    set figures [dict get $result figures]
    list [dict size [dict get $result cases]] [dict get $figures cases] \
        [dict get $figures failures] [dict get $figures relock_worst_ns] \
        [lindex [dict get [dict get $result cases] cold_start_tt_bottom] 0]
} -result {3 3 0 88.000 pass}

test logic-1.2 {a failed case is kept with its reason} -body {
    set result [logic::parse [case_text logic_failed.txt]]
    set outcome [dict get [dict get $result cases] relock_all_pairs]
    list [dict get $result figures failures] [lindex $outcome 0] [lindex $outcome 1]
} -result {3 fail {N 12 to 24, shift 0.62: relock 112 ns (and 2 more)}}

test logic-1.3 {a transcript without its summary fails} -body {
    logic::parse [case_text logic_no_summary.txt]
} -returnCodes error -match glob -result {*summary line 'cases = N' is missing*}

test logic-1.4 {a garbled line fails} -body {
    logic::parse [case_text logic_garbled.txt]
} -returnCodes error -match glob -result {*line 3 cannot be parsed*}

test logic-1.5 {a summary that disagrees with the case lines fails} -body {
    logic::parse [case_text logic_miscount.txt]
} -returnCodes error -match glob -result {*0 failures for 1 failed cases*}

test logic-1.6 {a case reported twice fails} -body {
    logic::parse "case bypass: PASS\ncase bypass: PASS\ncases = 2\nfailures = 0\n"
} -returnCodes error -match glob -result {*case bypass reported twice*}

test logic-1.7 {a figure that is not a number fails} -body {
    logic::parse "case bypass: PASS\nrelock_worst_ns = nan\ncases = 1\nfailures = 0\n"
} -returnCodes error -match glob -result {*relock_worst_ns is not a number*}

test logic-1.8 {an empty transcript fails} -body {
    logic::parse ""
} -returnCodes error -match glob -result {*missing*}

test logic-2.1 {the reset test's count is read} -body {
    logic::parse_reset [case_text logic_reset_ok.txt]
} -result 0

test logic-2.2 {a reset test without its count fails} -body {
    logic::parse_reset [case_text logic_reset_missing.txt]
} -returnCodes error -match glob -result {*printed no unknown_outputs*}

# runs of a stand-in command in a scratch folder
proc scratch_log {name} {
    set folder [file join $::root build tests logic]
    file mkdir $folder
    return [file join $folder $name]
}

test logic-3.1 {the verilated $finish line is left out and the rest kept} -body {
    logic::simulate [list printf {case bypass: PASS\n- tb_logic.sv:12: Verilog $finish\ncases = 1\n}] \
        [scratch_log finish.log]
} -result "case bypass: PASS\ncases = 1\n"

test logic-3.2 {a run that writes to stderr fails} -body {
    logic::simulate [list sh -c {echo "cases = 1"; echo "%Error: stopped" >&2}] [scratch_log stderr.log]
} -returnCodes error -match glob -result {*wrote to stderr: %Error: stopped*}

test logic-3.3 {a run that exits non-zero fails} -body {
    logic::simulate [list sh -c {echo "cases = 1"; exit 3}] [scratch_log status.log]
} -returnCodes error -match glob -result {*the run of status failed*}

test logic-3.4 {a missing source stops the build before verilator runs} -body {
    logic::verilate tb_logic [scratch_log verilated] [list [file join $::root benches logic nosuch.sv]]
} -returnCodes error -match glob -result {*cannot read*nosuch.sv*}

test logic-3.5 {a source that verilator rejects fails the build} -body {
    set source [scratch_log broken.sv]
    set handle [open $source w]
    puts $handle "module tb_logic; initial begin x = ; end endmodule"
    close $handle
    logic::verilate tb_logic [scratch_log verilated] [list $source]
} -returnCodes error -match glob -result {*verilator failed on tb_logic*}

cleanupTests
