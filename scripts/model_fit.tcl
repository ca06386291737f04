# Model parameter fits
source [file join [file dirname [info script]] measure.tcl]

namespace eval model_fit {
    variable pi [expr {acos(-1.0)}]
    variable source_ohm 100.0
}

# Refuse anything but a finite number
proc model_fit::real {name value} {
    if {![measure::finite $value]} {
        error "$name is not a finite number: '$value'"
    }
    return [expr {double($value)}]
}

proc model_fit::positive {name value} {
    set value [real $name $value]
    if {!($value > 0.0)} {
        error "$name must be positive, got $value"
    }
    return $value
}

# Solve a small dense system by Gaussian elimination with partial pivoting
proc model_fit::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "singular fit: the data do not determine every coefficient"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Weighted least squares of values on basis rows
proc model_fit::least_squares {rows values weights} {
    set size [llength [lindex $rows 0]]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach row $rows value $values weight $weights {
        for {set i 0} {$i < $size} {incr i} {
            set a [expr {$weight * [lindex $row $i]}]
            lset vector $i [expr {[lindex $vector $i] + $a * $value}]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $a * [lindex $row $j]}]
            }
        }
    }
    return [solve $matrix $vector]
}

# Amplitude of a sine of known frequency over a window, fitted with an offset
# The window may hold less than one period: the IF of a short run is fitted
# over about a third of its period once the run has settled.
proc model_fit::sine_amplitude {times values freq from to} {
    variable pi
    set freq [positive frequency $freq]
    measure::check_window $times $from $to
    set periods [expr {($to - $from) * $freq}]
    if {$periods < 0.3} {
        error [format "window of %.4g s holds %.3f periods of %.6g Hz, fewer than 0.3" \
            [expr {$to - $from}] $periods $freq]
    }
    set rows {}
    set fitted {}
    set weights {}
    set count [llength $times]
    for {set i 0} {$i < $count} {incr i} {
        set t [lindex $times $i]
        if {$t < $from || $t > $to} {
            continue
        }
        set before [expr {$i > 0 ? max($from, [lindex $times $i-1]) : $t}]
        set after [expr {$i < $count - 1 ? min($to, [lindex $times $i+1]) : $t}]
        set phase [expr {2.0 * $pi * $freq * ($t - $from)}]
        lappend rows [list 1.0 [expr {cos($phase)}] [expr {sin($phase)}]]
        lappend fitted [lindex $values $i]
        lappend weights [expr {0.5 * ($after - $before)}]
    }
    set needed [expr {max(12, int(ceil(8.0 * $periods)))}]
    if {[llength $rows] < $needed} {
        error "window $from..$to holds [llength $rows] samples, need at least $needed"
    }
    lassign [least_squares $rows $fitted $weights] offset in_phase quadrature
    return [expr {hypot($in_phase, $quadrature)}]
}

# Single-sided load resistance and IF pole from the differential IF impedance
# magnitude at a low frequency and at the IF
proc model_fit::pole {z_low z_if if_freq} {
    set z_low [positive "IF impedance at the low frequency" $z_low]
    set z_if [positive "IF impedance at the IF" $z_if]
    set if_freq [positive "IF frequency" $if_freq]
    set ratio [expr {$z_low / $z_if}]
    if {!($ratio > 1.0 + 1e-6)} {
        error [format "IF impedance %.6g ohm at %.4g Hz is not below %.6g ohm at the low frequency, so it shows no pole" \
            $z_if $if_freq $z_low]
    }
    return [dict create load_resistance [expr {$z_low / 2.0}] \
        if_pole_hz [expr {$if_freq / sqrt($ratio * $ratio - 1.0)}]]
}

# Relative cubic coefficient c of y = g (x + c x^3) from the fundamental gain
# at a small and a large amplitude; x is the amplitude at the input of the term
proc model_fit::cubic {small_amplitude small_gain large_amplitude large_gain} {
    set small_amplitude [positive "small amplitude" $small_amplitude]
    set large_amplitude [positive "large amplitude" $large_amplitude]
    set small_gain [positive "small-signal gain" $small_gain]
    set large_gain [positive "large-signal gain" $large_gain]
    if {!($large_amplitude > 2.0 * $small_amplitude)} {
        error "large amplitude $large_amplitude is not at least twice the small amplitude $small_amplitude"
    }
    set ratio [expr {$large_gain / $small_gain}]
    return [expr {($ratio - 1.0) / (0.75 * ($large_amplitude ** 2 - $ratio * $small_amplitude ** 2))}]
}

