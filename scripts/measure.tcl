# Waveform and monitor measurements

namespace eval measure {
    variable pi [expr {acos(-1.0)}]
}

# Accept only a finite number
proc measure::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < Inf}} ok]} {
        return 0
    }
    return $ok
}

# Read a number option or fail
proc measure::number {name value} {
    if {![finite $value]} {
        error "$name expects a number, got '$value'"
    }
    return [expr {double($value)}]
}

# Read a whole text file, naming what it should be when it is missing
proc measure::read_text {path what} {
    if {![file isfile $path]} {
        error "$what '$path' does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read a wrdata file written with wr_singlescale
proc measure::read_data {path} {
    set text [read_text $path "data file"]

    # Refuse a file cut short, whose last number may be cut inside its digits
    if {$text ne "" && [string index $text end] ne "\n"} {
        error "$path does not end with a full line, so it was cut short"
    }

    set names {}
    set columns {}
    set width 0
    set row 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }

        # Accept one line of names, and only before the data
        set numeric 1
        foreach field $fields {
            if {![finite $field]} {
                set numeric 0
                break
            }
        }
        if {!$numeric} {
            if {$row > 0 || [llength $names] > 0} {
                error "$path line $line_number is not numbers: '[string range $line 0 79]'"
            }
            set names $fields
            continue
        }

        if {$width == 0} {
            set width [llength $fields]
            if {[llength $names] > 0 && [llength $names] != $width} {
                error "$path has [llength $names] names but $width columns"
            }
            set columns [lrepeat $width {}]
        } elseif {[llength $fields] != $width} {
            error "$path line $line_number has [llength $fields] columns, expected $width"
        }
        set time [lindex $fields 0]
        if {$row > 0 && $time < $previous} {
            error "$path line $line_number: time goes back from $previous to $time"
        }
        set previous $time
        for {set i 0} {$i < $width} {incr i} {
            lset columns $i end+1 [expr {double([lindex $fields $i])}]
        }
        incr row
    }
    if {$row < 2} {
        error "$path holds $row data rows, need at least 2"
    }
    if {$width < 2} {
        error "$path has no vector column beside the time"
    }
    return [dict create path $path names $names columns $columns rows $row]
}

# Pick a column by header name or by number (0 is the time)
proc measure::column {data which} {
    set names [dict get $data names]
    set width [llength [dict get $data columns]]
    set index [lsearch -exact $names $which]
    if {$index < 0} {
        if {![string is integer -strict $which]} {
            error "[dict get $data path] has no column '$which' (names: [join $names])"
        }
        set index $which
    }
    if {$index < 1 || $index >= $width} {
        error "column $which is outside 1..[expr {$width - 1}] of [dict get $data path]"
    }
    return [lindex [dict get $data columns] $index]
}

# Check that a window lies inside the data and is not empty
proc measure::check_window {times from to} {
    if {!($to > $from)} {
        error "empty window: from $from is not before to $to"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$from < $first || $to > $last} {
        error "window $from..$to lies outside the data $first..$last"
    }
}

# Interpolate linearly at time x
proc measure::value_at {times values x} {
    set high [lsearch -sorted -real -bisect $times $x]
    if {$high < 0} {
        return [lindex $values 0]
    }
    if {$high >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $high]
    set t1 [lindex $times $high+1]
    set v0 [lindex $values $high]
    set v1 [lindex $values $high+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($x - $t0) / ($t1 - $t0)}]
}

