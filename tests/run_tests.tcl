# Test runner

namespace eval runner {
    variable passed 0
    variable failed 0
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable label {}
}

# Define the helpers of every test file
set runner::helpers {
    # Fail unless a condition holds
    proc check {condition {message {condition is false}}} {
        if {![uplevel 1 [list expr $condition]]} {
            error "check failed: $message"
        }
    }

    # Compare within a relative tolerance
    proc near {value expected tolerance {message {}}} {
        if {![string is double -strict $value]} {
            error "not a number: '$value' $message"
        }
        set scale [expr {max(abs($expected), 1e-300)}]
        if {!(abs($value - $expected) <= $tolerance * $scale)} {
            error [format "got %.9g, expected %.9g within %g relative %s" \
                $value $expected $tolerance $message]
        }
    }

    # Compare within an absolute tolerance
    proc within {value expected tolerance {message {}}} {
        if {![string is double -strict $value]} {
            error "not a number: '$value' $message"
        }
        if {!(abs($value - $expected) <= $tolerance)} {
            error [format "got %.9g, expected %.9g within %g %s" \
                $value $expected $tolerance $message]
        }
    }

    # Evaluate a script that must raise an error matching a pattern
    proc fails {script pattern} {
        if {![catch {uplevel 1 $script} message]} {
            error "no error from: [string trim $script]"
        }
        if {![string match -nocase $pattern $message]} {
            error "error '$message' does not match '$pattern'"
        }
        return $message
    }

    # Run a project script, returning its exit code and output
    proc run_script {script args} {
        set command [list [info nameofexecutable] [file join $::root scripts $script] {*}$args]
        set code [catch {exec {*}$command 2>@1} output options]
        if {$code == 0} {
            return [list 0 $output]
        }
        set status [lindex [dict get $options -errorcode] 0]
        if {$status eq "CHILDSTATUS"} {
            return [list [lindex [dict get $options -errorcode] 2] $output]
        }
        error "could not run $script: $output"
    }

    # Write rows the way wrdata does, with an optional line of names
    proc write_wave {path names times args} {
        set channel [open $path w]
        if {[llength $names] > 0} {
            puts $channel " [join $names {  }]"
        }
        set count [llength $times]
        for {set i 0} {$i < $count} {incr i} {
            set line [format " %.8e" [lindex $times $i]]
            foreach column $args {
                append line [format " % .8e" [lindex $column $i]]
            }
            puts $channel $line
        }
        close $channel
    }

    # Read the figure 'name = number' from an output
    proc figure {output name} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
            error "no figure '$name' in: $output"
        }
        return $value
    }
}

# Run one case and print its verdict
proc runner::case {child name body} {
    variable passed
    variable failed
    variable label
    if {[catch {$child eval $body} message]} {
        incr failed
        puts "FAIL  $label: $name\n      $message"
    } else {
        incr passed
        puts "PASS  $label: $name"
    }
    flush stdout
}

# Source one test file in its own interpreter with its own scratch folder
proc runner::run_file {path} {
    variable failed
    variable root
    variable label
    variable helpers
    set label [file rootname [file tail $path]]
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        "$label.[pid].[clock microseconds]"]
    file mkdir $scratch

    set child [interp create]
    $child eval [list set ::root $root]
    $child eval [list set ::scratch $scratch]
    $child eval $helpers
    interp alias $child test {} runner::case $child
    puts "running $label"
    if {[catch {$child eval [list source $path]} message]} {
        incr failed
        puts "FAIL  $label: file did not run to its end\n      $message"
    }
    interp delete $child
    file delete -force $scratch
}

set files $argv
if {[llength $files] == 0} {
    set files [lsort [glob -nocomplain -directory [file join $runner::root tests] test_*.tcl]]
}
if {[llength $files] == 0} {
    puts "no test files found"
    incr runner::failed
}
foreach path $files {
    runner::run_file [file normalize $path]
}

if {$runner::passed + $runner::failed == 0} {
    puts "no test case ran"
    incr runner::failed
}
puts "$runner::passed passed, $runner::failed failed"
exit [expr {$runner::failed > 0}]
