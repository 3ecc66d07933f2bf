# ------------------------------------------------------------------------------
# bench.tcl    shared procs for the command benches
# ------------------------------------------------------------------------------

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
    variable cpu_total 0.0
}

# ==============================================================================
# Corner
# ==============================================================================

proc bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "bench: $name is not set (run the bench through signoff)"
    }
    return $::env($name)
}

proc bench::corner {} {
    set corner [dict create]
    foreach {key name} {
        name      SIGNOFF_CORNER
        process   SIGNOFF_PROCESS
        vdd       SIGNOFF_VDD
        temp      SIGNOFF_TEMP
        res_scale SIGNOFF_RES_SCALE
        cap_scale SIGNOFF_CAP_SCALE
        dir       SIGNOFF_DIR
        header    SIGNOFF_HEADER
        netlist   SIGNOFF_NETLIST
    } {
        dict set corner $key [bench::env $name]
    }
    foreach key {vdd temp res_scale cap_scale} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "bench: corner $key is not a number: [dict get $corner $key]"
        }
    }
    foreach key {header netlist} {
        if {![file readable [dict get $corner $key]]} {
            error "bench: cannot read [dict get $corner $key]"
        }
    }
    set seed ""
    if {[info exists ::env(SIGNOFF_SEED)]} {
        set seed $::env(SIGNOFF_SEED)
    }
    dict set corner seed $seed
    return $corner
}

# ==============================================================================
# Deck text
# ==============================================================================
# Kit cells come from build/kit, made by scripts/kitcells.tcl. Doubling
# cwire_nom gives the wire study.

proc bench::kitcells {} {
    variable root
    set path [file join $root build kit asap7_cells.sp]
    if {![file readable $path]} {
        error "bench: $path is missing (run make kit)"
    }
    return $path
}

proc bench::prelude {{cwire_nom 0.15f}} {
    set corner [bench::corner]
    set text ""
    append text ".include [dict get $corner header]\n"
    append text ".include [dict get $corner netlist]\n"
    append text ".include [bench::kitcells]\n"
    append text ".param cwire_nom=$cwire_nom\n"
    append text ".param cwire={cwire_nom*cap_scale}\n"
    return $text
}

# ==============================================================================
# Sampler trim
# ==============================================================================
# The timing sampler's trim is 7 bits, trim6 first, and code 64 is nominal.
# A deck that sets no code holds the nominal one.

namespace eval bench {
    variable trim_bits    7
    variable trim_nominal 64
}

proc bench::trim_code {code} {
    variable trim_bits
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $trim_bits)} {
        error "bench: trim code \"$code\" lies outside 0 to [expr {(1 << $trim_bits) - 1}]"
    }
    return [expr {int($code)}]
}

# pin name and level (0 or 1) of every trim line for CODE
proc bench::trim_levels {code} {
    variable trim_bits
    set code [trim_code $code]
    set levels {}
    for {set bit [expr {$trim_bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend levels trim$bit [expr {($code >> $bit) & 1}]
    }
    return $levels
}

# trim pin names, trim6 first
proc bench::trim_pins {} {
    lmap {pin level} [trim_levels 0] {set pin}
}

proc bench::write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# ==============================================================================
# ngspice
# ==============================================================================
# ngspice can abort and still exit 0, so the log is searched as well. A
# measure named in may_fail may fail without voiding the run; reading it with
# bench::meas still raises an error.

proc bench::ngspice {deck {may_fail {}}} {
    variable osdi
    variable cpu_total
    if {![file readable $deck]} {
        error "bench: deck $deck is missing"
    }
    set folder [file dirname [file normalize $deck]]
    bench::write [file join $folder .spiceinit] \
        "set num_threads=1\nset ng_nomodcheck\nosdi $osdi\n"
    set log [file rootname $deck].log
    set start [bench::cpu_children]
    set status [catch {
        exec sh -c "cd '$folder' && exec ngspice -b '[file tail $deck]'" \
            > $log 2>@1
    } message]
    set cpu [expr {[bench::cpu_children] - $start}]
    set cpu_total [expr {$cpu_total + $cpu}]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {$status} {
        set cause ""
        regexp -line -nocase {^.*(timestep too small|error).*$} $text cause
        error "bench: ngspice failed on $deck: $message: '[string trim $cause]' (log $log)"
    }
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error:\s*measure\s+(\S+)} $line -> name]
            && [string tolower $name] in [string tolower $may_fail]} {
            continue
        }
        foreach marker {
            {^\s*Error}
            {\merror:}
            {[Ss]imulation interrupted}
            {[Tt]imestep too small}
            {no simulations run}
            {[Aa]borted}
            {[Cc]ould not find}
            {[Uu]nknown (parameter|subckt|model)}
            {[Ss]ingular matrix}
        } {
            if {[regexp -- $marker $line]} {
                error "bench: ngspice reported '[string trim $line]' on $deck (log $log)"
            }
        }
    }
    return $text
}

