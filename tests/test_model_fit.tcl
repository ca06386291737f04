# Model parameter fit tests

source [file join $::root scripts model_fit.tcl]
set pi [expr {acos(-1.0)}]
expr {srand(2441)}

# Sample a function of time on an uneven grid
proc sampled {stop body} {
    set times {}
    set values {}
    set t 0.0
    while {1} {
        set t [expr {min($t, $stop)}]
        lappend times $t
        lappend values [apply [list t $body] $t]
        if {$t >= $stop} {
            break
        }
        set t [expr {$t + 4e-12 + 8e-12 * rand()}]
    }
    return [list $times $values]
}

# Single-sided IF port: tanh limits with their own swing on each side
proc port {current resistance positive_swing negative_swing} {
    set swing [expr {$current >= 0 ? $positive_swing : $negative_swing}]
    return [expr {$swing * tanh($resistance * $current / $swing)}]
}

# Voltage where swing*tanh(u)/u falls 1 dB below the line
proc port_swing {swing} {
    set target [expr {pow(10.0, -1.0 / 20.0)}]
    set low 1e-6
    set high 5.0
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {tanh($middle) / $middle > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {$swing * tanh($low)}]
}

proc port_sweep {resistance positive_swing negative_swing} {
    set currents {}
    set voltages {}
    for {set k -80} {$k <= 80} {incr k} {
        set current [expr {$k * 20e-6}]
        lappend currents $current
        lappend voltages [port $current $resistance $positive_swing $negative_swing]
    }
    return [list $currents $voltages]
}

test "sine amplitude over a third of a period, with offset and LO ripple" {
    lassign [sampled 26e-9 {expr {0.0125 + 0.0432 * sin(2.0 * $::pi * 25e6 * $t + 0.7) \
        + 0.004 * sin(2.0 * $::pi * 2.44e9 * $t)}}] times values
    lassign [measure::smooth $times $values [expr {1.0 / 2.44e9}]] smooth_times smooth_values
    near [model_fit::sine_amplitude $smooth_times $smooth_values 25e6 12e-9 25.7e-9] 0.0432 1e-3
}

test "sine amplitude over a whole period tells the frequency from twice it" {
    lassign [sampled 50e-9 {expr {0.02 * sin(2.0 * $::pi * 50e6 * $t) + 0.01 * cos(2.0 * $::pi * 25e6 * $t)}}] times values
    near [model_fit::sine_amplitude $times $values 25e6 10e-9 50e-9] 0.01 2e-3
    near [model_fit::sine_amplitude $times $values 50e6 10e-9 50e-9] 0.02 2e-3
}

test "sine amplitude refuses a short window and one outside the data" {
    lassign [sampled 26e-9 {expr {sin(2.0 * $::pi * 25e6 * $t)}}] times values
    fails {model_fit::sine_amplitude $times $values 25e6 20e-9 25e-9} "*fewer than 0.3*"
    fails {model_fit::sine_amplitude $times $values 25e6 12e-9 30e-9} "*outside the data*"
    fails {model_fit::sine_amplitude $times $values 0 12e-9 25e-9} "*frequency must be positive*"
}

test "pole from the IF impedance at a low frequency and at the IF" {
    set resistance 686.5
    set pole 101.6e6
    set z_low [expr {2.0 * $resistance / sqrt(1.0 + (1e6 / $pole) ** 2)}]
    set z_if [expr {2.0 * $resistance / sqrt(1.0 + (25e6 / $pole) ** 2)}]
    set result [model_fit::pole $z_low $z_if 25e6]
    near [dict get $result load_resistance] $resistance 1e-3
    near [dict get $result if_pole_hz] $pole 3e-3
}

test "pole refuses swapped impedances and a garbled one" {
    fails {model_fit::pole 1300 1373 25e6} "*shows no pole*"
    fails {model_fit::pole 1373 nan 25e6} "*not a finite number*"
    fails {model_fit::pole 1373 {} 25e6} "*not a finite number*"
}

test "cubic coefficient from compression and from expansion" {
    foreach c {-4.2 3.0} {
        set small [expr {7e-3 * (1.0 + 0.75 * $c * 7e-3 ** 2)}]
        set large [expr {7e-3 * (1.0 + 0.75 * $c * 22e-3 ** 2)}]
        near [model_fit::cubic 7e-3 $small 22e-3 $large] $c 1e-9 "for c = $c"
    }
}

test "cubic coefficient refuses amplitudes in the wrong order" {
    fails {model_fit::cubic 22e-3 1.0 7e-3 1.001} "*not at least twice*"
    fails {model_fit::cubic 7e-3 1.0 22e-3 -1.0} "*must be positive*"
}

test "IF port: resistance, cubic term and swing of a tanh limit" {
    lassign [port_sweep 690.0 0.3 0.3] currents voltages
    set result [model_fit::load $currents $voltages 0.1]
    near [dict get $result resistance] 690.0 2e-3
    near [dict get $result load_cubic] [expr {-1.0 / (3.0 * 0.3 ** 2)}] 0.03
    near [dict get $result if_swing_v] [port_swing 0.3] 0.01
}

test "IF port swing is the side that compresses first, in either order" {
    lassign [port_sweep 690.0 0.3 0.22] currents voltages
    near [dict get [model_fit::load $currents $voltages 0.08] if_swing_v] [port_swing 0.22] 0.025 "negative side first"
    lassign [port_sweep 690.0 0.22 0.3] currents voltages
    near [dict get [model_fit::load $currents $voltages 0.08] if_swing_v] [port_swing 0.22] 0.025 "positive side first"
}

