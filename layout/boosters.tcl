# Decabo gain boosters

source [file join [file dirname [file normalize [info script]]] pieces.tcl]

namespace eval boosters {
    namespace import ::pieces::*
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]

    # Both boosters share one topology. Row A holds the sinks, the first cascodes and the
    # common-mode sensor, row B the input pair, its tail, the second cascodes and the loads.
    variable cells {
        booster_n {
            kind_a n kind_b p
            devices {sink Mk cascode_a Mcn cascode_b Mcp}
            nets {
                rail_a vss rail_b vdd fold a mid b out gn in s
                bias_sink vbn bias_cascode_a vcn bias_tail vbp bias_cascode_b vcp
            }
        }
        booster_p {
            kind_a p kind_b n
            devices {sink Mk cascode_a Mcp cascode_b Mcn}
            nets {
                rail_a vdd rail_b vss fold c mid d out gp in f
                bias_sink vbp bias_cascode_a vcp bias_tail vbn bias_cascode_b vcn
            }
        }
    }

    # Terminals by role as wired below (drain gate source body)
    variable wiring {
        sink       {fold bias_sink rail_a rail_a}
        cascode_a  {out bias_cascode_a fold rail_a}
        sense      {rail_b sen ct rail_a}
        reference  {cm vref ct rail_a}
        sense_tail {ct bias_sink rail_a rail_a}
        input      {fold in tl rail_b}
        cascode_b  {out bias_cascode_b mid rail_b}
        load       {mid cm rail_b rail_b}
        tail       {tl bias_tail rail_b rail_b}
        diode      {cm cm rail_b rail_b}
    }
    variable halved {fold mid out in sen ct}
    variable singles {tail diode}

    # Floorplan pitches (um)
    variable piece_gap 0.6
    variable space 0.4
    variable gate_zone 0.8
    variable track_lift 0.2
    variable cover_top 1.45
    variable poly_zone 0.2
    variable bar_height 0.54
    variable ring_width 0.6
    variable well_margin 0.18
    variable well_gap 1.0
    variable edge_space 1.0
    variable line_height 0.5
    variable line_gap 0.3
    variable line_inset 0.12
    variable track_height 0.6
    variable bias_height 1.0
    variable bias_gap 1.0
    variable strap_width 0.6
    variable lane_width 1.0
    variable pin_width 1.5
    variable pin_depth 1.0
    variable dummy_fingers 2
    variable cap_gap 1.6
    variable cap_clear 1.4
    variable m2_space 0.14
    variable m3_space 0.3

    # Pin lanes on the pin edge, one a side of the axis
    variable lane_in 1.3
    variable lane_out 3.1
    variable lane_sen 4.9

    variable cell
    variable names
    variable roles
    variable devices
    variable caps
    variable ports
    variable pieces
    variable metal2
    variable metal3
    variable connected
    variable pins
    variable edge
    variable ring_inner
    variable ring_outer
}

# Map roles to the drawn cell's nets and devices

proc boosters::real {role {side 1}} {
    variable names
    variable halved
    set base $role
    if {[dict exists $names $role]} {
        set base [dict get $names $role]
    }
    if {$role in $halved} {
        return $base$side
    }
    return $base
}

proc boosters::device {role side} {
    variable roles
    switch -- $role {
        sink - cascode_a - cascode_b {return [dict get $roles $role]$side}
        sense {return Mq[expr {2 * $side - 1}]}
        reference {return Mq[expr {2 * $side}]}
        sense_tail {return Mqt$side}
        input {return Mi$side}
        load {return Mu$side}
        tail {return Mt}
        diode {return Md}
    }
}

proc boosters::fingers {role} {
    variable devices
    return [dict get $devices [device $role 1] nf]
}

proc boosters::terminals {role side} {
    variable wiring
    set result {}
    foreach terminal [dict get $wiring $role] {
        lappend result [real $terminal $side]
    }
    return $result
}

