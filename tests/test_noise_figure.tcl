# Noise figure tests

source [file join $::root scripts noise_figure.tcl]
set pi [expr {acos(-1.0)}]

# Held state with chosen parts, at 290 K unless told
# RF: source 1e-16 a sideband, termination 100 times lower than at the IF.
proc held_state {args} {
    set options [dict merge {gm 2e-16 if_load 0.0 temperature 16.85 source 1e-16} $args]
    set rf [dict create source [lrepeat 2 [dict get $options source]] termination {4e-18 4e-18}]
    foreach group $noise::rf_groups {
        dict set rf $group {0.0 0.0}
    }
    dict set rf transconductor [lrepeat 2 [dict get $options gm]]
    set if [dict create termination 4e-16]
    foreach group $noise::if_groups {
        dict set if $group 0.0
    }
    dict set if load [dict get $options if_load]
    return [list $rf $if [dict get $options temperature]]
}

# Source noise converted to the IF: both sidebands, 2/pi each, IF impedance 10 times the RF's
set converted [expr {2.0 * (4.0 / $pi ** 2) * 1e-16 * 100.0}]

test "RF part is the added noise over the source noise of both sidebands" {
    lassign [held_state] rf if temperature
    set state [noise::state_parts $rf $if $temperature]
    near [dict get $state parts rf_transconductor] 2.0 1e-9
    near [dict get $state converted] $::converted 1e-9
}

test "IF part is referred through the held-state gain" {
    lassign [held_state if_load [expr {3.0 * $::converted}]] rf if temperature
    set result [noise::combine [list [noise::state_parts $rf $if $temperature]]]
    near [dict get $result parts if_load] 3.0 1e-9
    near [dict get $result factor] 6.0 1e-9
    within [dict get $result nf_db] [expr {10.0 * log10(6.0)}] 1e-9
}

test "source noise is taken at 290 K whatever the temperature of the run" {
    # At 145 K the source resistors give half their noise at 290 K
    lassign [held_state temperature -128.15] rf if temperature
    set state [noise::state_parts $rf $if $temperature]
    near [dict get $state parts rf_transconductor] 1.0 1e-6
    near [dict get $state converted] [expr {2.0 * $::converted}] 1e-6
}

test "gain from the source follows the converted source noise" {
    # 2/pi of a held-state transfer of 1 with 10 times the IF impedance: 20 log10(20/pi)
    set density [expr {4.0 * $noise::boltzmann * $noise::t0 * $noise::source_ohm}]
    lassign [held_state source $density] rf if temperature
    set result [noise::combine [list [noise::state_parts $rf $if $temperature]]]
    within [dict get $result gain_db] [expr {20.0 * log10(20.0 / $::pi)}] 1e-6
}

test "held states are averaged, in either order" {
    lassign [held_state gm 2e-16] rf_a if_a temperature
    lassign [held_state gm 6e-16] rf_b if_b temperature
    set a [noise::state_parts $rf_a $if_a $temperature]
    set b [noise::state_parts $rf_b $if_b $temperature]
    near [dict get [noise::combine [list $a $b]] parts rf_transconductor] 4.0 1e-9
    near [dict get [noise::combine [list $b $a]] parts rf_transconductor] 4.0 1e-9
}

test "a missing group fails" {
    lassign [held_state] rf if temperature
    dict unset if cmfb
    fails {noise::state_parts $rf $if $temperature} "*IF band has no group 'cmfb'*"
}

test "a garbled density fails" {
    lassign [held_state] rf if temperature
    dict set rf buffer {1e-17 nan}
    fails {noise::state_parts $rf $if $temperature} "*RF band gives 'nan' for 'buffer'*"
    dict set rf buffer {1e-17 -1e-17}
    fails {noise::state_parts $rf $if $temperature} "*RF band gives '-1e-17' for 'buffer'*"
}

test "no source noise fails" {
    lassign [held_state source 0.0] rf if temperature
    fails {noise::state_parts $rf $if $temperature} "*no source noise*"
}

# Write an ASCII raw file of noise densities, one row of values a point
proc write_raw {path names rows {points {}}} {
    if {$points eq ""} {
        set points [llength $rows]
    }
    set channel [open $path w]
    puts $channel "Title: test\nPlotname: Noise Spectral Density Curves\nFlags: real"
    puts $channel "No. Variables: [llength $names]\nNo. Points: $points\nVariables:"
    set index 0
    foreach name $names {
        puts $channel "\t$index\t$name\tvoltage-density"
        incr index
    }
    puts $channel "Values:"
    set point 0
    foreach row $rows {
        puts $channel " $point\t[lindex $row 0]"
        foreach value [lrange $row 1 end] {
            puts $channel "\t$value"
        }
        incr point
    }
    close $channel
}

