# Leaf-cell netlists

set outdir [lindex $argv 0]
set cells [lrange $argv 1 end]
if {$outdir eq "" || [llength $cells] == 0} {
    puts stderr "usage: tclsh flow/netlist.tcl OUTDIR CELL..."
    exit 2
}
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "netlist: PDK_ROOT is not set"
    exit 1
}
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
if {![file exists $rcfile]} {
    puts stderr "netlist: no xschemrc at $rcfile"
    exit 1
}

# make the xschem home that batch runs need
file mkdir [file join $::env(HOME) .xschem]
file mkdir $outdir

foreach cell $cells {
    set source [file join xschem $cell.sch]
    set target [file join $outdir $cell.spice]
    if {![file exists $source]} {
        puts stderr "netlist: no schematic $source"
        exit 1
    }
    file delete -force $target
    puts "netlist: $cell"

    # run xschem in batch, one cell at a time
    if {[catch {exec xschem -n -s -q -x --rcfile $rcfile \
            --tcl {set top_is_subckt 1; set undo_type memory} \
            -o $outdir $source 2>@1} log]} {
        puts stderr "netlist: xschem failed on $cell\n$log"
        exit 1
    }

    # check the result is one complete subcircuit of that name
    if {![file exists $target]} {
        puts stderr "netlist: xschem wrote no $target\n$log"
        exit 1
    }
    set handle [open $target]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.subckt $cell " $text] || ![regexp -line {^\.ends} $text]} {
        puts stderr "netlist: $target is not a complete .subckt $cell"
        exit 1
    }
    if {[regexp -line {^\* expanding} $text]} {
        puts stderr "netlist: $cell instantiates another schematic; leaf cells are flat"
        exit 1
    }
}
