# Datasheet curves: gain compression and wake-up
source [file join [file dirname [info script]] measure.tcl]

namespace eval curves {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable config signoff/giefoldmixer.toml
    variable source_ohm 100.0
}

# Differential RF amplitude for a power in dBm into the 100 ohm source's match
proc curves::rf_amplitude {dbm} {
    set dbm [measure::number level $dbm]
    return [expr {sqrt(2.0 * $curves::source_ohm * 1e-3 * 10.0 ** ($dbm / 10.0))}]
}

# Input level where the gain has fallen 1 dB below its value at the lowest level,
# interpolated linearly in dB between the two levels around the crossing
proc curves::one_db_point {levels gains} {
    if {[llength $levels] != [llength $gains]} {
        error "[llength $levels] levels but [llength $gains] gains"
    }
    if {[llength $levels] < 2} {
        error "need at least two levels, got [llength $levels]"
    }
    foreach level $levels gain $gains {
        measure::number "level" $level
        measure::number "gain at $level dBm" $gain
    }
    for {set i 1} {$i < [llength $levels]} {incr i} {
        if {!([lindex $levels $i] > [lindex $levels $i-1])} {
            error "levels must rise, but [lindex $levels $i] follows [lindex $levels $i-1]"
        }
    }
    set reference [lindex $gains 0]
    set target [expr {$reference - 1.0}]
    for {set i 1} {$i < [llength $levels]} {incr i} {
        set gain [lindex $gains $i]
        if {$gain <= $target} {
            set previous [lindex $gains $i-1]
            set low [lindex $levels $i-1]
            set high [lindex $levels $i]
            set point [expr {$low + ($target - $previous) / ($gain - $previous) * ($high - $low)}]
            return [dict create reference $reference point $point]
        }
    }
    error [format "the gain never falls 1 dB below %.3f dB up to %s dBm" $reference [lindex $levels end]]
}

# Start a signoff run in the background and return its channel
proc curves::start {arguments} {
    puts "signoff sim $arguments"
    flush stdout
    return [open [list |signoff sim {*}$arguments 2>@1] r]
}

# Wait for a run and return its output, or fail with it
proc curves::finish {channel {misses_allowed 0}} {
    set output [read $channel]
    set failed [catch {close $channel}]
    return [accepted $output $failed $misses_allowed]
}

# Accept a run that exited non-zero only for rows that it measured and missed,
# which is what a curve through compression must allow
proc curves::accepted {output failed misses_allowed} {
    if {!$failed} {
        return $output
    }
    set missed [regexp -line {^row \S+, missed } $output]
    set broken [regexp -line -nocase {^row \S+, not measured|\merror\M} $output]
    if {$misses_allowed && $missed && !$broken} {
        return $output
    }
    error "signoff sim failed:\n$output"
}

# Read a figure from a bench's printed line
proc curves::figure {output name} {
    if {![regexp "\[ ,:\]$name=(\[^ ,\\n\]+)" $output -> value] || ![measure::finite $value]} {
        error "the run printed no $name:\n$output"
    }
    return $value
}

# Commit of the tree that made a curve, marked when it holds changes
proc curves::commit {} {
    set here [pwd]
    cd $curves::root
    set failed [catch {
        set hash [exec git rev-parse --short HEAD]
        if {[exec git status --porcelain --untracked-files=no] ne ""} {
            append hash " with local changes"
        }
    } message]
    cd $here
    if {$failed} {
        error "cannot read the commit: $message"
    }
    return $hash
}

# Write a file in one piece
proc curves::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run gnuplot on a script
proc curves::plot {script path} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (apt-get install gnuplot-nox)"
    }
    write $path $script
    exec gnuplot $path 2>@1
}

