# ------------------------------------------------------------------------------
# bandrule.test    bias band choice from measured band ends
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib tcl bandrule.tcl]

# ==============================================================================
# Band ends
# ==============================================================================
# Free-running ring of the first loop, schematic, codes at the rails: top at
# C = 0, F = 0 and bottom at C = 45, F = 189 in GHz, bands 0 to 3.

set ss_hot  {0 {6.313 2.820} 1 {5.637 2.403} 2 {4.971 2.043} 3 {4.216 1.678}}
set ff_cold {0 {12.429 4.425} 1 {11.428 3.789} 2 {10.304 3.189} 3 {8.892 2.560}}

proc hz {ends} {
    dict map {band pair} $ends {
        lmap value $pair { expr {$value * 1e9} }
    }
}

proc ghz {value} {
    format %.4f [expr {$value / 1e9}]
}

proc reversed {ends} {
    set result {}
    foreach band [lreverse [dict keys $ends]] {
        lappend result $band [dict get $ends $band]
    }
    return $result
}

# ==============================================================================
# Known answers
# ==============================================================================

test bandrule-1.1 {margin at 6.0 and 3.0 GHz} -body {
    list [format %.1f [expr {[bandrule::need 6e9] / 1e6}]] \
         [format %.1f [expr {[bandrule::need 3e9] / 1e6}]]
} -result {36.0 24.0}

test bandrule-1.2 {slow corner hot: 6.0 GHz in band 0 against its hot top} -body {
    set choice [bandrule::choose [hz $ss_hot] 6e9]
    list [dict get $choice band] [ghz [dict get $choice hot_top]] \
         [format %.3f [expr {100 * [dict get $choice spare_high]}]]
} -result {0 6.3130 4.617}

test bandrule-1.3 {fast corner cold: 3.0 GHz in band 3 against its cold bottom} -body {
    set choice [bandrule::choose [hz $ff_cold] 3e9]
    list [dict get $choice band] [ghz [dict get $choice cold_bottom]] \
         [format %.3f [expr {100 * [dict get $choice spare_low]}]]
} -result {3 2.5600 13.867}

test bandrule-1.4 {slow corner hot: 3.0 GHz balanced in band 3, not band 2} -body {
    set choice [bandrule::choose [hz $ss_hot] 3e9]
    list [dict get $choice band] [format %.4f [dict get $choice balance]]
} -result {3 0.2761}

# ==============================================================================
# Most balanced of several
# ==============================================================================
# At the fast cold corner every band serves 6.0 GHz. The smaller spare, as
# a share of 6.0 GHz, is 0.257, 0.363, 0.425 and 0.229 for bands 0 to 3, so
# band 2 is taken. A balance of log margins would take band 1 (0.454 against
# 0.353); the logic compares counts, so the rule does too.

test bandrule-2.1 {several serve: band 2, input from band 0 up} -body {
    set choice [bandrule::choose [hz $ff_cold] 6e9]
    list [dict get $choice band] [format %.4f [dict get $choice balance]]
} -result {2 0.4251}

test bandrule-2.2 {several serve: band 2, input from band 3 down} -body {
    set choice [bandrule::choose [reversed [hz $ff_cold]] 6e9]
    list [dict get $choice band] [format %.4f [dict get $choice balance]]
} -result {2 0.4251}

# Band 3 then holds band 2's ends under its own constants (hot top 8.587,
# cold bottom 2.560 GHz), and band 2 band 3's ends under band 2's (7.410 and
# 3.189 GHz, 0.229).
test bandrule-2.3 {several serve: figures of bands 2 and 3 swapped gives band 3} -body {
    set ends [hz $ff_cold]
    set two [dict get $ends 2]
    dict set ends 2 [dict get $ends 3]
    dict set ends 3 $two
    set choice [bandrule::choose $ends 6e9]
    list [dict get $choice band] [format %.4f [dict get $choice balance]]
} -result {3 0.4251}

