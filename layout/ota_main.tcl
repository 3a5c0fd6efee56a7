# Main amplifier layout

source [file join [file dirname [file normalize [info script]]] pieces.tcl]

namespace eval ota_main {
    namespace import ::pieces::*
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    variable netlist [file join $root build xschem ota_main.spice]

    # Terminals as wired below (drain gate source body)
    variable wiring {
        M1 {f1 inp tail vss}    M2 {f2 inn tail vss}
        M3 {f1 vbp vdd vdd}     M4 {f2 vbp vdd vdd}
        M5 {outp gp1 f1 vdd}    M6 {outn gp2 f2 vdd}
        M7 {outp gn1 s1 vss}    M8 {outn gn2 s2 vss}
        M9 {s1 vbn vss vss}     M10 {s2 vbn vss vss}
        M11 {s1 cmc vss vss}    M12 {s2 cmc vss vss}
        Mt {tail vbn vss vss}
    }
    variable ports {vdd vss inp inn outp outn cmc vbp vbn gn1 gn2 gp1 gp2 s1 s2 f1 f2}

    # Floorplan pitches (um)
    variable piece_gap 0.6
    variable axis_gap 1.0
    variable space 0.4
    variable gate_zone 0.8
    variable poly_zone 0.2
    variable bar_height 0.54
    variable tap_height 0.5
    variable ring_width 0.6
    variable ring_space 0.6
    variable well_margin 0.18
    variable well_gap 1.0
    variable edge_space 1.0
    variable slot_gap 0.4
    variable slot_inset 0.12
    variable slot_max 2.5
    variable track_height 0.56
    variable out_height 1.0
    variable strap_width 1.0
    variable pin_width 1.5
    variable dummy_fingers 2

    # Straps run in three lanes a side of the axis
    variable lane_a 1.3
    variable lane_b 3.1
    variable lane_c 4.9

    variable devices
    variable pieces
    variable metal2
    variable drawn
}

# Register metal2 by net, so straps can find their vias
proc ota_main::m2 {net x1 y1 x2 y2} {
    variable metal2
    rect metal2 $x1 $y1 $x2 $y2
    lappend metal2 [list $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# Metal3 with via2 onto every metal2 of the same net underneath
proc ota_main::m3 {net x1 y1 x2 y2} {
    variable metal2
    set inset 0.06
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    rect metal3 $left $bottom $right $top
    set count 0
    set crossed 0
    foreach shape $metal2 {
        lassign $shape shape_net sx1 sy1 sx2 sy2
        if {$shape_net ne $net} continue
        if {$sy1 < $top && $sy2 > $bottom} {
            incr crossed
        }
        set vx1 [expr {max($left, $sx1) + $inset}]
        set vx2 [expr {min($right, $sx2) - $inset}]
        set vy1 [expr {max($bottom, $sy1) + $inset}]
        set vy2 [expr {min($top, $sy2) - $inset}]
        if {$vx2 - $vx1 < 0.28 || $vy2 - $vy1 < 0.28} continue
        rect via2 $vx1 $vy1 $vx2 $vy2
        incr count
    }
    return [list $count $crossed]
}

# Vertical strap on a lane, which must land on every wire of its net it crosses
proc ota_main::strap {net x top bottom {minimum 2}} {
    variable strap_width
    set half [expr {$strap_width / 2.0}]
    lassign [m3 $net [expr {$x - $half}] $bottom [expr {$x + $half}] $top] count crossed
    if {$count < $minimum || $count < $crossed} {
        error "strap $net at x = $x lands on $count of $crossed wire(s)"
    }
}

proc ota_main::pin {name layer x1 y1 x2 y2} {
    variable ports
    set_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
    puts [format "ota_main: pin %-5s %-7s %8.3f %8.3f %8.3f %8.3f" \
        $name $layer [snap_um $x1] [snap_um $y1] [snap_um $x2] [snap_um $y2]]
}

# Read the amplifier's devices from the schematic netlist
proc ota_main::read_netlist {} {
    variable netlist
    variable devices
    variable wiring
    if {![file exists $netlist]} {
        error "no netlist at $netlist (run make netlists)"
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text

    set devices [dict create]
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq "ota_main"}]
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $line]} break
        if {![regexp -nocase {^x(m\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} \
                $line -> name drain gate source body model params]} continue
        set name [string toupper [string index $name 0]][string range $name 1 end]
        set values [dict create]
        foreach key {W L nf} {
            if {![regexp -nocase "(?:^|\\s)$key=(\[0-9.eE+-\]+)(u?)(?:\\s|\$)" $params -> number suffix]} {
                error "$name has no plain $key in the netlist"
            }
            dict set values $key $number
        }
        if {[regexp -nocase {(?:^|\s)m=(\S+)} $params -> multiplier] && $multiplier != 1} {
            error "$name has m=$multiplier, which the layout does not draw"
        }
        dict set devices $name [dict create model $model terminals [list $drain $gate $source $body] \
            W [dict get $values W] L [dict get $values L] nf [expr {int([dict get $values nf])}]]
    }
    if {[dict size $devices] != [dict size $wiring]} {
        error "ota_main holds [dict size $devices] devices, the layout draws [dict size $wiring]"
    }
    dict for {name terminals} $wiring {
        if {![dict exists $devices $name]} {
            error "$name is missing from the netlist"
        }
        set found [dict get $devices $name terminals]
        if {$found ne $terminals} {
            error "$name is wired to {$found} in the netlist, the layout draws {$terminals}"
        }
        set nf [dict get $devices $name nf]
        set finger [expr {double([dict get $devices $name W]) / $nf}]
        dict set devices $name finger $finger
        puts [format "ota_main: %-3s %-28s W %7.2f L %5.2f nf %3d (w %.3f a finger)" $name \
            [dict get $devices $name model] [dict get $devices $name W] \
            [dict get $devices $name L] $nf $finger]
    }
}

