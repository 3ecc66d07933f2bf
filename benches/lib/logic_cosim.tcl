# ------------------------------------------------------------------------------
# logic_cosim.tcl    deck text joining the logic to ngspice
# ------------------------------------------------------------------------------

namespace eval logic_cosim {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable top  loop_logic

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

    variable inputs  {clk rst_n bb_early bb_pol fd_up fd_beat div_i ref_selected}
    variable outputs {}
    foreach bus {fine0 fine1 fine2} {
        for {set bit 5} {$bit >= 0} {incr bit -1} { lappend outputs ${bus}_$bit }
    }
    foreach bus {coarse0 coarse1 coarse2} {
        for {set bit 3} {$bit >= 0} {incr bit -1} { lappend outputs ${bus}_$bit }
    }
    lappend outputs inj_en locked
    for {set bit 6} {$bit >= 0} {incr bit -1} { lappend outputs trim$bit }
}

# ==============================================================================
# Image
# ==============================================================================
# The preset is a parameter of the logic, so every run compiles its own image
# of the top with the preset set by -P. TRIMS holds the preset entry's trims
# for the lock points with bb_pol 0 and 1. Icarus can exit 0 after printing
# an error, so its output is read as well.

proc logic_cosim::build {folder ratio band coarse fine trims} {
    variable root
    variable top
    if {[llength $trims] != 2} {
        error "logic_cosim: preset trims '$trims' are not two codes"
    }
    lassign $trims trim_zero trim_one
    foreach {name value limit} [list ratio $ratio 6 band $band 3 coarse $coarse 45 fine $fine 189 \
            "trim zero" $trim_zero 127 "trim one" $trim_one 127] {
        if {![string is integer -strict $value] || $value < 0 || $value > $limit} {
            error "logic_cosim: preset $name $value is outside 0..$limit"
        }
    }
    set sources [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
    if {![llength $sources]} {
        error "logic_cosim: no logic sources in [file join $root rtl]"
    }
    lappend sources [file join $root benches loop $top.sv]

    set image [file join $folder $top.vvp]
    file mkdir $folder
    file delete -force $image
    set status [catch {
        exec iverilog -g2012 -s $top -o $image \
            -P$top.PRESET_RATIO=$ratio -P$top.PRESET_BAND=$band \
            -P$top.PRESET_COARSE=$coarse -P$top.PRESET_FINE=$fine \
            -P$top.PRESET_TRIM_ZERO=$trim_zero -P$top.PRESET_TRIM_ONE=$trim_one \
            {*}$sources 2>@1
    } message]
    if {$status || [regexp -nocase {error|sorry} $message]} {
        error "logic_cosim: iverilog failed: $message"
    }
    if {![file exists $image]} {
        error "logic_cosim: $image was not written"
    }
    return $image
}

# ==============================================================================
# Deck fragment
# ==============================================================================
# Options, each with its default:
#   -image PATH                Icarus image from logic_cosim::build (required)
#   -clk refclk -rst_n rst_n -bb_early bb_early -bb_pol bb_pol -fd_up fd_up
#   -fd_beat fd_beat -div_i div_i -ref_selected ref_selected
#                              analog nets read by the ADC bridges
#   -prefix lgc                names of the instances and digital nodes
#   -inj_en inj_en             net that takes the buffered injection enable
#   -cell HB1xp67_ASAP7_75t_R  kit buffer before every code net and inj_en;
#                              with an inverting cell (INVx2_ASAP7_75t_R) the
#                              logic outputs are inverted at d_cosim to match
#   -vdd vdd -vss vss          buffer supplies
# Every net the ADC bridges read takes a wire load for the logic's input.
# The code nets are fine0_5 .. fine0_0, fine1_*, fine2_*, coarse0_3 ..
# coarse2_0 and the trim nets trim6 .. trim0, each with its wire load.
# locked leaves through a DAC bridge alone, onto the net logic_locked, and
# is meant for monitoring only.

proc logic_cosim::deck {args} {
    variable timing
    variable inputs
    variable outputs

    set options [dict create -image {} \
        -clk refclk -rst_n rst_n -bb_early bb_early -bb_pol bb_pol \
        -fd_up fd_up -fd_beat fd_beat -div_i div_i -ref_selected ref_selected \
        -inj_en inj_en -prefix lgc -cell HB1xp67_ASAP7_75t_R -vdd vdd -vss vss]
    if {[llength $args] % 2} {
        error "logic_cosim: options come in pairs: $args"
    }
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "logic_cosim: unknown option $key"
        }
        dict set options $key $value
    }
    set image [dict get $options -image]
    if {$image eq "" || ![file readable $image]} {
        error "logic_cosim: no readable image given ('$image')"
    }

    set prefix [dict get $options -prefix]
    set vdd    [dict get $options -vdd]
    set vss    [dict get $options -vss]
    set cell   [dict get $options -cell]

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
    set nets [dict create inj_en [dict get $options -inj_en] locked logic_locked]
    foreach name $outputs {
        if {![dict exists $nets $name]} {
            dict set nets $name $name
        }
        lappend digital_out ${prefix}_d_$name
        if {$invert && $name ne "locked"} {
            lappend cosim_out ~${prefix}_d_$name
        } else {
            lappend cosim_out ${prefix}_d_$name
        }
        if {$name eq "locked"} {
            lappend dac_out [dict get $nets $name]
        } else {
            lappend dac_out ${prefix}_a_$name
        }
    }

    set text ""
    append text "* logic through d_cosim\n"
    foreach net $analog_in name $inputs {
        append text "C${prefix}_in_$name $net $vss {cwire}\n"
    }
    append text "A${prefix}_adc \[[join $analog_in]\] \[[join $digital_in]\] ${prefix}_adc\n"
    append text ".model ${prefix}_adc adc_bridge in_low={vdd/2} in_high={vdd/2}"
    append text " rise_delay=[dict get $timing adc_delay] fall_delay=[dict get $timing adc_delay]\n"

    append text "A${prefix}_logic \[[join $digital_in]\] \[[join $cosim_out]\] ${prefix}_logic\n"
    append text ".model ${prefix}_logic d_cosim simulation=\"ivlng\""
    append text " delay=[dict get $timing cosim_delay]"
    append text " sim_args=\[\"$image\"\]\n"

    append text "A${prefix}_dac \[[join $digital_out]\] \[[join $dac_out]\] ${prefix}_dac\n"
    append text ".model ${prefix}_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}"
    append text " t_rise=[dict get $timing dac_ramp] t_fall=[dict get $timing dac_ramp]\n"

    foreach name $outputs {
        set net [dict get $nets $name]
        if {$name eq "locked"} {
            append text "C${prefix}_$name $net $vss {cwire}\n"
            continue
        }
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
# and none of these markers. Returns the run record of the top: a dict of
# mode changes, the times in ps of the first injection, tracking, lock and
# sel_ring (empty when they did not happen), the times inj_en fell, the
# last state of the lock window's runs of good cycles {rise fall pol time},
# and every trim the logic drove {code time}.

proc logic_cosim::check {log ratio band coarse fine trims} {
    set echo "loop_logic: preset ratio $ratio band $band coarse $coarse fine $fine trim [join $trims]"
    if {[string first $echo $log] < 0} {
        error "logic_cosim: the log lacks '$echo'"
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
        {held control differs}
    } {
        if {[string first $marker $log] >= 0} {
            error "logic_cosim: the log reports '$marker'"
        }
    }

    set record [dict create modes {} inject {} tracking {} locked {} sel_ring {} inj_low {} window {} \
        trims {}]
    foreach line [split $log "\n"] {
        if {![string match "loop_logic: *" $line]} continue
        if {[regexp {^loop_logic: mode (\S+) at (\d+) ps$} $line -> mode time]} {
            if {![string is integer -strict $mode]} {
                error "logic_cosim: the logic's mode is unknown at $time ps"
            }
            dict lappend record modes [list $mode $time]
        } elseif {[regexp {^loop_logic: (inject|tracking|locked|sel_ring) at (\d+) ps$} $line -> what time]} {
            if {[dict get $record $what] eq ""} {
                dict set record $what $time
            }
        } elseif {[regexp {^loop_logic: inj_en low at (\d+) ps$} $line -> time]} {
            dict lappend record inj_low $time
        } elseif {[regexp {^loop_logic: trim (\S+) at (\d+) ps$} $line -> code time]} {
            if {![string is integer -strict $code]} {
                error "logic_cosim: the logic's trim is unknown at $time ps"
            }
            dict lappend record trims [list $code $time]
        } elseif {[regexp {^loop_logic: window rise (\d+) fall (\d+) pol (\d+) at (\d+) ps$} $line \
                -> rise fall pol time]} {
            dict set record window [list $rise $fall $pol $time]
        } elseif {[string first "loop_logic: preset " $line] != 0} {
            error "logic_cosim: unparsed line from the top: $line"
        }
    }
    if {![llength [dict get $record modes]]} {
        error "logic_cosim: the log shows no mode of the logic"
    }
    return $record
}
