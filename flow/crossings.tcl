# Crossings of the specification's ranges

set config flow/crossings.toml
set crossings {ss_hot_low ff_cold_high ff_hot_low ff_passives_high ss_passives_low}

# read which benches run at which crossings
set plan {}
set handle [open flow/crossings.list]
foreach line [split [read $handle] \n] {
    if {[regexp {^\s*(#|$)} $line]} {
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 2} {
        puts stderr "crossings: cannot read '$line' in flow/crossings.list"
        exit 1
    }
    lappend plan [lindex $words 0] [lrange $words 1 end]
}
close $handle
set benches [dict keys $plan]

# --benches "A B" runs only those benches; other words name the crossings
if {[lindex $argv 0] eq "--benches"} {
    set benches [lindex $argv 1]
    set argv [lrange $argv 2 end]
    foreach bench $benches {
        if {![dict exists $plan $bench]} {
            puts stderr "crossings: $bench is not in flow/crossings.list"
            exit 1
        }
    }
}
if {[llength $argv] > 0} {
    set crossings $argv
}

# run one bench at one crossing and print its figures and rows
proc run_bench {bench corner} {
    global config
    puts "crossings: $bench at $corner"
    catch {exec signoff sim $config $bench --corner $corner 2>@1} log
    set first [lindex [split $log "\n"] 0]
    if {![string match "$bench $corner:*=*" $first] || [string match "*gave no value*" $log]} {
        puts stderr "crossings: $bench at $corner printed no figures\n$log"
        exit 1
    }
    foreach line [split $log "\n"] {
        if {$line eq $first || [string match "row *" $line]} {
            puts $line
        }
    }
}

foreach corner $crossings {
    dict for {bench where} $plan {
        if {[lsearch $benches $bench] >= 0 && ($where eq "all" || [lsearch $where $corner] >= 0)} {
            run_bench $bench $corner
        }
    }
}
