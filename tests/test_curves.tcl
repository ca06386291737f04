# Datasheet curve tests

source [file join $::root scripts curves.tcl]

test "RF amplitude of a level into 100 ohm" {
    near [curves::rf_amplitude -30] 14.142e-3 1e-4
    near [curves::rf_amplitude -40] 4.4721e-3 1e-4
    fails {curves::rf_amplitude minus} "*level expects a number*"
}

test "1 dB point is interpolated between the levels around it" {
    set result [curves::one_db_point {-40 -30 -20 -10} {10.0 10.0 9.5 8.5}]
    within [dict get $result point] -15.0 1e-9
    within [dict get $result reference] 10.0 1e-9
}

test "1 dB point is taken from the gain at the lowest level, after expansion" {
    set result [curves::one_db_point {-40 -30 -20 -10} {10.0 10.4 9.6 8.0}]
    within [dict get $result point] -16.25 1e-9
}

test "a gain that never compresses fails" {
    fails {curves::one_db_point {-40 -30 -20} {10.0 9.5 9.1}} "*never falls 1 dB below 10.000 dB up to -20 dBm*"
}

test "levels out of order fail" {
    fails {curves::one_db_point {-30 -40 -20} {10.0 9.5 8.0}} "*levels must rise*"
}

test "a missing or garbled gain fails" {
    fails {curves::one_db_point {-40 -30 -20} {10.0 9.5}} "*3 levels but 2 gains*"
    fails {curves::one_db_point {-40 -30 -20} {10.0 x 8.0}} "*gain at -30 dBm expects a number*"
}

test "a run that printed no figure fails" {
    fails {curves::figure "conversion tt: power_mw=7.5" gain_db} "*printed no gain_db*"
    within [curves::figure "conversion tt: gain_db=9.84, power_mw=7.5" gain_db] 9.84 1e-12
}

test "a run that missed a row is accepted only where misses are allowed" {
    set missed "conversion tt: gain_db=7.6\nrow gain, missed on the schematic: 7.6 dB (at least 8) at tt"
    check {[curves::accepted $missed 1 1] eq $missed}
    fails {curves::accepted $missed 1 0} "*signoff sim failed*"
    check {[curves::accepted $missed 0 0] eq $missed}
}

test "a run that failed to measure is never accepted" {
    set broken "row gain, missed on the schematic: 7.6 dB (at least 8) at tt\nrow power, not measured: 1 of 1 runs gave no value"
    fails {curves::accepted $broken 1 1} "*signoff sim failed*"
    fails {curves::accepted "ngspice crashed" 1 1} "*signoff sim failed*"
    fails {curves::accepted "Error: no such vector\nrow gain, missed on the schematic: 1 dB" 1 1} "*signoff sim failed*"
}

test "a figure named like an error does not void a run" {
    set output "model tt: gain_error_db=0.1\nrow model_gain, missed on the schematic: 0.6 dB (at most 0.5) at tt"
    check {[curves::accepted $output 1 1] eq $output}
}
