# Model parameters from block runs
source [file join [file dirname [info script]] bench_post.tcl]
source [file join [file dirname [info script]] ngspice_deck.tcl]
source [file join [file dirname [info script]] model_fit.tcl]

namespace eval model_params {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable rf_freq 2.465e9
    variable if_freq 25e6
    variable lo_period [expr {1.0 / 2.44e9}]

    # RF levels of the held run, dBm from 100 ohm
    variable small_dbm -30.0
    variable large_dbm -20.0

    # IF port sweep and the range of its polynomial fit, single-sided
    variable sweep_ma 1.6
    variable sweep_step_ua 20
    variable load_fit_v 0.1

    # running run: length and the window of the IF fit, after the IF has settled
    variable running_stop 26e-9
    variable running_from 12e-9

    # drain current of the running run, about that of -30 dBm at the pins: 57.5 uA a side
    variable inject_ohm 100e3
    variable inject_v 5.75

    # parameters in the order of the model's parameter list
    variable names {gm_linear gm_cubic current_gain buffer_cubic buffer_clip_a switching_efficiency
        load_resistance if_pole_hz load_cubic if_swing_v monitor_v}
}

# Write a block deck: corner header, cells, the block circuit, LO mode, sources and control
proc model_params::write_deck {path title lo_mode sources control} {
    variable root
    set kit [file join [setting PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set channel [open $path w]
    puts $channel "* $title"
    puts $channel ".include [setting SIGNOFF_HEADER]"
    puts $channel ".include [setting SIGNOFF_NETLIST]"
    puts $channel ".include $kit"
    puts $channel ".include [file join $root benches model_blocks.spice]"
    puts $channel ".include [file join $root benches model_lo_$lo_mode.spice]"
    puts $channel $sources
    puts $channel $control
    puts $channel ".end"
    close $channel
}

# Run a deck and report its time
proc model_params::run {folder name} {
    set start [clock milliseconds]
    set text [run_deck $folder $name]
    puts [format "ran %s.sp in %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $text
}

# Operating point, small signal and IF port sweep, quad held in state A
proc model_params::small_signal {folder} {
    variable rf_freq
    variable if_freq
    variable sweep_ma
    variable sweep_step_ua
    set sources [join {
        "* RF of 1 V differential from 100 ohm, AC only; IF test current; monitor selected"
        "vrfp rfsp 0 dc 0 ac 0.5"
        "vrfn rfsn 0 dc 0 ac 0.5 180"
        "iif ifn ifp dc 0 ac 0"
        "xmon vdd 0 hi ib_gm vcas mon monitor"
        "xwmon mon 0 cparasitic c=30f"
    } \n]
    set control [join [list \
        .control \
        "set num_threads=1" \
        "op" \
        "let buffer_side_ma = 500*(l.xtr.ls1#branch + l.xtr.ls2#branch)" \
        "echo \"buffer_side_ma = \$&buffer_side_ma\"" \
        "let monitor_open_v = v(mon)" \
        "echo \"monitor_open_v = \$&monitor_open_v\"" \
        "ac lin 1 100meg 100meg" \
        "let gm_ms = 1000*(mag(l.xtr.lp1#branch) + mag(l.xtr.lp2#branch))/mag(v(rfp) - v(rfn))" \
        "echo \"gm_ms = \$&gm_ms\"" \
        "ac lin 1 $rf_freq $rf_freq" \
        "let secondary_ma_v = 500*mag(l.xtr.ls1#branch - l.xtr.ls2#branch)/mag(v(rfp) - v(rfn))" \
        "let input_transfer = mag(v(rfp) - v(rfn))" \
        "echo \"secondary_ma_v = \$&secondary_ma_v\"" \
        "echo \"input_transfer = \$&input_transfer\"" \
        "alter vrfp acmag=0" \
        "alter vrfn acmag=0" \
        "alter iif acmag=1" \
        "ac lin 1 1meg 1meg" \
        "let z_low_ohm = mag(v(ifp) - v(ifn))" \
        "echo \"z_low_ohm = \$&z_low_ohm\"" \
        "ac lin 1 $if_freq $if_freq" \
        "let z_if_ohm = mag(v(ifp) - v(ifn))" \
        "echo \"z_if_ohm = \$&z_if_ohm\"" \
        "dc iif -${sweep_ma}m ${sweep_ma}m ${sweep_step_ua}u" \
        "let if_diff = v(ifp) - v(ifn)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata load_sweep.dat if_diff" \
        .endc] \n]
    write_deck [file join $folder small_signal.sp] "model small signal, quad held" held $sources $control
    run $folder small_signal
    set log [file join $folder small_signal.log]
    set result {}
    foreach name {buffer_side_ma monitor_open_v gm_ms secondary_ma_v input_transfer z_low_ohm z_if_ohm} {
        dict set result $name [logged $log $name]
    }
    return $result
}

# Fundamentals at a small and a large RF level, quad held in state A
# One run steps the level up after whole RF periods. Each level is its own
# source, because a second tran after an alter of a SIN source started from a
# wrong state in this deck.
proc model_params::held {folder} {
    variable rf_freq
    variable small_dbm
    variable large_dbm
    set small [model_fit::source_amplitude $small_dbm]
    set added [expr {[model_fit::source_amplitude $large_dbm] - $small}]
    set period [expr {1.0 / $rf_freq}]
    set step_at [expr {14 * $period}]
    set stop [expr {32.5 * $period}]
    set sources [join [list \
        "* RF steps from the small to the large level at 14 RF periods" \
        [format "vrfp1 rfsp rfmp dc 0 sin(0 %.9g %.9g)" [expr {$small / 2}] $rf_freq] \
        [format "vrfp2 rfmp 0 dc 0 sin(0 %.9g %.9g %.9g)" [expr {$added / 2}] $rf_freq $step_at] \
        [format "vrfn1 rfsn rfmn dc 0 sin(0 %.9g %.9g)" [expr {-$small / 2}] $rf_freq] \
        [format "vrfn2 rfmn 0 dc 0 sin(0 %.9g %.9g %.9g)" [expr {-$added / 2}] $rf_freq $step_at]] \n]
    set control [join [list \
        .control \
        "set num_threads=1" \
        "option reltol=1e-4" \
        "save v(ifp) v(ifn) v(rfp) v(rfn) l.xtr.ls1#branch l.xtr.ls2#branch" \
        [format "tran 5p %.6g 0 10p" $stop] \
        "let if_diff = v(ifp) - v(ifn)" \
        "let rf_diff = v(rfp) - v(rfn)" \
        "let secondary = (l.xtr.ls1#branch - l.xtr.ls2#branch)/2" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata held.dat if_diff rf_diff secondary" \
        .endc] \n]
    write_deck [file join $folder held.sp] "model held quad, two RF levels" held $sources $control
    run $folder held
    return [held_fundamentals [file join $folder held.dat]]
}

# Fundamentals of the held run, 10 RF periods after each level has settled
proc model_params::held_fundamentals {path} {
    variable rf_freq
    set data [measure::read_data $path]
    set times [lindex [dict get $data columns] 0]
    set period [expr {1.0 / $rf_freq}]
    set result {}
    foreach {level from to} [list small [expr {4 * $period}] [expr {14 * $period}] \
            large [expr {22 * $period}] [expr {32 * $period}]] {
        foreach name {rf_diff secondary if_diff} {
            dict set result $level $name [measure::amplitude $times [measure::column $data $name] \
                $rf_freq $from $to]
        }
    }
    return $result
}

# Stack transimpedance with the LO running
# The RF pins are quiet, and a bench current comes into the transconductor's
# drains through 100 kohm, so the transconductor loads the tank as in the whole
# circuit but does not convert. The gm of the model then meets a stack that it
# was not fitted to, and the model's gain is a test of that split.
proc model_params::running {folder} {
    variable rf_freq
    variable running_stop
    variable inject_ohm
    variable inject_v
    set sources [join [list \
        "* RF pins terminated and quiet" \
        "vrfp rfsp 0 dc 0" \
        "vrfn rfsn 0 dc 0" \
        "* drain current in antiphase, centred on VDD so that no DC flows" \
        [format "vinjp injp 0 dc {vdd} sin({vdd} %.9g %.9g)" $inject_v $rf_freq] \
        [format "vinjn injn 0 dc {vdd} sin({vdd} %.9g %.9g)" [expr {-$inject_v}] $rf_freq] \
        [format "rinjp injp dp %.9g" $inject_ohm] \
        [format "rinjn injn dn %.9g" $inject_ohm]] \n]
    set control [join [list \
        .control \
        "set num_threads=1" \
        "save v(ifp) v(ifn) v(injp) v(injn) v(dp) v(dn)" \
        [format "tran 5p %.6g 0 10p" $running_stop] \
        "let if_diff = v(ifp) - v(ifn)" \
        [format "let drain_side = ((v(injp) - v(dp)) - (v(injn) - v(dn)))/(2*%.9g)" $inject_ohm] \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata running.dat if_diff drain_side" \
        .endc] \n]
    write_deck [file join $folder running.sp] "model running LO, stack transimpedance" running $sources $control
    run $folder running
    return [stack_transimpedance [file join $folder running.dat]]
}

# Differential IF over the drain current a side, the IF averaged over one LO period first
proc model_params::stack_transimpedance {path} {
    variable rf_freq
    variable if_freq
    variable lo_period
    variable running_from
    set data [measure::read_data $path]
    set times [lindex [dict get $data columns] 0]
    set to [lindex $times end]
    lassign [measure::smooth $times [measure::column $data if_diff] $lo_period] if_times if_values
    set to [expr {min($to, [lindex $if_times end])}]
    set if_amp [model_fit::sine_amplitude $if_times $if_values $if_freq $running_from $to]
    set drain_amp [model_fit::sine_amplitude $times [measure::column $data drain_side] $rf_freq $running_from $to]
    puts [format "running window %.4g..%.4g s: IF %.6g V, drain %.6g A a side" $running_from $to $if_amp $drain_amp]
    return [expr {$if_amp / $drain_amp}]
}

# IF port sweep as single-sided current and voltage
proc model_params::load_sweep {path} {
    set data [measure::read_data $path]
    set currents [lindex [dict get $data columns] 0]
    set voltages [lmap value [measure::column $data if_diff] {expr {$value / 2.0}}]
    return [list $currents $voltages]
}

# Fit every parameter from the block runs
proc model_params::fit {small held_result stack_z sweep} {
    variable if_freq
    variable load_fit_v
    set gm [expr {[dict get $small gm_ms] * 1e-3}]
    set current_gain [expr {2.0 * [dict get $small secondary_ma_v] * 1e-3 / $gm}]
    set pole [model_fit::pole [dict get $small z_low_ohm] [dict get $small z_if_ohm] $if_freq]
    lassign $sweep currents voltages
    set load [model_fit::load $currents $voltages $load_fit_v]
    if {[dict get $load swing_bounded]} {
        puts [format "note: the IF port stays within 1 dB over the whole sweep, so its swing limit is the sweep's largest voltage, %.4g V, a lower bound" \
            [dict get $load if_swing_v]]
    }

    # third-order terms: the transconductor on the pin voltage a side, the buffer on its current
    foreach level {small large} {
        set rf [dict get $held_result $level rf_diff]
        set secondary [dict get $held_result $level secondary]
        set if_amp [dict get $held_result $level if_diff]
        set gate($level) [expr {$rf / 2.0}]
        set front($level) [expr {$secondary / $rf}]
        set current($level) $secondary
        set buffer($level) [expr {$if_amp / $secondary}]
    }
    set gm_relative [model_fit::cubic $gate(small) $front(small) $gate(large) $front(large)]
    set buffer_cubic [model_fit::cubic $current(small) $buffer(small) $current(large) $buffer(large)]

    set params [dict create \
        gm_linear $gm \
        gm_cubic [expr {$gm_relative * $gm}] \
        current_gain $current_gain \
        buffer_cubic $buffer_cubic \
        buffer_clip_a [expr {[dict get $small buffer_side_ma] * 1e-3}] \
        switching_efficiency [model_fit::efficiency [expr {$stack_z * $gm / 2.0}] $gm $current_gain \
            [dict get $pole load_resistance] [dict get $pole if_pole_hz] $if_freq] \
        load_resistance [dict get $pole load_resistance] \
        if_pole_hz [dict get $pole if_pole_hz] \
        load_cubic [dict get $load load_cubic] \
        if_swing_v [dict get $load if_swing_v] \
        monitor_v [dict get $small monitor_open_v]]
    return [dict create params $params input_transfer [dict get $small input_transfer] \
        stack_transimpedance_ohm $stack_z \
        sweep_resistance [dict get $load resistance]]
}

# Run the blocks and fit
proc model_params::extract {folder} {
    set small [small_signal $folder]
    set held_result [held $folder]
    set stack_z [running $folder]
    set sweep [load_sweep [file join $folder load_sweep.dat]]
    return [fit $small $held_result $stack_z $sweep]
}

# Write the parameters as name and value lines
proc model_params::write {path extraction generator} {
    variable names
    set channel [open $path w]
    puts $channel "# model parameters at [setting SIGNOFF_CORNER], written by $generator"
    foreach name $names {
        puts $channel [format "%s %.9g" $name [dict get $extraction params $name]]
    }
    puts $channel [format "input_transfer %.9g" [dict get $extraction input_transfer]]
    close $channel
}

# Print the parameters as figures, in customary units
proc model_params::report {extraction} {
    set params [dict get $extraction params]
    measure::figure gm_ms [expr {1e3 * [dict get $params gm_linear]}]
    measure::figure gm_cubic_a_v3 [dict get $params gm_cubic]
    measure::figure current_gain [dict get $params current_gain]
    measure::figure switching_efficiency [dict get $params switching_efficiency]
    measure::figure load_resistance_ohm [dict get $params load_resistance]
    measure::figure if_pole_mhz [expr {1e-6 * [dict get $params if_pole_hz]}]
    measure::figure buffer_clip_ma [expr {1e3 * [dict get $params buffer_clip_a]}]
    measure::figure if_swing_mv [expr {1e3 * [dict get $params if_swing_v]}]
    measure::figure buffer_cubic_per_a2 [dict get $params buffer_cubic]
    measure::figure load_cubic_per_v2 [dict get $params load_cubic]
    measure::figure monitor_open_v [dict get $params monitor_v]
    measure::figure input_transfer [dict get $extraction input_transfer]
    measure::figure stack_transimpedance_ohm [dict get $extraction stack_transimpedance_ohm]
}
