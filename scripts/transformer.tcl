# Transformer sizing

namespace eval transformer {
    variable pi [expr {acos(-1.0)}]

    # Set the defaults. The input power pin is in dBm referred to 100 ohm
    # differential, dropmax is the largest primary half-winding drop, and kh
    # couples the two halves of one winding.
    variable defaults {
        f 2.44e9 k 0.7 q 8 idc_p 1e-3 idc_s 0.6e-3 gm 8e-3 pin -30 dropmax 0.03 kh 0.5
    }

    # Bound the command line to the range of this product, so that a unit
    # slip (0.41 typed for 0.41 pF) or a missing coupling is refused.
    variable ranges {
        c {10e-15 10e-12} rin {10 5000} f {0.5e9 10e9} k {0.3 0.95} q {2 50}
        kh {0 0.9} idc_p {0 10e-3} idc_s {0 10e-3} gm {0 0.1} pin {-60 0}
    }
}

# Accept only a finite number
proc transformer::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < Inf}} ok]} {
        return 0
    }
    return $ok
}

# Evaluate the drain admittance and current gain of one side at L
proc transformer::impedances {l c rin f k q} {
    variable pi
    set w [expr {2.0 * $pi * $f}]
    set x [expr {$w * $l}]
    set r [expr {$x / $q}]

    # Close the secondary through the buffer input
    set zs_re [expr {$r + $rin}]
    set zs_im $x
    set zs_sq [expr {$zs_re**2 + $zs_im**2}]

    # Reflect the secondary into the primary as (wM)^2 / Zs
    set wm_sq [expr {($k * $x)**2}]
    set zin_re [expr {$r + $wm_sq * $zs_re / $zs_sq}]
    set zin_im [expr {$x - $wm_sq * $zs_im / $zs_sq}]
    set zin_sq [expr {$zin_re**2 + $zin_im**2}]

    # Add the drain capacitance
    set y_re [expr {$zin_re / $zin_sq}]
    set y_im [expr {$w * $c - $zin_im / $zin_sq}]

    # Drive a unit current into the drain node
    set v_mag [expr {1.0 / hypot($y_re, $y_im)}]
    set ai [expr {$v_mag / sqrt($zin_sq) * $k * $x / sqrt($zs_sq)}]

    return [dict create l $l r $r y_re $y_re y_im $y_im \
        zin_re $zin_re zin_im $zin_im rport [expr {1.0 / $y_re}] \
        zdrain $v_mag ai $ai]
}

# Merge option pairs over the defaults and validate them
proc transformer::settings {options} {
    variable defaults
    set merged $defaults
    foreach {name value} $options {
        if {![dict exists $defaults $name]} {
            error "unknown option '$name'"
        }
        dict set merged $name $value
    }
    dict for {name value} $merged {
        if {![finite $value]} {
            error "-$name expects a number, got '$value'"
        }
    }
    dict with merged {
        if {$f <= 0} { error "frequency must be positive, got $f" }
        if {$k < 0 || $k >= 1} { error "coupling must be in 0 <= k < 1, got $k" }
        if {$q <= 0} { error "Q must be positive, got $q" }
        if {$idc_p < 0 || $idc_s < 0} { error "DC currents must not be negative" }
        if {$gm < 0} { error "gm must not be negative, got $gm" }
        if {$kh < 0 || $kh >= 1} { error "half-winding coupling must be in 0 <= kh < 1, got $kh" }
    }
    return $merged
}

