#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# all.tcl    runs every tests/*.test and totals the results
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Known misses
# ------------------------------------------------------------------------------

# Test name and reason. A listed test that fails is printed as a known miss and
# does not count as failed. A listed name that no file runs is a failure.
set knownMisses {
}

# ------------------------------------------------------------------------------
# Run each file in its own interpreter
# ------------------------------------------------------------------------------

# The test command is wrapped before the file imports it, so every result can
# be told apart by name from tcltest's own counters.
set wrapper {
    package require tcltest 2.5
    set ::results {}
    rename ::tcltest::test ::tcltest::CountedTest
    proc ::tcltest::test {name args} {
        set before [array get ::tcltest::numTests]
        uplevel 1 [list ::tcltest::CountedTest $name {*}$args]
        array set was $before
        if {$::tcltest::numTests(Failed) > $was(Failed)} {
            lappend ::results $name failed
        } elseif {$::tcltest::numTests(Skipped) > $was(Skipped)} {
            lappend ::results $name skipped
        } elseif {$::tcltest::numTests(Passed) > $was(Passed)} {
            lappend ::results $name passed
        } else {
            lappend ::results $name unknown
        }
    }
    namespace eval ::tcltest { namespace export test }
}

set directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set seen {}

foreach file [lsort [glob -nocomplain -directory $directory *.test]] {
    set child [interp create]
    $child eval [list set argv {}]
    $child eval {rename exit {}; proc exit args { error "exit called from a test file" }}
    $child eval $wrapper
    if {[catch {$child eval [list source $file]} message]} {
        puts "[file tail $file]: stopped with an error: $message"
        incr failed
    }
    set results [$child eval {set ::results}]
    interp delete $child

    if {![llength $results]} {
        puts "[file tail $file]: no tests ran"
        incr failed
    }
    foreach {name outcome} $results {
        lappend seen $name
        if {[dict exists $knownMisses $name]} {
            if {$outcome eq "passed"} {
                puts "$name: listed as a known miss but passed"
                incr passed
            } else {
                puts "$name: known miss ([dict get $knownMisses $name])"
            }
        } elseif {$outcome eq "passed"} {
            incr passed
        } else {
            puts "$name: $outcome"
            incr failed
        }
    }
}

foreach name [dict keys $knownMisses] {
    if {$name ni $seen} {
        puts "$name: listed as a known miss but not run"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
