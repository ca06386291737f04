# Transformer sizing tests

package require math::complexnumbers
source [file join $::root scripts transformer.tcl]

set pi [expr {acos(-1.0)}]
set f0 2.44e9
set w [expr {2.0 * $pi * $f0}]
set cx ::math::complexnumbers

# Solve the mesh equations for the drain admittance and secondary current
proc mesh {l c rin k q} {
    global w cx
    set x [expr {$w * $l}]
    set z11 [${cx}::complex [expr {$x / $q}] $x]
    set z22 [${cx}::complex [expr {$x / $q + $rin}] $x]
    set zm [${cx}::complex 0 [expr {$k * $x}]]
    set det [${cx}::- [${cx}::* $z11 $z22] [${cx}::* $zm $zm]]
    set zin [${cx}::/ $det $z22]
    set y [${cx}::+ [${cx}::complex 0 [expr {$w * $c}]] [${cx}::/ [${cx}::complex 1 0] $zin]]
    set v [${cx}::/ [${cx}::complex 1 0] $y]
    set i1 [${cx}::/ $v $zin]
    set i2 [${cx}::/ [${cx}::* $zm $i1] $z22]
    return [list [${cx}::real $y] [${cx}::imag $y] [${cx}::mod $i2]]
}

# Find the root of Im(Y) by the secant method
proc solve {l c rin k q} {
    set l1 [expr {$l * 1.01}]
    set f [lindex [mesh $l $c $rin $k $q] 1]
    set f1 [lindex [mesh $l1 $c $rin $k $q] 1]
    for {set i 0} {$i < 100 && abs($l1 - $l) > 1e-12 * $l} {incr i} {
        set next [expr {$l1 - $f1 * ($l1 - $l) / ($f1 - $f)}]
        set l $l1
        set f $f1
        set l1 $next
        set f1 [lindex [mesh $l1 $c $rin $k $q] 1]
    }
    return $l1
}

test "open secondary resonates with finite Q" {
    set design [transformer::size 0.4e-12 250 k 0]
    set expected [expr {1.0 / ($w**2 * 0.4e-12 * (1.0 + 1.0 / 64.0))}]
    near [dict get $design l] $expected 1e-6
    near [dict get $design r] [expr {$w * $expected / 8.0}] 1e-6
}

test "shorted lossless secondary resonates L(1-k^2) with C" {
    set design [transformer::size 0.4e-12 0 q 1e9]
    near [expr {[dict get $design l] * (1.0 - 0.49) * $w**2 * 0.4e-12}] 1.0 1e-6
}

test "doubling C halves L with an open secondary" {
    set single [dict get [transformer::size 0.4e-12 250 k 0] l]
    set double [dict get [transformer::size 0.8e-12 250 k 0] l]
    near [expr {$double / $single}] 0.5 1e-9
}

test "0.4 pF into 250 ohm matches the mesh solution" {
    set design [transformer::size 0.4e-12 250]
    set l [solve [expr {1.0 / ($w**2 * 0.4e-12)}] 0.4e-12 250 0.7 8]
    lassign [mesh $l 0.4e-12 250 0.7 8] y_re y_im ai
    near [dict get $design l] $l 0.005 "for L"
    near [dict get $design ai] $ai 0.005 "for A_i"
    near [dict get $design rport] [expr {1.0 / $y_re}] 0.005 "for the port resistance"
    near [dict get $design l] 10.6e-9 0.01 "against the plan"
    near [dict get $design ai] 0.99 0.01 "against the plan"
}

test "0.4 pF into 250 ohm reports drops and swing" {
    set design [transformer::check [transformer::size 0.4e-12 250]]
    set r [expr {$w * [dict get $design l] / 8.0}]
    near [dict get $design drop_p] [expr {1e-3 * $r}] 1e-9
    near [dict get $design drop_s] [expr {0.6e-3 * $r}] 1e-9
    set vin [expr {sqrt(2.0 * 1e-6 * 100.0) / 2.0}]
    near $vin 7.071e-3 1e-3 "for the input amplitude"
    near [dict get $design swing] [expr {8e-3 * $vin * [dict get $design rport]}] 1e-6
}

test "30 fF per drain is refused" {
    set design [transformer::size 30e-15 250]
    check {[dict get $design drop_p] > 0.03} "drop of [dict get $design drop_p] V"
    fails {transformer::check $design} "refused*30 mV*"
}

