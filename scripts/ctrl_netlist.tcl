#!/usr/bin/env tclsh
# Test word gate netlist to SPICE

set input_path [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/ctrl_synth.v"}]
set output_path [expr {[llength $argv] > 1 ? [lindex $argv 1] : "build/ctrl_gates.spice"}]

set subckt_ports {VDDT VSS tck tdi tle rstn mon_en gm_on sw_on lo_on gm_off sw_off lo_hold lo_phase}
set input_ports {tck tck tdi tdi tle tle rstn rst_n}
set output_ports {
    mon_en word[0] gm_on word[1] sw_on word[2] lo_on word[3]
    gm_off word[4] sw_off word[5] lo_hold word[6] lo_phase word[7]
}
set kit_supplies {VDD VDDT VSS VSS}

proc fail {message} {
    puts stderr "ctrl_netlist: error: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set cell_dir $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set kit_spice $cell_dir/spice/sg13g2_stdcell.spice
set kit_liberty $cell_dir/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Read subcircuit ports from the kit netlist
proc read_kit_ports {path} {
    set ports [dict create]
    set text [regsub -all {\n\+} [read_text $path] " "]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            set names {}
            foreach word [regexp -all -inline {\S+} $rest] {
                if {[string first = $word] >= 0} break
                lappend names $word
            }
            dict set ports $name $names
        }
    }
    if {[dict size $ports] == 0} {
        fail "no subcircuits found in $path"
    }
    return $ports
}

