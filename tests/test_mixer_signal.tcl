# Mixer signal path tests in Icarus

set pi [expr {acos(-1.0)}]

# Compile and run the check bench, returning its output
proc check_bench {} {
    set image [file join $::scratch check.vvp]
    exec iverilog -g2012 -o $image [file join $::root model mixer_signal.sv] \
        [file join $::root tests cases mixer_signal_check.sv] 2>@1
    return [exec vvp -n $image 2>@1]
}

set output [check_bench]

test "outputs are zero before the first step and with everything off" {
    within [figure $output start_outputs] 0.0 0
    within [figure $output off_largest] 0.0 0
    within [figure $output sw_off_outputs] 0.0 0
}

test "conversion gain at 25 MHz is 2/pi eta A_i gm R_L past the IF pole" {
    set expected [expr {2.0 / $::pi * 0.8 * 1.0 * 10e-3 * 700.0 / sqrt(1.0 + 0.25 ** 2) * 0.014}]
    near [figure $output gain_if_v] $expected 2e-3
    within [figure $output if_cm_v] 0.6 1e-9
    within [figure $output mon_v] 0.45 1e-12
}

test "no differential IF with the transconductor or the LO buffers off" {
    check {[figure $output gm_off_largest] < 1e-6} $output
    check {[figure $output lo_off_largest] < 1e-6} $output
}

test "held quad passes the RF with the sign of its state" {
    set expected [expr {2.0 * 700.0 * 10e-3 * 0.007 / sqrt(1.0 + 0.125 ** 2)}]
    near [figure $output hold_a_if_v] $expected 2e-3
    check {[figure $output hold_a_correlation] > 0} $output
    check {[figure $output hold_b_correlation] < 0} $output
}

test "unknown enables and a NaN input give no NaN output" {
    within [figure $output nan_outputs] 0 0
}
