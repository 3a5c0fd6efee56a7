# Decabo capacitor array

namespace eval core_array {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]

    # netlist the load count is read from, unless set before sourcing
    variable netlist
    if {![info exists netlist]} {
        set netlist [file join $root spice core.spice]
    }

    # unit pitch and the generated unit's shapes about its centre, strip to the right
    variable pitch_x 14.4
    variable pitch_y 13.4
    variable centre_gap 2.0
    variable plate_x 6.52
    variable plate_y 5.79
    variable top_left 6.125
    variable top_right 4.665
    variable top_y 5.395
    variable strip_in 6.02
    variable strip_out 6.5
    variable strip_y 5.73

    # Cs and Cf, rows top to bottom; A and B sit on inp, C and D on inn
    variable pattern {{A B D C} {B A C D} {D C A B} {C D B A}}
    variable bottom_net {A csp B cfp C csn D cfn}

    # bottom-plate buses, top to bottom, and the x of each port on the bottom edge
    variable bus_order {csp csn cfp cfn}
    variable port_x {csp -10.0 csn 10.0 cfp -16.0 cfn 16.0}
    variable bus_pitch 1.6
    variable bus_width 0.8

    # met2 track of each bus, in bus order, as an offset from the unit centre toward its
    # strip, and the via2 stack that drops a plate onto it
    variable track_offset {5.14 5.54 5.94 6.34}
    variable track_width 0.2
    variable via_length 1.48
}

proc core_array::rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc core_array::column_x {column} {
    variable pitch_x
    return [expr {($column - 1.5) * $pitch_x}]
}

# The gap between rows 1 and 2 is widened to hold the input crossing. Rows stay symmetric
# about the centre, so every centroid stays there.
proc core_array::row_y {row} {
    variable pitch_y
    variable centre_gap
    set half [expr {$row <= 1 ? $centre_gap / 2.0 : -$centre_gap / 2.0}]
    return [expr {(1.5 - $row) * $pitch_y + $half}]
}

# Even columns are flipped so that top plates face each other inside a pair.
proc core_array::flipped {column} {
    return [expr {$column % 2 == 0}]
}

proc core_array::place {unit name x y flip} {
    select clear
    if {$flip} {
        getcell $unit h child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    } else {
        getcell $unit child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }
    select cell [instance list self]
    identify $name
    select clear
}

# tie a dummy's top plate to its bottom-plate strip
proc core_array::tie {x y flip} {
    variable top_right
    variable strip_in
    variable top_y
    set side [expr {$flip ? -1 : 1}]
    rect metal4 [expr {$x + $side * $top_right}] [expr {$y - $top_y}] \
        [expr {$x + $side * $strip_in}] [expr {$y + $top_y}]
}

proc core_array::label_port {name layer x1 y1 x2 y2 index} {
    variable pins
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
    lappend pins [list $name $layer $x1 $y1 $x2 $y2]
}

# count the load units of one side in the netlist
proc core_array::load_units {side} {
    variable netlist
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set inside 0
    set count 0
    foreach line [split $text \n] {
        set line [string tolower [string trim $line]]
        if {[regexp {^\.subckt\s+core_array\s} $line]} {
            set inside 1
        } elseif {$inside && [string match .ends* $line]} {
            break
        } elseif {$inside && [regexp "^xco${side}\\d*\\s" $line]} {
            incr count
        }
    }
    return $count
}