# Find the peak amplitude at freq over a window of whole periods
proc measure::amplitude {times values freq from to} {
    variable pi
    if {!($freq > 0)} {
        error "frequency must be positive, got $freq"
    }
    check_window $times $from $to
    set span [expr {$to - $from}]
    set periods [expr {$span * $freq}]
    set whole [expr {round($periods)}]
    if {$whole < 1 || abs($periods - $whole) > 0.01} {
        error [format "window of %.6g s holds %.4f periods of %.6g Hz, not a whole number" \
            $span $periods $freq]
    }

    # Cut the window, interpolating its ends
    set first [lsearch -sorted -real -bisect $times $from]
    set ts [list $from]
    set vs [list [value_at $times $values $from]]
    for {set i [expr {$first + 1}]} {$i < [llength $times]} {incr i} {
        set t [lindex $times $i]
        if {$t >= $to} {
            break
        }
        if {$t > $from} {
            lappend ts $t
            lappend vs [lindex $values $i]
        }
    }
    lappend ts $to
    lappend vs [value_at $times $values $to]

    # Integrate the linear interpolant times exp(-jwt) exactly on each step,
    # so that uneven steps need no resampling. Short steps use the series
    # because the closed form cancels there.
    set w [expr {2.0 * $pi * $freq}]
    set limit [expr {0.25 / $freq}]
    set sum_re 0.0
    set sum_im 0.0
    set count [llength $ts]
    for {set i 0} {$i < $count - 1} {incr i} {
        set t0 [lindex $ts $i]
        set t1 [lindex $ts $i+1]
        set h [expr {$t1 - $t0}]
        if {$h > $limit} {
            error [format "step of %.3g s near %.6g s is coarser than a quarter period of %.6g Hz" \
                $h $t0 $freq]
        }
        if {$h <= 0} {
            continue
        }
        set v0 [lindex $vs $i]
        set v1 [lindex $vs $i+1]
        set theta [expr {$w * $h}]
        if {$theta < 1e-2} {
            set t2 [expr {$theta * $theta}]
            set p_re [expr {1.0 - $t2 / 6.0 + $t2 * $t2 / 120.0}]
            set p_im [expr {-$theta / 2.0 + $theta * $t2 / 24.0}]
            set g_re [expr {0.5 - $t2 / 8.0 + $t2 * $t2 / 144.0}]
            set g_im [expr {-$theta / 3.0 + $theta * $t2 / 30.0}]
        } else {
            set c [expr {cos($theta)}]
            set s [expr {sin($theta)}]
            set p_re [expr {$s / $theta}]
            set p_im [expr {-(1.0 - $c) / $theta}]
            set g_re [expr {($c + $theta * $s - 1.0) / ($theta * $theta)}]
            set g_im [expr {($theta * $c - $s) / ($theta * $theta)}]
        }

        # Weight v0 by (p - g) and v1 by g, then rotate to the step start
        set a_re [expr {$v0 * ($p_re - $g_re) + $v1 * $g_re}]
        set a_im [expr {$v0 * ($p_im - $g_im) + $v1 * $g_im}]
        set phase [expr {$w * ($t0 - $from)}]
        set c0 [expr {cos($phase)}]
        set s0 [expr {-sin($phase)}]
        set sum_re [expr {$sum_re + $h * ($a_re * $c0 - $a_im * $s0)}]
        set sum_im [expr {$sum_im + $h * ($a_re * $s0 + $a_im * $c0)}]
    }
    return [expr {2.0 / $span * hypot($sum_re, $sum_im)}]
}

# Smooth by a centred moving average, dropping the edges
proc measure::smooth {times values width} {
    set count [llength $times]
    if {!($width > 0)} {
        return [list $times $values]
    }
    set half [expr {0.5 * $width}]
    if {[lindex $times end] - [lindex $times 0] <= $width} {
        error "smoothing width $width is not shorter than the data"
    }

    # Accumulate the trapezoid integral
    set integral [list 0.0]
    set total 0.0
    for {set i 1} {$i < $count} {incr i} {
        set total [expr {$total + 0.5 * ([lindex $times $i] - [lindex $times $i-1]) \
            * ([lindex $values $i] + [lindex $values $i-1])}]
        lappend integral $total
    }

    set out_t {}
    set out_v {}
    set first [lindex $times 0]
    set last [lindex $times end]
    set low 0
    set high 0
    for {set i 0} {$i < $count} {incr i} {
        set t [lindex $times $i]
        set a [expr {$t - $half}]
        set b [expr {$t + $half}]
        if {$a < $first || $b > $last} {
            continue
        }
        while {[lindex $times $low+1] < $a} {
            incr low
        }
        while {$high < $count - 2 && [lindex $times $high+1] < $b} {
            incr high
        }
        set upper [integral_at $times $values $integral $high $b]
        set lower [integral_at $times $values $integral $low $a]
        lappend out_t $t
        lappend out_v [expr {($upper - $lower) / $width}]
    }
    return [list $out_t $out_v]
}

# Evaluate the running integral at x inside the step at index
proc measure::integral_at {times values integral index x} {
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    set h [expr {$t1 - $t0}]
    if {$h <= 0} {
        return [lindex $integral $index]
    }
    set vx [expr {$v0 + ($v1 - $v0) * ($x - $t0) / $h}]
    return [expr {[lindex $integral $index] + 0.5 * ($x - $t0) * ($v0 + $vx)}]
}