# Band 0's constant hot top of 6.313 GHz serves 6.0 GHz over the ramp, but a
# measured top of 6.005 GHz lies within one count (7.8 MHz) of the target,
# so the band does not reach it now, as the logic's count check says.
test bandrule-2.4 {a band that does not reach the target by a count is not taken} -body {
    set ends [hz $ss_hot]
    dict set ends 0 {6.005e9 2.82e9}
    bandrule::choose $ends 6e9
} -returnCodes error -match glob -result {*no band serves 6.000 GHz*}

test bandrule-2.5 {the same band reaching 6.010 GHz is taken} -body {
    set ends [hz $ss_hot]
    dict set ends 0 {6.010e9 2.82e9}
    dict get [bandrule::choose $ends 6e9] band
} -result 0

# ==============================================================================
# Bounds
# ==============================================================================

test bandrule-3.1 {measured ends bind: top / 1.20, bottom x 1.28} -body {
    set ends [hz {0 {9.0 4.0} 1 {6.0 3.0} 2 {5.0 2.5} 3 {4.5 1.9}}]
    set bounds [bandrule::bounds $ends]
    list [ghz [lindex [dict get $bounds 0] 0]] [ghz [lindex [dict get $bounds 3] 1]]
} -result {7.5000 2.4320}

test bandrule-3.2 {design constants bind at the slow hot and fast cold corners} -body {
    set hot [bandrule::bounds [hz $ss_hot]]
    set cold [bandrule::bounds [hz $ff_cold]]
    list [lmap band {0 1 2 3} { ghz [lindex [dict get $hot $band] 0] }] \
         [lmap band {0 1 2 3} { ghz [lindex [dict get $cold $band] 1] }]
} -result {{6.3130 5.6370 4.9710 4.2160} {4.4250 3.7890 3.1890 2.5600}}

# ==============================================================================
# Failures
# ==============================================================================

test bandrule-4.1 {a target that no band serves fails and names every band} -body {
    bandrule::choose [hz $ss_hot] 6.3e9
} -returnCodes error -match glob \
  -result {*no band serves 6.300 GHz*band 0 3.610 GHz to 6.313 GHz*band 3 2.148 GHz to 4.216 GHz*}

test bandrule-4.2 {a missing band fails} -body {
    set ends [hz $ss_hot]
    dict unset ends 2
    bandrule::choose $ends 3e9
} -returnCodes error -match glob -result {*bands 0 to 3*}

test bandrule-4.3 {a band number outside 0 to 3 fails} -body {
    set ends [hz $ss_hot]
    dict unset ends 2
    dict set ends 4 {4.971e9 2.043e9}
    bandrule::choose $ends 3e9
} -returnCodes error -match glob -result {*band 2 is missing*}

test bandrule-4.4 {a non-numeric end fails} -body {
    set ends [hz $ss_hot]
    dict set ends 1 {5.637e9 failed}
    bandrule::choose $ends 3e9
} -returnCodes error -match glob -result {*bottom of band 1 is not a finite number*}

test bandrule-4.5 {a negative end fails} -body {
    set ends [hz $ss_hot]
    dict set ends 3 {-4.216e9 1.678e9}
    bandrule::choose $ends 3e9
} -returnCodes error -match glob -result {*top of band 3 must be positive*}

test bandrule-4.6 {a bottom above its top fails} -body {
    set ends [hz $ss_hot]
    dict set ends 0 {2.820e9 6.313e9}
    bandrule::choose $ends 6e9
} -returnCodes error -match glob -result {*band 0 has its bottom 6.313 GHz at or above its top*}

test bandrule-4.7 {a band with one end fails} -body {
    set ends [hz $ss_hot]
    dict set ends 1 {5.637e9}
    bandrule::choose $ends 3e9
} -returnCodes error -match glob -result {*band 1 needs {top bottom}*}

test bandrule-4.8 {a garbled target fails} -body {
    bandrule::choose [hz $ss_hot] 3GHz
} -returnCodes error -match glob -result {*target is not a finite number*}

test bandrule-4.9 {an input that is not a dict fails} -body {
    bandrule::choose {0 {6.313e9 2.820e9} 1} 3e9
} -returnCodes error -match glob -result {*bands 0 to 3*}

cleanupTests
