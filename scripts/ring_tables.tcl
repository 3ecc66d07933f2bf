#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# ring_tables.tcl    logic constants from the ring's fitted frequencies
# ------------------------------------------------------------------------------
# Prints the temperature-factor and slope-growth rows of rtl/code_table.sv
# and the frequency tables of benches/logic/ring_fit.sv. Both files say that
# their figures come from here.

# ==============================================================================
# Measured points
# ==============================================================================
# Free-running frequency in GHz from fits::freq_points (schematic, codes on
# rail sources, injection off), run by the fits bench at each corner's
# process, supply and passive scales on 2026-12-20. Per band the codes are
# (C, F) = (0, 0) (0, 189) (23, 95) (45, 0) (45, 189).

set codes {{0 0} {0 189} {23 95} {45 0} {45 189}}

set points {
    tt {
        -20 {{9.7903 9.32234 5.73595 4.19618 4.10726}
             {8.88113 8.41554 4.98854 3.59012 3.5109}
             {7.90079 7.44869 4.25524 3.01676 2.94773}
             {6.72048 6.29892 3.45455 2.41193 2.35482}}
        45  {{8.86848 8.42029 5.07339 3.67703 3.59725}
             {8.01376 7.57172 4.39479 3.13607 3.06539}
             {7.12235 6.69778 3.75781 2.64612 2.58504}
             {6.07083 5.68262 3.08829 2.14964 2.0988}}
        110 {{8.22314 7.78806 4.59663 3.30324 3.23002}
             {7.41459 6.99009 3.98916 2.82854 2.76382}
             {6.59384 6.19306 3.44088 2.41491 2.35884}
             {5.64349 5.28102 2.86392 1.99152 1.94433}}
    }
    ss_hot {
        -20 {{7.49781 7.19985 4.83117 3.67681 3.60413}
             {6.72127 6.43087 4.18456 3.13692 3.07212}
             {5.91574 5.63743 3.55819 2.62969 2.57344}
             {4.97571 4.71971 2.87721 2.09438 2.04772}}
        45  {{6.78048 6.49523 4.26061 3.2073 3.14239}
             {6.06024 5.78266 3.6755 2.72603 2.66836}
             {5.33426 5.07121 3.13062 2.29201 2.24185}
             {4.50226 4.26505 2.55996 1.8523 1.8105}}
        110 {{6.30288 6.02007 3.86416 2.87896 2.81895}
             {5.62644 5.35393 3.33903 2.4555 2.40245}
             {4.95987 4.70501 2.86827 2.08875 2.04221}
             {4.20874 3.981 2.37748 1.71668 1.67748}}
    }
    ff_cold {
        -20 {{12.4708 11.7366 6.46865 4.52823 4.42718}
             {11.4522 10.7107 5.63744 3.879 3.78922}
             {10.3136 9.58159 4.8214 3.26694 3.1889}
             {8.8917 8.1989 3.93218 2.62455 2.55998}}
        45  {{11.3301 10.636 5.75272 3.99803 3.90741}
             {10.3615 9.66594 4.99784 3.41824 3.33812}
             {9.31324 8.63559 4.28852 2.89382 2.8246}
             {8.03786 7.40781 3.54025 2.36116 2.30339}}
        110 {{10.4949 9.82831 5.21835 3.60282 3.51999}
             {9.56962 8.90882 4.54326 3.09357 3.021}
             {8.60034 7.96655 3.93111 2.64819 2.5847}
             {7.44854 6.86581 3.28281 2.19029 2.1368}}
    }
}

# ==============================================================================
# Period in x = 112 C + F
# ==============================================================================
# 1/f is close to linear in x, so the period is interpolated linearly
# between the measured codes and extended from the last segment.

