# ------------------------------------------------------------------------------
# ringfit.tcl    parameters of the phase-domain ring model
# ------------------------------------------------------------------------------

namespace eval ringfit {
    variable temps  {-20 45 110}
    variable points {ll lh mid hl hh}
    variable codes  {ll {0 0} lh {0 189} mid {23 95} hl {45 0} hh {45 189}}
    variable bands  {0 1 2 3}
}

# ==============================================================================
# Parameter dict
# ==============================================================================
# Keys of the dict that ringfit returns and model_deck reads:
#   source        typed or fits
#   temps         the three fit temperatures, C
#   freq          band -> temperature -> five frequencies (Hz) at the codes
#                 ll (C 0, F 0), lh (0, 189), mid (23, 95), hl (45, 0),
#                 hh (45, 189)
#   tau_s         first-order code lag
#   period_split  signed period split by the reference level, a fraction
#   pull_slope    -d dtheta / d phase at a lock point
#   pull_peak     mean of pull_advance and pull_delay, which sets the lock
#                 range, f_ref times twice the peak
#   pull_advance  largest advance of one pulse (dtheta > 0), ring cycles,
#                 the flat top of the side where the ring lags
#   pull_delay    largest delay of one pulse (-dtheta), the side where it leads
#   pull_fall     d dtheta / d phase at the unstable zero, a quarter cycle
#                 from lock
#   lock_phase    phase of a stable zero of dtheta, ring cycles in [0, 0.5)
#   null_a_n12_s, null_b_n12_s, null_a_n24_s, null_b_n24_s
#                 timing sampler's untrimmed null at lock points a
#                 (lock_phase) and b (lock_phase + 1/2), N = 12 and 24,
#                 negative when it decides before the lock point
#   trim_step_s   null moved by one trim code
#   trim_sign     +1 when a higher trim code moves the null later, else -1
#   trim_nominal  trim code of the untrimmed null
#   pol_up, pol_down
#                 ring phases at the pulse centre, cycles from the stage-0
#                 crossing as lock_phase, at which bb_pol turns 1 and 0 at
#                 trim_nominal
#   pol_up_step_s, pol_down_step_s
#                 each moved later by one trim code, negative for earlier
#   jitter_s      ring's jitter, rms a ring cycle

proc ringfit::check {params} {
    variable temps
    variable points
    variable bands
    foreach key {source temps freq tau_s period_split pull_slope pull_peak pull_advance pull_delay
                 pull_fall lock_phase null_a_n12_s null_b_n12_s null_a_n24_s null_b_n24_s
                 trim_step_s trim_sign trim_nominal pol_up pol_down pol_up_step_s
                 pol_down_step_s jitter_s} {
        if {![dict exists $params $key]} {
            error "ringfit: parameter dict lacks $key"
        }
    }
    if {[dict get $params temps] ne $temps} {
        error "ringfit: temperatures [dict get $params temps], not $temps"
    }
    foreach band $bands {
        foreach temp $temps {
            if {![dict exists $params freq $band $temp]} {
                error "ringfit: no frequencies for band $band at $temp C"
            }
            set values [dict get $params freq $band $temp]
            if {[llength $values] != [llength $points]} {
                error "ringfit: band $band at $temp C has [llength $values] frequencies, not 5"
            }
            foreach value $values {
                if {![string is double -strict $value] || $value < 0.5e9 || $value > 20e9} {
                    error "ringfit: band $band at $temp C holds implausible frequency $value"
                }
            }
        }
    }
    foreach {key low high} {
        tau_s        1e-12 5e-9
        period_split -0.05 0.05
        pull_slope   0.01  1.9
        pull_peak    0.001 0.24
        pull_advance 0.001 0.24
        pull_delay   0.001 0.24
        pull_fall    0.1   20.0
        lock_phase   0.0   0.5
        null_a_n12_s -20e-12 20e-12
        null_b_n12_s -20e-12 20e-12
        null_a_n24_s -20e-12 20e-12
        null_b_n24_s -20e-12 20e-12
        trim_step_s  0.0     5e-12
        trim_nominal 0       127
        pol_up          0.0     1.0
        pol_down        0.0     1.0
        pol_up_step_s   -5e-12  5e-12
        pol_down_step_s -5e-12  5e-12
        jitter_s     0.0     2e-12
    } {
        set value [dict get $params $key]
        if {![string is double -strict $value] || $value < $low || $value > $high} {
            error "ringfit: $key $value is outside $low .. $high"
        }
    }
    if {[dict get $params trim_sign] ni {1 -1 1.0 -1.0}} {
        error "ringfit: trim_sign [dict get $params trim_sign] is not +1 or -1"
    }
    foreach key {pol_up pol_down} {
        if {[dict get $params $key] >= 1.0} {
            error "ringfit: $key [dict get $params $key] is not a phase below 1"
        }
    }

    # stage 2 is high for about half a cycle
    set high [expr {[dict get $params pol_down] - [dict get $params pol_up]}]
    set high [expr {$high - floor($high)}]
    if {$high < 0.25 || $high > 0.75} {
        error [format "ringfit: bb_pol is high for %.3f cycle from pol_up to pol_down, not about half" $high]
    }
    set mean [expr {([dict get $params pull_advance] + [dict get $params pull_delay]) / 2.0}]
    if {abs([dict get $params pull_peak] - $mean) > 1e-9} {
        error "ringfit: pull_peak [dict get $params pull_peak] is not the mean of the two sides' peaks"
    }
    return $params
}

