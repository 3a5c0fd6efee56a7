# Crossings of the specification's ranges

set config flow/crossings.toml
set crossings {ss_hot_low ff_cold_high ff_hot_low ff_passives_high ss_passives_low}
if {[llength $argv] > 0} {
    set crossings $argv
}
set benches {gain loops headroom tgate_ron bootswitch_check clkbuf_edges bias_check startup step}

foreach corner $crossings {
    foreach bench $benches {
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
}

# the top stack at its tightest also gets the spectrum
if {[lsearch $crossings ff_hot_low] >= 0} {
    puts "crossings: sine at ff_hot_low"
    catch {exec signoff sim $config sine --corner ff_hot_low 2>@1} log
    set first [lindex [split $log "\n"] 0]
    if {![string match "sine ff_hot_low:*=*" $first]} {
        puts stderr "crossings: sine at ff_hot_low printed no figures\n$log"
        exit 1
    }
    puts $first
}
