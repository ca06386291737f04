# Bench deck runner

# Read a setting that signoff passes in the environment
proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# Run one deck in its folder, stop on any ngspice error, and return its log
proc run_deck {folder name} {
    set log [file join $folder $name.log]
    puts "running $name.sp"
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $name.sp: $message; see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|failed!|mismatched XSPICE} $line]} {
            error "ngspice reported '[string trim $line]' in $log"
        }
    }
    return $text
}