# A sampler that decides on the lock point, a trim of 0.5 ps a code about 64
# that moves the null later as the code rises, bb_pol on stage 2's crossings
# at 1/3 and 5/6 whatever the trim, and a noiseless ring. The model bench
# replaces the sampler with its fit and the jitter with its stated figure.
proc ringfit::sampler_defaults {} {
    dict create null_a_n12_s 0.0 null_b_n12_s 0.0 null_a_n24_s 0.0 null_b_n24_s 0.0 \
        trim_step_s 0.5e-12 trim_sign 1 trim_nominal 64 \
        pol_up [expr {1.0 / 3.0}] pol_down [expr {5.0 / 6.0}] pol_up_step_s 0.0 pol_down_step_s 0.0 \
        jitter_s 0.0
}

# ==============================================================================
# Typed first-ring figures
# ==============================================================================
# Typical process, schematic, codes at rail levels. Band 2 was measured at
# three codes and -20, 25 and 110 C; the other bands are band 2 scaled by
# their ratio at C = 5, F = 111, and band 0 by 1.152 over band 1. 1/f is
# linear in x = 112 C + F between the measured codes, ln f linear in
# temperature between the measured temperatures. Code lag from the
# oscillator bench's 1.16 ns settling over a 3.0 to 6.0 GHz step, about
# eight time constants; split from its 0.014%; pull from a 40 MHz lock range
# and half the error taken back per pulse, with a fall that meets the peak
# where the slope does, a triangle.

namespace eval ringfit {
    variable typed_band2 {
        -20 {7.907e9 4.255e9 2.948e9}
        25  {7.336e9 3.888e9 2.680e9}
        110 {6.604e9 3.442e9 2.359e9}
    }
    variable typed_c5f111 {
        1 {7.424e9 6.852e9 6.103e9}
        2 {6.505e9 6.000e9 5.366e9}
        3 {5.436e9 5.032e9 4.544e9}
    }
    variable typed_band0_over_band1 1.152
}

proc ringfit::along_code {ends x} {
    lassign $ends at_zero at_mid at_top
    set x_mid 2671.0
    set x_top 5229.0
    if {$x <= $x_mid} {
        set period [expr {1.0 / $at_zero + (1.0 / $at_mid - 1.0 / $at_zero) * $x / $x_mid}]
    } else {
        set period [expr {1.0 / $at_mid + (1.0 / $at_top - 1.0 / $at_mid) * ($x - $x_mid) / ($x_top - $x_mid)}]
    }
    return [expr {1.0 / $period}]
}

