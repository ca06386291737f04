# Monitor bench
source [file join [file dirname [info script]] bench_post.tcl]
source [file join [file dirname [info script]] ngspice_deck.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set fit_path [file join $root signoff monitor_fit.tcl]

# Write a deck from the corner header, the cells and the project's files
proc write_deck {path title ctrl_view body control} {
    set kit [file join [setting PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set channel [open $path w]
    puts $channel "* $title"
    puts $channel ".include [setting SIGNOFF_HEADER]"
    puts $channel ".include [setting SIGNOFF_NETLIST]"
    puts $channel ".include $kit"
    puts $channel ".include [file join $::root cells giefoldmixer.spice]"
    puts $channel ".include $ctrl_view"
    puts $channel ".include [file join $::root benches $body]"
    puts $channel $control
    puts $channel ".end"
    close $channel
}

# Copy the d_cosim view with its Icarus image linked into the run folder
proc cosim_view {folder} {
    set image [file join $::root build ctrl.vvp]
    if {![file isfile $image]} {
        error "$image is missing; run make build"
    }
    file delete -force [file join $folder ctrl.vvp]
    file link -symbolic [file join $folder ctrl.vvp] $image
    set channel [open [file join $::root rtl ctrl_cosim.spice] r]
    set text [read $channel]
    close $channel
    # ngspice lowers the case of sim_args, so the image is named by a short relative path
    set count [regsub -all {\$ROOT/build/ctrl\.vvp} $text {./ctrl.vvp} text]
    if {$count != 1} {
        error "rtl/ctrl_cosim.spice names its Icarus image $count times, expected once"
    }
    set path [file join $folder ctrl_cosim.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc main {} {
    set folder [setting SIGNOFF_DIR]
    set corner [setting SIGNOFF_CORNER]

    # Read MON open and loaded, with the test word selecting the monitor
    write_deck [file join $folder readings.sp] "monitor readings at $corner" \
        [cosim_view $folder] monitor_readings.spice ""
    run_deck $folder readings
    set vopen [logged [file join $folder readings.log] mon_open]
    set vload [logged [file join $folder readings.log] mon_load]
    measure::figure mon_open_v $vopen
    measure::figure mon_load_v $vload

    # Run the gain of the same sample, test word idle
    set control [join {
        .control
        "save v(ifp) v(ifn) v(rfp) v(rfn) v(vdd) v(xdut.lo_p) v(xdut.lo_m) v(xdut.lo_rail)"
        "tran 5p 120n 0 15p"
        "set wr_singlescale"
        "set wr_vecnames"
        "let if_diff = v(ifp) - v(ifn)"
        "let rf_diff = v(rfp) - v(rfn)"
        "wrdata monitor_gain.dat if_diff rf_diff"
        "let if_cm = (v(ifp) + v(ifn))/2"
        "let if_cm_v = -99"
        "let if_offset_v = -99"
        "meas tran if_cm_v avg if_cm from=40n to=120n"
        "meas tran if_offset_v avg if_diff from=40n to=120n"
        "let if_cm_offset_mv = 1000*(if_cm_v - 0.6)"
        "let if_offset_mv = 1000*if_offset_v"
        "echo \"if_cm_offset_mv = $&if_cm_offset_mv\""
        "echo \"if_offset_mv = $&if_offset_mv\""
        "let lo_rail_v = -1e6"
        "meas tran lo_rail_v avg v(xdut.lo_rail) from=40n to=120n"
        "echo \"lo_rail_v = $&lo_rail_v\""
        "let vmid_keep = lo_rail_v/2"
        "linearize v(xdut.lo_p) v(xdut.lo_m)"
        "let vmid = tran1.vmid_keep"
        "let n1 = length(time) - 1"
        "let window = (time[1,$&n1] gt 40n)*(time[1,$&n1] le 120n)"
        "let high_p = v(xdut.lo_p) gt vmid"
        "let high_m = v(xdut.lo_m) gt vmid"
        "let same_all = high_p*high_m + (1 - high_p)*(1 - high_m)"
        "let lo_phase_error_deg = 180*mean(same_all[1,$&n1]*window)/mean(window)"
        "let lo_duty_pct = 100*mean(high_p[1,$&n1]*window)/mean(window)"
        "echo \"lo_phase_error_deg = $&lo_phase_error_deg\""
        "echo \"lo_duty_pct = $&lo_duty_pct\""
        .endc
    } \n]
    write_deck [file join $folder gain.sp] "monitor gain run at $corner" \
        [file join $::root rtl ctrl_idle.spice] conversion_stimulus.spice $control
    run_deck $folder gain
    set data [measure::read_data [file join $folder monitor_gain.dat]]
    run_span $data $::conversion_min
    set gain [settled_gain $data]
    measure::figure gain_db $gain

    # Pass on the running IF common mode, the differential IF offset and the LO phases
    foreach name {if_cm_offset_mv if_offset_mv lo_rail_v lo_phase_error_deg lo_duty_pct} {
        set value [logged [file join $folder gain.log] $name]
        if {abs($value) > 1e4} {
            error "$name reads $value, so its measure found no value"
        }
        measure::figure $name $value
    }

    # Fit once at typical, or predict
    if {[info exists ::env(MONITOR_FIT_OUT)]} {
        if {$corner ne "tt" || ([info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "")} {
            error "the fit is made once, at tt without mismatch; this run is $corner sample '$::env(SIGNOFF_SEED)'"
        }
        measure::write_fit $::env(MONITOR_FIT_OUT) [measure::fit $vopen $vload $gain] \
            [list at $corner from MON $vopen V open and $vload V loaded, gain $gain dB] \
            "make monitor-fit (scripts/monitor_bench.tcl)"
        puts "wrote $::env(MONITOR_FIT_OUT)"
    }
    set result [measure::predict [measure::read_fit $::fit_path] $vopen $vload $gain]
    measure::figure gain_pred_db [dict get $result gain_pred_db]
    measure::figure error_db [dict get $result error_db]
}

if {[catch main message]} {
    puts stderr "monitor_bench.tcl: $message"
    exit 1
}
