# Wall time of each bench run

set root [lindex $argv 0]
set runs [lsort [glob -nocomplain -type d [file join $root spec * *]]]
if {[llength $runs] == 0} {
    puts stderr "bench_times: no bench runs under $root/spec"
    exit 1
}

set total [dict create]
# time a deck bench from its deck, a command bench from its command line
foreach run $runs {
    set deck [file join $run run.sp]
    if {![file exists $deck]} {
        set deck [file join $run command.log.cmd]
    }
    set logs [glob -nocomplain [file join $run *.log]]
    if {![file exists $deck] || [llength $logs] == 0} {
        continue
    }
    set last 0
    foreach log $logs {
        set last [expr {max($last, [file mtime $log])}]
    }
    set seconds [expr {$last - [file mtime $deck]}]
    set bench [file tail [file dirname $run]]
    dict incr total $bench $seconds
    puts [format "%-10s %-28s %5d s" $bench [file tail $run] $seconds]
}
dict for {bench seconds} $total {
    puts [format "%-10s %-28s %5d s" $bench "all runs" $seconds]
}
