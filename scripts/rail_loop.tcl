# LO driver rail loop-gain bench
source [file join [file dirname [info script]] ngspice_deck.tcl]


# Copy lo_supply as lo_supply_probe with the gate of one device brought out.
# brk_r stays on the net and brk_g is the device's gate alone.
proc open_gate {text device net} {
    if {![regexp -nocase -indices {(?n)^\.subckt\s+lo_supply\s} $text span]} {
        error "no lo_supply subcircuit in the netlist"
    }
    set start [lindex $span 0]
    if {![regexp -nocase -indices -start $start {(?n)^\.ends\M} $text span]} {
        error "lo_supply has no .ends"
    }
    set lines [split [string trimright [string range $text $start [expr {[lindex $span 0] - 1}]]] \n]
    set head [string trim [lindex $lines 0]]
    set body {}
    set found 0
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $device]} {
            if {![string equal -nocase [lindex $words 2] $net]} {
                error "the gate of $device is [lindex $words 2], expected $net"
            }
            set line [join [lreplace $words 2 2 brk_g]]
            incr found
        }
        lappend body $line
    }
    if {$found != 1} {
        error "found $device $found times in lo_supply"
    }
    regsub -nocase {^\.subckt\s+lo_supply\s} $head ".subckt lo_supply_probe " head
    return "$head brk_r brk_g\n[join $body \n]\nvtie brk_r $net 0\n.ends lo_supply_probe\n"
}

# Return the figures of the deck, which must hold both margins
proc report {text} {
    set margins 0
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(rail_\w+_v|loop_gain_(?:dc|peak)_\w+_db|crossover_\w+_mhz|phase_margin_\w*deg) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$name has no number: '$value'"
            }
            lappend figures "$name = $value"
            if {$name eq "phase_margin_deg"} {
                incr margins
            }
        } elseif {[string match "rail_loop:*" $line]} {
            lappend figures $line
        }
    }
    if {$margins != 2} {
        error "the deck printed $margins phase margins, expected two"
    }
    return [join $figures \n]
}

proc main {} {
    set folder [setting SIGNOFF_DIR]
    set root [file normalize [file join [file dirname [info script]] ..]]
    set channel [open [setting SIGNOFF_NETLIST] r]
    set netlist [read $channel]
    close $channel

    # Open the loop at the feedback input of the error amplifier
    puts "rail_loop: opening the loop at the gate of xm1"
    set copy [open_gate $netlist xm1 fb]

    set deck [file join $folder rail_loop.sp]
    set channel [open $deck w]
    puts $channel "* rail_loop at [setting SIGNOFF_CORNER]"
    puts $channel ".include [setting SIGNOFF_HEADER]"
    puts $channel ".include [setting SIGNOFF_NETLIST]"
    puts $channel $copy
    puts $channel ".include [file join $root benches rail_loop.sp]"
    puts $channel ".end"
    close $channel

    puts [report [run_deck $folder rail_loop]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "rail_loop.tcl: $message"
        exit 1
    }
}