proc core_array::draw {} {
    variable netlist
    variable pitch_x
    variable pitch_y
    variable plate_x
    variable plate_y
    variable top_left
    variable top_right
    variable top_y
    variable strip_y
    variable pattern
    variable bottom_net
    variable bus_order
    variable port_x
    variable bus_pitch
    variable bus_width
    variable track_offset
    variable track_width
    variable via_length

    # Count the load capacitors
    set load_count [load_units p]
    if {$load_count != [load_units n] || $load_count < 1} {
        error "core_array: xcop and xcon counts differ or are zero in $netlist"
    }
    set load_rows [expr {($load_count + 1) / 2}]
    puts "core_array: $load_count load units a side in $load_rows rows"

    # Start an empty cell
    if {[cellname list exists core_array]} {
        cellname delete core_array
    }
    cellname create core_array
    load core_array

    # Generate one unit and check its size
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_probe w 11.18 l 11.18 nx 1 ny 1
    set unit [instance list celldef unit_probe]
    select cell unit_probe
    set frame [box values]
    delete
    select clear
    set width [expr {([lindex $frame 2] - [lindex $frame 0]) / 200.0}]
    set height [expr {([lindex $frame 3] - [lindex $frame 1]) / 200.0}]
    if {abs($width - 2 * $plate_x) > 0.001 || abs($height - 2 * $plate_y) > 0.001} {
        error "core_array: generated unit is $width x $height um, not [expr {2 * $plate_x}] x [expr {2 * $plate_y}]"
    }

    # Place Cs and Cf
    array set serial {A 0 B 0 C 0 D 0}
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 4} {incr column} {
            set kind [lindex $pattern $row $column]
            set name x[dict get $bottom_net $kind][incr serial($kind)]
            place $unit $name [column_x $column] [row_y $row] [flipped $column]
        }
    }

    # Place the dummy ring
    set dummy 0
    for {set row -1} {$row <= 4} {incr row} {
        for {set column -1} {$column <= 4} {incr column} {
            if {$row >= 0 && $row <= 3 && $column >= 0 && $column <= 3} continue
            set x [column_x $column]
            set y [row_y $row]
            place $unit xdummy[incr dummy] $x $y [flipped $column]
            tie $x $y [flipped $column]
        }
    }

    # Place Co above the ring, p over columns 0 and 1, n mirrored
    set load_base [expr {[row_y -1] + 16.46}]
    foreach side {p n} inner {1 2} outer {0 3} {
        for {set slot 0} {$slot < 2 * $load_rows} {incr slot} {
            set column [expr {$slot % 2 == 0 ? $inner : $outer}]
            set x [column_x $column]
            set y [expr {$load_base + ($slot / 2) * $pitch_y}]
            if {$slot < $load_count} {
                place $unit xco$side[expr {$slot + 1}] $x $y [flipped $column]
            } else {
                place $unit xdummy[incr dummy] $x $y [flipped $column]
                tie $x $y [flipped $column]
            }
        }
    }
    puts "core_array: placed 16 array units, $dummy dummies and [expr {2 * $load_count}] load units"

    # Join the dummy plates into one vss frame on met3
    set left [expr {[column_x -1] - $plate_x}]
    set right [expr {[column_x 4] + $plate_x}]
    set top [expr {[row_y -1] + $plate_y}]
    set bottom [expr {[row_y 4] - $plate_y}]
    rect metal3 $left $bottom [expr {[column_x -1] + $plate_x}] $top
    rect metal3 [expr {[column_x 4] - $plate_x}] $bottom $right $top
    rect metal3 $left [expr {[row_y -1] - $plate_y}] $right $top
    rect metal3 $left $bottom $right [expr {[row_y 4] + $plate_y}]

    # Join each Co group's bottom plates to the frame
    set load_top [expr {$load_base + ($load_rows - 1) * $pitch_y}]
    foreach sign {-1 1} {
        rect metal3 [expr {$sign * ([column_x 1] + $plate_x)}] $top \
            [expr {$sign * ([column_x 0] - $plate_x)}] [expr {$load_top + $plate_y}]
    }

    # Join each quadrant's top plates on met4
    set inner_x [expr {[column_x 1] + $top_right}]
    set outer_x [expr {[column_x 0] - $top_right}]
    foreach sign {-1 1} {
        foreach row_sign {-1 1} {
            rect metal4 [expr {$sign * $outer_x}] [expr {$row_sign * ([row_y 1] - $top_y)}] \
                [expr {$sign * $inner_x}] [expr {$row_sign * ([row_y 0] + $top_y)}]
        }
    }

    # Cross inp over inn in the centre gap
    # Both nets leave their quadrants through the gap between the two columns of a quadrant,
    # where a Cs and a Cf plate sit on either side, and run the full width of the centre gap
    # past Cs and Cf plates of both halves alike, so the crossing adds the same parasitic to
    # Cs as to Cf. inn runs on met4, inp over it on met5, with its via4 in the gap between top
    # plates because Magic refuses a via4 over the mimcc contact.
    set pair_x [expr {-([column_x 0] + [column_x 1]) / 2.0}]
    set gap_edge [expr {[row_y 1] - $top_y + 0.1}]
    rect metal4 [expr {-$pair_x - 0.6}] -0.4 [expr {$pair_x + 0.6}] 0.4
    rect metal4 [expr {$pair_x - 0.6}] 0.4 [expr {$pair_x + 0.6}] $gap_edge
    rect metal4 [expr {-$pair_x - 0.6}] -$gap_edge [expr {-$pair_x + 0.6}] -0.4
    rect metal5 [expr {-$pair_x - 0.8}] -0.8 [expr {$pair_x + 0.8}] 0.8
    rect metal5 [expr {-$pair_x - 0.8}] -0.8 [expr {-$pair_x + 0.8}] [expr {$gap_edge + 1.5}]
    rect metal5 [expr {$pair_x - 0.8}] [expr {-$gap_edge - 1.5}] [expr {$pair_x + 0.8}] 0.8
    rect via4 [expr {-$pair_x - 0.6}] [expr {$gap_edge + 0.1}] [expr {-$pair_x + 0.6}] [expr {$gap_edge + 1.3}]
    rect via4 [expr {$pair_x - 0.6}] [expr {-$gap_edge - 1.3}] [expr {$pair_x + 0.6}] [expr {-$gap_edge - 0.1}]

    # Run inp and inn out to the left edge between rows 0 and 1, and 2 and 3
    set exit_y [expr {([row_y 0] + [row_y 1]) / 2.0}]
    foreach sign {1 -1} {
        rect metal4 $left [expr {$sign * $exit_y - 0.5}] [expr {$outer_x + 0.5}] [expr {$sign * $exit_y + 0.5}]
    }

    # Join each Co group's top plates on met4
    # An odd unit sits alone in the inner column of the last row, so it joins on its own strap.
    set full_rows [expr {$load_count / 2}]
    if {$full_rows > 0} {
        set odd_low [expr {$load_base + ($full_rows - 1) * $pitch_y}]
    } else {
        set odd_low [expr {$load_base - $top_y}]
    }
    foreach sign {-1 1} {
        if {$full_rows > 0} {
            rect metal4 [expr {$sign * $outer_x}] [expr {$load_base - $top_y}] \
                [expr {$sign * $inner_x}] [expr {$load_base + ($full_rows - 1) * $pitch_y + $top_y}]
        }
        if {$load_count % 2} {
            rect metal4 [expr {$sign * ([column_x 1] - $top_left)}] $odd_low \
                [expr {$sign * $inner_x}] [expr {$load_top + $top_y}]
        }
    }

    # Run outp and outn to the left edge in the channel under Co
    # Each tab rises into the inner column, the only one sure to hold a load unit in the first
    # row. In the outer column it could land on a dummy and short the output to vss.
    set outn_y [expr {[row_y -1] + $strip_y + 0.5}]
    set outp_y [expr {$outn_y + 2.0}]
    set tab_y [expr {$load_base - $top_y + 0.5}]
    set tab_left [expr {[column_x 1] - $top_left}]
    set tab_right [expr {$tab_left + 2.0}]
    rect metal4 $left $outp_y $tab_right [expr {$outp_y + 1.0}]
    rect metal4 $tab_left $outp_y $tab_right $tab_y
    rect metal4 $left $outn_y [expr {-$tab_left}] [expr {$outn_y + 1.0}]
    rect metal4 [expr {-$tab_right}] $outn_y [expr {-$tab_left}] $tab_y

    # Run the bottom-plate tracks down every column
    # Every column carries one met2 track per bus under the free edge of its plates, at the
    # same offset in each column and through the whole array and ring. A unit then has the
    # same four tracks below it and its via2 stack at the same place whatever its row, and as
    # a bus reaches one unit in each column, every bus passes under the input wiring alike.
    # Metals go down before the vias, which would otherwise be painted over.
    set bus_top [expr {$bottom - 1.0}]
    set track_top [row_y -1]
    set half_track [expr {$track_width / 2.0}]
    set vias {}
    for {set column 0} {$column < 4} {incr column} {
        set side [expr {[flipped $column] ? -1 : 1}]
        set index 0
        foreach net $bus_order {
            set x [expr {[column_x $column] + $side * [lindex $track_offset $index]}]
            set low [expr {$bus_top - $index * $bus_pitch - $bus_width}]
            rect metal2 [expr {$x - $half_track}] [expr {$low - 0.03}] [expr {$x + $half_track}] $track_top
            rect metal2 [expr {$x - 0.13}] [expr {$low - 0.03}] [expr {$x + 0.13}] [expr {$low + $bus_width + 0.03}]
            lappend vias via1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] [expr {$low + $bus_width}]
            incr index
        }
    }

    # Drop each Cs and Cf plate onto its own track
    set reach [expr {$via_length / 2.0}]
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 4} {incr column} {
            set net [dict get $bottom_net [lindex $pattern $row $column]]
            set index [lsearch $bus_order $net]
            set side [expr {[flipped $column] ? -1 : 1}]
            set x [expr {[column_x $column] + $side * [lindex $track_offset $index]}]
            set y [row_y $row]
            rect metal2 [expr {$x - 0.14}] [expr {$y - $reach - 0.045}] [expr {$x + 0.14}] [expr {$y + $reach + 0.045}]
            lappend vias via2 [expr {$x - 0.14}] [expr {$y - $reach}] [expr {$x + 0.14}] [expr {$y + $reach}]
        }
    }

    # Draw the buses and their port stubs
    set edge [expr {$bus_top - [llength $bus_order] * $bus_pitch - 0.4}]
    set bus_end [expr {[column_x 3] + [lindex $track_offset end] + 0.5}]
    set index 0
    foreach net $bus_order {
        set low [expr {$bus_top - $index * $bus_pitch - $bus_width}]
        set x [dict get $port_x $net]
        rect metal1 -$bus_end $low $bus_end [expr {$low + $bus_width}]
        rect metal2 [expr {$x - 0.5}] $edge [expr {$x + 0.5}] [expr {$low + $bus_width}]
        lappend vias via1 [expr {$x - 0.45}] $low [expr {$x + 0.45}] [expr {$low + $bus_width}]
        incr index
    }
    foreach {layer x1 y1 x2 y2} $vias {
        rect $layer $x1 $y1 $x2 $y2
    }

    # Bring vss down from the frame between the inner tracks
    rect metal3 -0.6 $edge 0.6 $bottom

    # Label the ports in subcircuit order
    variable pins {}
    label_port vss metal3 -0.6 $edge 0.6 [expr {$edge + 1.0}] 1
    label_port inp metal4 $left [expr {$exit_y - 0.5}] [expr {$left + 1.0}] [expr {$exit_y + 0.5}] 2
    label_port inn metal4 $left [expr {-$exit_y - 0.5}] [expr {$left + 1.0}] [expr {-$exit_y + 0.5}] 3
    label_port outp metal4 $left $outp_y [expr {$left + 1.0}] [expr {$outp_y + 1.0}] 4
    label_port outn metal4 $left $outn_y [expr {$left + 1.0}] [expr {$outn_y + 1.0}] 5
    set index 6
    foreach net {csp csn cfp cfn} {
        set x [dict get $port_x $net]
        label_port $net metal2 [expr {$x - 0.5}] $edge [expr {$x + 0.5}] [expr {$edge + 1.0}] $index
        incr index
    }

    # Report the outline and the pins
    select top cell
    set bounds [lmap value [box values] {format %.3f [expr {$value / 200.0}]}]
    select clear
    puts "core_array: bounding box $bounds um"
    foreach pin $pins {
        lassign $pin name layer x1 y1 x2 y2
        puts [format "core_array: pin %-4s %s %.3f %.3f %.3f %.3f um" $name $layer $x1 $y1 $x2 $y2]
    }
}

core_array::draw
