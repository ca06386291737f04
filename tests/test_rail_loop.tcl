# LO driver rail loop-gain bench tests

source [file join $::root scripts rail_loop.tcl]

set good [join {
    "* cells"
    ".subckt other a b"
    "xfb a fb b b sg13_lv_nmos w=1u l=0.13u"
    ".ends other"
    ".subckt lo_supply VDD VSS en ib vref rail"
    "xr1 rail fb VSS rppd w=1u l=20u b=0"
    "xfb d1 fb tl VSS sg13_lv_nmos w=8u l=0.5u ng=2"
    "xvr o vref tl VSS sg13_lv_nmos w=8u l=0.5u ng=2"
    ".ends lo_supply"
    ".subckt after fb y"
    "r2 fb y 1k"
    ".ends after"
} \n]

# Test the opened copy

test "the copy opens the feedback gate only" {
    set copy [open_gate $good xfb fb]
    set lines [split [string trim $copy] \n]
    check {[lindex $lines 0] eq ".subckt lo_supply_probe VDD VSS en ib vref rail brk_r brk_g"} [lindex $lines 0]
    check {[lsearch -exact $lines "xfb d1 brk_g tl VSS sg13_lv_nmos w=8u l=0.5u ng=2"] >= 0} $copy
    check {[lsearch -exact $lines "xr1 rail fb VSS rppd w=1u l=20u b=0"] >= 0} $copy
    check {[lsearch -exact $lines "xvr o vref tl VSS sg13_lv_nmos w=8u l=0.5u ng=2"] >= 0} $copy
    check {[lsearch -exact $lines "vtie brk_r fb 0"] >= 0} $copy
    check {[lindex $lines end] eq ".ends lo_supply_probe"} [lindex $lines end]
    check {[string first "r2 fb y" $copy] < 0} "the copy reaches past its own subcircuit"
    check {[string first "xfb a fb b" $copy] < 0} "the copy took a device of another subcircuit"
}

test "a missing device, a moved gate, a second device or no lo_supply fails" {
    fails {open_gate [string map {"xfb d1" "xin d1"} $good] xfb fb} "*found xfb 0 times*"
    fails {open_gate [string map {"xfb d1 fb" "xfb d1 vref"} $good] xfb fb} "*gate of xfb is vref, expected fb*"
    fails {open_gate [string map {"xvr o vref" "xfb o fb"} $good] xfb fb} "*found xfb 2 times*"
    fails {open_gate [string map {"lo_supply" "lo_supplies"} $good] xfb fb} "*no lo_supply subcircuit*"
}

# Test the report

test "both margins pass through, and one margin or a garbled figure fails" {
    set log "rail_held_v = 1.061\nloop_gain_dc_held_db = 42.1\ncrossover_held_mhz = 3.2\nphase_margin_held_deg = 88.0\nphase_margin_deg = 88.0\nphase_margin_running_deg = 61.5\nphase_margin_deg = 61.5\n"
    set output [report $log]
    check {[string match "*phase_margin_deg = 88.0\n*phase_margin_deg = 61.5*" $output]} $output
    check {[string match "*rail_held_v = 1.061*" $output]} $output
    fails {report "phase_margin_deg = 88.0\n"} "*printed 1 phase margins, expected two*"
    fails {report "phase_margin_deg = 88.0\nphase_margin_deg = 6x\n"} "*phase_margin_deg has no number*"
    fails {report "phase_margin_deg = 88.0\ncrossover_held_mhz = 1e\nphase_margin_deg = 61.5\n"} "*crossover_held_mhz has no number*"
}