# Core netlist with one device of each block
set core_netlist [file join $::scratch cells.spice]
set channel [open $core_netlist w]
puts $channel {.subckt mixer_core VDD VSS gm_en sw_en fs ib_gm vcas ib_cg ib_sink rfp rfn dp dn sp sn ct lop lon ifp ifn vgl
X0 ifp vgl VDD VDD sg13_lv_pmos w=7.5u l=0.3u
X2 ifn lon qp VSS sg13_lv_nmos w=6u l=0.13u
X12 qn ib_cg sn VSS sg13_lv_nmos w=5u l=0.13u
X17 dp vcas xgm_xp VSS sg13_lv_nmos w=3u l=0.13u
X22 VSS xcg_nx VSS rppd l=19.5u w=1u b=0
Rfloat0 net_1 0 1e15
.ends mixer_core}
close $channel
set nets [noise::core_nets $core_netlist]

test "core devices are grouped by their nets" {
    check {[noise::core_group x0 $::nets] eq "load"}
    check {[noise::core_group x2 $::nets] eq "quad"}
    check {[noise::core_group x12 $::nets] eq "buffer"}
    check {[noise::core_group x17 $::nets] eq "transconductor"}
    check {[noise::core_group x22 $::nets] eq "buffer"}
    check {[noise::core_group rfloat0 $::nets] eq "other"}
    check {[noise::core_group xquad $::nets] eq "quad"}
    fails {noise::core_group x99 $::nets} "*'x99' is not in the core netlist*"
}

# Raw file whose device totals add up to the output noise
set raw_names {frequency inoise_spectrum onoise_n.xdut.xcore.x17.nsg13_lv_nmos
    onoise_n.xdut.xcore.x17.nsg13_lv_nmos_flicker onoise_rrfp onoise_rrfp_thermal
    onoise_r.xdut.xtr.rp1 onoise_rif onoise_spectrum}
proc raw_row {frequency gm source transformer termination {total {}}} {
    if {$total eq ""} {
        set total [expr {sqrt($gm ** 2 + $source ** 2 + $transformer ** 2 + $termination ** 2)}]
    }
    return [list $frequency 1e-9 $gm [expr {$gm / 2}] $source $source $transformer $termination $total]
}

test "device noise is summed in power by group, parts left out" {
    set path [file join $::scratch good.raw]
    write_raw $path $::raw_names [list [raw_row 2.415e9 3e-9 4e-9 1e-9 2e-9] [raw_row 2.465e9 6e-9 8e-9 2e-9 4e-9]]
    set groups [noise::group_power [noise::read_raw $path] $::nets]
    near [lindex [dict get $groups transconductor] 0] 9e-18 1e-9
    near [lindex [dict get $groups source] 1] 64e-18 1e-9
    near [lindex [dict get $groups transformer] 1] 4e-18 1e-9
    near [lindex [dict get $groups termination] 0] 4e-18 1e-9
}

test "groups that miss the total fail" {
    set path [file join $::scratch lost.raw]
    write_raw $path $::raw_names [list [raw_row 2.44e9 3e-9 4e-9 1e-9 2e-9 1e-8]]
    fails {noise::group_power [noise::read_raw $path] $::nets} "*devices add up to*"
}

test "a raw file cut short fails" {
    set path [file join $::scratch short.raw]
    write_raw $path $::raw_names [list [raw_row 2.415e9 3e-9 4e-9 1e-9 2e-9]] 2
    fails {noise::read_raw $path} "*holds 10 numbers, expected 20*"
}

test "a missing raw file fails" {
    fails {noise::read_raw [file join $::scratch none.raw]} "*does not exist*"
}

test "a log with another solver fails" {
    set path [file join $::scratch klu.log]
    set channel [open $path w]
    puts $channel "Using SPARSE 1.3 as Direct Linear Solver\nUsing KLU as Direct Linear Solver"
    close $channel
    fails {noise::check_solver $path} "*ran with KLU, not the sparse solver*"
}

test "the script fails on a folder without results" {
    lassign [run_script noise_figure.tcl [file join $::scratch empty]] code output
    check {$code != 0} $output
    check {[string match "*log '*run.log' does not exist*" $output]} $output
    check {![regexp -line {^nf_dsb_db = } $output]} $output
}