# Take the largest |v| of each IF half period after en
proc measure::envelope {times values en fif} {
    set half [expr {0.5 / $fif}]
    set last [lindex $times end]
    if {$en >= $last} {
        error "enable time $en lies after the data, which ends at $last"
    }
    set peaks {}
    set index [lsearch -sorted -real -bisect $times $en]
    if {$index < 0} {
        set index 0
    }
    set count [llength $times]
    for {set k 0} {$en + ($k + 1) * $half <= $last} {incr k} {
        set start [expr {$en + $k * $half}]
        set stop [expr {$en + ($k + 1) * $half}]
        set best -1.0
        set best_t {}
        while {$index < $count && [lindex $times $index] < $stop} {
            set t [lindex $times $index]
            if {$t >= $start} {
                set magnitude [expr {abs([lindex $values $index])}]
                if {$magnitude > $best} {
                    set best $magnitude
                    set best_t $t
                }
            }
            incr index
        }
        if {$best_t eq {}} {
            error [format "no sample in the IF half period %.6g..%.6g s" $start $stop]
        }
        lappend peaks [list $best_t $best]
    }
    if {[llength $peaks] == 0} {
        error "the data holds no whole IF half period after $en s"
    }
    return $peaks
}

# Measure the wake-up time from the IF envelope
proc measure::wake {times values en fif args} {
    set options [dict merge {final {} smooth 0 tail 80e-9 rfamp {}} $args]
    dict with options {}
    if {!($fif > 0)} {
        error "IF frequency must be positive, got $fif"
    }
    if {!($tail > 0)} {
        error "tail must be positive, got $tail"
    }
    if {$final ne {} && !($final > 0)} {
        error "final amplitude must be positive, got $final"
    }
    if {$rfamp ne {} && !($rfamp > 0)} {
        error "RF amplitude must be positive, got $rfamp"
    }

    if {$en < [lindex $times 0] || $en >= [lindex $times end]} {
        error "enable time $en lies outside the data [lindex $times 0]..[lindex $times end]"
    }
    lassign [smooth $times $values $smooth] times values
    set peaks [envelope $times $values $en $fif]

    # Average the peaks of the tail
    set tail_start [expr {[lindex $times end] - $tail}]
    set tail_sum 0.0
    set tail_count 0
    foreach peak $peaks {
        lassign $peak t amplitude
        if {$t >= $tail_start} {
            set tail_sum [expr {$tail_sum + $amplitude}]
            incr tail_count
        }
    }
    if {$tail_count == 0} {
        error "the last $tail s of the data hold no IF half-period peak"
    }
    set tail_mean [expr {$tail_sum / $tail_count}]
    set result [dict create peaks $peaks tail_mean $tail_mean tail_count $tail_count]
    if {$final eq {}} {
        set final $tail_mean
        dict set result final_amp $final
    }
    if {$rfamp ne {}} {
        dict set result settled_gain_db [expr {20.0 * log10($tail_mean / $rfamp)}]
    }

    # Find the last peak outside the 1 dB band
    set low [expr {$final * 10.0**(-1.0 / 20.0)}]
    set high [expr {$final * 10.0**(1.0 / 20.0)}]
    set outside -1
    for {set i [expr {[llength $peaks] - 1}]} {$i >= 0} {incr i -1} {
        set amplitude [lindex $peaks $i 1]
        if {$amplitude < $low || $amplitude > $high} {
            set outside $i
            break
        }
    }
    if {$outside == [llength $peaks] - 1} {
        lassign [lindex $peaks end] t amplitude
        error [format "the IF envelope ends outside the band %.4g..%.4g: peak %.4g at %.6g s" \
            $low $high $amplitude $t]
    }

    # Take the first peak, an upper bound, when no peak lies outside the band
    if {$outside < 0} {
        dict set result crossing [lindex $peaks 0 0]
        dict set result edge none
    } else {
        lassign [lindex $peaks $outside] t_a e_a
        lassign [lindex $peaks $outside+1] t_b e_b
        if {$e_a < $low} {
            set edge $low
            dict set result edge rising
        } else {
            set edge $high
            dict set result edge falling
        }
        dict set result crossing [expr {$t_a + ($edge - $e_a) / ($e_b - $e_a) * ($t_b - $t_a)}]
    }
    dict set result wake [expr {[dict get $result crossing] - $en}]
    dict set result low $low
    dict set result high $high
    return $result
}

