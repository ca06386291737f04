# Monitor mismatch samples

set root [file normalize [file join [file dirname [info script]] ..]]
set limit 1.5

# Mean, standard deviation and largest magnitude of a list
proc statistics {values} {
    set count [llength $values]
    set sum 0.0
    set worst 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
        set worst [expr {max($worst, abs($value))}]
    }
    set mean [expr {$sum / $count}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean)**2}]
    }
    set sigma [expr {$count > 1 ? sqrt($square / ($count - 1)) : 0.0}]
    return [list $mean $sigma $worst]
}

proc main {argv} {
    set samples 30
    set out {}
    foreach {flag value} $argv {
        switch -- $flag {
            -samples { set samples $value }
            -out { set out $value }
            default { error "unknown option '$flag'; use -samples N -out FILE" }
        }
    }
    if {$out eq "" || ![string is integer -strict $samples] || $samples < 2} {
        error "usage: monitor_samples.tcl -samples N -out FILE (N at least 2)"
    }
    cd $::root
    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain --untracked-files=no] ne ""} {
        append commit " with uncommitted changes"
    }

    # Run the samples, keeping each sample's figure line
    puts "running $samples monitor samples at tt"
    flush stdout
    set command [list signoff sim signoff/giefoldmixer.toml monitor --corner tt --samples $samples \
        --out build/monitor_samples]
    set failed [catch {exec {*}$command 2>@1} output]
    set runs {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set log [file join build monitor_samples spec monitor tt_sample_$sample command.log]
        set values {}
        if {[file isfile $log]} {
            set channel [open $log r]
            foreach line [split [read $channel] \n] {
                if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                    dict set values $name $value
                }
            }
            close $channel
        }
        lappend runs $sample $values
    }

    # Tabulate every figure of every sample
    set names {}
    foreach {where values} $runs {
        foreach name [dict keys $values] {
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    if {[llength $names] == 0} {
        error "no sample left figures in build/monitor_samples:\n$output"
    }
    set lines [list "# Monitor mismatch samples" "" \
        "Written by `make monitor-samples` (scripts/monitor_samples.tcl) from `[join $command]` on commit $commit, [clock format [clock seconds] -format %Y-%m-%d -gmt 1]. Each sample draws the kit's mismatch with its own fixed seed. The monitor error limit is $::limit dB. Every sample is listed, including those that miss it." \
        "" "| sample | [join $names { | }] |" "|---[string repeat {|---} [llength $names]]|"]
    set misses 0
    set columns {}
    foreach {where values} $runs {
        set row {}
        foreach name $names {
            set value [expr {[dict exists $values $name] ? [dict get $values $name] : "-"}]
            lappend row $value
            if {[string is double -strict $value]} {
                dict lappend columns $name $value
            }
        }
        if {![dict exists $values error_db] || ![string is double -strict [dict get $values error_db]] \
                || abs([dict get $values error_db]) > $::limit} {
            incr misses
        }
        lappend lines "| $where | [join $row { | }] |"
    }
    lappend lines "" "| figure | mean | sigma | largest magnitude |" "|---|---|---|---|"
    foreach name $names {
        if {[dict exists $columns $name]} {
            lassign [statistics [dict get $columns $name]] mean sigma worst
            lappend lines [format "| %s | %.4g | %.4g | %.4g |" $name $mean $sigma $worst]
        }
    }
    set verdict "[expr {[llength $runs] / 2}] samples, $misses over the limit or without an error figure"
    if {$failed} {
        append verdict ". The run ended with an error: [lindex [split [string trim $output] \n] end]"
    }
    lappend lines "" "$verdict."
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
    puts "wrote $out: $verdict"
}

if {[catch {main $argv} message]} {
    puts stderr "monitor_samples.tcl: $message"
    exit 1
}
