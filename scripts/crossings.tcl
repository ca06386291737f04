# Crossing runs

set root [file normalize [file join [file dirname [info script]] ..]]
set config benches/crossings.toml
set title "Crossing runs"
set target crossings

# Read the corner settings from the configuration
proc corner_settings {name} {
    set channel [open [file join $::root $::config] r]
    set text [read $channel]
    close $channel
    foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        if {[regexp "name = \"$name\"" $block]} {
            set fields {}
            foreach key {process vdd temp res cap} {
                if {[regexp -line "^$key = \"?(\[^\"\\s\]+)\"?" $block -> value]} {
                    lappend fields "$key $value"
                }
            }
            return [join $fields {, }]
        }
    }
    error "corner $name is not in $::config"
}

# List the corners that the configuration itself adds
proc own_corners {} {
    set channel [open [file join $::root $::config] r]
    set text [read $channel]
    close $channel
    set names {}
    foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        if {![regexp -line {^name = "([^"]+)"} $block -> name]} {
            error "a corner of $::config has no name"
        }
        lappend names $name
    }
    if {[llength $names] == 0} {
        error "$::config adds no corner"
    }
    return $names
}

# Start one bench at one corner in the background
proc start_bench {bench corner} {
    set out [file join build crossings $bench.$corner]
    puts "running $bench at $corner"
    flush stdout
    return [open [list |signoff sim $::config $bench --corner $corner --out $out 2>@1] r]
}

# Wait for a started bench and keep its figure line, its row lines and its verdict
proc finish_bench {channel bench corner} {
    set output [read $channel]
    set failed [catch {close $channel} message]
    set figures {}
    set rows {}
    foreach line [split $output \n] {
        if {[regexp "^$bench $corner: (.*)$" $line -> text]} {
            set figures $text
        } elseif {[regexp {^row (\S+), (.*)$} $line -> row text]} {
            lappend rows "$row: $text"
        }
    }
    # A missed row makes signoff sim exit with an error, so look for it first
    if {$figures ne "" && [lsearch -glob $rows "*missed*"] >= 0} {
        set status "row missed"
    } elseif {$failed} {
        set status "failed: [lindex [split [string trim $output] \n] end] ($message)"
    } elseif {$figures eq ""} {
        set status "failed: no figure line"
    } else {
        set status ran
    }
    return [list $status $figures $rows]
}

proc main {argv} {
    set out {}
    set benches {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set word [lindex $argv $i]
        if {$word eq "-out"} {
            set out [lindex $argv [incr i]]
        } elseif {$word eq "-config"} {
            set ::config [lindex $argv [incr i]]
        } elseif {$word eq "-title"} {
            set ::title [lindex $argv [incr i]]
        } elseif {$word eq "-target"} {
            set ::target [lindex $argv [incr i]]
        } else {
            lappend benches $word
        }
    }
    if {$out eq "" || [llength $benches] == 0} {
        error "usage: crossings.tcl -out FILE ?-config FILE -title TEXT -target NAME? BENCH ..."
    }
    cd $::root
    set ::corners [own_corners]
    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain --untracked-files=no] ne ""} {
        append commit " with uncommitted changes"
    }

    # Run each bench at every corner at once, one ngspice run for each
    set results {}
    set misses 0
    foreach bench $benches {
        set channels {}
        foreach corner $::corners {
            dict set channels $corner [start_bench $bench $corner]
        }
        foreach corner $::corners {
            set result [finish_bench [dict get $channels $corner] $bench $corner]
            dict set results $bench $corner $result
            if {[lindex $result 0] ne "ran"} {
                incr misses
            }
        }
    }

    # Write the summary
    set lines [list "# $::title" "" \
        "Written by `make $::target` (scripts/crossings.tcl) from `signoff sim $::config` on commit $commit, [clock format [clock seconds] -format %Y-%m-%d -gmt 1]. Each bench ran once at each corner below. A row marked missed is held to the limit of the specification, although no limit binds at a crossing." \
        "" "| corner | settings |" "|---|---|"]
    foreach corner $::corners {
        lappend lines "| $corner | [corner_settings $corner] |"
    }
    foreach bench $benches {
        lappend lines "" "## $bench" "" "| corner | status | figures | rows |" "|---|---|---|---|"
        foreach corner $::corners {
            lassign [dict get $results $bench $corner] status figures rows
            lappend lines "| $corner | $status | [string map {| /} $figures] | [join $rows {<br>}] |"
        }
    }
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
    puts "wrote $out, $misses of [expr {[llength $benches] * [llength $::corners]}] runs failed or missed a row"
}

if {[catch {main $argv} message]} {
    puts stderr "crossings.tcl: $message"
    exit 1
}