test "command line prints the figures and writes the cell" {
    set path [file join $::scratch transformer.spice]
    lassign [run_script transformer.tcl -c 0.4e-12 -rin 250 -write $path] code output
    check {$code == 0} "exit $code: $output"
    near [figure $output l_nh] 10.595 0.001
    near [figure $output a_i] 0.987 0.002
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    check {[lindex $lines 0] eq "* Transformer, written by scripts/transformer.tcl -c 0.4e-12 -rin 250"} \
        "title [lindex $lines 0]"
    check {[lsearch -exact $lines ".subckt transformer p1 p2 pct s1 s2 sct"] > 0} "no .subckt line"
    check {[lindex $lines end] eq ".ends transformer"} "last line [lindex $lines end]"
    set elements [lsearch -all -inline -regexp $lines {^[lrk]}]
    check {[llength $elements] == 14} "[llength $elements] elements"
    foreach element $elements {
        lassign $element name node1 node2 value
        switch -glob -- $name {
            l* { near $value [expr {10.595e-9 / 1.5}] 1e-4 "for $name" }
            r* { near $value 20.304 1e-4 "for $name" }
            k1 - k2 { near $value 0.7 1e-9 "for $name" }
            kp - ks { near $value -0.5 1e-9 "for $name" }
            kx* { near $value -0.35 1e-9 "for $name" }
            default { error "unexpected element $name" }
        }
    }
    check {[lsearch -exact $lines "k1 lp1 ls1 0.7 \$ coupling of the lumped model"] > 0} "k1 line"
    check {[lsearch -glob $lines "rp2 np2 pct *"] > 0} "rp2 line"
    check {[lsearch -glob $lines "rs2 ns2 sct *"] > 0} "rs2 line"
}

test "command line refuses 30 fF and writes nothing" {
    set path [file join $::scratch refused.spice]
    lassign [run_script transformer.tcl -c 30e-15 -rin 250 -write $path] code output
    check {$code != 0} "exit 0: $output"
    check {[string match "*refused*" $output]} $output
    check {![file exists $path]} "a refused design was written"
}

test "garbled arguments fail" {
    foreach arguments {{-c abc -rin 250} {-c 0.4e-12} {-c 0.4e-12 -rin 250 -k} \
            {-c 0.4e-12 -rin 250 -bogus 1} {-c -1e-12 -rin 250} {-c 0.4e-12 -rin 250 -k 1.2}} {
        lassign [run_script transformer.tcl {*}$arguments] code output
        check {$code != 0} "exit 0 for $arguments: $output"
        check {![regexp -line {^l_nh = } $output]} "figures printed for $arguments"
    }
    lassign [run_script transformer.tcl -c abc -rin 250] code output
    check {[string match "*-c expects a number*abc*" $output]} $output
}

test "command line refuses a unit slip and a missing coupling" {
    set path [file join $::scratch slip.spice]
    foreach {arguments pattern} {
        {-c 0.41 -rin 170} "*-c 0.41 is outside*"
        {-c 0.41e-12 -rin 170 -k 0} "*-k 0 is outside*"
        {-c 0.41e-12 -rin 0.17} "*-rin 0.17 is outside*"
        {-c 0.41e-12 -rin 170 -f 2.44} "*-f 2.44 is outside*"
    } {
        lassign [run_script transformer.tcl {*}$arguments -write $path] code output
        check {$code != 0} "exit 0 for $arguments: $output"
        check {[string match $pattern $output]} $output
        check {![file exists $path]} "a cell was written for $arguments"
    }
}

test "halves coupled by kh keep the differential inductance" {
    set path [file join $::scratch halves.spice]
    lassign [run_script transformer.tcl -c 0.4e-12 -rin 250 -kh 0.3 -write $path] code output
    check {$code == 0} "exit $code: $output"
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set line [lsearch -inline -glob $lines "lp1 *"]
    near [lindex $line 3] [expr {10.595e-9 / 1.3}] 1e-4 "for lp1"
    near [lindex [lsearch -inline -glob $lines "kp *"] 3] -0.3 1e-9 "for kp"
    near [lindex [lsearch -inline -glob $lines "kx2 *"] 3] -0.21 1e-9 "for kx2"
}
