# DSB noise figure from held-quad .noise runs
source [file join [file dirname [info script]] measure.tcl]

namespace eval noise {
    variable boltzmann 1.380649e-23
    variable t0 290.0
    variable source_ohm 100.0
    variable pi [expr {acos(-1.0)}]

    # Parts on each side of the switches, in print order
    variable rf_groups {transconductor transformer buffer bias other}
    variable if_groups {quad load cmfb lo bias other}

    # Core nets that mark a device's block in the extracted netlist
    variable quad_nets {lop lon}
    variable load_nets {ifp ifn vgl}
    variable buffer_nets {sp sn qp qn ct ib_cg ib_sink sw_en}
    variable gm_nets {dp dn rfp rfn ib_gm vcas fs gm_en}
}

# Read an ASCII raw file of one plot into names and one list of values a vector
proc noise::read_raw {path} {
    set text [measure::read_text $path "raw file"]

    if {![regexp -line {^No\. Variables:\s*(\d+)\s*$} $text -> count]
            || ![regexp -line {^No\. Points:\s*(\d+)\s*$} $text -> points]} {
        error "$path has no variable or point count"
    }
    set start [string first "\nVariables:" $text]
    set values_at [string first "\nValues:" $text]
    if {$start < 0 || $values_at < $start} {
        error "$path has no Variables and Values sections"
    }

    # Names, one line each: index, name, type
    set names {}
    foreach line [split [string range $text [expr {$start + 11}] $values_at] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] < 3 || [lindex $fields 0] != [llength $names]} {
            error "$path: unreadable variable line '[string trim $line]'"
        }
        lappend names [lindex $fields 1]
    }
    if {[llength $names] != $count} {
        error "$path lists [llength $names] variables, its header says $count"
    }

    # Values: the point index, then every variable in turn
    set numbers [regexp -all -inline {\S+} [string range $text [expr {$values_at + 8}] end]]
    set expected [expr {$points * ($count + 1)}]
    if {[llength $numbers] != $expected} {
        error "$path holds [llength $numbers] numbers, expected $expected for $points points"
    }
    set columns [lrepeat $count {}]
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        if {[lindex $numbers $position] != $point} {
            error "$path: point $point is numbered [lindex $numbers $position]"
        }
        incr position
        for {set index 0} {$index < $count} {incr index} {
            set value [lindex $numbers $position]
            if {![measure::finite $value]} {
                error "$path: '$value' for [lindex $names $index] is not a number"
            }
            lset columns $index end+1 [expr {double($value)}]
            incr position
        }
    }
    return [dict create path $path names $names columns $columns points $points]
}

# Output noise vectors that are device totals, not a device's parts
proc noise::device_totals {names} {
    set devices {}
    set known [dict create]
    foreach name $names {
        if {[string match onoise_* $name] && $name ne "onoise_spectrum"} {
            dict set known $name 1
        }
    }
    foreach name [dict keys $known] {
        set part 0
        set cut [string length $name]
        while {[set cut [string last _ $name [expr {$cut - 1}]]] > 7} {
            if {[dict exists $known [string range $name 0 [expr {$cut - 1}]]]} {
                set part 1
                break
            }
        }
        if {!$part} {
            lappend devices $name
        }
    }
    return [lsort $devices]
}

# Instance nets of the mixer core from a netlist, lower case
proc noise::core_nets {path} {
    if {![file isfile $path]} {
        error "netlist '$path' does not exist"
    }
    set channel [open $path r]
    set text [string tolower [read $channel]]
    close $channel
    set nets [dict create]
    set inside 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq ".subckt" && [lindex $fields 1] eq "mixer_core"} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[lindex $fields 0] eq ".ends"} {
            return $nets
        }
        if {[string match {[xrcm]*} [lindex $fields 0]]} {
            set instance [lindex $fields 0]
            set connections {}
            foreach field [lrange $fields 1 end] {
                if {[string first = $field] >= 0} {
                    break
                }
                lappend connections $field
            }
            dict set nets $instance [lrange $connections 0 end-1]
        }
    }
    error "$path holds no complete mixer_core subcircuit"
}

# Block of one core instance, from its name (schematic) or its nets (extracted)
proc noise::core_group {instance nets} {
    switch -- $instance {
        xgm {return transconductor}
        xcg {return buffer}
        xquad {return quad}
        xload {return load}
    }
    if {![dict exists $nets $instance]} {
        error "core instance '$instance' is not in the core netlist"
    }
    set connections [dict get $nets $instance]
    foreach net $connections {
        if {$net in $noise::quad_nets} {
            return quad
        }
    }
    foreach net $connections {
        if {$net in $noise::load_nets} {
            return load
        }
    }
    foreach net $connections {
        if {$net in $noise::buffer_nets || [string match xcg_* $net]} {
            return buffer
        }
    }
    foreach net $connections {
        if {$net in $noise::gm_nets || [string match xgm_* $net]} {
            return transconductor
        }
    }
    return other
}

