# Makefile tests

# Copy the Makefile and the corner list into a scratch project
set project [file join $::scratch project]
file mkdir [file join $project signoff]
file copy [file join $::root Makefile] $project
file copy [file join $::root signoff giefoldmixer.limits.toml] [file join $project signoff]
foreach source {rtl/ctrl.sv scripts/synth_ctrl.tcl scripts/ctrl_netlist.tcl layout/mixer_core.py layout/lo_buffer.py} {
    file mkdir [file join $project [file dirname $source]]
    close [open [file join $project $source] w]
}

# Run make in the scratch project, returning its exit code and output
proc make_in {args} {
    set code [catch {exec make -C $::project {*}$args 2>@1} output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    return [list [lindex [dict get $options -errorcode] 2] $output]
}

test "an unknown corner stops before the bench runs" {
    lassign [make_in conversion CORNER=nokit] code output
    check {$code != 0} $output
    check {[string match "*unknown corner 'nokit'*" $output]} $output
    check {![string match "*signoff sim*" $output]} "signoff was called: $output"
}

test "every locked corner is accepted" {
    foreach corner {tt ss_cold ss_hot ff_hot} {
        lassign [make_in -n conversion CORNER=$corner] code output
        check {$code == 0} $output
        check {[string match "*signoff sim signoff/giefoldmixer.toml conversion --corner $corner*" $output]} $output
    }
}

test "help lists the benches" {
    lassign [make_in] code output
    check {$code == 0} $output
    foreach name {conversion wakeup check crossings monitor-samples logic flow} {
        check {[string match "*$name*" $output]} "no $name in: $output"
    }
}

test "the layout targets draw the core and its picture" {
    lassign [make_in -n layout-png] code output
    check {$code == 0} $output
    check {[string match "*layout/mixer_core.py*" $output]} $output
    check {[string match "*layout/plot.py build/gds/mixer_core.gds doc/mixer_core_layout.png*" $output]} $output
    check {![string match "*lo_buffer*" $output]} $output
}

test "a cell added to LAYOUT_CELLS gets its drawing and picture" {
    lassign [make_in -n layout-png "LAYOUT_CELLS=mixer_core lo_buffer"] code output
    check {$code == 0} $output
    foreach cell {mixer_core lo_buffer} {
        check {[string match "*layout/$cell.py*" $output]} "no drawing of $cell in: $output"
        check {[string match "*layout/plot.py build/gds/$cell.gds doc/${cell}_layout.png*" $output]} \
            "no picture of $cell in: $output"
    }
}
