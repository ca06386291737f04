# Bias loop-gain bench tests

source [file join $::root scripts bias_loop.tcl]

# Write a small bias subcircuit with the probed gates
proc fake_netlist {path body} {
    set channel [open $path w]
    puts $channel "* cells\n.subckt other a b\nr1 a b 1k\n.ends other"
    puts $channel ".subckt bias VDD VSS en ib_gm\n$body\n.ends bias"
    puts $channel ".subckt after y e\nr2 y e 1k\n.ends after"
    close $channel
}

set good [join {
    "xm12 y x VSS VSS sg13_lv_nmos w=1u l=0.5u"
    "xm13 z y zf VSS sg13_lv_nmos w=4u l=0.5u"
    "xc1 y VSS cap_cmim w=26u l=26u"
    "xtgt e nref VSS VSS sg13_lv_nmos w=2u l=1u"
    "xce e VDD cap_cmim w=15u l=15u"
    "xout ib_gm e sw VDD sg13_lv_pmos w=16u l=0.3u"
} \n]

# Test the opened copy

test "the copy opens each loop at its gate only" {
    set path [file join $::scratch cells.spice]
    fake_netlist $path $good
    set copy [probe_copy $path]
    check {[string match ".subckt bias_probe VDD VSS en ib_gm e_drive e_load y_drive y_load\n*" $copy]} \
        [lindex [split $copy \n] 0]
    check {[string first "xout ib_gm e_load sw VDD" $copy] >= 0} $copy
    check {[string first "xm13 z y_load zf VSS" $copy] >= 0} $copy
    check {[string first "xtgt e_drive nref" $copy] >= 0} $copy
    check {[string first "xce e_drive VDD" $copy] >= 0} $copy
    check {[string first "xm12 y_drive x VSS" $copy] >= 0} $copy
    check {[string first "xc1 y_drive VSS" $copy] >= 0} $copy
    check {[string first "r2 y e" $copy] < 0} "the copy reaches past its own subcircuit"
    check {[string match "*\n.ends bias_probe\n" $copy]} $copy
}

test "a missing device, a moved gate or no bias fails" {
    set path [file join $::scratch cells.spice]
    fake_netlist $path [string map {"xout ib_gm e sw" "xdrive ib_gm e sw"} $good]
    fails {probe_copy $path} "*no device xout*"
    fake_netlist $path [string map {"xm13 z y zf" "xm13 z x zf"} $good]
    fails {probe_copy $path} "*gate of xm13 is x, expected y*"
    set channel [open $path w]
    puts $channel ".subckt biasing a b\nr1 a b 1k\n.ends biasing"
    close $channel
    fails {probe_copy $path} "*no subcircuit bias*"
}

# Test the margin

test "margin of a loop that crosses, and 0 for one that does not" {
    within [loop_margin 12.5 22.4e6 -98.9] 81.1 1e-9
    within [loop_margin 38.8 70.1e6 -114.1] 65.9 1e-9
    within [loop_margin 12.5 -1 -180] 0.0 0
    within [loop_margin -3.0 1e6 -90] 0.0 0
    within [loop_margin 20.0 50e6 -200] 0.0 0
}

test "values are read by name from the log, and a garbled one fails" {
    set log "gain_dc_gm = 12.5\ncrossover_sink = 7.0e7\ncrossover_gm = 2.24e7\nphase_gm = -98.9\n"
    set values [loop_values $log gm]
    within [lindex $values 0] 12.5 0
    within [lindex $values 1] 2.24e7 0
    within [lindex $values 2] -98.9 0
    fails {loop_values $log sink} "*no value of gain_dc_sink*"
    fails {loop_values "gain_dc_gm = 12.5\ncrossover_gm = 2.2e\nphase_gm = -98.9" gm} \
        "*no value of crossover_gm*"
    fails {loop_values "gain_dc_gm = 12.5\ncrossover_gm = 2.2e7 V\nphase_gm = -98.9" gm} \
        "*no value of crossover_gm*"
}
