# Test-word logic bench and reset test in Icarus
set root [file normalize [file join [file dirname [info script]] ..]]
set sources {rtl/ctrl.sv model/enables.sv model/mixer_signal.sv model/giefoldmixer_model.sv}

proc fail {message} {
    error $message
}

# Compile one testbench with the model and run it, returning its log
proc run_bench {work bench} {
    file mkdir $work
    set image [file join $work $bench.vvp]
    set files {}
    foreach source [concat $::sources [list tb/$bench.sv]] {
        set path [file join $::root $source]
        if {![file isfile $path]} {
            fail "$source is missing"
        }
        lappend files $path
    }
    puts "logic: compiling $bench"
    if {[catch {exec iverilog -g2012 -s $bench -o $image {*}$files > [file join $work $bench.compile.log] 2>@1}]} {
        fail "$bench does not compile, see [file join $work $bench.compile.log]"
    }

    puts "logic: running $bench"
    set log [file join $work $bench.log]
    if {[catch {exec timeout 900 vvp -n $image > $log 2>@1}]} {
        fail "$bench stopped, see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$bench complete\$" $text]} {
        fail "$bench did not finish, see $log"
    }
    return $text
}

# One figure, printed once by the testbench
proc bench_figure {text name bench} {
    set values [regexp -all -inline -line "^$name = (\\d+)\$" $text]
    if {[llength $values] != 2} {
        fail "$bench printed $name [expr {[llength $values] / 2}] times, expected once"
    }
    return [lindex $values 1]
}

proc main {argv} {
    if {[llength $argv] > 0} {
        set work [file normalize [lindex $argv 0]]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $::root build logic]
    }
    file mkdir $work

    # Self-checking bench around the model, and the defaults that the top passes down
    set failures 0
    foreach bench {defaults_tb logic_tb} {
        set text [run_bench $work $bench]
        set checks [bench_figure $text checks $bench]
        set failed [bench_figure $text failures $bench]
        if {$checks == 0} {
            fail "$bench ran no checks"
        }
        puts "logic: $bench ran $checks checks, $failed failed"
        foreach line [split $text \n] {
            if {[string match "FAIL *" $line]} {
                puts "logic: $line"
            }
        }
        incr failures $failed
    }

    # Reset test
    set text [run_bench $work reset_tb]
    set inspections [bench_figure $text inspections reset_tb]
    set unknowns [bench_figure $text reset_unknowns reset_tb]
    if {$inspections == 0} {
        fail "reset_tb inspected nothing"
    }
    puts "logic: reset_tb inspected the outputs $inspections times, $unknowns unknown"

    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}

# Run unless sourced by the tests
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {main $::argv} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