# Choose L so that the drain admittance is real at f
proc transformer::size {c rin args} {
    variable pi
    foreach {name value} [list c $c rin $rin] {
        if {![finite $value]} {
            error "-$name expects a number, got '$value'"
        }
    }
    if {$c <= 0} { error "drain capacitance must be positive, got $c" }
    if {$rin < 0} { error "buffer input resistance must not be negative, got $rin" }
    set opts [settings $args]
    dict with opts {}

    set w [expr {2.0 * $pi * $f}]
    set l_open [expr {1.0 / ($w**2 * $c * (1.0 + 1.0 / $q**2))}]

    # Scan two decades either side of the open-secondary answer on a log grid.
    # The admittance has no pole for L > 0, so every sign change of Im(Y)
    # brackets a root, and the root nearest l_open in ratio is kept.
    set steps 2000
    set best {}
    set prev_l {}
    set prev_im {}
    for {set i 0} {$i <= $steps} {incr i} {
        set l [expr {$l_open * 10.0**(-2.0 + 4.0 * $i / $steps)}]
        set im [dict get [impedances $l $c $rin $f $k $q] y_im]
        if {$prev_im ne {} && ($im == 0.0 || ($prev_im < 0) != ($im < 0))} {
            set root [bisect $prev_l $l $c $rin $f $k $q]
            set distance [expr {abs(log($root / $l_open))}]
            if {$best eq {} || $distance < [lindex $best 1]} {
                set best [list $root $distance]
            }
        }
        set prev_l $l
        set prev_im $im
    }
    if {$best eq {}} {
        error "no inductance within 1/100 to 100 times [format %.4g $l_open] H\
            makes the drain admittance real at $f Hz"
    }

    set l [lindex $best 0]
    set net [impedances $l $c $rin $f $k $q]
    set r [dict get $net r]

    # Find the drain swing at the input power, one side of the pair
    set vin [expr {sqrt(2.0 * 100.0 * 1e-3 * 10.0**($pin / 10.0)) / 2.0}]
    set swing [expr {$gm * $vin * [dict get $net zdrain]}]

    return [dict merge $opts $net [dict create c $c rin $rin l_open $l_open \
        drop_p [expr {$idc_p * $r}] drop_s [expr {$idc_s * $r}] \
        vin $vin swing $swing]]
}