# Split fingers into pieces
proc ota_main::split_fingers {nf count} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [expr {($nf * ($i + 1)) / $count - ($nf * $i) / $count}]
    }
    return $result
}

# Piece order of an interdigitated pair, common centroid about the axis
proc ota_main::pattern {nf} {
    if {$nf % 4 == 0 && $nf >= 8} {
        return {A B B A B A A B}
    } elseif {$nf % 2 == 0} {
        return {A B B A}
    }
    return {A B}
}

# Pieces of one cross-quad row, dummies at the ends
proc ota_main::quad_specs {items nf} {
    variable dummy_fingers
    return [lmap item $items {
        list {*}$item [expr {[string match D* [lindex $item 1]] ? $dummy_fingers : $nf}] 0
    }]
}

# Pieces of an interdigitated pair with a dummy at each end
proc ota_main::pair_specs {first second} {
    variable devices
    variable dummy_fingers
    set nf [dict get $devices $first nf]
    if {[dict get $devices $second nf] != $nf} {
        error "$first and $second differ in nf"
    }
    set order [pattern $nf]
    set fingers [split_fingers $nf [expr {[llength $order] / 2}]]
    set specs [list [list DL$first D$first $dummy_fingers 0]]
    set count [dict create A 0 B 0]
    foreach letter $order {
        set device [expr {$letter eq "A" ? $first : $second}]
        set index [dict get $count $letter]
        dict incr count $letter
        lappend specs [list ${device}_$index $device [lindex $fingers $index] 0]
    }
    lappend specs [list DR$first D$first $dummy_fingers 0]
    return $specs
}

