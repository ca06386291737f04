# Logic bench and flow script tests

source [file join $::root scripts flow_ctrl.tcl]
source [file join $::root scripts logic_bench.tcl]

# Corner report as the flow's final stage writes it
proc slack_report {setup_slow hold_slow setup_fast hold_fast} {
    return [join [list \
        "corner_slack setup slow $setup_slow" "corner_slack hold slow $hold_slow" \
        "corner_slack setup fast $setup_fast" "corner_slack hold fast $hold_fast"] \n]
}

test "the worse of setup and hold is taken at each corner, in both orders" {
    set slack [worst_slacks [slack_report 28.6399 0.9360 0.2000 29.1754]]
    within [dict get $slack slow] 0.936 1e-9
    within [dict get $slack fast] 0.2 1e-9
    set slack [worst_slacks [slack_report -1.5000 2.0000 3.0000 -0.0500]]
    within [dict get $slack slow] -1.5 1e-9
    within [dict get $slack fast] -0.05 1e-9
}

test "corners are not swapped" {
    set slack [worst_slacks [slack_report 5.0 4.0 3.0 2.0]]
    within [dict get $slack slow] 4.0 1e-9
    within [dict get $slack fast] 2.0 1e-9
}

test "a missing, garbled or untimed slack fails" {
    set text [join [lrange [split [slack_report 1.0 1.0 1.0 1.0] \n] 0 2] \n]
    fails {worst_slacks $text} "*no hold slack for corner fast*"
    fails {worst_slacks [slack_report 1.0 nan 1.0 1.0]} "*hold slack 'nan' for corner slow is not a number*"
    fails {worst_slacks [slack_report 1.0 1.0 1e30 1.0]} "*not a number*"
    fails {worst_slacks [slack_report 1.0 1.0 1000000000000000019884624838656.0000 1.0]} "*no setup path is timed at corner fast*"
    fails {worst_slacks ""} "*no setup slack for corner slow*"
}

# Router outputs in a scratch folder
proc router_files {folder json {report 1}} {
    file delete -force $folder
    file mkdir $folder
    if {$report} {
        close [open [file join $folder 5_route_drc.rpt] w]
    }
    if {$json ne ""} {
        set channel [open [file join $folder 5_2_route.json] w]
        puts $channel $json
        close $channel
    }
}

test "route violations are read from the router's metrics" {
    set folder [file join $::scratch route]
    router_files $folder {{"detailedroute__route__drc_errors__iter:0": 12, "detailedroute__route__drc_errors": 3}}
    check {[route_violations $folder $folder] == 3}
    router_files $folder {{"detailedroute__route__drc_errors": 0, "detailedroute__route__drc_errors__iter:0": 7}}
    check {[route_violations $folder $folder] == 0}
}

test "a missing router report or count fails" {
    set folder [file join $::scratch route]
    router_files $folder {{"detailedroute__route__drc_errors": 0}} 0
    fails {route_violations $folder $folder} "*5_route_drc.rpt is missing*"
    router_files $folder {{"detailedroute__route__wirelength": 120}}
    fails {route_violations $folder $folder} "*no detailedroute__route__drc_errors*"
    router_files $folder ""
    fails {route_violations $folder $folder} "*5_2_route.json is missing*"
}

test "a testbench figure must be printed exactly once" {
    check {[bench_figure "pass  a\nfailures = 7\nchecks = 12" failures logic_tb] == 7}
    check {[bench_figure "checks = 12\nfailures = 0" checks logic_tb] == 12}
    fails {bench_figure "checks = 12" failures logic_tb} "*printed failures 0 times*"
    fails {bench_figure "failures = 0\nfailures = 2" failures logic_tb} "*printed failures 2 times*"
    fails {bench_figure "failures = many" failures logic_tb} "*printed failures 0 times*"
}

# A small project for the Icarus runs
proc small_project {body} {
    set project [file join $::scratch project]
    file delete -force $project
    file mkdir [file join $project tb]
    set channel [open [file join $project tb small_tb.sv] w]
    puts $channel "module small_tb;\n  initial begin\n$body\n  end\nendmodule"
    close $channel
    set ::root $project
    set ::sources {}
    return $project
}

test "a bench that runs to its end is read" {
    set project [small_project {    $display("failures = 2");
    $display("small_tb complete");}]
    set text [run_bench [file join $project work] small_tb]
    check {[bench_figure $text failures small_tb] == 2}
}

test "a bench that stops early, does not compile or is missing fails" {
    set project [small_project {    $display("failures = 0");
    $finish;
    $display("small_tb complete");}]
    fails {run_bench [file join $project work] small_tb} "*small_tb did not finish*"
    set project [small_project {    $display("failures = 0") oops;}]
    fails {run_bench [file join $project work] small_tb} "*small_tb does not compile*"
    set ::sources {model/nokit.sv}
    fails {run_bench [file join $project work] small_tb} "*model/nokit.sv is missing*"
}
