# ------------------------------------------------------------------------------
# lockmeas.test    lock and slip measurement on known edge lists
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set scratch [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
configure -tmpdir [file join $scratch lockmeas-[pid]]

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib tcl lockmeas.tcl]
source [file join $here cases edgesynth.tcl]

proc case {name} {
    file join $::here cases $name
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc pick {result args} {
    lmap key $args { dict get $result $key }
}

# Settling from 0.33 cycle (120 degrees) by 0.75 a reference cycle enters the
# 0.02 band at reference edge 10, which is 42 ns after t = 0.
proc settling {} {
    edgesynth::decay 0.33 0.0 0.75 60
}

# add STEP to every phase from index FIRST on
proc shifted {phases first step} {
    set i 0
    lmap phase $phases {
        set value [expr {$i >= $first ? $phase + $step : $phase}]
        incr i
        set value
    }
}

# replace phases at the given indices
proc placed {phases args} {
    foreach {index value} $args {
        lset phases $index $value
    }
    return $phases
}

proc analysed {ratio phases args} {
    lassign [edgesynth::lock $ratio $phases] ring ref
    lockmeas::analyse $ring $ref $ratio -t0 0 {*}$args
}

# ------------------------------------------------------------------------------
# Edge files
# ------------------------------------------------------------------------------

test lockmeas-1.1 {edge file with comments and blank lines} -body {
    lmap time [lockmeas::load_edges [case edges_ok.txt]] { format %.3g $time }
} -result {2e-09 6e-09 1e-08 1.4e-08}

test lockmeas-1.2 {missing edge file fails} -body {
    lockmeas::load_edges [case nofile.txt]
} -returnCodes error -match glob -result {*cannot read*}

test lockmeas-1.3 {two tokens on a line fail} -body {
    lockmeas::load_edges [case edges_token.txt]
} -returnCodes error -match glob -result {*edges_token.txt:4: expected one time*}

test lockmeas-1.4 {non-numeric token fails} -body {
    lockmeas::load_edges [case edges_word.txt]
} -returnCodes error -match glob -result {*edges_word.txt:4: not a number*}

test lockmeas-1.5 {descending time fails} -body {
    lockmeas::load_edges [case edges_order.txt]
} -returnCodes error -match glob -result {*edges_order.txt:4: time*not after*}

test lockmeas-1.6 {repeated time fails} -body {
    lockmeas::load_edges [case edges_repeat.txt]
} -returnCodes error -match glob -result {*edges_repeat.txt:4: time*not after*}

test lockmeas-1.7 {NaN fails} -body {
    lockmeas::load_edges [case edges_nan.txt]
} -returnCodes error -match glob -result {*edges_nan.txt:3: not a number*}

test lockmeas-1.8 {infinite time fails} -body {
    lockmeas::load_edges [case edges_inf.txt]
} -returnCodes error -match glob -result {*edges_inf.txt:4: not a number*}

test lockmeas-1.9 {overflowing time fails} -setup {
    set file [makeFile "1e-9\n1e400\n" overflow.txt]
} -body {
    lockmeas::load_edges $file
} -cleanup {
    removeFile overflow.txt
} -returnCodes error -match glob -result {*not a finite number*}

test lockmeas-1.10 {file of comments only fails} -body {
    lockmeas::load_edges [case edges_comments.txt]
} -returnCodes error -match glob -result {*holds no edges*}

test lockmeas-1.11 {zero-byte file fails} -setup {
    set file [file join [temporaryDirectory] empty.txt]
    close [open $file w]
} -body {
    lockmeas::load_edges $file
} -cleanup {
    file delete $file
} -returnCodes error -match glob -result {*holds no edges*}

test lockmeas-1.12 {lock at N = 12 read from files} -body {
    set ring [lockmeas::load_edges [case lock_n12_ring.txt]]
    set ref  [lockmeas::load_edges [case lock_n12_ref.txt]]
    set result [lockmeas::analyse $ring $ref 12 -t0 0 -window 4]
    list {*}[pick $result locked slips cycles] [near [dict get $result settle_ns] 18.0 0.5]
} -result {1 0 14 1}

# ------------------------------------------------------------------------------
# Counts and phase errors
# ------------------------------------------------------------------------------

test lockmeas-2.1 {raw counts over half-open intervals} -body {
    lockmeas::counts {0.5 1.5 2.5 3.0 3.9 5.0 6.5} {1.0 3.0 4.0 6.0}
} -result {2 2 1}

test lockmeas-2.2 {raw counts of a ring at twice the frequency} -body {
    lassign [edgesynth::freerun [expr {4e-9 / 48}] 12] ring ref
    lsort -unique [lockmeas::counts $ring $ref]
} -result 48

test lockmeas-2.3 {leading ring reads positive, lagging negative} -body {
    set values {}
    foreach phase {0.1 -0.1 0.3 -0.3} {
        lassign [edgesynth::lock 24 [lrepeat 5 $phase]] ring ref
        lappend values [format %.4f [lindex [lockmeas::phase_errors $ring $ref 24] 2]]
    }
    set values
} -result {0.1000 -0.1000 0.3000 -0.3000}

test lockmeas-2.4 {half a cycle reads at the wrap} -body {
    lassign [edgesynth::lock 24 [lrepeat 5 0.5]] ring ref
    lmap error [lockmeas::phase_errors $ring $ref 24] { near [expr {abs($error)}] 0.5 1e-9 }
} -result {1 1 1 1 1}

test lockmeas-2.5 {phase errors refuse a bad ratio} -body {
    lassign [edgesynth::lock 24 [lrepeat 5 0.0]] ring ref
    lockmeas::phase_errors $ring $ref 0
} -returnCodes error -match glob -result {*2 to 64*}

# ------------------------------------------------------------------------------
# Lock and settling
# ------------------------------------------------------------------------------

test lockmeas-3.1 {clean lock at N = 24, settling known} -body {
    set result [analysed 24 [settling]]
    list {*}[pick $result locked slips lock_point cycles] \
        [near [dict get $result settle_ns] 42.0 0.5] \
        [near [dict get $result settled_error] 0.0 1e-4] \
        [lsort -unique [dict get $result counts]] \
        [format %.2f [lindex [dict get $result errors] 0]]
} -result {1 0 0 60 1 1 24 0.33}

test lockmeas-3.2 {settling twice as slow reads twice as long} -body {
    set result [analysed 24 [edgesynth::decay 0.33 0.0 [expr {sqrt(0.75)}] 60]]
    list [dict get $result locked] [near [dict get $result settle_ns] 82.0 0.5]
} -result {1 1}

test lockmeas-3.3 {settling from the first reference edge by default} -body {
    lassign [edgesynth::lock 24 [settling]] ring ref
    format %.1f [dict get [lockmeas::analyse $ring $ref 24] settle_ns]
} -result 40.0

test lockmeas-3.4 {later start drops earlier reference edges} -body {
    set result [analysed 24 [settling] -t0 10e-9]
    list [format %.1f [dict get $result settle_ns]] [dict get $result cycles]
} -result {32.0 58}

test lockmeas-3.5 {wider band settles sooner} -body {
    format %.1f [dict get [analysed 24 [settling] -band 0.04] settle_ns]
} -result 34.0

test lockmeas-3.6 {lock at the second lock point} -body {
    set phases {}
    set i 0
    foreach phase [settling] {
        lappend phases [expr {0.5 + $phase + ($i % 2 ? 0.001 : -0.001)}]
        incr i
    }
    set result [analysed 24 $phases]
    list {*}[pick $result locked slips lock_point] \
        [near [dict get $result settle_ns] 42.0 0.5] \
        [near [expr {abs([dict get $result settled_error])}] 0.5 1e-4] \
        [near [dict get $result peak_error] 0.001 1e-4]
} -result {1 0 1 1 1 1}

# Falling edges of p0 - n0 sit half a ring cycle from the rising ones, so they
# move the settled error by half a cycle and flip lock_point.
test lockmeas-3.7 {falling edges given for rising read at the other lock point} -body {
    lassign [edgesynth::lock 24 [settling]] ring ref
    set rising [lockmeas::analyse $ring $ref 24 -t0 0]
    lassign [edgesynth::lock 24 [settling] 0.5] ring ref
    set falling [lockmeas::analyse $ring $ref 24 -t0 0]
    list [dict get $rising lock_point] [dict get $falling lock_point] \
        [near [expr {abs([dict get $falling settled_error])}] 0.5 1e-4] \
        [format %.1f [dict get $falling settle_ns]]
} -result {0 1 1 42.0}

test lockmeas-3.8 {lagging static error keeps its sign} -body {
    set result [analysed 24 [edgesynth::decay 0.33 -0.1 0.75 60]]
    list {*}[pick $result locked lock_point] [format %.4f [dict get $result settled_error]]
} -result {1 0 -0.1000}

test lockmeas-3.9 {lock at N = 2 and N = 64} -body {
    lmap ratio {2 64} {
        dict get [analysed $ratio [settling]] locked
    }
} -result {1 1}

test lockmeas-3.10 {ring edges on the reference edges still count N} -body {
    set phases [lmap i [lsearch -all [lrepeat 61 x] x] { expr {$i % 2 ? -0.001 : 0.001} }]
    lassign [edgesynth::lock 24 $phases] ring ref
    set result [lockmeas::analyse $ring $ref 24]
    list [lsort -unique [lockmeas::counts $ring $ref]] \
        [lsort -unique [dict get $result counts]] [dict get $result locked]
} -result {{23 25} 24 1}

# ------------------------------------------------------------------------------
# Slips
# ------------------------------------------------------------------------------

test lockmeas-4.1 {slip before settling leaves the lock standing} -body {
    set result [analysed 24 [shifted [settling] 3 1.0]]
    list {*}[pick $result locked slips] [lindex [dict get $result counts] 2] \
        [format %.1f [dict get $result settle_ns]]
} -result {1 0 25 42.0}

test lockmeas-4.2 {slip after settling, ring ahead} -body {
    set result [analysed 24 [shifted [settling] 40 1.0]]
    list {*}[pick $result locked slips] [lindex [dict get $result counts] 39]
} -result {0 1 25}

test lockmeas-4.3 {slip after settling, ring behind} -body {
    set result [analysed 24 [shifted [settling] 40 -1.0]]
    list {*}[pick $result locked slips] [lindex [dict get $result counts] 39]
} -result {0 1 23}

test lockmeas-4.4 {gradual slip over five cycles, every count N} -body {
    set phases [settling]
    foreach step {1 2 3 4 5} {
        set phases [shifted $phases [expr {39 + $step}] 0.2]
    }
    set result [analysed 24 $phases]
    list {*}[pick $result locked slips] [lsort -unique [dict get $result counts]]
} -result {0 1 24}

test lockmeas-4.5 {gradual slip to the other lock point} -body {
    set phases [settling]
    foreach step {1 2 3 4 5} {
        set phases [shifted $phases [expr {39 + $step}] 0.1]
    }
    pick [analysed 24 $phases] locked slips lock_point
} -result {0 1 1}

test lockmeas-4.6 {two slips count twice} -body {
    pick [analysed 24 [shifted [shifted [settling] 30 1.0] 45 1.0]] locked slips
} -result {0 2}

test lockmeas-4.7 {slip on the last reference cycle} -body {
    pick [analysed 24 [shifted [settling] 60 1.0]] locked slips
} -result {0 1}

test lockmeas-4.8 {error that never settles} -body {
    lassign [edgesynth::freerun [expr {4e-9 / 24.24}] 60] ring ref
    set result [lockmeas::analyse $ring $ref 24]
    list {*}[pick $result locked settle_ns] [expr {[dict get $result slips] >= 1}]
} -result {0 Inf 1}

# ------------------------------------------------------------------------------
# Wrong frequency and swapped lists
# ------------------------------------------------------------------------------

test lockmeas-5.1 {ring at twice the frequency is not locked} -body {
    lassign [edgesynth::freerun [expr {4e-9 / 48}] 60] ring ref
    set result [lockmeas::analyse $ring $ref 24]
    list [dict get $result locked] [lsort -unique [dict get $result counts]] \
        [expr {[dict get $result slips] > 0}]
} -result {0 48 1}

test lockmeas-5.2 {ring at half the frequency is not locked} -body {
    lassign [edgesynth::freerun [expr {4e-9 / 12}] 60] ring ref
    set result [lockmeas::analyse $ring $ref 24]
    list [dict get $result locked] [lsort -unique [dict get $result counts]]
} -result {0 12}

test lockmeas-5.3 {ring one cycle fast a reference cycle is not locked} -body {
    lassign [edgesynth::freerun [expr {4e-9 / 25}] 60] ring ref
    set result [lockmeas::analyse $ring $ref 24]
    list [dict get $result locked] [lsort -unique [dict get $result counts]]
} -result {0 25}

test lockmeas-5.4 {ring and reference lists swapped fail} -body {
    lassign [edgesynth::lock 24 [settling]] ring ref
    lockmeas::analyse $ref $ring 24
} -returnCodes error -match glob -result {*swapped*}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test lockmeas-6.1 {truncated ring waveform fails} -body {
    lassign [edgesynth::lock 24 [settling]] ring ref
    lockmeas::analyse [lrange $ring 0 end-30] $ref 24
} -returnCodes error -match glob -result {*stop at*(truncated waveform)}

test lockmeas-6.2 {ring that starts after the reference fails} -body {
    lassign [edgesynth::lock 24 [settling]] ring ref
    lockmeas::analyse [lrange $ring 30 end] $ref 24
} -returnCodes error -match glob -result {*start at*after the first reference edge*}

test lockmeas-6.3 {empty ring list fails} -body {
    lassign [edgesynth::lock 24 [settling]] ring ref
    lockmeas::analyse {} $ref 24
} -returnCodes error -match glob -result {*ring edge list is empty}

test lockmeas-6.4 {empty reference list fails} -body {
    lassign [edgesynth::lock 24 [settling]] ring ref
    lockmeas::analyse $ring {} 24
} -returnCodes error -match glob -result {*reference edge list is empty}

test lockmeas-6.5 {ring edges out of order fail} -body {
    lassign [edgesynth::lock 24 [settling]] ring ref
    set early [lindex $ring 100]
    lset ring 100 [lindex $ring 101]
    lset ring 101 $early
    lockmeas::analyse $ring $ref 24
} -returnCodes error -match glob -result {*ring edge 101*must ascend*}

test lockmeas-6.6 {non-numeric edge fails} -body {
    lassign [edgesynth::lock 24 [settling]] ring ref
    lockmeas::analyse $ring [lreplace $ref 5 5 x] 24
} -returnCodes error -match glob -result {*reference edge 5: not a number*}

test lockmeas-6.7 {missing ring edge inside a reference cycle fails} -body {
    lassign [edgesynth::lock 24 [settling]] ring ref
    lockmeas::analyse [lreplace $ring 700 700] $ref 24
} -returnCodes error -match glob -result {*period changes*(garbled edges)}

test lockmeas-6.8 {extra ring edge inside a reference cycle fails} -body {
    lassign [edgesynth::lock 24 [settling]] ring ref
    set middle [expr {([lindex $ring 700] + [lindex $ring 701]) / 2}]
    lockmeas::analyse [linsert $ring 701 $middle] $ref 24
} -returnCodes error -match glob -result {*period changes*(garbled edges)}

test lockmeas-6.9 {ratio outside 2 to 64 fails} -body {
    lassign [edgesynth::lock 24 [settling]] ring ref
    lmap ratio {1 65 24.5 n {}} {
        list [catch {lockmeas::analyse $ring $ref $ratio} message] \
            [string match {*2 to 64*} $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1}}

test lockmeas-6.10 {W + 1 reference cycles fail} -body {
    analysed 24 [settling] -window 59
} -returnCodes error -match glob -result {*60 reference cycles, need 61*}

test lockmeas-6.11 {W + 2 reference cycles pass} -body {
    dict get [analysed 24 [settling] -window 58] cycles
} -result 60

test lockmeas-6.12 {bad options fail} -body {
    lmap arguments {{-width 10} {-band 0.3} {-band x} {-window 1} {-window}} {
        catch {analysed 24 [settling] {*}$arguments}
    }
} -result {1 1 1 1 1}

test lockmeas-6.13 {start after every reference edge fails} -body {
    analysed 24 [settling] -t0 1.0
} -returnCodes error -match glob -result {*0 reference cycles, need 12*}

# ------------------------------------------------------------------------------
# Worst values in both orders
# ------------------------------------------------------------------------------

# Over the last ten edges (51 to 60) the mean is -0.0018, so the worst
# deviation is 0.0282 wherever it sits.
test lockmeas-7.1 {largest error first in the window} -body {
    set result [analysed 24 [placed [settling] 51 -0.03 60 0.012]]
    list {*}[pick $result locked settle_ns] [near [dict get $result peak_error] 0.0282 1e-4]
} -result {0 210.0 1}

test lockmeas-7.2 {largest error last in the window} -body {
    set result [analysed 24 [placed [settling] 51 0.012 60 -0.03]]
    list {*}[pick $result locked settle_ns] [near [dict get $result peak_error] 0.0282 1e-4]
} -result {0 Inf 1}

test lockmeas-7.3 {unequal errors inside the band, both orders} -body {
    lmap order {{51 0.015 60 -0.008} {51 -0.008 60 0.015}} {
        set result [analysed 24 [placed [settling] {*}$order]]
        list [dict get $result locked] [near [dict get $result peak_error] 0.0143 1e-4]
    }
} -result {{1 1} {1 1}}

test lockmeas-7.4 {wrong count first and last in the window} -body {
    lmap first {51 60} {
        pick [analysed 24 [shifted [settling] $first 1.0]] locked slips
    }
} -result {{0 1} {0 1}}

# ------------------------------------------------------------------------------
# Phase samples from the model
# ------------------------------------------------------------------------------

test lockmeas-8.1 {phase samples give the edge answer} -body {
    lassign [edgesynth::lock 24 [settling]] ring ref
    set result [lockmeas::analyse_phase [settling] $ref 24 -t0 0]
    list {*}[pick $result locked slips] [format %.1f [dict get $result settle_ns]]
} -result {1 0 42.0}

test lockmeas-8.2 {gradual slip in phase samples} -body {
    lassign [edgesynth::lock 24 [settling]] ring ref
    set phases [settling]
    foreach step {1 2 3 4 5} {
        set phases [shifted $phases [expr {39 + $step}] 0.2]
    }
    pick [lockmeas::analyse_phase $phases $ref 24] locked slips
} -result {0 1}

test lockmeas-8.3 {phase samples and reference edges of unequal length fail} -body {
    lassign [edgesynth::lock 24 [settling]] ring ref
    lockmeas::analyse_phase [lrange [settling] 0 end-1] $ref 24
} -returnCodes error -match glob -result {*60 phase samples for 61 reference edges}

test lockmeas-8.4 {later start trims phase samples with the edges} -body {
    lassign [edgesynth::lock 24 [settling]] ring ref
    set result [lockmeas::analyse_phase [settling] $ref 24 -t0 10e-9]
    list [format %.1f [dict get $result settle_ns]] [dict get $result cycles]
} -result {32.0 58}

file delete -force [temporaryDirectory]
cleanupTests
