# Measurement tests

source [file join $::root scripts measure.tcl]

expr {srand(2440)}
set pi [expr {acos(-1.0)}]
set fif 25e6
set flo 2.44e9
set frf 2.465e9

# Draw an uneven time grid
proc time_grid {start stop low high} {
    set times [list $start]
    set t $start
    while {1} {
        set t [expr {$t + $low + ($high - $low) * rand()}]
        if {$t >= $stop} {
            break
        }
        lappend times $t
    }
    lappend times $stop
    return $times
}


# Interpolate an envelope between (time, value) corners
proc corners {points tau} {
    lassign [lindex $points 0] t0 v0
    if {$tau <= $t0} {
        return $v0
    }
    foreach point [lrange $points 1 end] {
        lassign $point t1 v1
        if {$tau <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($tau - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# Modulate the IF by an envelope, adding LO feedthrough after EN
proc wake_signal {en points} {
    global pi fif flo
    set times [time_grid 0.0 [expr {$en + 400e-9}] 4e-12 16e-12]
    set values {}
    foreach t $times {
        set tau [expr {$t - $en}]
        if {$tau <= 0} {
            lappend values 0.0
            continue
        }
        set envelope [corners $points $tau]
        lappend values [expr {$envelope * sin(2.0 * $pi * $fif * $tau) \
            + 0.06 * sin(2.0 * $pi * $flo * $tau + 0.4)}]
    }
    return [list $times $values]
}

# Check that no figure was printed
proc no_figure {output} {
    check {![regexp -line {^\w+ = } $output]} "a figure was printed: $output"
}

set amp 0.2
set en 50e-9
set lo_period [expr {1.0 / $flo}]
set band [expr {10.0**(1.0 / 20.0)}]
set rising [list {10e-9 0.0} [list 210e-9 $amp]]
set falling [list {10e-9 0.0} [list 40e-9 [expr {1.5 * $amp}]] [list 240e-9 $amp]]
lassign [wake_signal $en $rising] rise_t rise_v
lassign [wake_signal $en $falling] fall_t fall_v

# Test the amplitude

set sine_t [time_grid 0.0 250e-9 20e-12 200e-12]
set sine_v {}
foreach t $sine_t {
    lappend sine_v [expr {0.3 + 0.123 * sin(2.0 * $pi * $fif * $t + 0.7) \
        + 0.05 * sin(4.0 * $pi * $fif * $t)}]
}
set sine_file [file join $::scratch sine.txt]
write_wave $sine_file {time v(ifp)-v(ifn)} $sine_t $sine_v

test "amplitude of a 25 MHz sine on uneven steps" {
    near [measure::amplitude $sine_t $sine_v $fif 10e-9 210e-9] 0.123 0.002
    near [measure::amplitude $sine_t $sine_v $fif 37e-9 237e-9] 0.123 0.002 "at another phase"
    near [measure::amplitude $sine_t $sine_v [expr {2 * $fif}] 10e-9 210e-9] 0.05 0.002 \
        "of the second harmonic"
}

test "amplitude from the command line by name and by number" {
    lassign [run_script measure.tcl amplitude $sine_file v(ifp)-v(ifn) 25e6 10e-9 210e-9] code output
    check {$code == 0} $output
    near [figure $output amplitude] 0.123 0.002
    lassign [run_script measure.tcl amplitude $sine_file 1 25e6 10e-9 210e-9] code output
    check {$code == 0} $output
    near [figure $output amplitude] 0.123 0.002
}

test "amplitude refuses a window of partial periods" {
    fails {measure::amplitude $sine_t $sine_v $fif 10e-9 200e-9} "*not a whole number*"
    lassign [run_script measure.tcl amplitude $sine_file 1 25e6 10e-9 200e-9] code output
    check {$code != 0} $output
    no_figure $output
}

test "amplitude refuses steps coarser than a quarter period" {
    fails {measure::amplitude $sine_t $sine_v 2.5e9 10e-9 210e-9} "*coarser*"
}

# Test the gain

set gain_t [time_grid 30e-9 250e-9 2e-12 8e-12]
set if_v {}
set rf_v {}
foreach t $gain_t {
    lappend if_v [expr {0.2 * sin(2.0 * $pi * $fif * $t + 0.3) + 0.01 * sin(2.0 * $pi * $flo * $t)}]
    lappend rf_v [expr {0.05 * sin(2.0 * $pi * $frf * $t + 1.1)}]
}
set gain_file [file join $::scratch gain.txt]
write_wave $gain_file {time if rf} $gain_t $if_v $rf_v

test "gain of a known IF over RF amplitude" {
    lassign [run_script measure.tcl gain $gain_file -if if -rf rf -fif 25e6 -frf 2.465e9 \
        -from 40e-9 -to 240e-9] code output
    check {$code == 0} $output
    within [figure $output gain_db] [expr {20.0 * log10(4.0)}] 0.03 "dB"
}

test "gain refuses a window outside the data" {
    lassign [run_script measure.tcl gain $gain_file -if if -rf rf -fif 25e6 -frf 2.465e9 \
        -from 60e-9 -to 260e-9] code output
    check {$code != 0} $output
    check {[string match "*outside the data*" $output]} $output
    no_figure $output
}

# Test the wake-up

test "wake of a rising envelope" {
    set result [measure::wake $rise_t $rise_v $en $fif smooth $lo_period]
    check {[dict get $result edge] eq "rising"} [dict get $result edge]
    within [dict get $result wake] [expr {10e-9 + 200e-9 / $band}] 1e-9
    near [dict get $result final_amp] $amp 0.005
}

test "wake of an overshoot that decays" {
    set result [measure::wake $fall_t $fall_v $en $fif smooth $lo_period]
    check {[dict get $result edge] eq "falling"} [dict get $result edge]
    within [dict get $result wake] [expr {40e-9 + 400e-9 * (1.5 - $band)}] 1e-9
}

test "wake with a given final above and below the settled amplitude" {
    foreach {scale expected} [list \
            1.05 [expr {10e-9 + 200e-9 * 1.05 / $band}] \
            0.95 [expr {10e-9 + 200e-9 * 0.95 / $band}]] {
        set result [measure::wake $rise_t $rise_v $en $fif smooth $lo_period \
            final [expr {$scale * $amp}]]
        check {[dict get $result edge] eq "rising"} "[dict get $result edge] at $scale"
        check {![dict exists $result final_amp]} "final_amp reported although given"
        within [dict get $result wake] $expected 1e-9 "rising, final $scale"
    }
    foreach {scale expected} [list \
            1.1 [expr {40e-9 + 400e-9 * (1.5 - 1.1 * $band)}] \
            0.95 [expr {40e-9 + 400e-9 * (1.5 - 0.95 * $band)}]] {
        set result [measure::wake $fall_t $fall_v $en $fif smooth $lo_period \
            final [expr {$scale * $amp}]]
        check {[dict get $result edge] eq "falling"} "[dict get $result edge] at $scale"
        within [dict get $result wake] $expected 1e-9 "falling, final $scale"
    }
}

test "wake inside the band from the start reports the first peak" {
    lassign [wake_signal $en [list [list 0.0 $amp]]] times values
    set result [measure::wake $times $values $en $fif smooth $lo_period]
    check {[dict get $result edge] eq "none"} [dict get $result edge]
    within [dict get $result wake] 10e-9 0.1e-9
}

test "wake from the command line with settled gain" {
    set path [file join $::scratch rise.txt]
    write_wave $path {time v(ifp)-v(ifn)} $rise_t $rise_v
    lassign [run_script measure.tcl wake $path -col v(ifp)-v(ifn) -en 50e-9 -fif 25e6 \
        -smooth $lo_period -rfamp 0.05] code output
    check {$code == 0} $output
    within [figure $output wake_ns] [expr {10.0 + 200.0 / $band}] 1.0
    near [figure $output final_amp] $amp 0.005
    within [figure $output settled_gain_db] [expr {20.0 * log10($amp / 0.05)}] 0.05
}

test "wake fails when the tail leaves the band" {
    set drop [concat $rising [list [list 358e-9 $amp] [list 362e-9 [expr {0.5 * $amp}]]]]
    lassign [wake_signal $en $drop] times values
    fails {measure::wake $times $values $en $fif smooth $lo_period} "*ends outside the band*"
    set path [file join $::scratch drop.txt]
    write_wave $path {} $times $values
    lassign [run_script measure.tcl wake $path -col 1 -en 50e-9 -fif 25e6] code output
    check {$code != 0} $output
    no_figure $output
}

test "wake fails when the envelope never reaches the given final" {
    fails {measure::wake $rise_t $rise_v $en $fif smooth $lo_period final [expr {1.3 * $amp}]} \
        "*ends outside the band*"
}

test "wake fails with EN outside the data" {
    fails {measure::wake $rise_t $rise_v 600e-9 $fif} "*outside the data*"
}

# Test bad files

test "missing file fails" {
    lassign [run_script measure.tcl amplitude [file join $::scratch none.txt] 1 25e6 0 40e-9] \
        code output
    check {$code != 0} $output
    check {[string match "*does not exist*" $output]} $output
    no_figure $output
}

test "garbled line fails" {
    set path [file join $::scratch garbled.txt]
    set count [llength $sine_t]
    write_wave $path {time v} $sine_t $sine_v
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set lines [lreplace $lines 500 500 " 1.00000000e-08 oops"]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    lassign [run_script measure.tcl amplitude $path 1 25e6 10e-9 210e-9] code output
    check {$code != 0} $output
    check {[string match "*line 501 is not numbers*" $output]} $output
    no_figure $output
}

test "short row, second header, unknown column and empty window fail" {
    set path [file join $::scratch short.txt]
    set channel [open $path w]
    puts $channel "time a b\n0 1 2\n1e-9 1\n2e-9 1 2"
    close $channel
    fails {measure::read_data $path} "*has 2 columns, expected 3*"
    set channel [open $path w]
    puts $channel "time a\n0 1\ntime a\n1e-9 2"
    close $channel
    fails {measure::read_data $path} "*not numbers*"
    set data [measure::read_data $sine_file]
    fails {measure::column $data v(lop)} "*no column*"
    fails {measure::column $data 2} "*outside*"
    fails {measure::amplitude $sine_t $sine_v $fif 50e-9 50e-9} "*empty window*"
    lassign [run_script measure.tcl amplitude $sine_file 1 25e6 abc 210e-9] code output
    check {$code != 0} $output
    no_figure $output
}

# Test the monitor predictor

set fit_file [file join $::scratch fit.tcl]

# Form the open and 10 kohm readings of current i into r
proc readings {i r} {
    return [list [expr {$i * $r}] [expr {$i * $r * 10e3 / ($r + 10e3)}]]
}

test "fit then predict at the fit point" {
    lassign [readings 100e-6 5e3] vopen vload
    lassign [run_script measure.tcl fit -vopen $vopen -vload $vload -gain 11.8 -out $fit_file] \
        code output
    check {$code == 0} $output
    near [figure $output r_mon_ohm] 5e3 1e-6
    set channel [open $fit_file]
    set first [gets $channel]
    close $channel
    check {[string match "# *written by scripts/measure.tcl fit*" $first]} $first
    lassign [run_script measure.tcl predict -fit $fit_file -vopen $vopen -vload $vload -gain 11.8] \
        code output
    check {$code == 0} $output
    within [figure $output gain_pred_db] 11.8 1e-6
    within [figure $output error_db] 0.0 1e-6
}

test "predict follows a 10% change of R_mon" {
    lassign [readings 100e-6 5e3] vopen vload
    set fit [measure::fit $vopen $vload 11.8]
    lassign [readings 100e-6 5.5e3] vopen vload
    set result [measure::predict $fit $vopen $vload 11.5]
    set shift [expr {-20.0 * log10(1.1)}]
    within [dict get $result gain_pred_db] [expr {11.8 + $shift}] 1e-9
    within [dict get $result error_db] [expr {abs(11.8 + $shift - 11.5)}] 1e-9

    lassign [readings 100e-6 5e3] vopen vload
    lassign [run_script measure.tcl fit -vopen $vopen -vload $vload -gain 11.8 -x 0.3 \
        -out $fit_file] code output
    check {$code == 0} $output
    lassign [readings 100e-6 5.5e3] vopen vload
    lassign [run_script measure.tcl predict -fit $fit_file -vopen $vopen -vload $vload -gain 11.8] \
        code output
    check {$code == 0} $output
    within [figure $output gain_pred_db] [expr {11.8 - 14.0 * log10(1.1)}] 1e-5
}

test "predict ignores a doubled replica current and follows R_mon" {
    lassign [readings 100e-6 5e3] vopen vload
    lassign [run_script measure.tcl fit -vopen $vopen -vload $vload -gain 11.8 -out $fit_file] \
        code output
    check {$code == 0} $output
    foreach {current resistance expected} [list \
            200e-6 5e3 11.8 \
            50e-6 5e3 11.8 \
            200e-6 5.5e3 [expr {11.8 - 20.0 * log10(1.1)}] \
            50e-6 4.5e3 [expr {11.8 + 20.0 * log10(5.0 / 4.5)}]] {
        lassign [readings $current $resistance] vopen vload
        lassign [run_script measure.tcl predict -fit $fit_file -vopen $vopen -vload $vload \
            -gain 11.0] code output
        check {$code == 0} $output
        within [figure $output gain_pred_db] $expected 0.01 "at $current A into $resistance ohm"
        near [figure $output error_db] [expr {abs($expected - 11.0)}] 0.02 \
            "at $current A into $resistance ohm"
    }

    # Show that the exponent carries the current: 0.5 gives 3 dB for twice the current
    lassign [readings 100e-6 5e3] vopen vload
    set fit [measure::fit $vopen $vload 11.8 10e3 0.5]
    lassign [readings 200e-6 5e3] vopen vload
    within [dict get [measure::predict $fit $vopen $vload 11.8] gain_pred_db] \
        [expr {11.8 + 10.0 * log10(2.0)}] 0.01
}

test "garbled readings and exponents fail" {
    lassign [readings 100e-6 5e3] vopen vload
    lassign [run_script measure.tcl fit -vopen $vopen -vload $vload -gain 11.8 -out $fit_file] \
        code output
    check {$code == 0} $output
    foreach arguments [list \
            [list -vopen 0.5x -vload 0.3 -gain 11] \
            [list -vopen 0.5 -vload {} -gain 11] \
            [list -vopen 0.5 -vload 0.3 -gain nan] \
            [list -vopen 0.5 -vload 0.3]] {
        lassign [run_script measure.tcl predict -fit $fit_file {*}$arguments] code output
        check {$code != 0} "accepted $arguments: $output"
        no_figure $output
    }
    fails {measure::fit 0.5 0.3 11 10e3 1.5} "*outside 0..1*"
    fails {measure::fit 0.5 0.3 11 10e3 -0.5} "*outside 0..1*"
}

test "fit file without an exponent fails" {
    set path [file join $::scratch bare_fit.tcl]
    set channel [open $path w]
    puts $channel "# fit\nset gain_fit 10\nset current_fit 1e-4\nset resistance_fit 5000"
    close $channel
    fails {measure::read_fit $path} "*does not set exponent*"
}

test "bad fit files and readings fail" {
    set path [file join $::scratch bad_fit.tcl]
    foreach {text pattern} {
        "set gain_fit 10\nset current_fit 1e-4\nset resistance_fit abc" "*not a number*"
        "set gain_fit 10\nset current_fit \{1e-4" "*garbled*"
        "set gain_fit 10\nset current_fit 1e-4" "*does not set resistance_fit*"
        "set gain_fit 10\nset current_fit -1e-4\nset resistance_fit 5000\nset exponent 0" "*non-positive*"
        "set gain_fit 10\nset current_fit 1e-4\nset resistance_fit 5000\nset exponent 2" "*outside 0..1*"
    } {
        set channel [open $path w]
        puts $channel $text
        close $channel
        fails {measure::read_fit $path} $pattern
        lassign [run_script measure.tcl predict -fit $path -vopen 0.5 -vload 0.3 -gain 11] \
            code output
        check {$code != 0} $output
        no_figure $output
    }
    fails {measure::read_fit [file join $::scratch none.tcl]} "*does not exist*"
    fails {measure::fit 0.3 0.5 11} "*not below*"
    fails {measure::fit 0.5 0.5 11} "*not below*"
    fails {measure::fit -0.5 -0.6 11} "*positive*"
    fails {measure::fit 0.5 0.0 11} "*positive*"
    lassign [run_script measure.tcl predict -fit $fit_file -vopen 0.3 -vload 0.5 -gain 11] \
        code output
    check {$code != 0} $output
    no_figure $output
}
