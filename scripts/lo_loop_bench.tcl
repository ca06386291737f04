# LO buffer loop-gain bench
source [file join [file dirname [info script]] ngspice_deck.tcl]


# Copy the lo_buffer subcircuit with one resistor's gate end brought out
proc break_loop {text name resistor gate} {
    set start [string first "\n.subckt lo_buffer " $text]
    set end [string first "\n.ends" $text $start]
    if {$start < 0 || $end < 0} {
        error "no lo_buffer subcircuit in the netlist"
    }
    set lines [split [string range $text [expr {$start + 1}] [expr {$end - 1}]] \n]
    set head [lindex $lines 0]
    set body {}
    set found 0
    foreach line [lrange $lines 1 end] {
        set words [split $line " "]
        if {[string tolower [lindex $words 0]] eq $resistor} {
            set index [lsearch -exact $words $gate]
            if {$index < 1 || $index > 2} {
                error "$resistor does not end on $gate"
            }
            set line [join [lreplace $words $index $index brk_r] " "]
            incr found
        }
        lappend body $line
    }
    if {$found != 1} {
        error "found $resistor $found times in lo_buffer"
    }
    regsub {^\.subckt lo_buffer } $head ".subckt $name " head
    return "$head brk_r brk_g\n[join $body \n]\nvtie brk_g $gate 0\n.ends $name\n"
}

proc main {} {
    set folder [setting SIGNOFF_DIR]
    set root [file normalize [file join [file dirname [info script]] ..]]
    set channel [open [setting SIGNOFF_NETLIST] r]
    set netlist [read $channel]
    close $channel

    # Open the two self-bias loops of phase p
    puts "lo_loop: opening the loops at xrpp and xrfp"
    set copies [break_loop $netlist lo_buffer_stage1 xrpp app]
    append copies [break_loop $netlist lo_buffer_stage2 xrfp ap]

    set deck [file join $folder lo_loop.sp]
    set channel [open $deck w]
    puts $channel "* lo_loop at [setting SIGNOFF_CORNER]"
    puts $channel ".include [setting SIGNOFF_HEADER]"
    puts $channel ".include [setting SIGNOFF_NETLIST]"
    puts $channel $copies
    puts $channel ".include [file join $root benches lo_loop.sp]"
    puts $channel ".end"
    close $channel

    # Run and pass on the figures
    set text [run_deck $folder lo_loop]
    set margins 0
    foreach line [split $text \n] {
        if {[regexp {^(loop_gain_dc_\d_db|crossover_\d_mhz|margin_\d_deg|phase_margin_deg) = (\S+)} $line -> name value]} {
            puts "$name = $value"
            if {$name eq "phase_margin_deg"} {
                incr margins
            }
        } elseif {[string match "lo_loop:*" $line]} {
            puts $line
        }
    }
    if {$margins != 1} {
        error "the deck printed $margins phase margins, expected one"
    }
}

if {[catch main message]} {
    puts stderr "lo_loop_bench.tcl: $message"
    exit 1
}