# Bisect Im(Y) on a bracket in L
proc transformer::bisect {low high c rin f k q} {
    set im_low [dict get [impedances $low $c $rin $f $k $q] y_im]
    for {set i 0} {$i < 200 && ($high - $low) > 1e-13 * $high} {incr i} {
        set mid [expr {0.5 * ($low + $high)}]
        set im_mid [dict get [impedances $mid $c $rin $f $k $q] y_im]
        if {($im_mid < 0) == ($im_low < 0)} {
            set low $mid
            set im_low $im_mid
        } else {
            set high $mid
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Refuse a design whose primary drop eats the drain headroom
proc transformer::check {design} {
    set drop [dict get $design drop_p]
    set limit [dict get $design dropmax]
    if {$drop > $limit} {
        error [format "refused: primary half-winding DC drop %.1f mV exceeds %.0f mV\
            (L %.3g nH, R %.1f ohm at %.3g mA); add drain capacitance" \
            [expr {$drop * 1e3}] [expr {$limit * 1e3}] \
            [expr {[dict get $design l] * 1e9}] [dict get $design r] \
            [expr {[dict get $design idc_p] * 1e3}]]
    }
    return $design
}

# Format the figures
proc transformer::report {design} {
    dict with design {
        set lines [list \
            [format "l_nh = %.4f" [expr {$l * 1e9}]] \
            [format "r_ohm = %.4f" $r] \
            [format "port_ohm = %.2f" $rport] \
            [format "a_i = %.4f" $ai] \
            [format "drop_primary_mv = %.3f" [expr {$drop_p * 1e3}]] \
            [format "drop_secondary_mv = %.3f" [expr {$drop_s * 1e3}]] \
            [format "swing_mv = %.3f" [expr {$swing * 1e3}]]]
    }
    return [join $lines \n]
}

# Refuse a command-line value outside the product's range
proc transformer::in_range {options} {
    variable ranges
    dict for {name value} $options {
        if {![dict exists $ranges $name]} {
            continue
        }
        lassign [dict get $ranges $name] low high
        if {![finite $value]} {
            error "-$name expects a number, got '$value'"
        }
        if {$value < $low || $value > $high} {
            error [format "-%s %s is outside %g..%g" $name $value $low $high]
        }
    }
}

# Write the subcircuit of both sides
# The sized L is the inductance of a half winding in differential mode. With
# the halves coupled by kh, each drawn half is L/(1 + kh), so the differential
# mode is unchanged and the common mode sees L(1 - kh)/(1 + kh).
proc transformer::write_cell {path design arguments} {
    dict with design {
        set lv [format %.6g [expr {$l / (1.0 + $kh)}]]
        set leff [format %.4g [expr {$l * 1e9}]]
        set rv [format %.6g $r]
        set cf [format %.3g [expr {$c * 1e12}]]
        set fg [format %.4g [expr {$f * 1e-9}]]
        set ip [format %.3g [expr {$idc_p * 1e3}]]
        set is [format %.3g [expr {$idc_s * 1e3}]]
        set qv [format %.4g $q]
        set kv [format %.4g $k]
        set khv [format %.4g [expr {-$kh}]]
        set kxv [format %.4g [expr {-$k * $kh}]]
    }
    set lines [list \
        "* Transformer, written by scripts/transformer.tcl [join $arguments]" \
        "" \
        "* The kit has no inductor device, so this is a behavioural lumped model built" \
        "* from ideal L, R and K elements. Every half winding is coupled to the other" \
        "* three. Each half runs from its end to the centre tap, so the couplings" \
        "* across the centre tap are negative." \
        ".subckt transformer p1 p2 pct s1 s2 sct"]
    foreach side {1 2} {
        lappend lines "" "* side $side" \
            "lp$side p$side np$side $lv \$ $leff nH in differential mode, resonates $cf pF with the loaded secondary at $fg GHz" \
            "rp$side np$side pct $rv \$ wL/Q at Q = $qv, carries $ip mA" \
            "ls$side s$side ns$side $lv \$ 1:1 with the primary half" \
            "rs$side ns$side sct $rv \$ wL/Q at Q = $qv, carries $is mA" \
            "k$side lp$side ls$side $kv \$ coupling of the lumped model"
    }
    lappend lines "" "* couplings across the centre taps" \
        "kp lp1 lp2 $khv \$ primary halves" \
        "ks ls1 ls2 $khv \$ secondary halves" \
        "kx1 lp1 ls2 $kxv \$ primary to the far secondary half" \
        "kx2 lp2 ls1 $kxv \$ primary to the far secondary half"
    lappend lines "" ".ends transformer"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Run the command line
proc transformer::main {argv} {
    set names {-c c -rin rin -f f -k k -q q -idc_p idc_p -idc_s idc_s -gm gm -pin pin -kh kh}
    set options {}
    set arguments {}
    set out {}
    if {[llength $argv] % 2} {
        error "options come in pairs, got '[join $argv]'"
    }
    foreach {flag value} $argv {
        if {$flag eq "-write"} {
            set out $value
            continue
        }
        if {![dict exists $names $flag]} {
            error "unknown option '$flag'; use -c, -rin, -f, -k, -q, -idc_p, -idc_s, -gm, -pin, -kh, -write"
        }
        dict set options [dict get $names $flag] $value
        lappend arguments $flag $value
    }
    foreach required {c rin} {
        if {![dict exists $options $required]} {
            error "-$required is required"
        }
    }
    in_range $options
    set c [dict get $options c]
    set rin [dict get $options rin]
    dict unset options c
    dict unset options rin

    puts "sizing for [join $arguments]"
    set design [size $c $rin {*}$options]
    puts [report $design]
    check $design
    if {$out ne {}} {
        write_cell $out $design $arguments
        puts "wrote $out"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {transformer::main $::argv} message]} {
        puts stderr "transformer.tcl: $message"
        exit 1
    }
}