proc period_at {frequencies x} {
    global codes
    set xs {}
    foreach code $codes {
        lassign $code coarse fine
        lappend xs [expr {112 * $coarse + $fine}]
    }
    set order [lsort -integer -indices $xs]
    set last [expr {[llength $order] - 2}]
    for {set k 0} {$k <= $last} {incr k} {
        set low [lindex $order $k]
        set high [lindex $order [expr {$k + 1}]]
        set x0 [lindex $xs $low]
        set x1 [lindex $xs $high]
        if {$x <= $x1 || $k == $last} {
            set p0 [expr {1.0 / [lindex $frequencies $low]}]
            set p1 [expr {1.0 / [lindex $frequencies $high]}]
            return [expr {$p0 + ($p1 - $p0) * ($x - $x0) / double($x1 - $x0)}]
        }
    }
}

# ==============================================================================
# Temperature-factor rows
# ==============================================================================
# ln of f(-20 C) / f(110 C), x 4096, at x = 0, 1024, ..., 5120. Set 0 is the
# slow class, 1 typical and 2 fast.

proc factor_rows {} {
    global points
    set text ""
    set set 0
    foreach corner {ss_hot tt ff_cold} {
        for {set band 0} {$band < 4} {incr band} {
            set row {}
            foreach x {0 1024 2048 3072 4096 5120} {
                set cold [period_at [lindex [dict get $points $corner -20] $band] $x]
                set hot [period_at [lindex [dict get $points $corner 110] $band] $x]
                lappend row "10'd[expr {round(log($hot / $cold) * 4096)}]"
            }
            set label [format "4'h%x:" [expr {4 * $set + $band}]]
            if {$set == 2 && $band == 3} {
                set label "default:"
            }
            append text [format "            %-9s row = {%s};\n" $label [join $row ", "]]
        }
        incr set
    }
    return $text
}

# ==============================================================================
# Slope-growth rows
# ==============================================================================
# ln of the band's slope of 1/f in x at 110 C over that at -20 C, x 4096,
# with the slope taken between the band ends as calibration counts it. Sets
# as above.

proc slope_rows {} {
    global points
    set text ""
    set set 0
    foreach corner {ss_hot tt ff_cold} {
        set row {}
        for {set band 0} {$band < 4} {incr band} {
            set slopes {}
            foreach temp {-20 110} {
                set frequencies [lindex [dict get $points $corner $temp] $band]
                lappend slopes [expr {1.0 / [lindex $frequencies 4] - 1.0 / [lindex $frequencies 0]}]
            }
            lappend row "11'd[expr {round(log([lindex $slopes 1] / [lindex $slopes 0]) * 4096)}]"
        }
        set label [format "2'd%d:" $set]
        if {$set == 2} {
            set label "default:"
        }
        append text [format "            %-9s row = {%s};\n" $label [join $row ", "]]
        incr set
    }
    return $text
}

# ==============================================================================
# Real-number model tables
# ==============================================================================
# The real-number model keeps three codes a band, x = 0, 2671 and 5229.

proc model_table {corner temp band} {
    global points
    set frequencies [lindex [dict get $points $corner $temp] $band]
    return [format "%.3f, %.3f, %.3f" [lindex $frequencies 0] [lindex $frequencies 2] \
        [lindex $frequencies 4]]
}

proc model_tables {} {
    set text ""
    set fit 0
    foreach corner {tt ss_hot ff_cold} {
        for {set band 0} {$band < 4} {incr band} {
            set step 0
            foreach temp {-20 45 110} {
                set label [format "%d:" [expr {12 * $fit + 3 * $band + $step}]]
                if {$fit == 2 && $band == 3 && $step == 2} {
                    set label "default:"
                }
                append text [format "            %-9s return pick(point, %s);\n" $label \
                    [model_table $corner $temp $band]]
                incr step
            }
        }
        incr fit
    }
    return $text
}

puts "// code_table.sv ln_point rows"
puts -nonewline [factor_rows]
puts ""
puts "// code_table.sv slope_growth rows, bands 0 to 3"
puts -nonewline [slope_rows]
puts ""
puts "// ring_fit.sv table_ghz cases, GHz at x = 0, 2671, 5229"
puts -nonewline [model_tables]
