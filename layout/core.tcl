# Decabo core layout

source [file join [file dirname [file normalize [info script]]] pieces.tcl]

namespace eval core {
    namespace import ::pieces::*
    variable here [file dirname [file normalize [info script]]]
    variable ports {vdd vss inp inn outp outn csp csn cfp cfn cmc vbp vbn vcn vcp vrefn vrefp}

    # Block gaps and wiring pitches (um)
    variable booster_gap 2.0
    variable array_gap 10.0
    variable power_width 3.0
    variable bias_width 1.0
    variable spine_space 1.0
    variable column_width 1.0
    variable column_pitch 2.0
    variable edge_margin 1.5

    # Nets of each block's pins, by the core net they land on
    variable left_pins {
        ota_main {vdd vdd vss vss vbp vbp vbn vbn cmc cmc}
        booster_p {vdd vdd vss vss vbp vbp vbn vbn vcn vcn vcp vcp vref vrefp}
        booster_n {vdd vdd vss vss vbp vbp vbn vbn vcn vcn vcp vcp vref vrefn}
    }
    variable bias_order {cmc vbp vbn vcn vcp vrefn vrefp}

    variable blocks
    variable offsets
}

# Cut a via into the overlap of two rectangles on adjacent metals
proc core::via {layer a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set inset 0.1
    set x1 [expr {max($ax1, $bx1) + $inset}]
    set x2 [expr {min($ax2, $bx2) - $inset}]
    set y1 [expr {max($ay1, $by1) + $inset}]
    set y2 [expr {min($ay2, $by2) - $inset}]
    if {$x2 - $x1 < 0.28 || $y2 - $y1 < 0.28} {
        error "no room for $layer in the overlap of {$a} and {$b}"
    }
    rect $layer $x1 $y1 $x2 $y2
}

proc core::label_port {name layer x1 y1 x2 y2} {
    variable ports
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
    puts [format "core: port %-5s %-7s %8.3f %8.3f %8.3f %8.3f" $name $layer \
        [snap_um $x1] [snap_um $y1] [snap_um $x2] [snap_um $y2]]
}

# Read a block's outline and pins

proc core::read_block {cell names} {
    variable blocks
    load $cell
    select top cell
    dict set blocks $cell box [internal [box values]]
    foreach name $names {
        if {[catch {findlabel $name}]} {
            error "$cell has no pin $name"
        }
        set shape [internal [box values]]
        select area
        set index [lsearch -exact [setlabel text] $name]
        select clear
        if {$index < 0} {
            error "$cell has no pin $name"
        }
        select area
        set layer [lindex [setlabel layer] $index]
        select clear
        dict set blocks $cell pins $name [list $layer {*}$shape]
    }
}

# Pin of a placed block, in core coordinates
proc core::pin {cell name} {
    variable blocks
    set shape [dict get $blocks $cell pins $name]
    return [list [lindex $shape 0] {*}[moved $cell [lrange $shape 1 end]]]
}

proc core::outline {cell} {
    variable blocks
    return [moved $cell [dict get $blocks $cell box]]
}

