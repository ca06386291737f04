# LO buffer loop-gain bench
source [file join [file dirname [info script]] ngspice_deck.tcl]

# Return the lines of one subcircuit, continuation lines joined
proc subcircuit {text name source} {
    regsub -all {\n\+} $text " " text
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set words [split [string trim $line] " "]
        set first [string tolower [lindex $words 0]]
        if {!$inside && $first eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {$first eq ".ends"} {
                return $lines
            }
        }
    }
    error "no complete subcircuit $name in $source"
}

# Rename a subcircuit and add ports to its head
proc renamed {lines old new ports} {
    set head [lindex $lines 0]
    if {![regsub "^\\.subckt $old " $head ".subckt $new " head]} {
        error "cannot rename $old in '$head'"
    }
    if {$ports ne ""} {
        append head " $ports"
    }
    return [concat [list $head] [lrange $lines 1 end-1] [list ".ends $new"]]
}

# Copy lo_phase with the gate end of one resistor brought out as brk_r, the
# driving side, and brk_g, the gate side
proc break_phase {phase name resistor gate} {
    set body {}
    set found 0
    foreach line $phase {
        set words [split $line " "]
        if {[string tolower [lindex $words 0]] eq $resistor} {
            set index [lsearch -exact $words $gate]
            if {$index < 1 || $index > 2} {
                error "$resistor does not end on $gate in lo_phase"
            }
            set line [join [lreplace $words $index $index brk_r] " "]
            incr found
        }
        lappend body $line
    }
    if {$found != 1} {
        error "found $resistor $found times in lo_phase, expected once"
    }
    set body [renamed $body lo_phase $name "brk_r brk_g"]
    return [linsert $body end-1 "vtie brk_g $gate 0"]
}

# Copy lo_buffer with phase p as the broken copy and phase m as the whole one
proc break_buffer {buffer name phase_name} {
    set body {}
    set found 0
    set others 0
    foreach line $buffer {
        if {[string match {\**} $line]} {
            lappend body $line
            continue
        }
        set words [split [lindex [split $line "\$"] 0] " "]
        set words [lsearch -all -inline -not -exact $words ""]
        if {[lindex $words end] eq "lo_phase"} {
            if {[string tolower [lindex $words 0]] eq "xphp"} {
                set line "[join [lrange $words 0 end-1] " "] brk_r brk_g $phase_name"
                incr found
            } else {
                set line "[join [lrange $words 0 end-1] " "] loop_phase"
                incr others
            }
        }
        lappend body $line
    }
    if {$found != 1 || $others != 1} {
        error "lo_buffer holds $found instances xphp and $others other instances of lo_phase, expected one each"
    }
    return [renamed $body lo_buffer $name "brk_r brk_g"]
}

proc main {} {
    set folder [setting SIGNOFF_DIR]
    set root [file normalize [file join [file dirname [info script]] ..]]

    # Read the cells under test
    set source [setting SIGNOFF_NETLIST]
    set channel [open $source r]
    set text [read $channel]
    close $channel
    set buffer [subcircuit $text lo_buffer $source]
    set phase [subcircuit $text lo_phase $source]

    # Open the two self-bias loops of phase p
    puts "lo_loop: opening the loops at xrp and xrf of phase p"
    set copies [renamed $phase lo_phase loop_phase ""]
    lappend copies {*}[break_phase $phase loop_phase_1 xrp gp]
    lappend copies {*}[break_buffer $buffer loop_buffer_1 loop_phase_1]
    lappend copies {*}[break_phase $phase loop_phase_2 xrf a]
    lappend copies {*}[break_buffer $buffer loop_buffer_2 loop_phase_2]

    set deck [file join $folder lo_loop.sp]
    set channel [open $deck w]
    puts $channel "* lo_loop at [setting SIGNOFF_CORNER]"
    puts $channel ".include [setting SIGNOFF_HEADER]"
    puts $channel ".include [setting SIGNOFF_NETLIST]"
    puts $channel [join $copies \n]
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