# Convert the monitor readings to I_rep and R_mon
proc measure::monitor {vopen vload rknown} {
    if {!($vopen > 0) || !($vload > 0)} {
        error "monitor readings must be positive, got open $vopen and loaded $vload"
    }
    if {!($rknown > 0)} {
        error "known load must be positive, got $rknown"
    }
    if {$vload >= $vopen} {
        error "loaded reading $vload is not below the open reading $vopen"
    }
    set resistance [expr {$rknown * ($vopen / $vload - 1.0)}]
    return [list [expr {$vopen / $resistance}] $resistance]
}

# Estimate gm from the replica current and the monitor resistor
# The bias loop holds the transconductor's gm near 32/R of its rppd string, and
# R_mon is the same rppd, so the default exponent of 0 drops the current. An
# exponent of 0.5 is the plain square-law estimate of a copied current.
proc measure::gm_estimate {current resistance exponent} {
    if {!($exponent >= 0.0 && $exponent <= 1.0)} {
        error "exponent $exponent lies outside 0..1"
    }
    return [expr {$current**$exponent * $resistance**($exponent - 1.0)}]
}

# Fit the predictor to one reading at typical
proc measure::fit {vopen vload gain {rknown 10e3} {exponent 0.0}} {
    lassign [monitor $vopen $vload $rknown] current resistance
    gm_estimate $current $resistance $exponent
    return [dict create gain_fit $gain current_fit $current resistance_fit $resistance \
        exponent $exponent]
}

# Write the fit as Tcl
proc measure::write_fit {path fit arguments {generator "scripts/measure.tcl fit"}} {
    set channel [open $path w]
    puts $channel "# Monitor gain fit, written by $generator [join $arguments]"
    foreach name {gain_fit current_fit resistance_fit exponent} {
        puts $channel [format "set %s %.10g" $name [dict get $fit $name]]
    }
    close $channel
}

# Load a fit file in a safe interpreter
proc measure::read_fit {path} {
    set text [read_text $path "fit file"]
    set sandbox [interp create -safe]
    try {
        if {[catch {$sandbox eval $text} message]} {
            error "fit file '$path' is garbled: $message"
        }
        set fit {}
        foreach name {gain_fit current_fit resistance_fit exponent} {
            if {![$sandbox eval [list info exists $name]]} {
                error "fit file '$path' does not set $name"
            }
            set value [$sandbox eval [list set $name]]
            if {![finite $value]} {
                error "fit file '$path' sets $name to '$value', not a number"
            }
            dict set fit $name [expr {double($value)}]
        }
    } finally {
        interp delete $sandbox
    }
    if {!([dict get $fit current_fit] > 0) || !([dict get $fit resistance_fit] > 0)} {
        error "fit file '$path' holds a non-positive current or resistance"
    }
    set exponent [dict get $fit exponent]
    if {!($exponent >= 0.0 && $exponent <= 1.0)} {
        error "fit file '$path' sets exponent $exponent, outside 0..1"
    }
    return $fit
}

# Predict the gain from two readings and the fit
proc measure::predict {fit vopen vload gain {rknown 10e3}} {
    lassign [monitor $vopen $vload $rknown] current resistance
    set exponent [dict get $fit exponent]
    set gm [gm_estimate $current $resistance $exponent]
    set gm_fit [gm_estimate [dict get $fit current_fit] [dict get $fit resistance_fit] $exponent]
    set predicted [expr {[dict get $fit gain_fit] + 20.0 * log10($gm / $gm_fit)}]
    return [dict create gain_pred_db $predicted error_db [expr {abs($predicted - $gain)}] \
        current $current resistance $resistance]
}

# Parse -name value pairs against allowed names
proc measure::options {argv allowed required} {
    if {[llength $argv] % 2} {
        error "options come in pairs, got '[join $argv]'"
    }
    set result {}
    foreach {flag value} $argv {
        set name [string range $flag 1 end]
        if {[string index $flag 0] ne "-" || $name ni $allowed} {
            error "unknown option '$flag'; expected one of -[join $allowed { -}]"
        }
        dict set result $name $value
    }
    foreach name $required {
        if {![dict exists $result $name]} {
            error "-$name is required"
        }
    }
    return $result
}