# Group of one noise vector: the source, the IF termination, or a part of the mixer
proc noise::group {vector nets} {
    set device [string range $vector 7 end]
    set path [split $device .]
    if {[llength $path] == 1} {
        switch -- $device {
            rrfp - rrfn {return source}
            rif {return termination}
            rlop - rlon {return lo}
        }
        error "bench device '$device' has noise but no group"
    }
    if {[lindex $path 1] ne "xdut" || [llength $path] < 4} {
        error "device '$device' is outside the mixer"
    }
    switch -- [lindex $path 2] {
        xcore {return [core_group [lindex $path 3] $nets]}
        xtr {return transformer}
        xcmfb {return cmfb}
        xlo {return lo}
        xbias - xsb {return bias}
    }
    return other
}

# Noise power densities of each group at every point, checked against the total
proc noise::group_power {raw nets} {
    set names [dict get $raw names]
    set columns [dict get $raw columns]
    set total_index [lsearch -exact $names onoise_spectrum]
    if {$total_index < 0} {
        error "[dict get $raw path] has no onoise_spectrum"
    }
    set devices [device_totals $names]
    if {[llength $devices] == 0} {
        error "[dict get $raw path] has no device noise vectors"
    }
    set points [dict get $raw points]
    set groups [dict create]
    foreach name {source termination transconductor transformer buffer bias other quad load cmfb lo} {
        dict set groups $name [lrepeat $points 0.0]
    }
    foreach device $devices {
        set group [group $device $nets]
        set column [lindex $columns [lsearch -exact $names $device]]
        set sums [dict get $groups $group]
        for {set point 0} {$point < $points} {incr point} {
            lset sums $point [expr {[lindex $sums $point] + [lindex $column $point] ** 2}]
        }
        dict set groups $group $sums
    }

    # The groups must add up to the total, so no device is counted twice or lost
    for {set point 0} {$point < $points} {incr point} {
        set sum 0.0
        dict for {name sums} $groups {
            set sum [expr {$sum + [lindex $sums $point]}]
        }
        set total [expr {[lindex $columns $total_index $point] ** 2}]
        if {!(abs($sum - $total) <= 1e-3 * $total)} {
            error [format "%s point %d: the devices add up to %.6g V^2/Hz, the total is %.6g" \
                [dict get $raw path] $point $sum $total]
        }
    }
    return $groups
}

# Noise factor parts of one held state
# rf: group -> {lower upper} densities at the RF sidebands; if: group -> density at the IF.
# The source and the IF termination sit in both. The conversion gain from the source is
# taken as 2/pi of the held-state RF transfer, moved to the IF by the termination's own
# noise, whose density follows the squared IF impedance.
proc noise::state_parts {rf if temperature_c} {
    variable t0
    variable pi
    variable rf_groups
    variable if_groups
    set temperature [expr {[measure::number temperature $temperature_c] + 273.15}]
    if {$temperature <= 0} {
        error "temperature $temperature_c C is below absolute zero"
    }
    foreach {band data needed size} [list RF $rf [concat source termination $rf_groups] 2 \
            IF $if [concat termination $if_groups] 1] {
        foreach group $needed {
            if {![dict exists $data $group]} {
                error "the $band band has no group '$group'"
            }
            set values [dict get $data $group]
            if {[llength $values] != $size} {
                error "the $band band gives [llength $values] values for '$group', expected $size"
            }
            foreach value $values {
                if {![measure::finite $value] || $value < 0} {
                    error "the $band band gives '$value' for '$group'"
                }
            }
        }
    }
    foreach group {source termination} {
        foreach value [dict get $rf $group] {
            if {$value <= 0} {
                error "the RF band gives no $group noise"
            }
        }
    }
    if {[dict get $if termination] <= 0} {
        error "the IF band gives no termination noise"
    }

    # Source noise at the standard temperature, both sidebands
    set source [expr {([lindex [dict get $rf source] 0] + [lindex [dict get $rf source] 1]) \
        * $t0 / $temperature}]
    set parts [dict create]
    foreach group $rf_groups {
        lassign [dict get $rf $group] lower upper
        dict set parts rf_$group [expr {($lower + $upper) / $source}]
    }

    # Source noise converted to the IF, both sidebands
    set converted 0.0
    foreach density [dict get $rf source] termination [dict get $rf termination] {
        set converted [expr {$converted + (4.0 / $pi ** 2) * $density \
            * [dict get $if termination] / $termination}]
    }
    set converted [expr {$converted * $t0 / $temperature}]
    foreach group $if_groups {
        dict set parts if_$group [expr {[dict get $if $group] / $converted}]
    }
    return [dict create parts $parts converted $converted]
}