# Build one row of pieces, given as {name device fingers flip} in order
proc ota_main::row {label layout specs top side rail} {
    variable devices
    variable wiring
    variable piece_gap
    variable axis_gap
    variable pieces
    puts "ota_main: placing $label"

    set made {}
    foreach spec $specs {
        lassign $spec name device nf flip
        set source_device $device
        if {[string match D* $device]} {
            set source_device [string range $device 1 end]
        }
        set info [dict get $devices $source_device]
        set piece [generate $name [dict get $info model] [dict get $info finger] \
            [dict get $info L] $nf $side $flip]
        if {[string match D* $device]} {
            dict set piece device {}
            dict set piece drain $rail
            dict set piece source $rail
            dict set piece gate $rail
            dict set piece dummy 1
        } else {
            lassign [dict get $wiring $device] drain gate source
            dict set piece device $device
            dict set piece drain $drain
            dict set piece source $source
            dict set piece gate $gate
            dict set piece dummy 0
        }
        lappend made $piece
    }

    # Positions along the row
    set placed {}
    if {$layout eq "split"} {
        lassign $made left_piece right_piece
        lappend placed [place $left_piece \
            [expr {-$axis_gap / 2.0 - [dict get $left_piece width]}] $top]
        lappend placed [place $right_piece [expr {$axis_gap / 2.0}] $top]
    } else {
        set total [expr {$piece_gap * ([llength $made] - 1)}]
        foreach piece $made {
            set total [expr {$total + [dict get $piece width]}]
        }
        set x [expr {-$total / 2.0}]
        foreach piece $made {
            lappend placed [place $piece $x $top]
            set x [expr {$x + [dict get $piece width] + $piece_gap}]
        }
    }
    foreach piece $placed {
        lappend pieces $piece
    }
    set bottom [lindex [dict get [lindex $placed 0] diff] 1]
    return [dict create label $label pieces $placed top $top bottom $bottom side $side \
        rail $rail layout $layout]
}

# Gate bar over one piece's poly contacts
proc ota_main::bar {piece side} {
    variable bar_height
    lassign [dict get $piece poly] px1 py1 px2 py2
    set x1 [expr {$px1 - 0.06}]
    set x2 [expr {$px2 + 0.06}]
    if {$side eq "n"} {
        return [list $x1 [expr {$py1 - 0.03}] $x2 [expr {$py1 - 0.03 + $bar_height}]]
    }
    return [list $x1 [expr {$py2 + 0.03 - $bar_height}] $x2 [expr {$py2 + 0.03}]]
}

# Check that a gate bar stays inside its reserved zone
proc ota_main::check_bar {row bar} {
    variable gate_zone
    lassign $bar x1 y1 x2 y2
    if {[dict get $row side] eq "n"} {
        set reach [expr {$y2 - [dict get $row top]}]
    } else {
        set reach [expr {[dict get $row bottom] - $y1}]
    }
    if {$reach > $gate_zone} {
        error "[dict get $row label]: gate bar reaches $reach um past the diffusion"
    }
}

# Strap slots over a row, with via1 on every stripe of the slot's net
proc ota_main::slots {row roles rail_left rail_right {cover 0.0}} {
    variable slot_gap
    variable slot_inset
    variable slot_max
    variable piece_gap
    set top [expr {[dict get $row top] - $slot_inset}]
    set bottom [expr {[dict get $row bottom] + $slot_inset}]
    set height [expr {$top - $bottom}]

    set repeat [expr {max(1, int(($height + $slot_gap) / ([llength $roles] * (1.4 + $slot_gap))))}]
    set list {}
    for {set i 0} {$i < $repeat} {incr i} {
        lappend list {*}$roles
    }
    set count [llength $list]
    set width [expr {min($slot_max, ($height - ($count - 1) * $slot_gap) / $count)}]
    if {$width < 0.6} {
        error "[dict get $row label]: fingers too short for $count strap slots"
    }
    set step [expr {$count > 1 ? ($height - $width) / ($count - 1) : 0}]

    set pieces [dict get $row pieces]
    set last [expr {[llength $pieces] - 1}]
    set rail [dict get $row rail]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set role [lindex $list $i]
        set y2 [expr {$top - $i * $step}]
        set y1 [expr {$y2 - $width}]

        # Net of this slot over each piece
        set nets {}
        foreach piece $pieces {
            if {[dict get $piece dummy]} {
                lappend nets $rail
            } elseif {$role eq "@drain"} {
                lappend nets [dict get $piece drain]
            } elseif {$role eq "@source"} {
                lappend nets [dict get $piece source]
            } else {
                lappend nets $role
            }
        }

        # Merge neighbours on one net into one segment
        set start 0
        for {set j 0} {$j <= $last} {incr j} {
            set net [lindex $nets $j]
            if {$j < $last && [lindex $nets [expr {$j + 1}]] eq $net} continue
            set x1 [expr {[lindex [dict get [lindex $pieces $start] diff] 0] - 0.1}]
            set x2 [expr {[lindex [dict get [lindex $pieces $j] diff] 2] + 0.1}]
            if {$net eq $rail && $start == 0 && $rail_left ne ""} {
                set x1 $rail_left
            }
            if {$net eq $rail && $j == $last && $rail_right ne ""} {
                set x2 $rail_right
            }

            # Reach the lanes even when the piece is narrow
            if {$start == 0} {
                set x1 [expr {min($x1, -$cover)}]
            }
            if {$j == $last} {
                set x2 [expr {max($x2, $cover)}]
            }
            m2 $net $x1 $y1 $x2 $y2
            lappend result [list $net $x1 $y1 $x2 $y2]
            set start [expr {$j + 1}]
        }

        # Via1 from each stripe of the same net
        foreach piece $pieces net $nets {
            foreach stripe [dict get $piece stripes] {
                lassign $stripe x stripe_net
                if {$stripe_net ne $net} continue
                rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.06}] \
                    [expr {$x + 0.13}] [expr {$y2 - 0.06}]
            }
        }
    }
    return $result
}