proc ringfit::along_temp {temps values temp} {
    lassign $temps cold room hot
    lassign $values f_cold f_room f_hot
    if {$temp <= $room} {
        return [expr {$f_cold * exp(($temp - $cold) / double($room - $cold) * log($f_room / $f_cold))}]
    }
    return [expr {$f_room * exp(($temp - $room) / double($hot - $room) * log($f_hot / $f_room))}]
}

proc ringfit::typed {} {
    variable temps
    variable codes
    variable bands
    variable typed_band2
    variable typed_c5f111
    variable typed_band0_over_band1
    set measured {-20 25 110}
    set freq [dict create]
    foreach band $bands {
        set ratios {}
        foreach step {0 1 2} {
            if {$band == 2} {
                lappend ratios 1.0
            } elseif {$band == 0} {
                lappend ratios [expr {[lindex [dict get $typed_c5f111 1] $step]
                    / [lindex [dict get $typed_c5f111 2] $step] * $typed_band0_over_band1}]
            } else {
                lappend ratios [expr {[lindex [dict get $typed_c5f111 $band] $step]
                    / [lindex [dict get $typed_c5f111 2] $step]}]
            }
        }
        foreach temp $temps {
            set values {}
            foreach {name code} $codes {
                lassign $code coarse fine
                set x [expr {112 * $coarse + $fine}]
                set at {}
                foreach step $measured {
                    lappend at [along_code [dict get $typed_band2 $step] $x]
                }
                set f [expr {[along_temp $measured $at $temp] * [along_temp $measured $ratios $temp]}]
                lappend values [format %.6g $f]
            }
            dict set freq $band $temp $values
        }
    }
    return [check [dict create source typed temps $temps freq $freq \
        tau_s 145e-12 period_split 1.4e-4 pull_slope 0.5 pull_peak 0.08 \
        pull_advance 0.08 pull_delay 0.08 pull_fall [expr {0.08 / (0.25 - 0.08 / 0.5)}] \
        lock_phase 0.0 {*}[sampler_defaults]]]
}

# ==============================================================================
# Fit from block runs
# ==============================================================================
# records: fits::freq_points, {temp band coarse fine f_hz} each
# lag: fits::code_lag dict (tau_ns)
# split: fits::period_split fraction
# response: onepulse::response, {phase dtheta early pol} each

proc ringfit::fit {records lag split response} {
    variable temps
    variable codes
    variable bands
    set freq [dict create]
    foreach record $records {
        if {[llength $record] != 5} {
            error "ringfit: frequency record '$record' does not hold five fields"
        }
        lassign $record temp band coarse fine f_hz
        set name ""
        foreach {key code} $codes {
            if {$code eq [list $coarse $fine]} {
                set name $key
            }
        }
        if {$name eq "" || $band ni $bands || $temp ni $temps} {
            error "ringfit: frequency record '$record' is not at a fit point"
        }
        dict set freq $band $temp $name $f_hz
    }
    set table [dict create]
    foreach band $bands {
        foreach temp $temps {
            set values {}
            foreach {key code} $codes {
                if {![dict exists $freq $band $temp $key]} {
                    error "ringfit: no record for band $band at $temp C, code $code"
                }
                lappend values [dict get $freq $band $temp $key]
            }
            dict set table $band $temp $values
        }
    }
    if {![dict exists $lag tau_ns]} {
        error "ringfit: code lag record lacks tau_ns"
    }
    set pull [pull $response]
    return [check [dict create source fits temps $temps freq $table \
        tau_s [expr {[dict get $lag tau_ns] * 1e-9}] period_split $split \
        pull_slope [dict get $pull slope] pull_peak [dict get $pull peak] \
        pull_advance [dict get $pull advance] pull_delay [dict get $pull delay] \
        pull_fall [dict get $pull fall] lock_phase [dict get $pull lock_phase] {*}[sampler_defaults]]]
}

