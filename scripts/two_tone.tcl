# Two-tone run of the transistor circuit beside the model
source [file join [file dirname [info script]] model_bench.tcl]

namespace eval two_tone {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable level_dbm -30.0
    variable lo_freq 2.44e9

    # tones at IF 24 and 26 MHz, IM3 at 22 and 28 MHz; 500 ns holds whole periods of all four
    variable tone_1 24e6
    variable tone_2 26e6
    variable settle 100e-9
    variable window 500e-9
}

# Whole circuit with two RF tones, test word idle
proc two_tone::circuit {folder} {
    variable root
    variable level_dbm
    variable lo_freq
    variable tone_1
    variable tone_2
    variable settle
    variable window
    set half [expr {[model_fit::source_amplitude $level_dbm] / 2.0}]
    set stop [expr {$settle + $window}]

    # The conversion stimulus with its single tone replaced by two
    set channel [open [file join $root benches conversion_stimulus.spice] r]
    set stimulus [read $channel]
    close $channel
    set count 0
    set lines {}
    foreach line [split $stimulus \n] {
        if {[regexp {^vrf([pn]) rfs([pn]) 0 } $line -> side]} {
            set sign [expr {$side eq "p" ? 1 : -1}]
            lappend lines [format "vrf%s1 rfs%s rfm%s dc 0 sin(0 %.9g %.9g)" $side $side $side \
                [expr {$sign * $half}] [expr {$lo_freq + $tone_1}]]
            lappend lines [format "vrf%s2 rfm%s 0 dc 0 sin(0 %.9g %.9g)" $side $side \
                [expr {$sign * $half}] [expr {$lo_freq + $tone_2}]]
            incr count
        } else {
            lappend lines $line
        }
    }
    if {$count != 2} {
        error "benches/conversion_stimulus.spice holds $count RF sources, expected 2"
    }

    set kit [file join [setting PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set channel [open [file join $folder two_tone.sp] w]
    puts $channel "* two-tone run of the whole circuit at [setting SIGNOFF_CORNER]"
    puts $channel ".include [setting SIGNOFF_HEADER]"
    puts $channel ".include [setting SIGNOFF_NETLIST]"
    puts $channel ".include $kit"
    puts $channel ".include [file join $root cells giefoldmixer.spice]"
    puts $channel ".include [file join $root rtl ctrl_idle.spice]"
    puts $channel [join $lines \n]
    puts $channel [join [list \
        .control \
        "set num_threads=1" \
        "save v(ifp) v(ifn)" \
        [format "tran 5p %.6g 0 10p" $stop] \
        "let if_diff = v(ifp) - v(ifn)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata two_tone.dat if_diff" \
        .endc] \n]
    puts $channel ".end"
    close $channel
    model_params::run $folder two_tone
    return [spectrum [file join $folder two_tone.dat]]
}

# Tone and IM3 amplitudes of the IF over the window, averaged over one LO period first
proc two_tone::spectrum {path} {
    variable level_dbm
    variable lo_freq
    variable tone_1
    variable tone_2
    variable window
    set data [measure::read_data $path]
    set times [lindex [dict get $data columns] 0]
    lassign [measure::smooth $times [measure::column $data if_diff] [expr {1.0 / $lo_freq}]] times values
    set to [lindex $times end]
    set from [expr {$to - $window}]
    set result [list $level_dbm]
    foreach freq [list $tone_1 $tone_2 [expr {2 * $tone_1 - $tone_2}] [expr {2 * $tone_2 - $tone_1}]] {
        lappend result [measure::amplitude $times $values $freq $from $to]
    }
    return $result
}

# IIP3 at one level, the weaker tone against the stronger IM3 product
proc two_tone::iip3_at {entry} {
    lassign $entry level tone_1 tone_2 low high
    set tone [expr {min([model_fit::positive "tone 1" $tone_1], [model_fit::positive "tone 2" $tone_2])}]
    set im3 [expr {max([model_fit::positive "lower IM3" $low], [model_fit::positive "upper IM3" $high])}]
    return [expr {$level + 10.0 * log10($tone / $im3)}]
}

# Summary in Markdown
proc two_tone::summary {path commit rows failure} {
    variable level_dbm
    variable tone_1
    variable tone_2
    set channel [open $path w]
    puts $channel "# Two-tone run"
    puts $channel ""
    puts $channel "This file is written by `make two-tone` (scripts/two_tone.tcl), which ran at tt on commit $commit."
    puts $channel [format "It drives the whole transistor circuit, with the extracted core and the test word idle, with two tones of %.0f dBm each from 100 ohm at IF %.0f and %.0f MHz (LO 2.44 GHz), and the model with its parameters extracted at the same corner, with two tones of the same level near IF 1 MHz." \
        $level_dbm [expr {$tone_1 * 1e-6}] [expr {$tone_2 * 1e-6}]]
    puts $channel "The transistor run lasts 600 ns, and its IF, averaged over one LO period, is analysed over the last 500 ns."
    puts $channel ""
    if {$failure ne ""} {
        puts $channel "The run failed: $failure"
    } else {
        puts $channel "| figure | model | transistors |"
        puts $channel "|---|---|---|"
        foreach row $rows {
            lassign $row name model circuit
            puts $channel "| $name | $model | $circuit |"
        }
        puts $channel ""
        puts $channel "The transistor figure comes from one level, so it carries no slope check. The model's IIP3 is extrapolated from -30 dBm, and the slope of its IM3 products over -40 to -30 dBm stands beside it."
    }
    close $channel
}

proc two_tone::main {} {
    set folder [setting SIGNOFF_DIR]

    # Model at this corner
    set extraction [model_params::extract $folder]
    model_params::report $extraction
    lassign [model_bench::model_results [model_bench::run_model $folder $extraction]] entries model_gain
    set model_result [model_fit::iip3 $entries]
    set model_top {}
    foreach entry $entries {
        if {abs([lindex $entry 0] - $::two_tone::level_dbm) < 1e-6} {
            set model_top $entry
        }
    }
    if {$model_top eq ""} {
        error "the model log holds no $::two_tone::level_dbm dBm level"
    }
    measure::figure model_iip3_dbm [dict get $model_result iip3_dbm]

    # Transistors at the same level
    set entry [circuit $folder]
    lassign $entry level tone_a tone_b low high
    set circuit_iip3 [iip3_at $entry]
    measure::figure circuit_iip3_dbm $circuit_iip3
    measure::figure circuit_tone_mv [expr {1e3 * min($tone_a, $tone_b)}]
    measure::figure circuit_im3_dbc [expr {20.0 * log10(max($low, $high) / min($tone_a, $tone_b))}]

    set model_im3 [expr {20.0 * log10(max([lindex $model_top 3], [lindex $model_top 4]) \
        / min([lindex $model_top 1], [lindex $model_top 2]))}]
    return [list \
        [list "IIP3 (dBm)" [format %.2f [dict get $model_result iip3_dbm]] [format %.2f $circuit_iip3]] \
        [list "IM3 at -30 dBm a tone (dBc)" [format %.1f $model_im3] \
            [format %.1f [expr {20.0 * log10(max($low, $high) / min($tone_a, $tone_b))}]]] \
        [list "weaker tone at the IF, differential (mV)" [format %.2f [expr {1e3 * min([lindex $model_top 1], [lindex $model_top 2])}]] \
            [format %.2f [expr {1e3 * min($tone_a, $tone_b)}]]] \
        [list "IM3 slope over -40 to -30 dBm (dB/dB)" [format %.3f [dict get $model_result slope]] "not measured"]]
}

if {[file normalize $::argv0] ne [file normalize [info script]]} {
    return
}
set failure ""
if {[catch two_tone::main rows]} {
    set failure $rows
    set rows {}
}
if {[info exists ::env(TWO_TONE_DOC)]} {
    set commit [string trim [exec git -C $two_tone::root rev-parse --short HEAD]]
    if {[catch {exec git -C $two_tone::root diff --quiet HEAD -- cells model scripts benches}]} {
        append commit " with changes not yet committed"
    }
    two_tone::summary $::env(TWO_TONE_DOC) $commit $rows $failure
    puts "wrote $::env(TWO_TONE_DOC)"
}
if {$failure ne ""} {
    puts stderr "two_tone.tcl: $failure"
    exit 1
}
