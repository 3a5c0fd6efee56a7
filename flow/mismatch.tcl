# Mismatch runs on the drawn core

set config signoff/decabo.toml
set samples 30
set runs {step ss_cold {settle_ns vd_edge_up_v vd_edge_down_v} stage tt {gain_fit max_err_pct offset_mv}}

proc read_figures {file} {
    set figures [dict create]
    set handle [open $file]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict set figures $name $value
        }
    }
    close $handle
    return $figures
}

foreach {bench corner names} $runs {
    set out build/mismatch/$bench
    puts "mismatch: $bench at $corner, $samples samples"
    if {[catch {exec signoff sim $config $bench --corner $corner --samples $samples --out $out 2>@1} log]} {
        puts stderr "mismatch: signoff sim failed\n$log"
        exit 1
    }
    foreach line [split $log "\n"] {
        if {[string match "$bench $corner mismatch:*" $line]} {
            puts $line
        }
    }

    # Read each sample's own figures
    set table {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set folder [file join $out spec $bench ${corner}_sample_$sample]
        set file [file join $folder post.log]
        if {![file exists $file]} {
            puts stderr "mismatch: no figures from sample $sample in $folder"
            exit 1
        }
        set figures [read_figures $file]
        set row [list $sample]
        foreach name $names {
            if {![dict exists $figures $name]} {
                puts stderr "mismatch: sample $sample gave no $name"
                exit 1
            }
            lappend row [dict get $figures $name]
        }
        lappend table $row
        puts [format "%-6s sample %2d: %s" $bench $sample [join [lrange $row 1 end] "  "]]
    }

    # Report the worst sample of each figure
    set column 1
    foreach name $names {
        set worst [lindex [lsort -real -decreasing -index $column \
            [lmap row $table {lreplace $row $column $column [expr {abs([lindex $row $column])}]}]] 0]
        set low [lindex [lsort -real -index $column $table] 0]
        set high [lindex [lsort -real -index $column $table] end]
        puts [format "%-6s %-14s %s..%s, largest magnitude %s at sample %d" $bench $name \
            [lindex $low $column] [lindex $high $column] [lindex $worst $column] [lindex $worst 0]]
        incr column
    }
}
