# Test word through the OpenROAD flow
set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    error $message
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "report $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Worst slack of one check at one corner, from the corner report
proc corner_slack {text check corner} {
    set pattern "^corner_slack $check $corner (\\S+)\$"
    if {![regexp -line $pattern $text -> value]} {
        fail "no $check slack for corner $corner in the corner report"
    }
    if {![regexp {^-?[0-9]+(\.[0-9]*)?$} $value]} {
        fail "$check slack '$value' for corner $corner is not a number"
    }

    # OpenSTA reports about 1e30 where no path is timed
    if {abs($value) > 1e6} {
        fail "no $check path is timed at corner $corner"
    }
    return $value
}

# Worse of setup and hold at each corner
proc worst_slacks {text} {
    set slack {}
    foreach corner {slow fast} {
        dict set slack $corner [expr {min([corner_slack $text setup $corner], [corner_slack $text hold $corner])}]
    }
    return $slack
}

# Violations left by the detailed router, from its metrics
proc route_violations {logs reports} {
    read_text [file join $reports 5_route_drc.rpt]
    set text [read_text [file join $logs 5_2_route.json]]
    if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $text -> count]} {
        fail "no detailedroute__route__drc_errors in [file join $logs 5_2_route.json]"
    }
    return $count
}

proc main {argv} {
    if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
        fail "FLOW_HOME does not name the OpenROAD flow"
    }

    # Work outside the repository: the signoff run folder, else build/flow
    if {[llength $argv] > 0} {
        set work [file normalize [lindex $argv 0]]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $::root build flow]
        file delete -force $work
    }
    file mkdir $work

    # Report the worst setup and hold slack of each corner after the final extraction
    write_text [file join $work corner_slack.tcl] [string map [list @REPORT@ [file join $work corner_slack.rpt]] {
set channel [open @REPORT@ w]
foreach corner $::env(CORNERS) {
    puts $channel "corner_slack setup $corner [format %.4f [sta::worst_slack -max -corner $corner]]"
    puts $channel "corner_slack hold $corner [format %.4f [sta::worst_slack -min -corner $corner]]"
}
close $channel
}]

    # Write the design configuration
    set platform {$(FLOW_HOME)/platforms/ihp-sg13g2}
    write_text [file join $work config.mk] [subst -nocommands {export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $::root/rtl/ctrl.sv
export SDC_FILE = $::root/rtl/ctrl.sdc

export CORNERS = slow fast
export SLOW_LIB_FILES = $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 10
export PLACE_DENSITY = 0.6

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $work/corner_slack.tcl
}]

    # Run the stock flow to the final report
    puts "flow: running the OpenROAD flow in $work"
    set start [clock milliseconds]
    set command [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $work config.mk] \
        WORK_HOME=$work NUM_CORES=2 finish]
    if {[catch {exec {*}$command > [file join $work flow.log] 2>@1} message]} {
        fail "the flow stopped, see [file join $work flow.log]: [lindex [split $message \n] end]"
    }
    puts [format "flow: done in %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

    # Read the figures
    set logs [file join $work logs ihp-sg13g2 ctrl base]
    set reports [file join $work reports ihp-sg13g2 ctrl base]
    set violations [route_violations $logs $reports]
    set slack [worst_slacks [read_text [file join $work corner_slack.rpt]]]

    puts "route_violations = $violations"
    puts "slack_slow_ns = [dict get $slack slow]"
    puts "slack_fast_ns = [dict get $slack fast]"
}

# Run unless sourced by the tests
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {main $::argv} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