# Move a block's rectangle to where the block is placed
proc core::moved {cell shape} {
    variable offsets
    lassign $shape x1 y1 x2 y2
    lassign [dict get $offsets $cell] dx dy flip
    if {$flip} {
        lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2
    }
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Place a block by its origin, upside down if flip is set
proc core::place {cell dx dy {flip 0}} {
    variable offsets
    dict set offsets $cell [list $dx $dy $flip]
    box values 0 0 0 0
    if {$flip} {
        getcell $cell v child 0 0 parent [um $dx] [um $dy]
    } else {
        getcell $cell child 0 0 parent [um $dx] [um $dy]
    }
}

# Join facing pins of two stacked blocks with metal3

proc core::stack_join {lower upper nets} {
    foreach net $nets {
        lassign [pin $lower $net] layer lx1 ly1 lx2 ly2
        lassign [pin $upper $net] upper_layer ux1 uy1 ux2 uy2
        if {$layer ne "metal3" || $upper_layer ne "metal3"} {
            error "$lower and $upper meet on $net in $layer and $upper_layer, not metal3"
        }
        set x1 [expr {max($lx1, $ux1)}]
        set x2 [expr {min($lx2, $ux2)}]
        if {$x2 - $x1 < 0.5} {
            error "$lower and $upper pins for $net do not face each other"
        }
        rect metal3 $x1 $ly1 $x2 $uy2
    }
}

# Tie a sense input to the gate it senses, in the gap between blocks

proc core::sense_join {lower upper booster pairs} {
    variable booster_gap
    set low [lindex [outline $lower] 3]
    set high [lindex [outline $upper] 1]
    set inset [expr {$booster_gap / 4.0}]
    foreach {sense gate} $pairs {
        lassign [pin $booster $sense] layer sx1 sy1 sx2 sy2
        lassign [pin $booster $gate] layer gx1 gy1 gx2 gy2
        set x1 [expr {min($sx1, $gx1)}]
        set x2 [expr {max($sx2, $gx2)}]
        rect metal3 $x1 [expr {$low + $inset}] $x2 [expr {$high - $inset}]
        if {$booster eq $upper} {
            rect metal3 $sx1 [expr {$low + $inset}] $sx2 $sy2
        } else {
            rect metal3 $sx1 $sy1 $sx2 [expr {$high - $inset}]
        }
    }
}

# Run supplies and biases from the left spines to each block

proc core::left_wiring {} {
    variable left_pins
    variable bias_order
    variable power_width
    variable bias_width
    variable spine_space
    variable edge_margin
    variable spines

    set left 1e9
    set bottom 1e9
    set top -1e9
    foreach cell {ota_main booster_p booster_n core_array} {
        lassign [outline $cell] x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set top [expr {max($top, $y2)}]
    }
    variable core_bottom [expr {$bottom - $edge_margin}]
    variable core_top [expr {$top + 2.0 * $edge_margin + $power_width + 1.0}]

    # Place spines, ground nearest the blocks so the array's ground bus crosses no supply
    set x [expr {$left - 2.0}]
    set spines [dict create]
    foreach net {vss vdd} {
        dict set spines $net [list metal4 [expr {$x - $power_width}] $x]
        set x [expr {$x - $power_width - $spine_space}]
    }
    foreach net $bias_order {
        dict set spines $net [list metal3 [expr {$x - $bias_width}] $x]
        set x [expr {$x - $bias_width - $spine_space}]
    }
    variable core_left [expr {$x + $spine_space - $edge_margin}]
    dict for {net spine} $spines {
        lassign $spine layer x1 x2
        rect $layer $x1 $core_bottom $x2 $core_top
    }

    # Run each pin out to its spine
    dict for {cell pairs} $left_pins {
        foreach {name net} $pairs {
            lassign [pin $cell $name] layer x1 y1 x2 y2
            lassign [dict get $spines $net] spine_layer sx1 sx2
            set stub [list $sx1 $y1 $x2 $y2]
            rect $layer {*}$stub
            set spine [list $sx1 $core_bottom $sx2 $core_top]
            switch -- "$layer $spine_layer" {
                "metal3 metal4" { via via3 $stub $spine }
                "metal2 metal3" { via via2 $stub $spine }
                default { error "$cell pin $name on $layer cannot reach a $spine_layer spine" }
            }
        }
    }
}

# Amplifier inputs and outputs to the array, one column each

proc core::array_wiring {} {
    variable column_width
    variable column_pitch
    set ota_right [lindex [outline ota_main] 2]
    set array_left [lindex [outline core_array] 0]
    set x [expr {$ota_right + 1.5}]
    foreach net {outn outp inn inp} {
        lassign [pin ota_main $net] ota_layer ox1 oy1 ox2 oy2
        lassign [pin core_array $net] array_layer ax1 ay1 ax2 ay2
        set x1 $x
        set x2 [expr {$x + $column_width}]
        if {$x2 > $array_left - 1.0} {
            error "no room for the $net column"
        }
        if {$ota_layer ne "metal2"} {
            error "ota_main pin $net is on $ota_layer, not metal2"
        }

        # Leave the amplifier on metal2
        set leg [list $ox1 $oy1 $x2 $oy2]
        rect metal2 {*}$leg
        set low [expr {min($oy1, $ay1) - 0.2}]
        set high [expr {max($oy2, $ay2) + 0.2}]
        set column [list $x1 $low $x2 $high]
        rect metal3 {*}$column
        via via2 [list $x1 [expr {$oy1 - 0.1}] $x2 [expr {$oy2 + 0.1}]] $column
        rect metal2 $x1 [expr {$oy1 - 0.1}] $x2 [expr {$oy2 + 0.1}]

        # Enter the array on metal4
        set entry [list $x1 $ay1 $ax2 $ay2]
        rect metal4 {*}$entry
        via via3 $entry $column
        if {$array_layer eq "metal3"} {
            via via3 $entry [list $ax1 $ay1 $ax2 $ay2]
        } elseif {$array_layer ne "metal4"} {
            error "core_array pin $net is on $array_layer"
        }
        dict set ::core::columns $net $column
        set x [expr {$x + $column_pitch}]
    }
}

# Array bottom plates and ground along the top edge

proc core::plate_wiring {} {
    variable spines
    variable core_top
    variable power_width
    variable edge_margin
    set bus_top [expr {$core_top - $edge_margin}]
    set bus_bottom [expr {$bus_top - $power_width}]
    lassign [dict get $spines vss] layer sx1 sx2
    lassign [pin core_array vss] layer vx1 vy1 vx2 vy2
    if {$layer ne "metal3"} {
        error "core_array pin vss is on $layer, not metal3"
    }
    set bus [list $sx1 $bus_bottom $vx2 $bus_top]
    rect metal4 {*}$bus
    via via3 $bus [list $sx1 $bus_bottom $sx2 $bus_top]
    set rise [list $vx1 $vy1 $vx2 $bus_top]
    rect metal3 {*}$rise
    via via3 $bus $rise

    # Bring the bottom plates to the core edge
    foreach net {csp csn cfp cfn} {
        lassign [pin core_array $net] layer x1 y1 x2 y2
        rect $layer $x1 $y1 $x2 $core_top
        label_port $net $layer $x1 [expr {$core_top - 1.0}] $x2 $core_top
    }
}

proc core::draw {} {
    variable here
    variable blocks
    variable offsets
    variable booster_gap
    variable array_gap
    variable left_pins
    variable spines
    variable core_top
    variable core_bottom

    # Draw the blocks
    foreach script {ota_main boosters core_array} {
        source [file join $here $script.tcl]
    }
    set blocks [dict create]
    set offsets [dict create]
    read_block ota_main {vdd vss vbp vbn cmc inp inn outp outn f1 f2 gp1 gp2 s1 s2 gn1 gn2}
    read_block booster_p {vdd vss vbp vbn vcn vcp vref f1 f2 gp1 gp2 sen1 sen2}
    read_block booster_n {vdd vss vbp vbn vcn vcp vref s1 s2 gn1 gn2 sen1 sen2}
    read_block core_array {vss inp inn outp outn csp csn cfp cfn}

    # Start the top cell
    if {[cellname list exists core]} {
        cellname delete core
    }
    cellname create core
    load core

    # Stack booster_p over the amplifier and booster_n under it
    lassign [dict get $blocks ota_main box] ox1 oy1 ox2 oy2
    lassign [dict get $blocks booster_p box] px1 py1 px2 py2
    lassign [dict get $blocks booster_n box] nx1 ny1 nx2 ny2
    place ota_main 0 0
    place booster_p 0 [expr {$oy2 + $booster_gap - $py1}]
    place booster_n 0 [expr {$oy1 - $booster_gap - $ny2}]

    # Put the array right of the amplifier, upside down so its inputs face the amplifier's
    lassign [dict get $blocks core_array box] ax1 ay1 ax2 ay2
    set ota_sum 0.0
    set array_sum 0.0
    foreach net {inp inn outp outn} {
        lassign [dict get $blocks ota_main pins $net] layer x1 y1 x2 y2
        set ota_sum [expr {$ota_sum + $y1 + $y2}]
        lassign [dict get $blocks core_array pins $net] layer x1 y1 x2 y2
        set array_sum [expr {$array_sum - $y1 - $y2}]
    }
    place core_array [expr {$ox2 + $array_gap - $ax1}] [snap_um [expr {($ota_sum - $array_sum) / 8.0}]] 1

    # Wire the stacks
    stack_join ota_main booster_p {f1 f2 gp1 gp2}
    stack_join booster_n ota_main {s1 s2 gn1 gn2}
    sense_join ota_main booster_p booster_p {sen1 gp1 sen2 gp2}
    sense_join booster_n ota_main booster_n {sen1 gn1 sen2 gn2}

    # Wire supplies, biases, the array and ground
    left_wiring
    array_wiring
    plate_wiring

    # Label the core's own ports
    dict for {net spine} $spines {
        lassign $spine layer x1 x2
        label_port $net $layer $x1 [expr {$core_top - 2.0}] $x2 $core_top
    }
    foreach net {inp inn outp outn} {
        lassign [dict get $::core::columns $net] x1 y1 x2 y2
        label_port $net metal3 $x1 $y1 $x2 [expr {$y1 + 1.0}]
    }

    select top cell
    lassign [internal [box values]] x1 y1 x2 y2
    puts [format "core: bounding box %.3f %.3f %.3f %.3f (%.2f by %.2f um)" \
        $x1 $y1 $x2 $y2 [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    select clear
}

core::draw

# Write the GDS into the working folder
gds write core
quit -noprompt
