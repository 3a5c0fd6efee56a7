# Crossings of the specification's ranges

set config flow/crossings.toml
set crossings {ss_hot_low ff_cold_high ff_hot_low ff_passives_high ss_passives_low}
set benches {gain loops headroom tgate_ron bootswitch_check clkbuf_edges bias_check startup step}
set extras {pd_current wake_up sine}

# --benches "A B" runs only those benches; other words name the crossings
if {[lindex $argv 0] eq "--benches"} {
    set benches [lindex $argv 1]
    set extras $benches
    set argv [lrange $argv 2 end]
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

set every {gain loops headroom tgate_ron bootswitch_check clkbuf_edges bias_check startup step}
foreach corner $crossings {
    foreach bench $benches {
        if {[lsearch $every $bench] >= 0} {
            run_bench $bench $corner
        }
    }
}

# power-down current and wake-up at the slow-hot and fast-cold ends
foreach corner {ss_hot_low ff_cold_high} {
    foreach bench {pd_current wake_up} {
        if {[lsearch $crossings $corner] >= 0 && [lsearch $extras $bench] >= 0} {
            run_bench $bench $corner
        }
    }
}

# the top stack at its tightest also gets the spectrum
if {[lsearch $crossings ff_hot_low] >= 0 && [lsearch $extras sine] >= 0} {
    run_bench sine ff_hot_low
}