# Print a figure
proc measure::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Run the command line
proc measure::main {argv} {
    set rest [lassign $argv command]
    switch -- $command {
        amplitude {
            if {[llength $rest] != 5} {
                error "usage: amplitude FILE COLUMN FREQ FROM TO"
            }
            lassign $rest path which freq from to
            set data [read_data $path]
            puts "read $path, [dict get $data rows] rows"
            figure amplitude [amplitude [lindex [dict get $data columns] 0] [column $data $which] \
                [number FREQ $freq] [number FROM $from] [number TO $to]]
        }
        gain {
            if {[llength $rest] < 1} {
                error "usage: gain FILE -if COL -rf COL -fif F -frf F -from T -to T"
            }
            set rest [lassign $rest path]
            set opts [options $rest {if rf fif frf from to} {if rf fif frf from to}]
            set data [read_data $path]
            puts "read $path, [dict get $data rows] rows"
            set times [lindex [dict get $data columns] 0]
            set from [number -from [dict get $opts from]]
            set to [number -to [dict get $opts to]]
            set if_amp [amplitude $times [column $data [dict get $opts if]] \
                [number -fif [dict get $opts fif]] $from $to]
            set rf_amp [amplitude $times [column $data [dict get $opts rf]] \
                [number -frf [dict get $opts frf]] $from $to]
            puts [format "IF amplitude %.6g V, RF amplitude %.6g V" $if_amp $rf_amp]
            if {!($rf_amp > 0) || !($if_amp > 0)} {
                error "zero amplitude, no gain can be formed"
            }
            figure gain_db [expr {20.0 * log10($if_amp / $rf_amp)}]
        }
        wake {
            if {[llength $rest] < 1} {
                error "usage: wake FILE -col COL -en T -fif F \[-final A\] \[-smooth T\] \[-tail T\] \[-rfamp A\]"
            }
            set rest [lassign $rest path]
            set opts [options $rest {col en fif final smooth tail rfamp} {col en fif}]
            set extra {}
            foreach name {final smooth tail rfamp} {
                if {[dict exists $opts $name]} {
                    dict set extra $name [number -$name [dict get $opts $name]]
                }
            }
            set data [read_data $path]
            puts "read $path, [dict get $data rows] rows"
            set result [wake [lindex [dict get $data columns] 0] \
                [column $data [dict get $opts col]] [number -en [dict get $opts en]] \
                [number -fif [dict get $opts fif]] {*}$extra]
            puts [format "%d IF half-period peaks, %s crossing, band %.4g..%.4g" \
                [llength [dict get $result peaks]] [dict get $result edge] \
                [dict get $result low] [dict get $result high]]
            if {[dict get $result edge] eq "none"} {
                puts "envelope inside the band from the first half period, first peak taken"
            }
            figure wake_ns [expr {[dict get $result wake] * 1e9}]
            if {[dict exists $result final_amp]} {
                figure final_amp [dict get $result final_amp]
            }
            if {[dict exists $result settled_gain_db]} {
                figure settled_gain_db [dict get $result settled_gain_db]
            }
        }
        fit {
            set opts [options $rest {vopen vload gain rknown x out} {vopen vload gain out}]
            set result [fit [number -vopen [dict get $opts vopen]] \
                [number -vload [dict get $opts vload]] [number -gain [dict get $opts gain]] \
                [number -rknown [expr {[dict exists $opts rknown] ? [dict get $opts rknown] : 10e3}]] \
                [number -x [expr {[dict exists $opts x] ? [dict get $opts x] : 0.0}]]]
            set arguments {}
            dict for {name value} $opts {
                if {$name ne "out"} {
                    lappend arguments -$name $value
                }
            }
            write_fit [dict get $opts out] $result $arguments
            puts "wrote [dict get $opts out]"
            figure r_mon_ohm [dict get $result resistance_fit]
            figure i_rep_ua [expr {[dict get $result current_fit] * 1e6}]
        }
        predict {
            set opts [options $rest {fit vopen vload gain rknown} {fit vopen vload gain}]
            set result [predict [read_fit [dict get $opts fit]] \
                [number -vopen [dict get $opts vopen]] [number -vload [dict get $opts vload]] \
                [number -gain [dict get $opts gain]] \
                [number -rknown [expr {[dict exists $opts rknown] ? [dict get $opts rknown] : 10e3}]]]
            puts [format "R_mon %.6g ohm, I_rep %.6g uA" [dict get $result resistance] \
                [expr {[dict get $result current] * 1e6}]]
            figure gain_pred_db [dict get $result gain_pred_db]
            figure error_db [dict get $result error_db]
        }
        default {
            error "unknown command '$command'; use amplitude, gain, wake, fit or predict"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {measure::main $::argv} message]} {
        puts stderr "measure.tcl: $message"
        exit 1
    }
}
