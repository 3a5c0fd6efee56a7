# SFDR against input frequency

set config flow/sfdr_sweep.toml
set corners {tt ss_cold ff_hot}
set cycles {3 7 15 23 31}
set figures {sfdr_db h2_db h3_db h5_db sndr_db}
set out build/sfdr_sweep

# run every corner and frequency in one call, so signoff spreads them over the cores
puts "sfdr_sweep: [llength $cycles] frequencies at [join $corners {, }]"
if {[catch {exec signoff sim $config sine_sweep --corner [join $corners ,] \
        --at cycles=[join $cycles ,] --out $out 2>@1} log]} {
    puts stderr "sfdr_sweep: signoff sim failed\n$log"
    exit 1
}

# read one line of figures for each run
set table [dict create]
foreach line [split $log "\n"] {
    if {![regexp {^sine_sweep (\S+) cycles=(\d+)(?:\.0+)?: (.*)$} $line -> corner count values]} {
        continue
    }
    foreach pair [split $values ,] {
        if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
            dict set table $corner $count $name $value
        }
    }
}

# every run must have given every figure
set csv [open [file join $out sweep.csv] w]
puts $csv "corner,cycles,fin_mhz,[join $figures ,]"
puts [format "%-8s %6s %8s %8s %8s %8s %8s %8s" corner cycles fin_mhz {*}$figures]
foreach corner $corners {
    foreach count $cycles {
        set row {}
        foreach name $figures {
            if {![dict exists $table $corner $count $name]} {
                puts stderr "sfdr_sweep: no $name at $corner, $count cycles\n$log"
                exit 1
            }
            lappend row [dict get $table $corner $count $name]
        }
        set fin [format %.5f [expr {$count * 10.0 / 64}]]
        puts $csv "$corner,$count,$fin,[join $row ,]"
        puts [format "%-8s %6d %8s %8s %8s %8s %8s %8s" $corner $count $fin {*}$row]
    }
}
close $csv
puts "sfdr_sweep: table in [file join $out sweep.csv]"