# Stable zero: dtheta falls through zero as the phase grows, and an
# unstable zero: dtheta rises through zero. Each side's peak is its largest
# |dtheta| (advance where dtheta > 0, delay where it is negative), and
# pull_peak their mean. The slope at lock is the least-squares line through
# the points within 0.05 cycle of the stable zero whose pull stays under 0.7
# of the peak. A wider window took in the response's bend towards its peak
# and read the slope at lock 17% low against the per-pulse correction of
# the transistor phase step (doc/notes/agree_pull_slope.md). The fall is
# read the same way at the unstable zeros, both taken half a cycle apart;
# with fewer than three points there, it is the secant of the narrowest
# pair of points that brackets an unstable zero. A triangle from the peak
# to the unstable zero read the pull 40% low a sixth of a cycle from lock,
# where the response stays near its peak (doc/notes/loop_pull_shape.md).
proc ringfit::pull {response} {
    if {[llength $response] < 16} {
        error "ringfit: one-pulse response has [llength $response] phases, fewer than 16"
    }
    set rows {}
    foreach record $response {
        if {[llength $record] != 4} {
            error "ringfit: response record '$record' does not hold four fields"
        }
        lassign $record phase dtheta
        if {![string is double -strict $phase] || ![string is double -strict $dtheta]
            || $phase < 0.0 || $phase >= 1.0 || abs($dtheta) >= 0.5} {
            error "ringfit: response record '$record' is out of range"
        }
        lappend rows [list $phase $dtheta]
    }
    set rows [lsort -real -index 0 $rows]
    set zeros {}
    set rising {}
    set brackets {}
    set count [llength $rows]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $rows $k] p0 d0
        lassign [lindex $rows [expr {($k + 1) % $count}]] p1 d1
        if {$p1 <= $p0} {
            set p1 [expr {$p1 + 1.0}]
        }
        if {$d0 > 0.0 && $d1 <= 0.0} {
            lappend zeros [expr {$p0 + ($p1 - $p0) * $d0 / ($d0 - $d1)}]
        }
        if {$d0 < 0.0 && $d1 >= 0.0} {
            lappend rising [expr {$p0 - ($p1 - $p0) * $d0 / ($d1 - $d0)}]
            lappend brackets [list [expr {$p1 - $p0}] [expr {($d1 - $d0) / ($p1 - $p0)}]]
        }
    }
    if {[llength $zeros] != 2} {
        error "ringfit: the response has [llength $zeros] stable zeros, not 2"
    }
    if {[llength $rising] != 2} {
        error "ringfit: the response has [llength $rising] unstable zeros, not 2"
    }
    set zero [expr {[lindex $zeros 0] - floor([lindex $zeros 0])}]
    set lock [expr {$zero - floor(2.0 * $zero) / 2.0}]
    set high -1.0
    set low 1.0
    foreach row $rows {
        set high [expr {max($high, [lindex $row 1])}]
        set low [expr {min($low, [lindex $row 1])}]
    }
    if {$high <= 0.0 || $low >= 0.0} {
        error "ringfit: the response does not both advance and delay the ring"
    }
    set peak [expr {($high - $low) / 2.0}]
    set slope [Line $rows $lock $peak]
    if {$slope eq ""} {
        error "ringfit: fewer than 3 response points near the lock point"
    }
    set slope [expr {-$slope}]
    set zero [lindex $rising 0]
    set zero [expr {$zero - floor(2.0 * $zero) / 2.0}]
    set fall [Line $rows $zero $peak]
    if {$fall eq ""} {
        set fall [lindex [lindex [lsort -real -index 0 $brackets] 0] 1]
    }
    if {$fall <= 0.0} {
        error "ringfit: the pull does not rise through its unstable zero"
    }
    return [dict create slope $slope peak $peak advance $high delay [expr {-$low}] \
        fall $fall lock_phase $lock]
}