proc ota_main::ring {kind x1 y1 x2 y2} {
    variable ring_width
    tap $kind $x1 $y1 $x2 [expr {$y1 + $ring_width}] 1
    tap $kind $x1 [expr {$y2 - $ring_width}] $x2 $y2 1
    tap $kind $x1 $y1 [expr {$x1 + $ring_width}] $y2 1
    tap $kind [expr {$x2 - $ring_width}] $y1 $x2 $y2 1
}

# Via1 where a rail segment crosses a ring side
proc ota_main::ring_vias {segments rail ring_inner} {
    variable ring_width
    foreach segment $segments {
        lassign $segment net x1 y1 x2 y2
        if {$net ne $rail} continue
        foreach side {-1 1} {
            set inner [expr {$side * $ring_inner}]
            set outer [expr {$side * ($ring_inner + $ring_width)}]
            set left [expr {min($inner, $outer)}]
            set right [expr {max($inner, $outer)}]
            if {$x1 <= $left && $x2 >= $right} {
                rect via1 [expr {$left + 0.1}] [expr {$y1 + 0.1}] \
                    [expr {$right - 0.1}] [expr {$y2 - 0.1}]
            }
        }
    }
}

# Gate bar of every active piece joined into one, with metal2 to the left edge
proc ota_main::common_gate {row net edge} {
    set bars {}
    foreach piece [dict get $row pieces] {
        if {[dict get $piece dummy]} continue
        set bar [bar $piece [dict get $row side]]
        check_bar $row $bar
        lappend bars $bar
    }
    lassign [lindex $bars 0] x1 y1
    set x2 [lindex $bars end 2]
    set y2 [lindex $bars 0 3]
    rect metal1 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x1 + 0.6}] [expr {$y2 - 0.1}]
    m2 $net $edge $y1 [expr {$x1 + 0.7}] $y2
    return [list $x1 $y1 $x2 $y2]
}

# Dummy gate bars run out to the ring
proc ota_main::dummy_gates {row ring_inner} {
    variable ring_width
    foreach piece [dict get $row pieces] {
        if {![dict get $piece dummy]} continue
        lassign [bar $piece [dict get $row side]] x1 y1 x2 y2
        if {$x1 < 0} {
            set x1 [expr {-$ring_inner - $ring_width / 2.0}]
        } else {
            set x2 [expr {$ring_inner + $ring_width / 2.0}]
        }
        rect metal1 $x1 $y1 $x2 $y2
    }
}