# Read pin directions from the kit Liberty
proc read_pin_directions {path} {
    set directions [dict create]
    set cell ""
    set pin ""
    foreach line [split [read_text $path] "\n"] {
        if {[regexp {^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $line -> cell]} {
            set pin ""
        } elseif {[regexp {^\s*pin\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $line -> pin]} {
        } elseif {$pin ne "" && [regexp {^\s*direction\s*:\s*"?(\w+)"?} $line -> direction]} {
            dict set directions $cell/$pin $direction
        }
    }
    return $directions
}

# Split the Verilog into tokens, keeping line numbers
proc tokenize {text} {
    set text [regsub -all {/\*.*?\*/} $text { }]
    set tokens {}
    set line_number 0
    foreach line [split $text "\n"] {
        incr line_number
        set line [regsub {//.*$} $line {}]
        set position 0
        set length [string length $line]
        while {$position < $length} {
            set rest [string range $line $position end]
            if {[regexp {^\s+} $rest match]} {
            } elseif {[regexp {^\\\S+} $rest match]} {
                lappend tokens [list id [string range $match 1 end] $line_number]
            } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_$]*} $rest match]} {
                lappend tokens [list id $match $line_number]
            } elseif {[regexp {^[0-9]+'[bhdoBHDO][0-9a-fA-FxXzZ_]+} $rest match]} {
                lappend tokens [list const $match $line_number]
            } elseif {[regexp {^[0-9]+} $rest match]} {
                lappend tokens [list number $match $line_number]
            } elseif {[regexp {^[()\[\]{},;.:=]} $rest match]} {
                lappend tokens [list punct $match $line_number]
            } else {
                fail "line $line_number: cannot parse '[string trim $rest]'"
            }
            incr position [string length $match]
        }
    }
    return $tokens
}

# Token stream helpers
set tokens {}
set cursor 0

proc peek {} {
    global tokens cursor
    if {$cursor >= [llength $tokens]} {
        return {eof {} end}
    }
    return [lindex $tokens $cursor]
}

proc next_token {} {
    global cursor
    set token [peek]
    incr cursor
    return $token
}

proc expect {value} {
    set token [next_token]
    if {[lindex $token 1] ne $value} {
        fail "line [lindex $token 2]: expected '$value', found '[lindex $token 1]'"
    }
}

proc expect_kind {kind} {
    set token [next_token]
    if {[lindex $token 0] ne $kind} {
        fail "line [lindex $token 2]: expected $kind, found '[lindex $token 1]'"
    }
    return [lindex $token 1]
}

# Expand a bit-level constant, most significant bit first
proc constant_bits {text line_number} {
    regexp {^([0-9]+)'([bhdoBHDO])(.*)$} $text -> width base digits
    set digits [string map {_ ""} $digits]
    if {[regexp {[xXzZ]} $digits]} {
        fail "line $line_number: undefined constant $text"
    }
    switch -- [string tolower $base] {
        b {set value [expr "0b$digits"]}
        h {set value [expr "0x$digits"]}
        o {set value [expr "0o$digits"]}
        d {set value [expr {$digits + 0}]}
    }
    set bits {}
    for {set index [expr {$width - 1}]} {$index >= 0} {incr index -1} {
        lappend bits [list const [expr {($value >> $index) & 1}]]
    }
    return $bits
}

# Bits of a declared net, most significant first
proc net_bits {name first last line_number} {
    global ranges
    if {![dict exists $ranges $name]} {
        fail "line $line_number: net $name is not declared"
    }
    set range [dict get $ranges $name]
    if {$range eq ""} {
        if {$first ne ""} {
            fail "line $line_number: $name is not a vector"
        }
        return [list [list net $name]]
    }
    lassign $range msb lsb
    if {$first eq ""} {
        lassign $range first last
    }
    set low [expr {min($msb, $lsb)}]
    set high [expr {max($msb, $lsb)}]
    set step [expr {$first >= $last ? -1 : 1}]
    set bits {}
    for {set index $first} {1} {incr index $step} {
        if {$index < $low || $index > $high} {
            fail "line $line_number: $name\[$index\] is out of range"
        }
        lappend bits [list net "$name\[$index\]"]
        if {$index == $last} break
    }
    return $bits
}

# Parse an expression into bits
proc parse_expression {} {
    set token [next_token]
    lassign $token kind value line_number
    if {$kind eq "const"} {
        return [constant_bits $value $line_number]
    }
    if {$kind eq "id"} {
        if {[lindex [peek] 1] ne "\["} {
            return [net_bits $value "" "" $line_number]
        }
        next_token
        set first [expect_kind number]
        set last $first
        if {[lindex [peek] 1] eq ":"} {
            next_token
            set last [expect_kind number]
        }
        expect "\]"
        return [net_bits $value $first $last $line_number]
    }
    if {$value eq "\{"} {
        set bits {}
        while 1 {
            lappend bits {*}[parse_expression]
            set separator [next_token]
            if {[lindex $separator 1] eq "\}"} break
            if {[lindex $separator 1] ne ","} {
                fail "line [lindex $separator 2]: cannot parse concatenation"
            }
        }
        return $bits
    }
    fail "line $line_number: cannot parse expression at '$value'"
}

# Union of nets joined by assign
set parent [dict create]

proc find_root {bit} {
    global parent
    while {[dict exists $parent $bit]} {
        set bit [dict get $parent $bit]
    }
    return $bit
}

proc join_bits {left right} {
    global parent
    set left [find_root $left]
    set right [find_root $right]
    if {$left eq $right} return
    if {[lindex $left 0] eq "const" && [lindex $right 0] eq "const"} {
        fail "assign joins two constants"
    }
    if {[lindex $left 0] eq "const"} {
        dict set parent $right $left
    } else {
        dict set parent $left $right
    }
}

# Parse the module
set kit_ports [read_kit_ports $kit_spice]
set pin_directions [read_pin_directions $kit_liberty]
set tokens [tokenize [read_text $input_path]]
set ranges [dict create]
set port_directions [dict create]
set instances {}
set module_name ""

while {[lindex [peek] 0] ne "eof"} {
    lassign [next_token] kind word line_number
    if {$kind ne "id"} {
        fail "line $line_number: cannot parse statement at '$word'"
    }
    switch -- $word {
        module {
            set module_name [expect_kind id]
            while {[lindex [next_token] 1] ne ";"} {
                if {[lindex [peek] 0] eq "eof"} {
                    fail "module header is not closed"
                }
            }
        }
        endmodule {
        }
        input - output - inout - wire {
            set range ""
            if {[lindex [peek] 1] eq "\["} {
                next_token
                set msb [expect_kind number]
                expect ":"
                set lsb [expect_kind number]
                expect "\]"
                set range [list $msb $lsb]
            }
            while 1 {
                set name [expect_kind id]
                if {$word ne "wire"} {
                    dict set port_directions $name $word
                }
                if {![dict exists $ranges $name] || $range ne ""} {
                    dict set ranges $name $range
                }
                set separator [next_token]
                if {[lindex $separator 1] eq ";"} break
                if {[lindex $separator 1] ne ","} {
                    fail "line [lindex $separator 2]: cannot parse declaration"
                }
            }
        }
        assign {
            set left [parse_expression]
            expect "="
            set right [parse_expression]
            expect ";"
            if {[llength $left] != [llength $right]} {
                fail "line $line_number: assign widths differ"
            }
            foreach left_bit $left right_bit $right {
                join_bits $left_bit $right_bit
            }
        }
        default {
            set cell $word
            set instance [expect_kind id]
            expect "("
            set pins [dict create]
            while {[lindex [peek] 1] ne ")"} {
                expect "."
                set pin [expect_kind id]
                expect "("
                if {[lindex [peek] 1] ne ")"} {
                    set bits [parse_expression]
                    if {[llength $bits] != 1} {
                        fail "line $line_number: pin $instance.$pin takes [llength $bits] bits"
                    }
                    dict set pins $pin [lindex $bits 0]
                }
                expect ")"
                if {[lindex [peek] 1] eq ","} {
                    next_token
                }
            }
            expect ")"
            expect ";"
            lappend instances [list $cell $instance $pins $line_number]
        }
    }
}

# Check the module against the test word ports
if {$module_name ne "ctrl"} {
    fail "module is '$module_name', not ctrl"
}
proc port_direction {name} {
    global port_directions
    if {[dict exists $port_directions $name]} {
        return [dict get $port_directions $name]
    }
    return none
}
foreach {spice_name verilog_bit} $input_ports {
    if {[port_direction $verilog_bit] ne "input"} {
        fail "input $verilog_bit is missing"
    }
}
if {[port_direction word] ne "output" || [dict get $ranges word] ne {7 0}} {
    fail "output word\[7:0\] is missing"
}
if {[llength $instances] == 0} {
    fail "$input_path holds no cells"
}

# Name the SPICE nodes
set node_owner [dict create]
set tie_levels {}

proc node_name {bit} {
    global node_owner tie_levels
    set root [find_root $bit]
    lassign $root kind name
    if {$kind eq "const"} {
        if {$name ni $tie_levels} {
            lappend tie_levels $name
        }
        return [expr {$name ? "tie_hi" : "tie_lo"}]
    }
    set node n_[regsub -all {[^A-Za-z0-9_]} [regsub {\[([0-9]+)\]$} $name {_\1}] _]
    if {[dict exists $node_owner $node] && [dict get $node_owner $node] ne $name} {
        fail "nets [dict get $node_owner $node] and $name both map to node $node"
    }
    dict set node_owner $node $name
    return $node
}

# Write one kit cell in its own port order
proc cell_line {instance cell pins comment} {
    global kit_ports kit_supplies pin_directions
    if {![dict exists $kit_ports $cell]} {
        fail "cell $cell ($instance) is not in the kit netlist"
    }
    set ports [dict get $kit_ports $cell]
    dict for {pin node} $pins {
        if {$pin ni $ports} {
            fail "cell $cell has no pin $pin in the kit netlist ($instance)"
        }
    }
    set nodes {}
    foreach port $ports {
        if {[dict exists $pins $port]} {
            lappend nodes [dict get $pins $port]
        } elseif {[dict exists $kit_supplies $port]} {
            lappend nodes [dict get $kit_supplies $port]
        } elseif {[dict exists $pin_directions $cell/$port] && [dict get $pin_directions $cell/$port] eq "output"} {
            lappend nodes open_[string range $instance 1 end]_$port
        } else {
            fail "input $port of $instance ($cell) is not connected"
        }
    }
    return "$instance [join $nodes] $cell $comment"
}

# Map the gates
set instance_names {}
set gate_lines {}
foreach entry $instances {
    lassign $entry cell verilog_name pins line_number
    set instance x[regsub -all {[^A-Za-z0-9_]} $verilog_name _]
    if {$instance in $instance_names} {
        fail "line $line_number: instance name $instance is used twice"
    }
    lappend instance_names $instance
    set nodes [dict create]
    dict for {pin bit} $pins {
        dict set nodes $pin [node_name $bit]
    }
    lappend gate_lines [cell_line $instance $cell $nodes "\$ $verilog_name, size from synthesis"]
}

# Buffer every port
set input_lines {}
foreach {spice_name verilog_bit} $input_ports {
    set node [node_name [list net $verilog_bit]]
    lappend input_lines [cell_line xin_$spice_name sg13g2_buf_1 [dict create A $spice_name X $node] "\$ smallest kit buffer, restores the pad edge"]
}
set output_lines {}
foreach {spice_name verilog_bit} $output_ports {
    set node [node_name [list net $verilog_bit]]
    lappend output_lines [cell_line xout_$spice_name sg13g2_buf_1 [dict create A $node X $spice_name] "\$ smallest kit buffer, drives one enable gate"]
}

# Add tie cells for constants
set tie_lines {}
foreach level [lsort $tie_levels] {
    if {$level} {
        lappend tie_lines [cell_line xtie_hi sg13g2_tiehi [dict create L_HI tie_hi] "\$ constant one"]
    } else {
        lappend tie_lines [cell_line xtie_lo sg13g2_tielo [dict create L_LO tie_lo] "\$ constant zero"]
    }
}

# Write the subcircuit
set lines [list "* ctrl gates, generated by scripts/ctrl_netlist.tcl from $input_path" ""]
lappend lines ".subckt ctrl $subckt_ports" "" "* Input buffers" {*}$input_lines "" "* Gates" {*}$gate_lines
if {[llength $tie_lines] > 0} {
    lappend lines "" "* Tie cells" {*}$tie_lines
}
lappend lines "" "* Output buffers" {*}$output_lines "" ".ends"
file mkdir [file dirname $output_path]
if {[catch {open $output_path w} channel]} {
    fail "cannot write $output_path"
}
puts $channel [join $lines "\n"]
close $channel
puts "ctrl_netlist: wrote $output_path with [llength $gate_lines] gates, [llength $tie_lines] tie cells and [expr {[llength $input_lines] + [llength $output_lines]}] buffers"