# Least-squares d dtheta / d phase through the points within 0.05 cycle of
# CENTRE or of CENTRE + 0.5 whose |dtheta| stays under 0.7 of PEAK, or empty
# with fewer than three such points.
proc ringfit::Line {rows centre peak} {
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0; set n 0
    foreach row $rows {
        lassign $row phase dtheta
        set offset [expr {$phase - $centre}]
        set offset [expr {$offset - floor(2.0 * $offset + 0.5) / 2.0}]
        if {abs($offset) <= 0.05 && abs($dtheta) <= 0.7 * $peak} {
            set sx [expr {$sx + $offset}]
            set sy [expr {$sy + $dtheta}]
            set sxx [expr {$sxx + $offset * $offset}]
            set sxy [expr {$sxy + $offset * $dtheta}]
            incr n
        }
    }
    if {$n < 3} {
        return ""
    }
    return [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
}

# ==============================================================================
# Evaluation
# ==============================================================================
# The same equations as model/ring_phase.va.

proc ringfit::period {u v values} {
    lassign $values ll lh mid hl hh
    set um [expr {23.0 / 45.0}]
    set vm [expr {95.0 / 189.0}]
    set corners [expr {(1 - $u) * (1 - $v) / $ll + (1 - $u) * $v / $lh + $u * (1 - $v) / $hl + $u * $v / $hh}]
    set middle [expr {(1 - $um) * (1 - $vm) / $ll + (1 - $um) * $vm / $lh + $um * (1 - $vm) / $hl + $um * $vm / $hh}]
    return [expr {$corners + (1.0 / $mid - $middle) * $u * (1 - $u) / ($um * (1 - $um))}]
}

proc ringfit::f_free {params band coarse fine temp} {
    lassign [dict get $params temps] cold warm hot
    set u [expr {$coarse / 45.0}]
    set v [expr {$fine / 189.0}]
    foreach name {cold warm hot} at [list $cold $warm $hot] {
        set p($name) [period $u $v [dict get $params freq $band $at]]
    }
    if {$temp <= $warm} {
        set lnf [expr {-log($p(cold)) + ($temp - $cold) / double($warm - $cold) * (log($p(cold)) - log($p(warm)))}]
    } else {
        set lnf [expr {-log($p(warm)) + ($temp - $warm) / double($hot - $warm) * (log($p(warm)) - log($p(hot)))}]
    }
    return [expr {exp($lnf)}]
}

# Free-running frequencies (Hz) that the pull holds at ratio n, {low high}:
# a slow ring needs an advance of up to pull_advance cycles a reference
# cycle, a fast one a delay of up to pull_delay.
proc ringfit::lock_range {params n f_ref} {
    foreach key {pull_advance pull_delay} {
        if {![dict exists $params $key]} {
            error "ringfit: parameter dict lacks $key"
        }
        set value [dict get $params $key]
        if {![string is double -strict $value] || $value <= 0 || $value >= 0.25} {
            error "ringfit: $key '$value' is not a pull peak"
        }
    }
    if {![string is double -strict $n] || $n <= 0} {
        error "ringfit: ratio '$n' is not positive"
    }
    if {![string is double -strict $f_ref] || $f_ref <= 0} {
        error "ringfit: reference '$f_ref' is not positive"
    }
    list [expr {($n - [dict get $params pull_advance]) * $f_ref}] \
         [expr {($n + [dict get $params pull_delay]) * $f_ref}]
}

# instance parameters of ring_phase
proc ringfit::va_params {params} {
    variable points
    variable bands
    check $params
    lassign [dict get $params temps] cold warm hot
    set text {}
    foreach band $bands {
        foreach name {cold warm hot} temp [list $cold $warm $hot] {
            foreach point $points value [dict get $params freq $band $temp] {
                lappend text "freq_b${band}_${name}_$point=$value"
            }
        }
    }
    lappend text "temp_cold=$cold" "temp_warm=$warm" "temp_hot=$hot"
    foreach {key name} {tau_s tau period_split period_split pull_slope pull_slope
                        pull_advance pull_advance pull_delay pull_delay pull_fall pull_fall
                        lock_phase lock_phase null_a_n12_s null_a_n12 null_b_n12_s null_b_n12
                        null_a_n24_s null_a_n24 null_b_n24_s null_b_n24 trim_step_s trim_step
                        trim_sign trim_sign trim_nominal trim_nominal pol_up pol_up
                        pol_down pol_down pol_up_step_s pol_up_step pol_down_step_s pol_down_step
                        jitter_s jitter} {
        lappend text "$name=[dict get $params $key]"
    }
    return $text
}