# The odd-order fit of a port this lopsided reads the resistance about 1% low,
# which moves the swing by about 3%
test "IF port swing comes from the one side that compresses, in either order" {
    lassign [port_sweep 690.0 100.0 0.22] currents voltages
    near [dict get [model_fit::load $currents $voltages 0.08] if_swing_v] [port_swing 0.22] 0.05 "positive side linear"
    lassign [port_sweep 690.0 0.22 100.0] currents voltages
    near [dict get [model_fit::load $currents $voltages 0.08] if_swing_v] [port_swing 0.22] 0.05 "negative side linear"
}

test "IF port refuses a reversed sign, a short sweep and a garbled value" {
    lassign [port_sweep 690.0 0.3 0.3] currents voltages
    set reversed [lmap value $voltages {expr {-$value}}]
    fails {model_fit::load $currents $reversed 0.1} "*wrong sign*"
    fails {model_fit::load [lrange $currents 78 82] [lrange $voltages 78 82] 0.1} "*at least 7*"
    fails {model_fit::load $currents [lreplace $voltages 79 79 0.0x1] 0.1} "*not a finite number*"
    fails {model_fit::load [lrange $currents 0 end-1] $voltages 0.1} "*at least 7 current and voltage pairs*"
}

test "IF port that never compresses gives the sweep's largest voltage as a bound" {
    set currents {}
    set voltages {}
    for {set k -20} {$k <= 20} {incr k} {
        lappend currents [expr {$k * 20e-6}]
        lappend voltages [expr {690.0 * $k * 20e-6 * (1.0 + 0.5 * abs($k) / 20.0)}]
    }
    set result [model_fit::load $currents $voltages 0.1]
    near [dict get $result if_swing_v] [expr {690.0 * 400e-6 * 1.5}] 1e-9
    check {[dict get $result swing_bounded] == 1}
    lassign [port_sweep 690.0 0.3 0.3] currents voltages
    check {[dict get [model_fit::load $currents $voltages 0.1] swing_bounded] == 0}
}

test "switching efficiency from a known gain" {
    set gain [expr {2.0 / $::pi * 0.78 * 1.14 * 8.24e-3 * 686.5 / sqrt(1.0 + (25.0 / 101.6) ** 2)}]
    near [model_fit::efficiency $gain 8.24e-3 1.14 686.5 101.6e6 25e6] 0.78 1e-12
    fails {model_fit::efficiency $gain 0 1.14 686.5 101.6e6 25e6} "*gm must be positive*"
}

test "-30 dBm is 14.142 mV from 100 ohm, both ways" {
    near [model_fit::source_amplitude -30] 14.1421e-3 1e-5
    within [model_fit::dbm 14.1421e-3] -30.0 1e-4
    within [model_fit::dbm [model_fit::source_amplitude -12.5]] -12.5 1e-9
}

# Two-tone entries of a third-order system with a given IIP3, IM3 products split
proc two_tone {iip3 slope low_share levels} {
    set entries {}
    foreach level $levels {
        set tone_db [expr {$level + 10.0}]
        set im3_db [expr {$tone_db - 2.0 * ($iip3 - $level) + ($slope - 3.0) * ($level + 30.0)}]
        set im3 [expr {pow(10.0, $im3_db / 20.0)}]
        set tone [expr {pow(10.0, $tone_db / 20.0)}]
        lappend entries [list $level $tone [expr {1.01 * $tone}] [expr {$im3 * $low_share}] $im3]
    }
    return $entries
}

test "IIP3 from three levels, the stronger IM3 product in either order" {
    set entries [two_tone 5.0 3.0 0.9 {-40 -35 -30}]
    set result [model_fit::iip3 $entries]
    within [dict get $result iip3_dbm] 5.0 1e-6 "upper product stronger"
    within [dict get $result slope] 3.0 1e-6
    set swapped [lmap entry $entries {lassign $entry level one two low high; list $level $one $two $high $low}]
    within [dict get [model_fit::iip3 $swapped] iip3_dbm] 5.0 1e-6 "lower product stronger"
    within [dict get [model_fit::iip3 [lreverse $entries]] iip3_dbm] 5.0 1e-6 "levels in falling order"
}

test "IIP3 reports a slope off 3:1 beside the figure at the top level" {
    set gentle [model_fit::iip3 [two_tone 5.0 2.0 1.0 {-40 -35 -30}]]
    within [dict get $gentle slope] 2.0 1e-6
    within [dict get $gentle iip3_dbm] 5.0 1e-6
    set steep [model_fit::iip3 [lreverse [two_tone -20.0 4.0 1.0 {-40 -35 -30}]]]
    within [dict get $steep slope] 4.0 1e-6
    within [dict get $steep iip3_dbm] -20.0 1e-6
    within [dict get $steep level_dbm] -30.0 0
}

test "IIP3 refuses a short span and a garbled entry" {
    fails {model_fit::iip3 [two_tone 5.0 3.0 1.0 {-36 -33 -30}]} "*less than the 10 dB*"
    fails {model_fit::iip3 {{-40 1e-2 1e-2 1e-7} {-30 1e-1 1e-1 1e-4 1e-4}}} "*does not hold a level*"
    fails {model_fit::iip3 {{-40 1e-2 1e-2 0 1e-7} {-30 1e-1 1e-1 1e-4 1e-4}}} "*must be positive*"
}
