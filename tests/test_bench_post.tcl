# Whole-circuit figure tests

expr {srand(2465)}
set pi [expr {acos(-1.0)}]
set fif 25e6
set flo 2.44e9
set frf 2.465e9
set rf_amp 14.142e-3

# Sample an IF envelope and the RF on an uneven grid, starting at en
proc mixer_wave {stop en envelope} {
    global pi fif flo frf rf_amp
    set times {}
    set if_values {}
    set rf_values {}
    set t 0.0
    while {1} {
        set t [expr {min($t, $stop)}]
        lappend times $t
        set tau [expr {$t - $en}]
        set level [expr {$tau <= 0 ? 0.0 : [apply $envelope $tau]}]
        lappend if_values [expr {$level * sin(2.0 * $pi * $fif * $t + 0.3) \
            + 0.02 * sin(2.0 * $pi * $flo * $t)}]
        lappend rf_values [expr {$rf_amp * sin(2.0 * $pi * $frf * $t)}]
        if {$t >= $stop} {
            break
        }
        set t [expr {$t + 5e-12 + 7e-12 * rand()}]
    }
    return [list $times $if_values $rf_values]
}

# Run the figure script on a folder
proc post {bench folder} {
    return [run_script bench_post.tcl $bench $folder]
}

set if_amp 0.05
set gain_expected [expr {20.0 * log10($if_amp / $rf_amp)}]
set steady [list tau [list expr $if_amp]]
lassign [mixer_wave 120e-9 -1.0 $steady] conv_t conv_if conv_rf

test "conversion gain picks the columns by name" {
    set folder [file join $::scratch swapped]
    file mkdir $folder
    write_wave [file join $folder conversion.dat] {time rf_diff if_diff} $conv_t $conv_rf $conv_if
    lassign [post conversion $folder] code output
    check {$code == 0} $output
    within [figure $output gain_db] $gain_expected 0.02 "with RF before IF"
}

test "conversion without column names fails" {
    set folder [file join $::scratch unnamed]
    file mkdir $folder
    write_wave [file join $folder conversion.dat] {} $conv_t $conv_if $conv_rf
    lassign [post conversion $folder] code output
    check {$code != 0} $output
    check {[string match "*no column 'if_diff'*" $output]} $output
    check {![regexp -line {^gain_db = } $output]} $output
}

test "conversion data cut inside a number fails" {
    set folder [file join $::scratch cut]
    file mkdir $folder
    set path [file join $folder conversion.dat]
    write_wave $path {time if_diff rf_diff} $conv_t $conv_if $conv_rf
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 end-6]
    close $channel
    lassign [post conversion $folder] code output
    check {$code != 0} $output
    check {[string match "*cut short*" $output]} $output
}

test "a conversion run cut to 100 ns fails" {
    set folder [file join $::scratch short_conversion]
    file mkdir $folder
    lassign [mixer_wave 100e-9 -1.0 $::steady] short_t short_if short_rf
    write_wave [file join $folder conversion.dat] {time if_diff rf_diff} $short_t $short_if $short_rf
    lassign [post conversion $folder] code output
    check {$code != 0} $output
    check {[string match "*shorter than*" $output]} $output
    check {![regexp -line {^gain_db = } $output]} $output
}

# Rise linearly from 10 ns after EN to the final amplitude 60 ns later
set rise [list tau [list expr "min(1.0, max(0.0, (\$tau - 10e-9) / 60e-9)) * $if_amp"]]

# Write a wake case: a steady reference of the given length and a 200 ns rising wake run
proc write_wake_case {folder reference_length} {
    file mkdir $folder
    lassign [mixer_wave $reference_length -1.0 $::steady] ref_t ref_if ref_rf
    write_wave [file join $folder wakeup_reference.dat] {time if_diff rf_diff} $ref_t $ref_if $ref_rf
    lassign [mixer_wave 200e-9 10e-9 $::rise] wake_t wake_if wake_rf
    write_wave [file join $folder wakeup.dat] {time if_diff rf_diff} $wake_t $wake_if $wake_rf
}

test "wake-up and settled gain of a known envelope" {
    set folder [file join $::scratch wake]
    write_wake_case $folder 90e-9
    lassign [post wakeup $folder] code output
    check {$code == 0} $output
    within [figure $output settled_gain_db] $gain_expected 0.02
    near [figure $output final_amp] $if_amp 0.01

    # The envelope enters the 1 dB band at 10 + 60 * 10^(-1/20) ns after EN
    set entry [expr {1e9 * (10e-9 + 60e-9 * 10.0**(-1.0 / 20.0))}]
    within [figure $output wake_ns] $entry 6.0 "against an entry at $entry ns"
}

test "a reference run cut to 25 ns fails" {
    set folder [file join $::scratch short_reference]
    write_wake_case $folder 25e-9
    lassign [post wakeup $folder] code output
    check {$code != 0} $output
    check {[string match "*shorter than*" $output]} $output
    check {![regexp -line {^wake_ns = } $output]} $output
}

test "an unknown bench fails" {
    lassign [post noise $::scratch] code output
    check {$code != 0} $output
    check {[string match "*no figures are defined*" $output]} $output
}