# Squared voltage gain from the source to the IF, from the converted source noise
proc noise::source_gain_db {converted} {
    variable boltzmann
    variable t0
    variable source_ohm
    # converted is both sidebands at t0
    return [expr {10.0 * log10($converted / (2.0 * 4.0 * $boltzmann * $t0 * $source_ohm))}]
}

# Combine the held states: mean of each part, then the noise figure
proc noise::combine {states} {
    if {[llength $states] == 0} {
        error "no held state to combine"
    }
    set sums [dict create]
    foreach state $states {
        dict for {name value} [dict get $state parts] {
            if {![dict exists $sums $name]} {
                dict set sums $name 0.0
            }
            dict set sums $name [expr {[dict get $sums $name] + $value}]
        }
    }
    set factor 1.0
    set parts [dict create]
    dict for {name value} $sums {
        set mean [expr {$value / [llength $states]}]
        dict set parts $name $mean
        set factor [expr {$factor + $mean}]
    }
    set converted 0.0
    foreach state $states {
        set converted [expr {$converted + [dict get $state converted] / [llength $states]}]
    }
    return [dict create nf_db [expr {10.0 * log10($factor)}] factor $factor parts $parts \
        gain_db [source_gain_db $converted]]
}

# Group densities of one band at the listed point indices
proc noise::band {groups indices} {
    set band [dict create]
    dict for {name values} $groups {
        set picked {}
        foreach index $indices {
            lappend picked [lindex $values $index]
        }
        dict set band $name $picked
    }
    return $band
}

# Index of a frequency in a raw file, within 0.1 percent
proc noise::frequency_index {raw frequency} {
    set column [lindex [dict get $raw columns] [lsearch -exact [dict get $raw names] frequency]]
    set index 0
    foreach value $column {
        if {abs($value - $frequency) <= 1e-3 * $frequency} {
            return $index
        }
        incr index
    }
    error "[dict get $raw path] has no point at $frequency Hz"
}

# Every analysis of the log used the sparse solver
proc noise::check_solver {path} {
    set text [measure::read_text $path "log"]
    set solvers [regexp -all -inline -line {Using (.*) as Direct Linear Solver} $text]
    if {[llength $solvers] == 0} {
        error "$path names no linear solver"
    }
    foreach {line solver} $solvers {
        if {![string match -nocase *sparse* $solver]} {
            error "$path: an analysis ran with $solver, not the sparse solver"
        }
    }
    foreach line [regexp -all -inline -line {^state [ab]:.*$} $text] {
        puts $line
    }
    return [expr {[llength $solvers] / 2}]
}

proc noise::main {folder} {
    set analyses [check_solver [file join $folder run.log]]
    puts "sparse solver in all $analyses analyses"

    set channel [open [file join $folder noise_temperature.txt] r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^temperature_c = (\S+)$} $text -> temperature_c]} {
        error "noise_temperature.txt holds no temperature"
    }

    set netlist [file join $folder cells.spice]
    set nets [expr {[file isfile $netlist] ? [core_nets $netlist] : {}}]

    set pins [measure::read_data [file join $folder noise_pins.dat]]
    set ratios [measure::column $pins pins_ratio]
    set pins_ratio [expr {([lindex $ratios 0] + [lindex $ratios end]) / 2.0}]

    # IF at 1 MHz (LO itself in the RF band) and at 25 MHz
    foreach {label if_freq lower upper} {1mhz 1e6 2.44e9 2.44e9 25mhz 25e6 2.415e9 2.465e9} {
        set states {}
        foreach state {a b} {
            set rf_raw [read_raw [file join $folder noise_rf_$state.raw]]
            set if_raw [read_raw [file join $folder noise_if_$state.raw]]
            set rf [band [group_power $rf_raw $nets] \
                [list [frequency_index $rf_raw $lower] [frequency_index $rf_raw $upper]]]
            set if [band [group_power $if_raw $nets] [list [frequency_index $if_raw $if_freq]]]
            lappend states [state_parts $rf $if $temperature_c]
        }
        dict set results $label [combine $states]
    }

    set main [dict get $results 1mhz]
    measure::figure nf_dsb_db [dict get $main nf_db]
    measure::figure nf_dsb_25mhz_db [dict get [dict get $results 25mhz] nf_db]
    dict for {name value} [dict get $main parts] {
        measure::figure nf_part_$name $value
    }
    set gain_db [dict get [dict get $results 25mhz] gain_db]
    measure::figure gain_held_db [expr {$gain_db - 20.0 * log10($pins_ratio)}]
}

if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize [info script]]} {
    return
}
if {[catch {
    if {[llength $argv] != 1} {
        error "usage: noise_figure.tcl FOLDER"
    }
    noise::main [lindex $argv 0]
} message]} {
    puts stderr "noise_figure.tcl: $message"
    exit 1
}
