# Model bench tests: block-run data, model log and parameter fit

# The scripts run their main only when started themselves
set ::argv0 [file join $::root tests run_tests.tcl]
source [file join $::root scripts model_bench.tcl]
set pi [expr {acos(-1.0)}]
expr {srand(2465)}

# Write columns of functions of time on an uneven grid
proc write_run {path stop names bodies} {
    set times {}
    set columns [lrepeat [llength $bodies] {}]
    set t 0.0
    while {1} {
        set t [expr {min($t, $stop)}]
        lappend times $t
        set index 0
        foreach body $bodies {
            lset columns $index end+1 [apply [list t $body] $t]
            incr index
        }
        if {$t >= $stop} {
            break
        }
        set t [expr {$t + 3e-12 + 6e-12 * rand()}]
    }
    write_wave $path [concat time $names] $times {*}$columns
}

set model_log {
lo_hz = 2441406250
gain_level_dbm = -30
gain_rf_v = 0.0139692197
gain_if_v = 0.0433671375
level -40 dBm: tone_1 0.0141184512 tone_2 0.0141176459 im3_low 3.85597851e-07 im3_high 3.85535279e-07
level -35 dBm: tone_1 0.0251021042 tone_2 0.0251006724 im3_low 2.16780841e-06 im3_high 2.16745665e-06
level -30 dBm: tone_1 0.0446135663 tone_2 0.0446110215 im3_low 1.2180398e-05 im3_high 1.21784208e-05
monitor_v = 0.46
}

test "model log gives three levels and the gain" {
    lassign [model_bench::model_results $model_log] entries gain
    check {[llength $entries] == 3} "entries: $entries"
    within $gain [expr {20.0 * log10(0.0433671375 / 0.0139692197)}] 1e-9
    within [lindex $entries 0 0] -40 0
    set result [model_fit::iip3 $entries]
    within [dict get $result slope] 3.0 0.01
}

test "model log without the gain or the levels fails" {
    fails {model_bench::model_results [regsub -line {^gain_if_v = .*$} $model_log {}]} "*no value of gain_if_v*"
    fails {model_bench::model_results [regsub -all -line {^level .*$} $model_log {}]} "*no two-tone level*"
    fails {model_bench::model_results [regsub -line {^gain_rf_v = .*$} $model_log {gain_rf_v = x}]} "*no value of gain_rf_v*"
}

test "held run fundamentals by column name, before and after the level step" {
    set period [expr {1.0 / 2.465e9}]
    set step [expr {14 * $period}]
    set path [file join $::scratch held.dat]
    write_run $path [expr {32.5 * $period}] {secondary if_diff rf_diff} [list \
        "expr {(\$t < $step ? 6.5e-5 : 2.0e-4) * sin(2.0 * $::pi * 2.465e9 * \$t - 0.5)}" \
        "expr {(\$t < $step ? 3.6e-3 : 1.1e-2) * sin(2.0 * $::pi * 2.465e9 * \$t + 0.9)}" \
        "expr {(\$t < $step ? 0.01394 : 0.0441) * sin(2.0 * $::pi * 2.465e9 * \$t)}"]
    set result [model_params::held_fundamentals $path]
    near [dict get $result small rf_diff] 0.01394 1e-3
    near [dict get $result large rf_diff] 0.0441 1e-3
    near [dict get $result small secondary] 6.5e-5 1e-3
    near [dict get $result large secondary] 2.0e-4 1e-3
    near [dict get $result large if_diff] 1.1e-2 1e-3
}

test "stack transimpedance over the settled window, IF averaged over the LO" {
    set path [file join $::scratch running.dat]
    write_run $path 26e-9 {drain_side if_diff} [list \
        "expr {57.5e-6 * sin(2.0 * $::pi * 2.465e9 * \$t)}" \
        "expr {(\$t < 5e-9 ? 0.0 : 0.0433 * sin(2.0 * $::pi * 25e6 * \$t + 1.1)) + 0.01 * sin(2.0 * $::pi * 2.44e9 * \$t)}"]
    near [model_params::stack_transimpedance $path] [expr {0.0433 / 57.5e-6}] 2e-3
}

test "stack transimpedance without an IF column fails" {
    set path [file join $::scratch running_no_if.dat]
    write_run $path 26e-9 {drain_side output} [list \
        "expr {57.5e-6 * sin(2.0 * $::pi * 2.465e9 * \$t)}" \
        "expr {0.0433 * sin(2.0 * $::pi * 25e6 * \$t)}"]
    fails {model_params::stack_transimpedance $path} "*no column 'if_diff'*"
}

test "stack transimpedance without the drain current fails" {
    set path [file join $::scratch running_no_drain.dat]
    write_run $path 26e-9 {rf_diff if_diff} [list \
        "expr {0.01396 * sin(2.0 * $::pi * 2.465e9 * \$t)}" \
        "expr {0.0433 * sin(2.0 * $::pi * 25e6 * \$t)}"]
    fails {model_params::stack_transimpedance $path} "*no column 'drain_side'*"
}

test "parameter fit from known block results" {
    set gm 8.24e-3
    set current_gain 1.14
    set small [dict create buffer_side_ma 0.622 monitor_open_v 0.4638 gm_ms [expr {1e3 * $gm}] \
        secondary_ma_v [expr {1e3 * $current_gain * $gm / 2.0}] input_transfer 0.9878 \
        z_low_ohm [expr {2.0 * 686.5 / sqrt(1.0 + (1e6 / 101.6e6) ** 2)}] \
        z_if_ohm [expr {2.0 * 686.5 / sqrt(1.0 + (25e6 / 101.6e6) ** 2)}]]

    # held run of y = g (x + c x^3) at both levels: c = -4.1 /V^2 at the gate, -3.1e4 /A^2 in the buffer
    set held_result {}
    foreach level {small large} rf {0.01394 0.0441} {
        set gate [expr {$rf / 2.0}]
        set secondary [expr {$current_gain * $gm * $gate * (1.0 - 0.75 * 4.1 * $gate ** 2)}]
        set if_amp [expr {54.6 * $secondary * (1.0 - 0.75 * 3.1e4 * $secondary ** 2)}]
        dict set held_result $level [dict create rf_diff $rf secondary $secondary if_diff $if_amp]
    }
    set stack_z [expr {2.0 * 2.0 / $::pi * 0.777 * $current_gain * 686.5 / sqrt(1.0 + (25.0 / 101.6) ** 2)}]

    set currents {}
    set voltages {}
    for {set k -80} {$k <= 80} {incr k} {
        set current [expr {$k * 20e-6}]
        lappend currents $current
        lappend voltages [expr {0.3 * tanh(686.5 * $current / 0.3)}]
    }
    set result [model_params::fit $small $held_result $stack_z [list $currents $voltages]]
    set params [dict get $result params]
    near [dict get $params gm_linear] $gm 1e-9
    near [dict get $params current_gain] $current_gain 1e-9
    near [dict get $params gm_cubic] [expr {-4.1 * $gm}] 1e-6
    near [dict get $params buffer_cubic] -3.1e4 1e-6
    near [dict get $params switching_efficiency] 0.777 1e-3
    near [dict get $params load_resistance] 686.5 1e-3
    near [dict get $params if_pole_hz] 101.6e6 3e-3
    near [dict get $params buffer_clip_a] 0.622e-3 1e-9
    near [dict get $params load_cubic] [expr {-1.0 / (3.0 * 0.3 ** 2)}] 0.03
    near [dict get $params monitor_v] 0.4638 1e-9
    near [dict get $result input_transfer] 0.9878 1e-9
}
