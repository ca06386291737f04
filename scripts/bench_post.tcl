# Figures of the whole-circuit benches
source [file join [file dirname [info script]] measure.tcl]

set lo_period [expr {1.0 / 2.44e9}]
set if_freq 25e6
set rf_freq 2.465e9

set reference_min 90e-9
set reference_settle 40e-9
set conversion_min 120e-9
set wake_en 10e-9
set settled_span 80e-9

# Refuse a run from the operating point that is too short to have settled
proc run_span {data least} {
    set times [lindex [dict get $data columns] 0]
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    if {$span < $least} {
        error [format "run spans %.4g s, shorter than %.4g s" $span $least]
    }
}

# Gain over the last two IF periods of a run
# The IF is first averaged over one LO period, which removes the LO feed-through
# that a window of whole IF periods alone would not, and the RF is taken over the
# whole RF periods that fit in the same span.
proc settled_gain {data} {
    set times [lindex [dict get $data columns] 0]
    lassign [measure::smooth $times [measure::column $data if_diff] $::lo_period] if_times if_values
    set to [lindex $if_times end]
    set from [expr {$to - $::settled_span}]
    set if_amp [measure::amplitude $if_times $if_values $::if_freq $from $to]
    set rf_periods [expr {floor($::settled_span * $::rf_freq)}]
    set rf_amp [measure::amplitude $times [measure::column $data rf_diff] $::rf_freq \
        $from [expr {$from + $rf_periods / $::rf_freq}]]
    puts [format "settled window %.4g..%.4g s: IF %.6g V, RF %.6g V" $from $to $if_amp $rf_amp]
    return [expr {20.0 * log10($if_amp / $rf_amp)}]
}

# Mean of the IF half-period peaks after the reference has settled
# A run from the operating point settles within about 30 ns, so a shorter
# reference is refused rather than averaged, and at least one whole IF period
# of peaks is required, so that an offset between the half periods cancels.
proc final_amplitude {data en} {
    run_span $data $::reference_min
    set times [lindex [dict get $data columns] 0]
    lassign [measure::smooth $times [measure::column $data if_diff] $::lo_period] times values
    set peaks [measure::envelope $times $values $en $::if_freq]
    set sum 0.0
    set count 0
    foreach peak $peaks {
        if {[lindex $peak 0] >= $::reference_settle} {
            set sum [expr {$sum + [lindex $peak 1]}]
            incr count
        }
    }
    if {$count < 2} {
        error [format "%d IF peaks after %.0f ns of the reference, at least 2 needed" \
            $count [expr {$::reference_settle * 1e9}]]
    }
    return [expr {$sum / $count}]
}

# Read a measure from a deck's log; a failed or missing one stops the script
proc logged {path name} {
    if {![file isfile $path]} {
        error "no log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value] || ![measure::finite $value]} {
        error "the log holds no value of $name"
    }
    return $value
}

proc conversion {folder} {
    set data [measure::read_data [file join $folder conversion.dat]]
    run_span $data $::conversion_min
    measure::figure gain_db [settled_gain $data]
}

proc wakeup {folder} {
    set reference [measure::read_data [file join $folder wakeup_reference.dat]]
    set final [final_amplitude $reference 0.0]
    measure::figure final_amp $final

    set data [measure::read_data [file join $folder wakeup.dat]]
    measure::figure settled_gain_db [settled_gain $data]
    set result [measure::wake [lindex [dict get $data columns] 0] [measure::column $data if_diff] \
        $::wake_en $::if_freq final $final smooth $::lo_period]
    puts [format "%s crossing of the band %.4g..%.4g" [dict get $result edge] \
        [dict get $result low] [dict get $result high]]
    measure::figure wake_ns [expr {[dict get $result wake] * 1e9}]
}

# Common-mode RF into the differential IF, and the tank's common-mode swing
proc rf_common_mode {folder} {
    set data [measure::read_data [file join $folder rf_common_mode.dat]]
    set times [lindex [dict get $data columns] 0]
    lassign [measure::smooth $times [measure::column $data if_diff] $::lo_period] if_times if_values
    set if_amp [measure::amplitude $if_times $if_values $::if_freq 140e-9 260e-9]
    set rf_amp [measure::amplitude $times [measure::column $data rf_cm] $::rf_freq 100e-9 300e-9]
    set drain_amp [measure::amplitude $times [measure::column $data drain_cm] $::rf_freq 100e-9 300e-9]
    set sink_amp [measure::amplitude $times [measure::column $data sink] $::rf_freq 100e-9 300e-9]
    measure::figure cm_to_if_db [expr {20.0 * log10($if_amp / $rf_amp)}]
    measure::figure drain_cm_mv [expr {1e3 * $drain_amp}]
    measure::figure sink_rf_mv [expr {1e3 * $sink_amp}]
}

if {[file normalize $::argv0] ne [file normalize [info script]]} {
    return
}
if {[catch {
    lassign $argv bench folder
    if {$folder eq ""} {
        error "usage: bench_post.tcl BENCH FOLDER"
    }
    switch -- $bench {
        conversion - wakeup - rf_common_mode {$bench $folder}
        default {error "no figures are defined for bench '$bench'"}
    }
} message]} {
    puts stderr "bench_post.tcl: $message"
    exit 1
}