# Via stack from a gate bar up to metal3
proc ota_main::gate_stack {net bar x} {
    lassign $bar x1 y1 x2 y2
    rect via1 [expr {$x - 0.3}] [expr {$y1 + 0.1}] [expr {$x + 0.3}] [expr {$y2 - 0.1}]
    m2 $net [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
}

# Topmost and lowest metal2 of a net inside a y range
proc ota_main::reach {net top bottom} {
    variable metal2
    set high {}
    set low {}
    foreach shape $metal2 {
        lassign $shape shape_net x1 y1 x2 y2
        if {$shape_net ne $net || $y2 > $top || $y1 < $bottom} continue
        if {$high eq "" || $y2 > $high} {set high $y2}
        if {$low eq "" || $y1 < $low} {set low $y1}
    }
    return [list $high $low]
}

proc ota_main::draw {} {
    variable devices
    variable pieces
    variable metal2
    variable space
    variable gate_zone
    variable poly_zone
    variable tap_height
    variable ring_width
    variable ring_space
    variable well_margin
    variable well_gap
    variable edge_space
    variable track_height
    variable out_height
    variable strap_width
    variable pin_width
    variable dummy_fingers
    variable lane_a
    variable lane_b
    variable lane_c

    set pieces {}
    set metal2 {}
    read_netlist
    load ota_main

    # Check the input pair splits into four
    foreach device {M1 M2} {
        if {[dict get $devices $device nf] % 4 != 0} {
            error "$device nf [dict get $devices $device nf] is not a multiple of 4"
        }
    }

    # Place the top sources
    set y [expr {-$well_margin - $ring_width - $ring_space - $gate_zone}]
    set row_sources [row "top sources M3/M4" inter [pair_specs M3 M4] $y n vdd]

    # Place the PMOS cascodes
    set y [expr {[dict get $row_sources bottom] - $poly_zone - $space}]
    set tap_ptop $y
    set y [expr {$y - $tap_height - $space - $gate_zone}]
    set specs [list [list M5_0 M5 [dict get $devices M5 nf] 0] \
        [list M6_0 M6 [dict get $devices M6 nf] 1]]
    set row_pcas [row "PMOS cascodes M5/M6" split $specs $y n vdd]

    # Close the n-well
    set nring_top [expr {[dict get $row_pcas bottom] - $poly_zone - $space}]
    set nring_bottom [expr {$nring_top - $ring_width}]
    set well_bottom [expr {$nring_bottom - $well_margin}]

    # Place the input cross-quad
    set pring_top [expr {$well_bottom - $well_gap}]
    set far_top [expr {$pring_top - $ring_width - $space}]
    set y [expr {$far_top - $track_height - $space - $gate_zone}]
    set nf [expr {[dict get $devices M1 nf] / 4}]
    set quad_top {{DQ0 DM1} {M1_0 M1} {M2_0 M2} {M2_1 M2} {M1_1 M1} {DQ1 DM1}}
    set quad_bottom {{DQ2 DM1} {M2_2 M2} {M1_2 M1} {M1_3 M1} {M2_3 M2} {DQ3 DM1}}
    set row_quad1 [row "input pair, upper half" inter [quad_specs $quad_top $nf] $y n vss]
    set y [expr {[dict get $row_quad1 bottom] - $poly_zone - $space}]
    set tap_quad $y
    set y [expr {$y - $tap_height - $space - $poly_zone}]
    set row_quad2 [row "input pair, lower half" inter [quad_specs $quad_bottom $nf] $y s vss]
    set far2_top [expr {[dict get $row_quad2 bottom] - $gate_zone - $space}]

    # Place the tail
    set y [expr {$far2_top - $track_height - $space}]
    set tap_tail $y
    set y [expr {$y - $tap_height - $space - $poly_zone}]
    set specs [list [list Mt_0 Mt [dict get $devices Mt nf] 0]]
    set row_tail [row "tail Mt" inter $specs $y s vss]

    # Output channel under the tail
    set outp_top [expr {[dict get $row_tail bottom] - $gate_zone - $space}]
    set outn_top [expr {$outp_top - $out_height - $space}]
    set y [expr {$outn_top - $out_height - $space}]
    set tap_out $y

    # Place the NMOS cascodes
    set y [expr {$y - $tap_height - $space - $poly_zone}]
    set specs [list [list M7_0 M7 [dict get $devices M7 nf] 0] \
        [list M8_0 M8 [dict get $devices M8 nf] 1]]
    set row_ncas [row "NMOS cascodes M7/M8" split $specs $y s vss]

    # Place the sinks, one row a pair
    set y [expr {[dict get $row_ncas bottom] - $gate_zone - $space}]
    set tap_ncas $y
    set y [expr {$y - $tap_height - $space - $gate_zone}]
    set row_sink1 [row "sinks M9/M10" inter [pair_specs M9 M10] $y n vss]
    set y [expr {[dict get $row_sink1 bottom] - $poly_zone - $space}]
    set tap_sinks $y
    set y [expr {$y - $tap_height - $space - $poly_zone}]
    set row_sink2 [row "sinks M11/M12" inter [pair_specs M11 M12] $y s vss]
    set sink_rows [list $row_sink1 $row_sink2]
    set pring_bottom [expr {[dict get $row_sink2 bottom] - $gate_zone - $ring_space}]
    set bottom [expr {$pring_bottom - $ring_width - $well_margin}]

    # Outline from the widest row
    set half 0.0
    foreach piece $pieces {
        lassign [dict get $piece diff] x1 y1 x2
        set half [expr {max($half, abs($x1), abs($x2))}]
    }
    set ring_inner [snap_um [expr {$half + $edge_space}]]
    set ring_outer [expr {$ring_inner + $ring_width}]
    set edge [expr {$ring_outer + $well_margin}]
    set top 0.0

    # Draw the n-well and its ring
    puts "ota_main: drawing wells, rings and taps"
    rect nwell [expr {-$edge}] $well_bottom $edge $top
    ring n [expr {-$ring_outer}] $nring_bottom $ring_outer [expr {$top - $well_margin}]
    tap n [expr {-$ring_outer}] [expr {$tap_ptop - $tap_height}] $ring_outer $tap_ptop

    # Draw the p-tap ring and stripes
    ring p [expr {-$ring_outer}] [expr {$pring_bottom - $ring_width}] $ring_outer $pring_top
    foreach y [list $tap_quad $tap_tail $tap_out $tap_ncas $tap_sinks] {
        tap p [expr {-$ring_outer}] [expr {$y - $tap_height}] $ring_outer $y
    }

    # Strap the top sources
    puts "ota_main: strapping sources and drains"
    set segments [slots $row_sources {f1 vdd f2} [expr {-$edge}] $ring_outer]
    ring_vias $segments vdd $ring_inner

    # Strap the PMOS cascodes
    set cover [expr {$lane_c + $strap_width / 2.0 + 0.2}]
    slots $row_pcas {@source @drain} {} {} $cover

    # Strap the input pair
    set segments [slots $row_quad1 {f1 tail f2} [expr {-$ring_outer}] $ring_outer]
    ring_vias $segments vss $ring_inner
    set segments [slots $row_quad2 {f2 tail f1} [expr {-$ring_outer}] $ring_outer]
    ring_vias $segments vss $ring_inner

    # Strap the tail
    set segments [slots $row_tail {@drain @source} [expr {-$edge}] $ring_outer \
        [expr {$lane_b + $strap_width / 2.0 + 0.2}]]
    ring_vias $segments vss $ring_inner

    # Strap the NMOS cascodes
    slots $row_ncas {@drain @source} {} {} $cover

    # Strap the sinks
    foreach sink_row $sink_rows {
        set segments [slots $sink_row {s1 vss s2} [expr {-$edge}] $ring_outer]
        ring_vias $segments vss $ring_inner
    }

    # Draw the gates
    puts "ota_main: drawing gates"
    foreach row [list $row_sources $row_quad1 $row_quad2 {*}$sink_rows] {
        dummy_gates $row $ring_inner
    }
    set vbp_bar [common_gate $row_sources vbp [expr {-$edge}]]
    set vbn_bar [common_gate $row_tail vbn [expr {-$edge}]]
    set vbn2_bar [common_gate $row_sink1 vbn [expr {-$edge}]]
    set cmc_bar [common_gate $row_sink2 cmc [expr {-$edge}]]

    # Cascode gates reach metal3 on lane b
    foreach row [list $row_pcas $row_ncas] {
        foreach piece [dict get $row pieces] {
            set bar [bar $piece [dict get $row side]]
            check_bar $row $bar
            lassign $bar x1 y1 x2 y2
            set reach [expr {$lane_b + 0.6}]
            if {$x1 < 0} {
                set x1 [expr {min($x1, -$reach)}]
                set x [expr {-$lane_b}]
            } else {
                set x2 [expr {max($x2, $reach)}]
                set x $lane_b
            }
            set bar [list $x1 $y1 $x2 $y2]
            rect metal1 {*}$bar
            gate_stack [dict get $piece gate] $bar $x
        }
    }

    # Input gates: near track over the bars, far track beyond
    set quad_left {}
    foreach {row near far far_top} [list $row_quad1 inp inn $far_top $row_quad2 inn inp $far2_top] {
        set first [lindex [bar [lindex [dict get $row pieces] 1] [dict get $row side]] 0]
        set far_y2 $far_top
        set far_y1 [expr {$far_top - $track_height}]
        foreach piece [dict get $row pieces] {
            if {[dict get $piece dummy]} continue
            set bar [bar $piece [dict get $row side]]
            check_bar $row $bar
            rect metal1 {*}$bar
            lassign $bar x1 y1 x2 y2
            set middle [expr {($x1 + $x2) / 2.0}]
            if {[dict get $piece gate] eq $near} {
                rect via1 [expr {$middle - 0.3}] [expr {$y1 + 0.1}] \
                    [expr {$middle + 0.3}] [expr {$y2 - 0.1}]
            } else {
                rect metal1 [expr {$middle - 0.2}] [expr {min($y1, $far_y1)}] \
                    [expr {$middle + 0.2}] [expr {max($y2, $far_y2)}]
                rect via1 [expr {$middle - 0.2}] [expr {$far_y1 + 0.1}] \
                    [expr {$middle + 0.2}] [expr {$far_y2 - 0.1}]
            }
        }
        lassign [bar [lindex [dict get $row pieces] 1] [dict get $row side]] x1 y1 x2 y2
        m2 $near $first $y1 $edge $y2
        m2 $far $first $far_y1 $edge $far_y2
        lappend quad_tracks [list $near $y1 $y2] [list $far $far_y1 $far_y2]
    }

    # Output tracks run to the right edge
    m2 outp [expr {-$lane_c - $strap_width}] [expr {$outp_top - $out_height}] $edge $outp_top
    m2 outn [expr {-$lane_c - $strap_width}] [expr {$outn_top - $out_height}] $edge $outn_top

    # Vertical straps, mirrored about the axis
    puts "ota_main: drawing straps"
    foreach {side f gp out s gn} {-1 f1 gp1 outp s1 gn1 1 f2 gp2 outn s2 gn2} {
        strap $f [expr {$side * $lane_a}] $top [lindex [reach $f [dict get $row_quad1 top] $bottom] 1]
        strap $gp [expr {$side * $lane_b}] $top [lindex [reach $gp [dict get $row_sources bottom] $bottom] 1] 1
        strap tail [expr {$side * $lane_b}] [lindex [reach tail $top $bottom] 0] \
            [lindex [reach tail $top $bottom] 1]
        strap $out [expr {$side * $lane_c}] [lindex [reach $out $top $bottom] 0] \
            [lindex [reach $out $top $bottom] 1]
        strap $s [expr {$side * $lane_a}] [lindex [reach $s $top $bottom] 0] $bottom
        strap $gn [expr {$side * $lane_b}] [lindex [reach $gn $top $bottom] 0] $bottom 1
    }

    # Link the input tracks beyond the quad
    set quad_right [lindex [dict get [lindex [dict get $row_quad1 pieces] end] diff] 2]
    set x [expr {$quad_right + 1.5}]
    foreach net {inp inn} {
        lassign [reach $net $pring_top [dict get $row_tail top]] high low
        strap $net $x $high $low
        set x [expr {$x + $strap_width + 0.8}]
    }

    # Link the two bias gates near the left edge
    set x [expr {-$edge + $pin_width + 0.8 + $strap_width / 2.0}]
    strap vbn $x [lindex $vbn_bar 3] [lindex $vbn2_bar 1]

    # Supply pins on the left edge
    m3 vdd [expr {-$edge}] [dict get $row_sources bottom] [expr {-$edge + $pin_width}] \
        [dict get $row_sources top]
    m3 vss [expr {-$edge}] [dict get $row_sink2 bottom] [expr {-$edge + $pin_width}] \
        [dict get $row_tail top]

    # Label the ports
    puts "ota_main: labelling ports"
    pin vdd metal3 [expr {-$edge}] [dict get $row_sources bottom] [expr {-$edge + $pin_width}] \
        [dict get $row_sources top]
    pin vss metal3 [expr {-$edge}] [dict get $row_sink2 bottom] [expr {-$edge + $pin_width}] \
        [dict get $row_tail top]
    pin vbp metal2 [expr {-$edge}] [lindex $vbp_bar 1] [expr {-$edge + 1.0}] [lindex $vbp_bar 3]
    pin vbn metal2 [expr {-$edge}] [lindex $vbn_bar 1] [expr {-$edge + 1.0}] [lindex $vbn_bar 3]
    pin cmc metal2 [expr {-$edge}] [lindex $cmc_bar 1] [expr {-$edge + 1.0}] [lindex $cmc_bar 3]
    foreach track [lrange $quad_tracks 0 1] {
        lassign $track net y1 y2
        pin $net metal2 [expr {$edge - 1.0}] $y1 $edge $y2
    }
    pin outp metal2 [expr {$edge - 1.0}] [expr {$outp_top - $out_height}] $edge $outp_top
    pin outn metal2 [expr {$edge - 1.0}] [expr {$outn_top - $out_height}] $edge $outn_top
    set half [expr {$strap_width / 2.0}]
    foreach {net x} [list f1 [expr {-$lane_a}] f2 $lane_a gp1 [expr {-$lane_b}] gp2 $lane_b] {
        pin $net metal3 [expr {$x - $half}] [expr {$top - 1.0}] [expr {$x + $half}] $top
    }
    foreach {net x} [list s1 [expr {-$lane_a}] s2 $lane_a gn1 [expr {-$lane_b}] gn2 $lane_b] {
        pin $net metal3 [expr {$x - $half}] $bottom [expr {$x + $half}] [expr {$bottom + 1.0}]
    }

    # Compare drawn widths with the netlist
    set drawn [dict create]
    set count_pieces [dict create]
    foreach piece $pieces {
        if {[dict get $piece dummy]} continue
        set device [dict get $piece device]
        if {![dict exists $drawn $device]} {
            dict set drawn $device 0.0
            dict set count_pieces $device 0
        }
        dict set drawn $device [expr {[dict get $drawn $device] \
            + [dict get $piece drawn] * [dict get $piece nf]}]
        dict incr count_pieces $device
    }
    set worst 0.0
    foreach device [lsort -dictionary [dict keys $drawn]] {
        set wanted [dict get $devices $device W]
        set have [dict get $drawn $device]
        set error_pct [expr {100.0 * abs($have - $wanted) / $wanted}]
        puts [format "ota_main: %-3s drawn W %8.3f um, netlist W %8.3f um, %d piece(s), %.3f%%" \
            $device $have $wanted [dict get $count_pieces $device] $error_pct]
        if {$error_pct > 1.0} {
            error "$device drawn width $have um differs from the netlist's $wanted um by more than 1%"
        }
    }

    select top cell
    lassign [internal [box values]] x1 y1 x2 y2
    puts [format "ota_main: bounding box %.3f %.3f %.3f %.3f (%.2f by %.2f um)" \
        $x1 $y1 $x2 $y2 [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    select clear
}

ota_main::draw
