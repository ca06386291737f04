# Bias loop-gain bench
source [file join [file dirname [info script]] ngspice_deck.tcl]


# Loops probed: name, device whose gate is opened, the net on that gate
set loops {
    gm    xout e
    sink  xm13 y
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Copy the bias subcircuit as bias_probe, with each loop opened at one gate
proc probe_copy {netlist} {
    set text [read_text $netlist]
    if {![regexp -nocase {(?w)^\.subckt\s+bias\s+([^\n]*)\n(.*?)^\.ends\M[^\n]*} $text -> ports body]} {
        error "$netlist holds no subcircuit bias"
    }
    set lines {}
    set ports [string trim $ports]
    set opened {}
    foreach line [split $body \n] {
        set fields [regexp -all -inline {\S+} $line]
        foreach {loop device net} $::loops {
            if {[string equal -nocase [lindex $fields 0] $device]} {
                if {![string equal -nocase [lindex $fields 2] $net]} {
                    error "the gate of $device is [lindex $fields 2], expected $net"
                }
                lset fields 2 ${net}_load
                set line [join $fields]
                lappend opened $loop
            }
        }
        lappend lines $line
    }
    foreach {loop device net} $::loops {
        if {$loop ni $opened} {
            error "bias holds no device $device to open the $loop loop"
        }
        append ports " ${net}_drive ${net}_load"
    }

    # Close each opened net by its own driver
    set body [join $lines \n]
    foreach {loop device net} $::loops {
        set body [regsub -all -nocase "(\\s)${net}(?=\\s|\$)" $body "\\1${net}_drive"]
    }
    return ".subckt bias_probe $ports\n$body\n.ends bias_probe\n"
}

# Read the DC gain, crossover and phase at crossover of one loop from a log
proc loop_values {text loop} {
    set values {}
    foreach name [list gain_dc_$loop crossover_$loop phase_$loop] {
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text -> value]
                || ![string is double -strict $value]} {
            error "the log holds no value of $name"
        }
        lappend values $value
    }
    return $values
}

# Give the phase margin, or 0 for a loop without a crossing from positive gain
proc loop_margin {gain crossover phase} {
    if {!($gain > 0.0) || !($crossover > 0.0)} {
        return 0.0
    }
    set margin [expr {180.0 + $phase}]
    if {$margin < 0.0} {
        return 0.0
    }
    return $margin
}

proc main {} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set folder [setting SIGNOFF_DIR]

    # Write the opened copy and the deck
    set probe [file join $folder bias_probe.spice]
    set channel [open $probe w]
    puts -nonewline $channel [probe_copy [setting SIGNOFF_NETLIST]]
    close $channel
    set deck [file join $folder bias_loop.sp]
    set channel [open $deck w]
    puts $channel "* bias loop gain at [setting SIGNOFF_CORNER]"
    puts $channel ".include [setting SIGNOFF_HEADER]"
    puts $channel ".include [setting SIGNOFF_NETLIST]"
    puts $channel ".include $probe"
    puts -nonewline $channel [read_text [file join $root benches bias_loop.sp]]
    close $channel

    # Run and report each loop
    set text [run_deck $folder bias_loop]
    foreach {loop device net} $::loops {
        lassign [loop_values $text $loop] gain crossover phase
        puts [format "loop_gain_dc_%s_db = %.4g" $loop $gain]
        if {$crossover > 0} {
            puts [format "crossover_%s_mhz = %.4g" $loop [expr {$crossover / 1e6}]]
        }
        set margin [loop_margin $gain $crossover $phase]
        if {$margin == 0.0} {
            puts "$loop loop: no crossing of 0 dB from a positive gain, margin set to 0"
        }
        puts [format "phase_margin_%s_deg = %.4g" $loop $margin]
        puts [format "phase_margin_deg = %.4g" $margin]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "bias_loop.tcl: $message"
        exit 1
    }
}