# Register metal2 by net, so straps can find their vias
proc boosters::m2 {net x1 y1 x2 y2} {
    variable metal2
    rect metal2 $x1 $y1 $x2 $y2
    lappend metal2 [list $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# Metal3 with via2 onto every metal2 of the same net underneath
proc boosters::m3 {net x1 y1 x2 y2} {
    variable metal2
    variable metal3
    set inset 0.06
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    rect metal3 $left $bottom $right $top
    lappend metal3 [list $net $left $bottom $right $top]
    set count 0
    foreach shape $metal2 {
        lassign $shape shape_net sx1 sy1 sx2 sy2
        if {$shape_net ne $net} continue
        set vx1 [expr {max($left, $sx1) + $inset}]
        set vx2 [expr {min($right, $sx2) - $inset}]
        set vy1 [expr {max($bottom, $sy1) + $inset}]
        set vy2 [expr {min($top, $sy2) - $inset}]
        if {$vx2 - $vx1 < 0.28 || $vy2 - $vy1 < 0.28} continue
        rect via2 $vx1 $vy1 $vx2 $vy2
        incr count
    }
    return $count
}

# Vertical strap, which must land on at least the given number of wires
proc boosters::strap {net x top bottom width {minimum 2}} {
    set half [expr {$width / 2.0}]
    set count [m3 $net [expr {$x - $half}] $bottom [expr {$x + $half}] $top]
    if {$count < $minimum} {
        error "strap $net at x = $x lands on $count wire(s), $minimum wanted"
    }
}

# Span of the metal2 of a net under an x range
proc boosters::reach {net x1 x2} {
    variable metal2
    set high {}
    set low {}
    foreach shape $metal2 {
        lassign $shape shape_net sx1 sy1 sx2 sy2
        if {$shape_net ne $net || $sx2 < $x2 || $sx1 > $x1} continue
        if {$high eq "" || $sy2 > $high} {set high $sy2}
        if {$low eq "" || $sy1 < $low} {set low $sy1}
    }
    if {$high eq ""} {
        error "no metal2 of $net under x = $x1 to $x2"
    }
    return [list $high $low]
}

proc boosters::pin {name layer x1 y1 x2 y2} {
    variable ports
    variable pins
    set_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
    lappend pins [list $name $layer [snap_um [expr {min($x1, $x2)}]] [snap_um [expr {min($y1, $y2)}]] \
        [snap_um [expr {max($x1, $x2)}]] [snap_um [expr {max($y1, $y2)}]]]
}

# Read the booster's devices from the schematic netlist
proc boosters::read_netlist {} {
    variable root
    variable cell
    variable devices
    variable caps
    variable ports
    variable wiring
    variable singles
    set netlist [file join $root build xschem $cell.spice]
    if {![file exists $netlist]} {
        error "no netlist at $netlist (run make netlists)"
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text

    set devices [dict create]
    set caps [dict create]
    set ports {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name port_list]} {
            set inside [expr {$name eq $cell}]
            if {$inside} {
                set ports $port_list
            }
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $line]} break
        if {[regexp -nocase {^x(c\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line \
                -> name top bottom model params]} {
            set name [string toupper [string index $name 0]][string range $name 1 end]
            set values [dict create model $model terminals [list $top $bottom]]
            foreach key {W L} {
                if {![regexp -nocase "(?:^|\\s)$key=(\[0-9.eE+-\]+)(?:\\s|\$)" $params -> number]} {
                    error "$name has no plain $key in the netlist"
                }
                dict set values $key $number
            }
            dict set caps $name $values
            continue
        }
        if {![regexp -nocase {^x(m\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} \
                $line -> name drain gate source body model params]} continue
        set name [string toupper [string index $name 0]][string range $name 1 end]
        set values [dict create]
        foreach key {W L nf} {
            if {![regexp -nocase "(?:^|\\s)$key=(\[0-9.eE+-\]+)(?:\\s|\$)" $params -> number]} {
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

    # Compare the netlist with the wiring drawn here
    set expected 0
    dict for {role terminals} $wiring {
        foreach side [expr {$role in $singles ? {1} : {1 2}}] {
            incr expected
            set name [device $role $side]
            if {![dict exists $devices $name]} {
                error "$name is missing from the netlist"
            }
            set found [dict get $devices $name terminals]
            set drawn [terminals $role $side]
            if {$found ne $drawn} {
                error "$name is wired to {$found} in the netlist, the layout draws {$drawn}"
            }
            dict set devices $name role $role
        }
    }
    if {[dict size $devices] != $expected} {
        error "$cell holds [dict size $devices] transistors, the layout draws $expected"
    }
    foreach side {1 2} {
        set name Cb$side
        if {![dict exists $caps $name]} {
            error "$name is missing from the netlist"
        }
        set drawn [list [real out $side] [real rail_a]]
        set found [dict get $caps $name terminals]
        if {$found ne $drawn} {
            error "$name is wired to {$found} in the netlist, the layout draws {$drawn}"
        }
    }
    if {[dict size $caps] != 2} {
        error "$cell holds [dict size $caps] capacitors, the layout draws 2"
    }

    # Work out the finger widths and check that the halves match
    dict for {name info} $devices {
        set nf [dict get $info nf]
        set finger [expr {double([dict get $info W]) / $nf}]
        dict set devices $name finger $finger
        puts [format "%s: %-5s %-28s W %7.2f L %5.2f nf %3d (w %.3f a finger)" $cell $name \
            [dict get $info model] [dict get $info W] [dict get $info L] $nf $finger]
    }
    dict for {role terminals} $wiring {
        if {$role in $singles} continue
        set first [dict get $devices [device $role 1]]
        set second [dict get $devices [device $role 2]]
        foreach key {model W L nf} {
            if {[dict get $first $key] ne [dict get $second $key]} {
                error "[device $role 1] and [device $role 2] differ in $key"
            }
        }
    }
    foreach key {W L} {
        if {[dict get $caps Cb1 $key] != [dict get $caps Cb2 $key]} {
            error "Cb1 and Cb2 differ in $key"
        }
    }
    if {[fingers tail] % 2 != 0} {
        error "Mt nf [fingers tail] is odd and cannot be split about the axis"
    }
    if {[fingers input] % 2 != 0} {
        error "Mi1 nf [fingers input] is odd and cannot be split into two pieces"
    }
}

# Mirror the left half of a row, given as {name role fingers flip ?side?} outside in. A piece
# with its own side keeps that side in the mirror.
proc boosters::mirror {left {centre {}}} {
    set specs {}
    foreach spec [concat $left $centre] {
        lassign $spec name role nf flip side
        if {$side eq ""} {
            set side 1
        }
        lappend specs [list $name $role $side $nf $flip]
    }
    foreach spec [lreverse $left] {
        lassign $spec name role nf flip side
        if {$side eq ""} {
            set side 2
        }
        if {[string match *_0 $name]} {
            set name [string range $name 0 end-1]1
        } else {
            set name [device $role 2]
        }
        lappend specs [list $name $role $side $nf [expr {!$flip}]]
    }
    return $specs
}

# Build one row of pieces centred on the axis, tops aligned, taking narrow (um) out of its gaps
proc boosters::row {label specs top rail {narrow 0.0}} {
    variable cell
    variable devices
    variable piece_gap
    variable pieces
    puts "$cell: placing $label"

    set made {}
    foreach spec $specs {
        lassign $spec name role side nf flip
        set dummy [string match D?_* $name]
        set source_device [device $role 1]
        set info [dict get $devices $source_device]
        set piece [generate $name [dict get $info model] [dict get $info finger] \
            [dict get $info L] $nf n $flip]
        dict set piece side $side
        dict set piece dummy $dummy
        if {$dummy} {
            dict set piece role dummy
            dict set piece device {}
            dict set piece drain $rail
            dict set piece gate $rail
            dict set piece source $rail
        } else {
            lassign [terminals $role $side] drain gate source
            dict set piece role $role
            dict set piece device [device $role $side]
            dict set piece drain $drain
            dict set piece gate $gate
            dict set piece source $source
        }
        lappend made $piece
    }

    set gap [expr {$piece_gap - $narrow / ([llength $made] - 1)}]
    set total [expr {$gap * ([llength $made] - 1)}]
    foreach piece $made {
        set total [expr {$total + [dict get $piece width]}]
    }
    set x [expr {-$total / 2.0}]
    set placed {}
    foreach piece $made {
        lappend placed [place $piece $x $top]
        set x [expr {$x + [dict get $piece width] + $gap}]
    }
    foreach piece $placed {
        lappend pieces $piece
    }
    set bottom $top
    foreach piece $placed {
        set bottom [expr {min($bottom, [lindex [dict get $piece diff] 1])}]
    }
    return [dict create label $label pieces $placed top $top bottom $bottom rail $rail]
}

proc boosters::find {row name} {
    foreach piece [dict get $row pieces] {
        if {[dict get $piece inst] eq $name} {
            return $piece
        }
    }
    error "no piece $name in [dict get $row label]"
}

proc boosters::centre {piece} {
    lassign [dict get $piece diff] x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

# Gate bar over one piece's poly contacts
proc boosters::bar {piece} {
    variable bar_height
    lassign [dict get $piece poly] px1 py1 px2 py2
    return [list [expr {$px1 - 0.06}] [expr {$py1 - 0.03}] \
        [expr {$px2 + 0.06}] [expr {$py1 - 0.03 + $bar_height}]]
}

# widen a span over extra boxes, or their mirror images, or both
proc boosters::cover {x1 x2 extras both mirrored} {
    foreach extra $extras {
        lassign $extra ex1 ex2
        set image [list [expr {-$ex2}] [expr {-$ex1}]]
        if {$both} {
            set boxes [list $extra $image]
        } elseif {$mirrored} {
            set boxes [list $image]
        } else {
            set boxes [list $extra]
        }
        foreach box $boxes {
            lassign $box bx1 bx2
            set x1 [expr {min($x1, $bx1)}]
            set x2 [expr {max($x2, $bx2)}]
        }
    }
    return [list $x1 $x2]
}

# One strap line across a row, given as items {role mode owners extras side}. Mode half draws
# the role on each side of the axis and edge does the same out to the rings, while full draws
# one segment across the axis and span one from edge to edge. Mode cross draws the given side's
# net over its pieces on both sides of the axis. Owners limits the pieces by role, and extras
# are x ranges (left half) the segment must also cover, mirrored as well for cross.
proc boosters::line {row y1 y2 items} {
    variable edge
    variable ring_inner
    variable ring_outer
    variable connected
    set segments {}
    foreach item $items {
        lassign $item role mode owners extras cross_side
        switch -- $mode {
            half - edge {set sides {1 2}}
            cross {set sides [list $cross_side]}
            default {set sides {0}}
        }
        foreach side $sides {
            set net [real $role [expr {max(1, $side)}]]
            set hits {}
            foreach piece [dict get $row pieces] {
                set middle [centre $piece]
                if {$mode ne "cross" && (($side == 1 && $middle > 0) || ($side == 2 && $middle < 0))} {
                    continue
                }
                if {$owners ne "" && [dict get $piece role] ni $owners} continue
                lassign [dict get $piece diff] dx1 dy1 dx2 dy2
                set via_y1 [expr {max($y1, $dy1) + 0.06}]
                set via_y2 [expr {min($y2, $dy2) - 0.06}]
                if {$via_y2 - $via_y1 < 0.3} continue
                set k 0
                foreach stripe [dict get $piece stripes] {
                    lassign $stripe x stripe_net
                    if {$stripe_net eq $net} {
                        lappend hits [list $x [dict get $piece inst],$k $via_y1 $via_y2]
                    }
                    incr k
                }
            }
            if {$hits eq ""} continue
            set xs {}
            foreach hit $hits {
                lappend xs [lindex $hit 0]
            }
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            lassign [cover $x1 $x2 $extras [expr {$mode eq "cross"}] [expr {$side == 2}]] x1 x2
            if {$mode eq "span" || ($mode eq "edge" && $side == 1)} {
                set x1 [expr {-$edge}]
            }
            if {$mode eq "span" || ($mode eq "edge" && $side == 2)} {
                set x2 $ring_outer
            }
            lappend segments [list $net $x1 $x2 $hits]
        }
    }

    # Keep the segments of one line apart
    set segments [lsort -real -index 1 $segments]
    for {set i 1} {$i < [llength $segments]} {incr i} {
        set previous [lindex $segments [expr {$i - 1}]]
        set current [lindex $segments $i]
        if {[lindex $current 1] - [lindex $previous 2] < 0.2} {
            error "[dict get $row label]: [lrange $previous 0 2] and [lrange $current 0 2] collide\
                on the line at y = [format %.3f $y2]"
        }
    }

    # Draw the segments, their vias and the ring contacts
    foreach segment $segments {
        lassign $segment net x1 x2 hits
        m2 $net $x1 $y1 $x2 $y2
        foreach hit $hits {
            lassign $hit x key via_y1 via_y2

            # Widen the stripe round the via, which is wider than the generated metal1
            rect metal1 [expr {$x - 0.13}] [expr {$via_y1 - 0.03}] [expr {$x + 0.13}] [expr {$via_y2 + 0.03}]
            rect via1 [expr {$x - 0.13}] $via_y1 [expr {$x + 0.13}] $via_y2
            dict incr connected $key
        }
        if {$net ne [dict get $row rail]} continue
        foreach side {-1 1} {
            set left [expr {min($side * $ring_inner, $side * $ring_outer)}]
            set right [expr {max($side * $ring_inner, $side * $ring_outer)}]
            if {$x1 <= $left && $x2 >= $right} {
                rect via1 [expr {$left + 0.1}] [expr {$y1 + 0.1}] [expr {$right - 0.1}] [expr {$y2 - 0.1}]
            }
        }
    }
}

# Fill a row with strap lines, the head once and then the cycle to the deepest piece
proc boosters::lines {row head cycle} {
    variable line_height
    variable line_gap
    variable line_inset
    set y2 [expr {[dict get $row top] - $line_inset}]
    set floor [expr {[dict get $row bottom] + $line_inset}]
    set index 0
    while {$y2 - $line_height >= $floor} {
        if {$index < [llength $head]} {
            set items [lindex $head $index]
        } else {
            set items [lindex $cycle [expr {($index - [llength $head]) % [llength $cycle]}]]
        }
        line $row [expr {$y2 - $line_height}] $y2 $items
        set y2 [expr {$y2 - $line_height - $line_gap}]
        incr index
    }
}

# Track positions of a gate channel, listed from the top as {role mode extras}
proc boosters::tracks {top specs} {
    variable track_height
    variable bias_height
    variable bias_gap
    variable space
    set result {}
    set y $top
    set previous {}
    foreach spec $specs {
        lassign $spec role mode extras
        set height [expr {$mode eq "bias" ? $bias_height : $track_height}]
        if {$previous ne ""} {
            set y [expr {$y - ($previous eq "bias" && $mode eq "bias" ? $bias_gap : $space)}]
        }
        lappend result [list $role $mode $extras [expr {$y - $height}] $y]
        set y [expr {$y - $height}]
        set previous $mode
    }
    return [list $result $y]
}

# Nets a gate track carries, a cross track only its own side's
proc boosters::track_nets {track} {
    lassign $track role mode extras y1 y2 side
    switch -- $mode {
        half {return [list [real $role 1] [real $role 2]]}
        cross {return [list [real $role $side]]}
        default {return [list [real $role]]}
    }
}

# Gate bars of a row, with spurs up to their tracks and the tracks themselves
proc boosters::gates {row tracks} {
    variable edge
    variable ring_inner
    variable ring_width
    variable gate_zone
    set spurs [dict create]
    foreach piece [dict get $row pieces] {
        lassign [bar $piece] x1 y1 x2 y2
        if {$y2 - [dict get $row top] > $gate_zone} {
            error "[dict get $row label]: gate bar reaches past the gate zone"
        }
        if {[dict get $piece dummy]} {
            if {[centre $piece] < 0} {
                set x1 [expr {-$ring_inner - $ring_width / 2.0}]
            } else {
                set x2 [expr {$ring_inner + $ring_width / 2.0}]
            }
            rect metal1 $x1 $y1 $x2 $y2
            continue
        }
        rect metal1 $x1 $y1 $x2 $y2
        set net [dict get $piece gate]
        set found 0
        foreach track $tracks {
            lassign $track role mode extras ty1 ty2
            if {$net ni [track_nets $track]} continue
            set x [expr {($x1 + $x2) / 2.0}]
            rect metal1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $ty2

            # Tuck the via of a low track under its top edge, narrower than the spur, so its
            # metal1 stays clear of the stripes under the gate bar
            if {$ty2 - $ty1 >= 0.46} {
                rect via1 [expr {$x - 0.2}] [expr {$ty1 + 0.1}] [expr {$x + 0.2}] [expr {$ty2 - 0.1}]
            } else {
                rect via1 [expr {$x - 0.13}] [expr {$ty2 - 0.26}] [expr {$x + 0.13}] $ty2
            }
            dict lappend spurs $net $x
            set found 1
            break
        }
        if {!$found} {
            error "[dict get $piece inst]: no track for gate net $net"
        }
    }

    # Stretch each track over its spurs and extras
    set spans {}
    set cross_spans [dict create]
    foreach track $tracks {
        lassign $track role mode extras ty1 ty2
        foreach net [track_nets $track] {
            if {![dict exists $spurs $net]} {
                error "track $net serves no gate"
            }
            set xs [dict get $spurs $net]
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
            set mirrored [expr {$mode eq "half" && $net eq [real $role 2]}]
            lassign [cover $x1 $x2 $extras [expr {$mode eq "cross"}] $mirrored] x1 x2
            if {$mode eq "bias"} {
                set x1 [expr {-$edge}]
            }
            if {$mode eq "cross"} {
                if {[dict exists $cross_spans $role]} {
                    lassign [dict get $cross_spans $role] cx1 cx2
                    set x1 [expr {min($x1, $cx1)}]
                    set x2 [expr {max($x2, $cx2)}]
                }
                dict set cross_spans $role [list $x1 $x2]
            }
            lappend spans [list $net $role $mode $x1 $x2 $ty1 $ty2]
        }
    }

    # Run the cross tracks of one role over the same span, so both inputs load alike
    foreach span $spans {
        lassign $span net role mode x1 x2 ty1 ty2
        if {$mode eq "cross"} {
            lassign [dict get $cross_spans $role] x1 x2
        }
        m2 $net $x1 $ty1 $x2 $ty2
    }
}

# Generate a hold capacitor and measure its layers in place
proc boosters::capacitor {name model width length flip} {
    stage_box
    magic::gencell sky130::$model $name w $width l $length nx 1 ny 1
    select cell $name
    if {$flip} {
        sideways
    }
    set cell_box [internal [box values]]
    edit
    set result [dict create inst $name]
    foreach layer {mimcap metal3 via3 mimcc} {
        set_box {*}$cell_box
        select area $layer
        dict set result $layer [internal [select bbox]]
        select clear
    }
    select top cell
    edit
    select clear
    return $result
}

# Move a capacitor by dx, dy and its measured boxes with it
proc boosters::shift {cap dx dy} {
    set dx [snap_um $dx]
    set dy [snap_um $dy]
    select cell [dict get $cap inst]
    if {$dx > 0} {move e [um $dx]} elseif {$dx < 0} {move w [um [expr {-$dx}]]}
    if {$dy > 0} {move n [um $dy]} elseif {$dy < 0} {move s [um [expr {-$dy}]]}
    select clear
    foreach layer {mimcap metal3 via3 mimcc} {
        lassign [dict get $cap $layer] x1 y1 x2 y2
        dict set cap $layer [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
            [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    return $cap
}

# Check metal3 spacing and the clearance around the capacitors
proc boosters::check_metal3 {plates} {
    variable metal3
    variable m3_space
    variable cap_clear
    set count [llength $metal3]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $metal3 $i] net ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $metal3 $j] other bx1 by1 bx2 by2
            set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
            set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
            if {$dx <= 0 && $dy <= 0} continue
            if {max($dx, $dy) < $m3_space - 1e-6} {
                error "metal3 of $net and $other are [format %.3f [expr {max($dx, $dy)}]] um apart"
            }
        }
        foreach plate $plates {
            lassign $plate px1 py1 px2 py2
            set dx [expr {max($px1 - $ax2, $ax1 - $px2)}]
            set dy [expr {max($py1 - $ay2, $ay1 - $py2)}]
            if {max($dx, $dy) < $cap_clear - 0.06 - 1e-6} {
                error "metal3 of $net comes within $cap_clear um of a capacitor"
            }
        }
    }
}

# Select every shape and instance of the cell
proc boosters::select_all {instances} {
    select top cell
    set outline [box values]
    select clear
    box values {*}$outline
    select area
    foreach name $instances {
        select more cell $name
    }
}

proc boosters::draw {name} {
    variable cells
    variable cell
    variable names
    variable roles
    variable devices
    variable caps
    variable pieces
    variable metal2
    variable metal3
    variable connected
    variable pins
    variable edge
    variable ring_inner
    variable ring_outer
    variable piece_gap
    variable space
    variable gate_zone
    variable track_lift
    variable track_height
    variable line_inset
    variable m2_space
    variable cover_top
    variable poly_zone
    variable ring_width
    variable well_margin
    variable well_gap
    variable edge_space
    variable strap_width
    variable lane_width
    variable pin_width
    variable pin_depth
    variable dummy_fingers
    variable cap_gap
    variable cap_clear
    variable lane_in
    variable lane_out
    variable lane_sen

    set cell $name
    set setup [dict get $cells $cell]
    set names [dict get $setup nets]
    set roles [dict get $setup devices]
    set kind_a [dict get $setup kind_a]
    set kind_b [dict get $setup kind_b]
    set pieces {}
    set metal2 {}
    set metal3 {}
    set connected [dict create]
    set pins {}
    read_netlist
    load $cell
    set rail_a [real rail_a]
    set rail_b [real rail_b]

    # Draw with the pin edge on top at y = 0 and turn booster_p over at the end
    set half_lane [expr {$lane_width / 2.0}]
    set lane_in_box [list [expr {-$lane_in - $half_lane}] [expr {-$lane_in + $half_lane}]]
    set lane_out_box [list [expr {-$lane_out - $half_lane}] [expr {-$lane_out + $half_lane}]]
    set lane_sen_box [list [expr {-$lane_sen - $half_lane}] [expr {-$lane_sen + $half_lane}]]
    set half_strap [expr {$strap_width / 2.0}]
    set axis_box [list [expr {-$half_strap}] $half_strap]

    # Stack the top channel over the row A gates, its lowest track resting on the gate bars
    set ring_a_top [expr {-$well_margin}]
    set y [expr {$ring_a_top - $ring_width - $space}]
    lassign [tracks $y [list {bias_sink bias} [list sen half [list $lane_sen_box]] \
        {bias_cascode_a bias} {vref bias}]] \
        tracks_a y

    # Place row A
    set specs [mirror [list \
        [list DA_0 sink $dummy_fingers 0] \
        [list Mk1 sink [fingers sink] 0] \
        [list Mqt1 sense_tail [fingers sense_tail] 1] \
        [list [device cascode_a 1] cascode_a [fingers cascode_a] 0] \
        [list Mq1 sense [fingers sense] 0] \
        [list Mq2 reference [fingers reference] 1]]]
    set row_a [row "row A, sinks, cascodes and sensor" $specs [expr {$y - $track_lift}] $rail_a]
    set ring_a_bottom [expr {[dict get $row_a bottom] - $poly_zone - $space - $ring_width}]

    # Stack the middle channel over the row B gates, leaving the room of one track for the inputs
    set y [expr {$ring_a_bottom - $space}]
    lassign [tracks $y [list {bias_tail bias} [list cm full [list $axis_box]] \
        {bias_cascode_b bias}]] tracks_b y
    set row_b_top [expr {$y - $space - $track_height - $track_lift}]

    # Fit two input tracks into that room at the metal2 pitch, because the gates of each input
    # lie on both sides of the axis
    set in_top [expr {$y - $m2_space}]
    set in_bottom [expr {$row_b_top - $line_inset + $m2_space}]
    set in_height [snap_um [expr {($in_top - $in_bottom - $m2_space) / 2.0}]]
    if {$in_height < 0.4} {
        error "input tracks are $in_height um high, too low for their vias"
    }
    lappend tracks_b \
        [list in cross [list $lane_in_box] [expr {$in_top - $in_height}] $in_top 1] \
        [list in cross [list $lane_in_box] $in_bottom [expr {$in_bottom + $in_height}] 2]

    # Place row B with each input device in two pieces, crossed about the diode as Mi1 Mi2 Md
    # Mi2 Mi1, and the tail split outside them. Take the two extra gaps and diffusion ends out
    # of the other gaps, so the row keeps its width and the left-edge pins stay where they are.
    set half_input [expr {[fingers input] / 2}]
    set specs [mirror [list \
        [list DB_0 load $dummy_fingers 0] \
        [list Mu1 load [fingers load] 1] \
        [list [device cascode_b 1] cascode_b [fingers cascode_b] 0] \
        [list Mt_0 tail [expr {[fingers tail] / 2}] 1] \
        [list Mi1_0 input $half_input 0 1] \
        [list Mi2_0 input $half_input 0 2]] \
        [list [list Md diode [fingers diode] 0]]]
    set row_b [row "row B, input pair, tail, cascodes and loads" $specs $row_b_top $rail_b \
        [expr {2 * ($piece_gap + 0.29)}]]
    set ring_b_bottom [expr {[dict get $row_b bottom] - $poly_zone - $space - $ring_width}]

    # Generate the hold capacitors early, since their width can set the outline
    set info [dict get $caps Cb1]
    set generated {}
    foreach side {1 2} {
        lappend generated [capacitor Cb$side [dict get $info model] [dict get $info W] \
            [dict get $info L] [expr {$side == 1}]]
    }
    set left_cap [lindex $generated 0]
    set inner [expr {$cap_gap / 2.0 + [lindex [dict get $left_cap mimcap] 2]}]
    set plate_reach [expr {$inner - [lindex [dict get $left_cap mimcc] 0] + 0.01}]
    set metal3_reach [expr {$inner - [lindex [dict get $left_cap metal3] 0]}]

    # Take the outline from the widest row, or from the capacitors and the rail beside them
    set half 0.0
    foreach piece $pieces {
        lassign [dict get $piece diff] x1 y1 x2
        set half [expr {max($half, abs($x1), abs($x2))}]
    }
    set edge [expr {$half + $edge_space + $ring_width + $well_margin}]
    set edge [expr {max($edge, $metal3_reach, $plate_reach + $pin_width + 0.4 + $lane_width + 0.4)}]
    set edge [expr {ceil([snap_um $edge] / 0.01) * 0.01}]
    set ring_outer [expr {$edge - $well_margin}]
    set ring_inner [expr {$ring_outer - $ring_width}]

    # Draw the wells and the tap rings
    puts "$cell: drawing wells, rings and taps"
    if {$kind_a eq "p"} {
        rect nwell [expr {-$edge}] [expr {$ring_a_bottom - $well_margin}] $edge 0
    } else {
        rect nwell [expr {-$edge}] [expr {$ring_b_bottom - $well_margin}] $edge \
            [expr {$ring_a_bottom - $well_gap}]
    }
    set ring_kind_a [expr {$kind_a eq "p" ? "n" : "p"}]
    set ring_kind_b [expr {$kind_b eq "p" ? "n" : "p"}]
    tap $ring_kind_a [expr {-$ring_outer}] [expr {$ring_a_top - $ring_width}] $ring_outer $ring_a_top 1
    tap $ring_kind_a [expr {-$ring_outer}] $ring_a_bottom $ring_outer \
        [expr {$ring_a_bottom + $ring_width}] 1
    foreach side {-1 1} {
        tap $ring_kind_a [expr {$side * $ring_inner}] $ring_a_bottom [expr {$side * $ring_outer}] \
            $ring_a_top 1
        tap $ring_kind_b [expr {$side * $ring_inner}] $ring_b_bottom [expr {$side * $ring_outer}] \
            [expr {[dict get $row_b top] + $cover_top}] 1
    }

    # Close row B with a stripe under its tracks, on local interconnect only so the gate spurs
    # can cross it
    tap $ring_kind_b [expr {-$ring_outer}] [expr {[dict get $row_b top] + $cover_top - $ring_width}] \
        $ring_outer [expr {[dict get $row_b top] + $cover_top}] 0
    tap $ring_kind_b [expr {-$ring_outer}] $ring_b_bottom $ring_outer \
        [expr {$ring_b_bottom + $ring_width}] 1

    # Pick strap positions for the cascode output, the folding node and the sensor supply
    set x_out [centre [find $row_b [device cascode_b 1]]]
    set x_drain [lindex [dict get [find $row_b Mi1_0] stripes] 0 0]
    set x_fold [snap_um [expr {($x_out + $x_drain) / 2.0}]]
    set x_supply [expr {($x_fold - $lane_out) / 2.0}]
    set box_fold [list [expr {$x_fold - $half_strap}] [expr {$x_fold + $half_strap}]]
    set box_supply [list [expr {$x_supply - $half_strap}] [expr {$x_supply + $half_strap}]]
    set box_out [list [expr {$x_out - $half_strap}] [expr {$x_out + $half_strap}]]

    # Strap the rows
    puts "$cell: strapping sources and drains"
    lines $row_a [list \
        [list {fold half sink} {ct half} [list cm full {} [list $axis_box]]] \
        [list {rail_a edge {dummy sink sense_tail}} [list rail_b half sense [list $box_supply]]] \
        [list {rail_a edge dummy} [list out half cascode_a [list $box_out $lane_out_box]]] \
        [list [list fold half {sink cascode_a} [list $box_fold]]]] \
        [list \
        [list {rail_a edge {dummy sink}}] \
        [list {rail_a edge dummy} [list out half cascode_a [list $box_out]]] \
        [list [list fold half {sink cascode_a}]]]
    set fold_1 [list fold cross input [list $box_fold] 1]
    set fold_2 [list fold cross input [list $box_fold] 2]
    lines $row_b [list \
        [list {mid half {load cascode_b}} $fold_1] \
        [list {rail_b span}] \
        [list [list out half cascode_b [list $box_out]] [list cm full diode [list $axis_box]]]] \
        [list \
        [list {mid half {load cascode_b}} $fold_2] \
        [list {rail_b span}] \
        [list {out half cascode_b} {tl full {input tail}}] \
        [list {mid half {load cascode_b}} $fold_1] \
        [list {rail_b span}] \
        [list {out half cascode_b} {tl full {input tail}}]]

    # Check that every stripe has a via
    foreach piece $pieces {
        set k 0
        foreach stripe [dict get $piece stripes] {
            if {![dict exists $connected [dict get $piece inst],$k]} {
                error "[dict get $piece inst]: stripe $k ([lindex $stripe 1]) has no strap line"
            }
            incr k
        }
    }

    # Draw the gates
    puts "$cell: drawing gates"
    gates $row_a $tracks_a
    gates $row_b $tracks_b

    # Draw the straps, mirrored about the axis
    puts "$cell: drawing straps"
    set floor [dict get $row_b bottom]
    foreach side {1 2} {
        set sign [expr {$side == 1 ? -1 : 1}]
        set x [expr {$sign * $lane_in}]
        strap [real in $side] $x 0 $in_bottom $lane_width 1
        set x [expr {$sign * $lane_sen}]
        set track [lsearch -inline -index 0 $tracks_a sen]
        strap [real sen $side] $x 0 [lindex $track 3] $lane_width 1
        strap [real out $side] [expr {$sign * $lane_out}] 0 $floor $lane_width 1
        foreach {role x} [list fold $x_fold rail_b $x_supply out $x_out] {
            set net [real $role $side]
            set x [expr {$sign * -$x}]
            lassign [reach $net [expr {$x - $half_strap}] [expr {$x + $half_strap}]] high low
            strap $net $x $high $low $strap_width
        }
    }
    lassign [reach cm -$half_strap $half_strap] high low
    strap cm 0 $high $low $strap_width

    # Bring the supplies to the left edge and carry the row A rail down to the capacitors
    set pin_right [expr {-$edge + $pin_width}]
    m3 $rail_a [expr {-$edge}] [dict get $row_a bottom] $pin_right [dict get $row_a top]
    m3 $rail_b [expr {-$edge}] $floor $pin_right [dict get $row_b top]
    set rail_x1 [expr {$pin_right + 0.4}]
    set rail_x2 [expr {$rail_x1 + $lane_width}]
    m3 $rail_a $rail_x1 $floor $rail_x2 [dict get $row_a top]

    # Place the hold capacitors below the rows, bottom plate contacts outward
    puts "$cell: placing hold capacitors"
    set cap_top [expr {min($floor - $cap_clear, $ring_b_bottom - $well_margin)}]
    set placed {}
    foreach side {1 2} cap $generated {
        lassign [dict get $cap mimcap] x1 y1 x2 y2
        if {$side == 1} {
            set dx [expr {-$cap_gap / 2.0 - $x2}]
        } else {
            set dx [expr {$cap_gap / 2.0 - $x1}]
        }
        lappend placed [shift $cap $dx [expr {$cap_top - $y2}]]
    }
    lassign $placed cap_left cap_right
    set plates {}
    foreach cap $placed {
        lappend plates [dict get $cap mimcap]
    }
    check_metal3 $plates

    # Join the top plates to the output lanes on metal4
    set plate_bottom [lindex [dict get $cap_left metal3] 1]
    foreach cap $placed side {1 2} {
        set x [expr {$side == 1 ? -$lane_out : $lane_out}]
        rect via3 [expr {$x - 0.3}] [expr {$floor + 0.1}] [expr {$x + 0.3}] [expr {$floor + 0.7}]
        lassign [dict get $cap mimcc] cx1 cy1 cx2 cy2
        if {$x - 0.4 < $cx1 || $x + 0.4 > $cx2} {
            error "lane [real out $side] misses the top plate of Cb$side"
        }
        rect metal4 [expr {$x - 0.4}] [expr {$cy2 - 1.0}] [expr {$x + 0.4}] [expr {$floor + 0.8}]
    }

    # Join the bottom plates to the row A rail under the capacitors on metal4
    set bus_y2 [expr {$plate_bottom - 0.4}]
    set bus_y1 [expr {$bus_y2 - 0.6}]
    rect via3 [expr {$rail_x1 + 0.2}] [expr {$floor + 0.1}] [expr {$rail_x2 - 0.2}] [expr {$floor + 0.7}]
    lassign [dict get $cap_left via3] lx1 ly1 lx2 ly2
    lassign [dict get $cap_right via3] rx1 ry1 rx2 ry2
    rect metal4 [expr {min($rail_x1, $lx1 - 0.08)}] $bus_y1 [expr {max($rail_x2, $lx2 + 0.08)}] \
        [expr {$floor + 0.8}]
    rect metal4 $rail_x1 $bus_y1 [expr {$rx2 + 0.08}] $bus_y2
    rect metal4 [expr {$rx1 - 0.08}] $bus_y1 [expr {$rx2 + 0.08}] [expr {$ry1 + 0.5}]

    # Label the ports
    puts "$cell: labelling ports"
    pin $rail_a metal3 [expr {-$edge}] [dict get $row_a bottom] $pin_right [dict get $row_a top]
    pin $rail_b metal3 [expr {-$edge}] $floor $pin_right [dict get $row_b top]
    foreach track [concat $tracks_a $tracks_b] {
        lassign $track role mode extras y1 y2
        if {$mode ne "bias"} continue
        pin [real $role] metal2 [expr {-$edge}] $y1 [expr {-$edge + 1.0}] $y2
    }
    foreach side {1 2} {
        set sign [expr {$side == 1 ? -1 : 1}]
        foreach {role lane} [list in $lane_in out $lane_out sen $lane_sen] {
            set x [expr {$sign * $lane}]
            pin [real $role $side] metal3 [expr {$x - $half_lane}] [expr {-$pin_depth}] \
                [expr {$x + $half_lane}] 0
        }
    }

    # Turn booster_p over so its pins face the amplifier below
    set flip [expr {$cell eq "booster_p"}]
    if {$flip} {
        set instances [list Cb1 Cb2]
        foreach piece $pieces {
            lappend instances [dict get $piece inst]
        }
        select_all $instances
        upsidedown
        select clear
        select top cell
        set bottom [lindex [internal [box values]] 1]
        if {abs($bottom) > 0.001} {
            select_all $instances
            move n [um [expr {-$bottom}]]
            select clear
        }
    }

    # Check the labels landed where the pins were drawn
    foreach pin $pins {
        lassign $pin net layer x1 y1 x2 y2
        if {$flip} {
            lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2
        }
        findlabel $net
        lassign [internal [box values]] lx1 ly1 lx2 ly2
        if {abs($lx1 - $x1) > 0.003 || abs($ly1 - $y1) > 0.003 || abs($lx2 - $x2) > 0.003 \
                || abs($ly2 - $y2) > 0.003} {
            error "label $net sits at $lx1 $ly1 $lx2 $ly2, drawn at $x1 $y1 $x2 $y2"
        }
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
    foreach device [lsort -dictionary [dict keys $drawn]] {
        set wanted [dict get $devices $device W]
        set have [dict get $drawn $device]
        set error_pct [expr {100.0 * abs($have - $wanted) / $wanted}]
        puts [format "%s: %-4s drawn W %8.3f um, netlist W %8.3f um, %d piece(s), %.3f%%" \
            $cell $device $have $wanted [dict get $count_pieces $device] $error_pct]
        if {$error_pct > 1.0} {
            error "$device drawn width $have um differs from the netlist's $wanted um by more than 1%"
        }
    }

    foreach pin $pins {
        lassign $pin net layer x1 y1 x2 y2
        if {$flip} {
            lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2
        }
        puts [format "%s: pin %-5s %-7s %8.3f %8.3f %8.3f %8.3f" $cell $net $layer \
            {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {abs($value) < 0.0005 ? 0.0 : $value}}]]
    }
    select top cell
    lassign [internal [box values]] x1 y1 x2 y2
    puts [format "%s: bounding box %.3f %.3f %.3f %.3f (%.2f by %.2f um)" \
        $cell $x1 $y1 $x2 $y2 [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    select clear
}

boosters::draw booster_n
boosters::draw booster_p