# IF port from a DC sweep of a differential test current
# Fits v = r1 i + r3 i^3 + r5 i^5 a side within fit_v, and finds the single-sided
# swing at 1 dB compression on each side; the smaller side is the limit.
proc model_fit::load {currents voltages fit_v} {
    set fit_v [positive "fit range" $fit_v]
    if {[llength $currents] != [llength $voltages] || [llength $currents] < 7} {
        error "the IF sweep needs at least 7 current and voltage pairs, got [llength $currents] and [llength $voltages]"
    }
    set inside {}
    set negative 0
    set positive 0
    set scale 0.0
    foreach current $currents voltage $voltages {
        set current [real "sweep current" $current]
        set voltage [real "sweep voltage" $voltage]
        if {abs($voltage) <= $fit_v} {
            lappend inside $current $voltage
            set scale [expr {max($scale, abs($current))}]
            if {$current < 0} {incr negative}
            if {$current > 0} {incr positive}
        }
    }
    if {$negative < 2 || $positive < 2} {
        error "the IF sweep holds $negative negative and $positive positive currents within $fit_v V, need 2 of each"
    }

    # Fit on the current over its largest value, so that the normal equations stay well scaled
    set rows {}
    set fitted {}
    foreach {current voltage} $inside {
        set x [expr {$current / $scale}]
        lappend rows [list $x [expr {$x ** 3}] [expr {$x ** 5}]]
        lappend fitted $voltage
    }
    lassign [least_squares $rows $fitted [lrepeat [llength $fitted] 1.0]] a1 a3 a5
    set r1 [expr {$a1 / $scale}]
    set r3 [expr {$a3 / $scale ** 3}]
    if {!($r1 > 0)} {
        error "the IF sweep gives a resistance of $r1 ohm; the test current or the voltage has the wrong sign"
    }

    # 1 dB compression on each side, interpolated from zero outwards
    set target [expr {pow(10.0, -1.0 / 20.0)}]
    set swings {}
    set largest [tcl::mathfunc::max {*}[lmap current $currents {expr {abs($current)}}]]
    foreach side {1 -1} {
        set points {}
        foreach current $currents voltage $voltages {
            # A sweep point at zero current carries no ratio
            if {$side * $current > 1e-3 * $largest} {
                lappend points [list [expr {abs($current)}] [expr {$side * $voltage}]]
            }
        }
        set previous {1.0 0.0}
        set found {}
        foreach point [lsort -real -index 0 $points] {
            lassign $point current voltage
            set ratio [expr {$voltage / ($r1 * $current)}]
            if {$ratio <= $target} {
                lassign $previous last_ratio last_voltage
                set share [expr {($last_ratio - $target) / ($last_ratio - $ratio)}]
                set found [expr {$last_voltage + $share * ($voltage - $last_voltage)}]
                break
            }
            set previous [list $ratio $voltage]
        }
        if {$found ne ""} {
            lappend swings $found
        }
    }

    # A side that stays within 1 dB over the whole sweep compresses beyond it, so
    # the other side sets the limit. Where neither side compresses, the sweep's
    # largest voltage stands in as a lower bound of the limit, and the caller
    # reports it.
    set bounded 0
    if {[llength $swings] == 0} {
        set bounded 1
        lappend swings [tcl::mathfunc::max {*}[lmap voltage $voltages {expr {abs($voltage)}}]]
    }
    return [dict create resistance $r1 load_cubic [expr {$r3 / $r1 ** 3}] \
        if_swing_v [tcl::mathfunc::min {*}$swings] swing_bounded $bounded]
}

# Switching efficiency: measured gain over the square-wave product 2/pi
proc model_fit::efficiency {gain_vv gm current_gain load_resistance if_pole_hz if_freq} {
    variable pi
    set ideal [expr {2.0 / $pi * [positive gm $gm] * [positive "current gain" $current_gain] \
        * [positive "load resistance" $load_resistance] \
        / sqrt(1.0 + ([real "IF frequency" $if_freq] / [positive "IF pole" $if_pole_hz]) ** 2)}]
    return [expr {[positive "measured gain" $gain_vv] / $ideal}]
}

# Power in dBm of a source voltage amplitude into 100 ohm, and back
proc model_fit::dbm {amplitude} {
    variable source_ohm
    return [expr {10.0 * log10([positive "source amplitude" $amplitude] ** 2 / (2.0 * $source_ohm) / 1e-3)}]
}

proc model_fit::source_amplitude {level_dbm} {
    variable source_ohm
    return [expr {sqrt(2.0 * $source_ohm * 1e-3 * pow(10.0, [real level $level_dbm] / 10.0))}]
}

# IIP3 at the highest level from two-tone results, with the IM3 slope over the levels
# Each entry is {level_dbm tone_1 tone_2 im3_low im3_high}; the weaker tone and
# the stronger IM3 product are used, so the figure is the worse of the two sides.
# The IIP3 is a third-order figure only where the slope is near 3, which the
# caller must judge: a clipping stack gives a low IIP3 at a steeper slope.
proc model_fit::iip3 {entries} {
    if {[llength $entries] < 2} {
        error "IIP3 needs at least two input levels, got [llength $entries]"
    }
    set levels {}
    set im3_db {}
    foreach entry $entries {
        if {[llength $entry] != 5} {
            error "two-tone entry '$entry' does not hold a level, two tones and two IM3 products"
        }
        lassign $entry level tone_1 tone_2 low high
        set level [real "input level" $level]
        positive "tone 1" $tone_1
        positive "tone 2" $tone_2
        set im3 [expr {max([positive "lower IM3" $low], [positive "upper IM3" $high])}]
        lappend levels $level
        lappend im3_db [expr {20.0 * log10($im3)}]
    }
    set span [expr {[tcl::mathfunc::max {*}$levels] - [tcl::mathfunc::min {*}$levels]}]
    if {$span < 10.0 - 1e-9} {
        error [format "the input levels span %.3g dB, less than the 10 dB the slope check needs" $span]
    }

    # IM3 against input level, least squares
    set rows {}
    foreach level $levels {
        lappend rows [list 1.0 $level]
    }
    lassign [least_squares $rows $im3_db [lrepeat [llength $levels] 1.0]] intercept slope
    # Extrapolate from the highest level
    set top [lindex [lsort -real -index 0 [lmap entry $entries {list [lindex $entry 0] $entry}]] end 1]
    lassign $top level tone_1 tone_2 low high
    set tone_db [expr {20.0 * log10(min($tone_1, $tone_2))}]
    set im3 [expr {20.0 * log10(max($low, $high))}]
    return [dict create iip3_dbm [expr {$level + ($tone_db - $im3) / 2.0}] slope $slope level_dbm $level]
}
