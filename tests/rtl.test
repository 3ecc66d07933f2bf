# ------------------------------------------------------------------------------
# rtl.test    Icarus testbench of the tracking filter
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

test rtl-1.1 {tracking filter testbench passes every check} -body {
    set status [catch {exec tclsh [file join $root tests rtl run.tcl] 2>@1} output]
    set last [lindex [split [string trim $output] "\n"] end]
    if {![regexp {^(\d+) passed, (\d+) failed$} $last -> passed failed]} {
        return "no closing line: $last"
    }
    list $status [expr {$passed > 0}] $failed
} -result {0 1 0}

cleanupTests
