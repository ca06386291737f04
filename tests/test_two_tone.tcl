# Two-tone run tests

# The scripts run their main only when started themselves
set ::argv0 [file join $::root tests run_tests.tcl]
source [file join $::root scripts two_tone.tcl]
set pi [expr {acos(-1.0)}]
expr {srand(2466)}

# IF of two tones and their IM3 products with LO ripple, on an uneven grid
proc write_if {path stop tone im3_low im3_high} {
    global pi
    set times {}
    set values {}
    set t 0.0
    while {1} {
        set t [expr {min($t, $stop)}]
        lappend times $t
        lappend values [expr {$tone * sin(2 * $pi * 24e6 * $t) + 0.97 * $tone * sin(2 * $pi * 26e6 * $t + 1.0) \
            + $im3_low * sin(2 * $pi * 22e6 * $t + 0.3) + $im3_high * sin(2 * $pi * 28e6 * $t + 2.0) \
            + 0.01 * sin(2 * $pi * 2.44e9 * $t)}]
        if {$t >= $stop} {
            break
        }
        set t [expr {$t + 4e-12 + 8e-12 * rand()}]
    }
    write_wave $path {time if_diff} $times $values
}

test "spectrum reads both tones and both IM3 products" {
    set path [file join $::scratch two_tone.dat]
    write_if $path 600e-9 0.043 2e-5 5e-5
    lassign [two_tone::spectrum $path] level tone_1 tone_2 low high
    within $level -30.0 0
    near $tone_1 0.043 2e-3
    near $tone_2 [expr {0.97 * 0.043}] 2e-3
    near $low 2e-5 0.02
    near $high 5e-5 0.02
}

test "IIP3 at one level takes the weaker tone and the stronger product, in either order" {
    set expected [expr {-30.0 + 10.0 * log10(0.04 / 1e-4)}]
    within [two_tone::iip3_at {-30 0.05 0.04 1e-4 2e-5}] $expected 1e-9
    within [two_tone::iip3_at {-30 0.04 0.05 2e-5 1e-4}] $expected 1e-9
    fails {two_tone::iip3_at {-30 0.04 0.05 0 1e-4}} "*must be positive*"
}

test "summary records a failure" {
    set path [file join $::scratch two_tone.md]
    two_tone::summary $path abc1234 {} "ngspice failed on two_tone.sp"
    set channel [open $path r]
    set text [read $channel]
    close $channel
    check {[string match "*The run failed: ngspice failed on two_tone.sp*" $text]} $text
    check {[string match "*commit abc1234*" $text]} $text
}
