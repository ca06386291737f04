# Model bench
source [file join [file dirname [info script]] model_params.tcl]

namespace eval model_bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable sources {model/mixer_signal.sv model/mixer_signal_bench.sv}
}

# Compile and run the model testbench with the extracted parameters
proc model_bench::run_model {folder extraction} {
    variable root
    variable sources
    set flags {}
    foreach name $model_params::names {
        lappend flags [format "-Pmixer_signal_bench.%s=%.9g" $name [dict get $extraction params $name]]
    }
    lappend flags [format "-Pmixer_signal_bench.input_transfer=%.9g" [dict get $extraction input_transfer]]
    set image [file join $folder model.vvp]
    set start [clock milliseconds]
    if {[catch {exec iverilog -g2012 -o $image {*}$flags \
            {*}[lmap path $sources {file join $root $path}] 2>@1} message]} {
        error "iverilog failed: $message"
    }
    set log [file join $folder model.log]
    if {[catch {exec vvp -n $image > $log 2>@1} message]} {
        error "vvp failed: $message; see $log"
    }
    puts [format "ran the model in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

# Two-tone entries and the gain of the model from its log
proc model_bench::model_results {text} {
    set entries {}
    foreach line [split $text \n] {
        if {[regexp {^level (\S+) dBm: tone_1 (\S+) tone_2 (\S+) im3_low (\S+) im3_high (\S+)$} \
                $line -> level tone_1 tone_2 low high]} {
            lappend entries [list $level $tone_1 $tone_2 $low $high]
        }
    }
    if {[llength $entries] == 0} {
        error "the model log holds no two-tone level"
    }
    foreach name {gain_rf_v gain_if_v} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![measure::finite $value]} {
            error "the model log holds no value of $name"
        }
        set $name $value
    }
    set gain_db [expr {20.0 * log10([model_fit::positive "model IF" $gain_if_v] \
        / [model_fit::positive "model RF" $gain_rf_v])}]
    return [list $entries $gain_db]
}

# Whole transistor circuit at the same corner, conversion stimulus, test word idle
proc model_bench::circuit_gain {folder} {
    variable root
    set control [join {
        .control
        "set num_threads=1"
        "save v(ifp) v(ifn) v(rfp) v(rfn)"
        "tran 5p 120n 0 15p"
        "let if_diff = v(ifp) - v(ifn)"
        "let rf_diff = v(rfp) - v(rfn)"
        "set wr_singlescale"
        "set wr_vecnames"
        "wrdata circuit.dat if_diff rf_diff"
        .endc
    } \n]
    set kit [file join [setting PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set channel [open [file join $folder circuit.sp] w]
    puts $channel "* model bench: whole circuit at [setting SIGNOFF_CORNER]"
    puts $channel ".include [setting SIGNOFF_HEADER]"
    puts $channel ".include [setting SIGNOFF_NETLIST]"
    puts $channel ".include $kit"
    puts $channel ".include [file join $root cells giefoldmixer.spice]"
    puts $channel ".include [file join $root rtl ctrl_idle.spice]"
    puts $channel ".include [file join $root benches conversion_stimulus.spice]"
    puts $channel $control
    puts $channel ".end"
    close $channel
    model_params::run $folder circuit
    return [settled_gain [measure::read_data [file join $folder circuit.dat]]]
}

proc model_bench::main {} {
    set folder [setting SIGNOFF_DIR]

    # Extract the parameters at this corner
    set extraction [model_params::extract $folder]
    model_params::write [file join $folder model_params.txt] $extraction "scripts/model_bench.tcl"
    model_params::report $extraction

    # Run the model: IIP3 and the slope of the IM3 products, and the gain at 25 MHz
    lassign [model_results [run_model $folder $extraction]] entries model_gain
    set result [model_fit::iip3 $entries]
    measure::figure im3_slope [dict get $result slope]
    measure::figure iip3_dbm [dict get $result iip3_dbm]
    measure::figure model_gain_db $model_gain

    # Compare with the transistor circuit
    set circuit [circuit_gain $folder]
    measure::figure circuit_gain_db $circuit
    measure::figure gain_difference_db [expr {$model_gain - $circuit}]
    measure::figure gain_error_db [expr {abs($model_gain - $circuit)}]
}

if {[file normalize $::argv0] ne [file normalize [info script]]} {
    return
}
if {[catch model_bench::main message]} {
    puts stderr "model_bench.tcl: $message"
    exit 1
}