# CPU seconds of finished child processes (cutime + cstime of /proc/self/stat)
proc bench::cpu_children {} {
    set handle [open /proc/self/stat r]
    set stat [read $handle]
    close $handle
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end] " "]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}

proc bench::cpu_seconds {} {
    variable cpu_total
    return $cpu_total
}

# ==============================================================================
# Results
# ==============================================================================

proc bench::meas {log name} {
    set pattern "^\\s*[string tolower $name]\\s*=\\s*(\\S+)"
    set value ""
    foreach line [split $log "\n"] {
        if {[regexp -nocase -- $pattern $line -> token]} {
            set value $token
        }
    }
    if {$value eq ""} {
        error "bench: measure $name is missing from the log"
    }
    if {[regexp -nocase {failed} $value] || ![string is double -strict $value]} {
        error "bench: measure $name failed ($value)"
    }
    return $value
}

proc bench::figure {name value} {
    if {![string is double -strict $value] || $value != $value} {
        error "bench: figure $name is not a number: $value"
    }
    puts [format "%s = %.6g" $name $value]
    flush stdout
}

# Columns of an ngspice wrdata file: each vector is written as a pair of
# columns (scale, value), so column k of the result is the k-th number per line.
proc bench::wrdata {path} {
    if {![file readable $path]} {
        error "bench: wrdata file $path is missing"
    }
    set handle [open $path r]
    set columns {}
    set width -1
    set row 0
    while {[gets $handle line] >= 0} {
        set line [string trim $line]
        if {$line eq ""} continue
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {$width < 0} {
            set width [llength $values]
            for {set k 0} {$k < $width} {incr k} { lappend columns {} }
        }
        if {[llength $values] != $width} {
            close $handle
            error "bench: $path line $row has [llength $values] values, not $width"
        }
        set k 0
        foreach value $values {
            if {![string is double -strict $value]} {
                close $handle
                error "bench: $path line $row holds '$value'"
            }
            lset columns $k end+1 $value
            incr k
        }
    }
    close $handle
    if {$row < 2} {
        error "bench: $path holds fewer than two rows"
    }
    return $columns
}

# columns of a wrdata file from a run that must hold COUNT of them and
# reach STOP; WHO names the caller in the errors
proc bench::run_columns {path count stop who} {
    set columns [wrdata $path]
    if {[llength $columns] != $count} {
        error "$who: $path has [llength $columns] columns, not $count"
    }
    set time [lindex $columns 0]
    if {[lindex $time end] < 0.999 * $stop} {
        error "$who: the run stopped at [lindex $time end] s, before $stop s"
    }
    return $columns
}

# Interpolated times at which VALUES crosses LEVEL in the given direction.
proc bench::crossings {times values level direction} {
    if {[llength $times] != [llength $values]} {
        error "bench: crossings given [llength $times] times and [llength $values] values"
    }
    if {$direction ni {rise fall}} {
        error "bench: crossings direction must be rise or fall, not $direction"
    }
    set result {}
    set last_time [lindex $times 0]
    set last_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time < $last_time} {
            error "bench: time goes backwards at $time"
        }
        set up [expr {$last_value < $level && $value >= $level}]
        set down [expr {$last_value > $level && $value <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set share [expr {($level - $last_value) / double($value - $last_value)}]
            lappend result [expr {$last_time + $share * ($time - $last_time)}]
        }
        set last_time $time
        set last_value $value
    }
    return $result
}