proc curves::compression {options} {
    variable config
    set levels {}
    for {set level [dict get $options -from]} {$level <= [dict get $options -to]} \
            {set level [expr {$level + [dict get $options -step]}]} {
        lappend levels $level
    }
    set build [file join $curves::root build compression]
    file mkdir $build

    # Run each level, two at a time (the list holds a level and its channel for each run)
    set running {}
    set gains [dict create]
    set pending $levels
    while {[llength $pending] > 0 || [llength $running] > 0} {
        while {[llength $running] < 4 && [llength $pending] > 0} {
            set level [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set arf [format %.6g [rf_amplitude $level]]
            lappend running $level [start [list $config conversion --corner tt \
                --at arf=$arf --out [file join $build [string map {- m} dbm$level]]]]
        }
        set level [lindex $running 0]
        set output [finish [lindex $running 1] 1]
        set running [lrange $running 2 end]
        set gain [figure $output gain_db]
        puts [format "%s dBm: gain %.3f dB" $level $gain]
        dict set gains $level $gain
    }
    set gain_list {}
    foreach level $levels {
        lappend gain_list [dict get $gains $level]
    }
    set result [one_db_point $levels $gain_list]
    set point [dict get $result point]
    set reference [dict get $result reference]
    puts [format "input 1 dB compression point: %.2f dBm (gain %.2f dB at %s dBm)" \
        $point $reference [lindex $levels 0]]

    # Data, plot and summary
    set data ""
    foreach level $levels gain $gain_list {
        append data [format "%s %.4f\n" $level $gain]
    }
    write [file join $build gain.dat] $data
    set base [dict get $options -out]
    set target [expr {$reference - 1.0}]
    plot [string map [list @DATA@ [file join $build gain.dat] @PNG@ $base.png @TARGET@ $target \
        @POINT@ $point @FROM@ [lindex $levels 0] @TO@ [lindex $levels end]] {
set terminal pngcairo size 560,360 font "sans,10"
set output "@PNG@"
set xlabel "RF input level (dBm, 100 ohm)"
set ylabel "conversion gain (dB)"
set grid
set key bottom left
set xrange [@FROM@-2:@TO@+2]
set arrow from @POINT@, graph 0 to @POINT@, graph 1 nohead dashtype 2
plot "@DATA@" using 1:2 with linespoints pointtype 7 title "tt, 25 MHz IF", \
    @TARGET@ with lines dashtype 3 title "1 dB below the gain at @FROM@ dBm"
}] [file join $build gain.gp]

    set commit [commit]
    set rows ""
    foreach level $levels gain $gain_list {
        append rows [format "| %s | %.3f | %.3f |\n" $level [expr {1e3 * [rf_amplitude $level]}] $gain]
    }
    write $base.md [format {# Gain compression

The conversion gain of the whole transistor circuit (extracted core) falls 1 dB below its value at %s dBm at an RF input level of %.1f dBm at tt. The gain is measured as in the conversion bench (25 MHz IF, the last 80 ns of a 120 ns run, averaged over each LO period), with the RF amplitude set for each level.

![Conversion gain against RF input level](gain_compression.png)

| RF input (dBm) | differential RF amplitude (mV) | conversion gain (dB) |
|---|---|---|
%s
The 1 dB point is interpolated linearly in dB between the two levels around it. The level is the power that the 100 ohm source would deliver into a matched load.

Generated by `make compression` (scripts/curves.tcl), one `signoff sim signoff/giefoldmixer.toml conversion --corner tt --at arf=...` run a level, at commit %s.
} [lindex $levels 0] $point $rows $commit]
    puts "wrote $base.png and $base.md"
}

proc curves::wakeup {options} {
    variable config
    set out [file join $curves::root build wakeup_plot]
    set output [finish [start [list $config wakeup --corner tt --out $out]]]
    set wake_ns [figure $output wake_ns]
    set folder [file join $out spec wakeup tt]

    # Envelope of the IF from EN, averaged over one LO period as the bench does
    set lo_period [expr {1.0 / 2.44e9}]
    set en 10e-9
    set if_freq 25e6
    set final [figure $output final_amp]

    set data [measure::read_data [file join $folder wakeup.dat]]
    set times [lindex [dict get $data columns] 0]
    set result [measure::wake $times [measure::column $data if_diff] $en $if_freq \
        final $final smooth $lo_period]
    set check [expr {[dict get $result wake] * 1e9}]
    if {abs($check - $wake_ns) > 0.05} {
        error [format "the envelope gives %.2f ns, the bench printed %.2f ns" $check $wake_ns]
    }

    set build [file join $curves::root build wakeup_plot]
    set text ""
    foreach peak [dict get $result peaks] {
        lassign $peak t amplitude
        append text [format "%.4f %.4f\n" [expr {($t - $en) * 1e9}] [expr {$amplitude * 1e3}]]
    }
    write [file join $build envelope.dat] $text
    set base [dict get $options -out]
    plot [string map [list @DATA@ [file join $build envelope.dat] @PNG@ $base.png \
        @LOW@ [expr {[dict get $result low] * 1e3}] @HIGH@ [expr {[dict get $result high] * 1e3}] \
        @WAKE@ $wake_ns] {
set terminal pngcairo size 560,360 font "sans,10"
set output "@PNG@"
set xlabel "time from EN (ns)"
set ylabel "IF peak, differential (mV)"
set grid
set key bottom right
set yrange [0:*]
set arrow from @WAKE@, graph 0 to @WAKE@, graph 1 nohead dashtype 2
set label sprintf("wake-up %.1f ns", @WAKE@) at @WAKE@, graph 0.1 offset 1,0
plot "@DATA@" using 1:2 with linespoints pointtype 7 pointsize 0.6 title "IF envelope, tt", \
    @LOW@ with lines dashtype 3 linecolor rgb "gray40" title "1 dB band", \
    @HIGH@ with lines dashtype 3 linecolor rgb "gray40" notitle
}] [file join $build envelope.gp]

    set commit [commit]
    write $base.md [format {# Wake-up

After EN rises, the IF envelope at tt enters and stays within 1 dB of its final amplitude after %.1f ns. Each point is the largest differential IF of one half period of the 25 MHz IF, after averaging over one LO period. The final amplitude (%.2f mV) is the mean of the IF peaks after the first 40 ns of the bench's reference run, which starts from the operating point with EN high.

![IF envelope after EN rises](wakeup.png)

Generated by `make wakeup-plot` (scripts/curves.tcl) from `signoff sim signoff/giefoldmixer.toml wakeup --corner tt` at commit %s.
} $wake_ns [expr {$final * 1e3}] $commit]
    puts [format "wake-up %.2f ns; wrote %s.png and %s.md" $wake_ns $base $base]
}

if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize [info script]]} {
    return
}
if {[catch {
    set command [lindex $argv 0]
    set options [dict merge {-from -40 -to -5 -step 5} [lrange $argv 1 end]]
    if {![dict exists $options -out]} {
        error "usage: curves.tcl compression|wakeup -out BASE \[-from DBM -to DBM -step DB\]"
    }
    switch -- $command {
        compression - wakeup {curves::$command $options}
        default {error "unknown curve '$command'; use compression or wakeup"}
    }
} message]} {
    puts stderr "curves.tcl: $message"
    exit 1
}
