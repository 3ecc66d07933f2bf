# ------------------------------------------------------------------------------
# track_cosim.tcl    deck text joining fine tracking to ngspice
# ------------------------------------------------------------------------------

namespace eval track_cosim {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # Every bridge delay is set here. The defaults of 1 ns would land a code
    # change a quarter of a reference cycle after the injection edge that the
    # bank register is aligned with. The path delay belongs to the kit
    # buffers, so the bridges and d_cosim add 1 ps each and the DAC ramps
    # take 5 ps.
    variable timing {
        adc_delay   1p
        cosim_delay 1p
        dac_ramp    5p
    }

    variable inputs  {clk rst_n track_en load bb_early bb_pol}
    variable outputs {}
    foreach bus {fine0 fine1 fine2} {
        for {set bit 5} {$bit >= 0} {incr bit -1} { lappend outputs ${bus}_$bit }
    }
    foreach bus {coarse0 coarse1 coarse2} {
        for {set bit 3} {$bit >= 0} {incr bit -1} { lappend outputs ${bus}_$bit }
    }
    lappend outputs fine_rail inj_en
}

proc track_cosim::image {} {
    variable root
    set path [file join $root build rtl tileclock_track.vvp]
    if {![file readable $path]} {
        error "track_cosim: $path is missing (run make rtl)"
    }
    return $path
}

# ==============================================================================
# Deck fragment
# ==============================================================================
# Options, each with its default:
#   -fine 95 -coarse 23        preset codes, loaded at reset release and on load
#   -clk refclk -rst_n rst_n -track_en track_en -load track_load
#   -bb_early bb_early -bb_pol bb_pol     analog nets read by the ADC bridges
#   -prefix trk                names of the instances and digital nodes
#   -inj_en inj_en             net that takes the buffered injection enable
#   -cell HB1xp67_ASAP7_75t_R  kit buffer before every code net and inj_en;
#                              with an inverting cell (INVx2_ASAP7_75t_R) the
#                              logic outputs are inverted at d_cosim to match
#   -vdd vdd -vss vss          buffer supplies
# The code nets are fine0_5 .. fine0_0, fine1_*, fine2_*, coarse0_3 ..
# coarse2_0, each with its wire load. fine_rail leaves through a DAC bridge
# alone and is meant for monitoring only. The -inj_en net goes to the
# pulse generator, and a bench that runs without injection leaves it
# unconnected and ties the pulse generator's enable low instead.

proc track_cosim::deck {args} {
    variable timing
    variable inputs
    variable outputs

    set options [dict create \
        -fine 95 -coarse 23 \
        -clk refclk -rst_n rst_n -track_en track_en -load track_load \
        -bb_early bb_early -bb_pol bb_pol -inj_en inj_en \
        -prefix trk -cell HB1xp67_ASAP7_75t_R -vdd vdd -vss vss]
    if {[llength $args] % 2} {
        error "track_cosim: options come in pairs: $args"
    }
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "track_cosim: unknown option $key"
        }
        dict set options $key $value
    }
    foreach {key limit} {-fine 189 -coarse 45} {
        set value [dict get $options $key]
        if {![string is integer -strict $value] || $value < 0 || $value > $limit} {
            error "track_cosim: $key $value is outside 0..$limit"
        }
    }

    set prefix [dict get $options -prefix]
    set vdd    [dict get $options -vdd]
    set vss    [dict get $options -vss]
    set cell   [dict get $options -cell]
    set image  [track_cosim::image]

    set analog_in {}
    set digital_in {}
    foreach name $inputs {
        lappend analog_in [dict get $options -$name]
        lappend digital_in ${prefix}_$name
    }
    set invert [string match INV* $cell]
    set cosim_out {}
    set digital_out {}
    set dac_out {}
    set nets [dict create inj_en [dict get $options -inj_en]]
    foreach name $outputs {
        if {![dict exists $nets $name]} {
            dict set nets $name $name
        }
        lappend digital_out ${prefix}_d_$name
        if {$invert && $name ne "fine_rail"} {
            lappend cosim_out ~${prefix}_d_$name
        } else {
            lappend cosim_out ${prefix}_d_$name
        }
        if {$name eq "fine_rail"} {
            lappend dac_out $name
        } else {
            lappend dac_out ${prefix}_a_$name
        }
    }

    set text ""
    append text "* fine tracking through d_cosim\n"
    append text "A${prefix}_adc \[[join $analog_in]\] \[[join $digital_in]\] ${prefix}_adc\n"
    append text ".model ${prefix}_adc adc_bridge in_low={vdd/2} in_high={vdd/2}"
    append text " rise_delay=[dict get $timing adc_delay] fall_delay=[dict get $timing adc_delay]\n"

    append text "A${prefix}_logic \[[join $digital_in]\] \[[join $cosim_out]\] ${prefix}_logic\n"
    append text ".model ${prefix}_logic d_cosim simulation=\"ivlng\""
    append text " delay=[dict get $timing cosim_delay]"
    append text " sim_args=\[\"$image\" \"+fine=[dict get $options -fine]\""
    append text " \"+coarse=[dict get $options -coarse]\"\]\n"

    append text "A${prefix}_dac \[[join $digital_out]\] \[[join $dac_out]\] ${prefix}_dac\n"
    append text ".model ${prefix}_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}"
    append text " t_rise=[dict get $timing dac_ramp] t_fall=[dict get $timing dac_ramp]\n"

    foreach name $outputs {
        if {$name eq "fine_rail"} {
            append text "C${prefix}_$name $name $vss {cwire}\n"
            continue
        }
        set net [dict get $nets $name]
        append text "X${prefix}_$name $vss $vdd ${prefix}_a_$name $net $cell\n"
        append text "C${prefix}_a_$name ${prefix}_a_$name $vss {cwire}\n"
        append text "C${prefix}_$name $net $vss {cwire}\n"
    }
    return $text
}

# ==============================================================================
# Log check
# ==============================================================================
# d_cosim reports a failed load or a stopped Icarus run only as text and lets
# ngspice carry on with frozen codes, so the log must show the preset echo
# and none of these markers.

proc track_cosim::check {log fine coarse} {
    set echo "tileclock_track: preset fine $fine coarse $coarse "
    if {[string first $echo $log] < 0} {
        error "track_cosim: the log lacks '[string trim $echo]'"
    }
    foreach marker {
        {d_cosim failed}
        {Icarus shim failed}
        {Cannot open shared library}
        {Unable to open input file}
        {mismatched XSPICE/co-simulator}
        {FATAL}
        {no entry function}
        {time reversal}
        {impossible delay}
        {simulated event is in the past}
        {requested output in the past}
        {queue overflow}
    } {
        if {[string first $marker $log] >= 0} {
            error "track_cosim: the log reports '$marker'"
        }
    }
}
