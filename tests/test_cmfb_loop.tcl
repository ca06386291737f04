# Common-mode loop report tests

# Cut the deck's reporting section, from its comment to the end of the control block
proc report_section {} {
    set channel [open [file join $::root benches cmfb_loop.sp] r]
    set text [read $channel]
    close $channel
    set start [string first "* Report each state." $text]
    set stop [string first ".endc" $text]
    if {$start < 0 || $stop < $start} {
        error "benches/cmfb_loop.sp has no reporting section"
    }
    return [string range $text $start [expr {$stop - 1}]]
}

# Run the section in ngspice on given state figures, returning the echoed lines
proc report {settings} {
    set deck [file join $::scratch report.sp]
    set lines [list "* cmfb_loop report case" "v1 1 0 1" "r1 1 0 1" ".control"]
    dict for {name value} $settings {
        lappend lines "let $name = $value"
    }
    lappend lines [report_section] ".endc" ".end"
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    set code [catch {exec ngspice -b $deck 2>@1} output]
    return $output
}

# Margins printed in a report
proc margins {output} {
    return [regexp -all -inline -line {^phase_margin_deg = \S+$} $output]
}

set both {stack_avg 1e-3 f_a_mhz 120 f_b_mhz 110 ratio_a 1.02 ratio_b 0.97 pm_a 55 pm_b 48}

test "both held states print their margins" {
    set output [report $both]
    set found [margins $output]
    check {[llength $found] == 2} $output
    check {[string match "*= 55*" [lindex $found 0]] && [string match "*= 48*" [lindex $found 1]]} $found
}

test "a state whose loop gain never crosses prints a failing margin" {
    set output [report [dict merge $both {f_b_mhz -1}]]
    set found [margins $output]
    check {[llength $found] == 2} $output
    check {[string match "*= 0" [lindex $found 1]]} $found
    check {[string match "*state b: the loop gain never falls through 0 dB*" $output]} $output
}

test "a state away from the running stack current prints a failing margin" {
    set output [report [dict merge $both {ratio_a 1.25}]]
    set found [margins $output]
    check {[llength $found] == 2} $output
    check {[string match "*= 0" [lindex $found 0]]} $found
}
