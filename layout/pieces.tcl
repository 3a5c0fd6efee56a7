# Core layout drawing procedures

namespace eval pieces {
    variable unit 0.005
    variable staging 0.0
    namespace export snap_um um set_box rect internal stage_box generate place tap
}

# Grid and paint helpers

proc pieces::snap_um {value} {
    variable unit
    return [expr {round($value / $unit) * $unit}]
}

proc pieces::um {value} {
    return [format %.3fum [snap_um $value]]
}

proc pieces::set_box {x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

proc pieces::rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

proc pieces::internal {values} {
    variable unit
    set result {}
    foreach value $values {
        lappend result [expr {$value * $unit}]
    }
    return $result
}

# Move the box to a fresh spot, because Magic drops an exact copy placed on another
proc pieces::stage_box {} {
    variable staging
    set_box $staging -1000 $staging -1000
    set staging [expr {$staging + 200.0}]
}

# Generate one piece at the origin and measure it in place
proc pieces::generate {name model finger length nf side flip} {
    if {$side eq "n"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    stage_box
    magic::gencell sky130::$model $name w [format %.4f $finger] l $length nf $nf \
        guard 0 {*}$contacts
    select cell $name
    if {$flip} {
        sideways
    }
    set cell_box [internal [box values]]

    # Editing the instance reports its paint in the parent's coordinates
    edit
    if {[string match *pfet* $model]} {
        set diffusion pdiff
    } else {
        set diffusion ndiff
    }
    set_box {*}$cell_box
    select area $diffusion
    set diff_box [internal [select bbox]]
    select clear
    select area pc
    set poly_box [internal [select bbox]]
    select clear
    select top cell
    edit
    select clear

    set width [expr {[lindex $diff_box 2] - [lindex $diff_box 0]}]
    set pitch [expr {($width - 0.29) / $nf}]
    if {abs($pitch - $length - 0.29) > 0.006} {
        error "$name: finger pitch $pitch does not match L + 0.29"
    }
    return [dict create inst $name nf $nf flip $flip pitch $pitch width $width \
        drawn [expr {[lindex $diff_box 3] - [lindex $diff_box 1]}] \
        diff $diff_box poly $poly_box]
}

# Move a piece so its diffusion starts at x and its top is at y
proc pieces::place {piece x top} {
    lassign [dict get $piece diff] dx1 dy1 dx2 dy2
    set dx [snap_um [expr {$x - $dx1}]]
    set dy [snap_um [expr {$top - $dy2}]]
    select cell [dict get $piece inst]
    if {$dx > 0} {move e [um $dx]} elseif {$dx < 0} {move w [um [expr {-$dx}]]}
    if {$dy > 0} {move n [um $dy]} elseif {$dy < 0} {move s [um [expr {-$dy}]]}
    select clear
    foreach key {diff poly} {
        lassign [dict get $piece $key] x1 y1 x2 y2
        dict set piece $key [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
            [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }

    # Source and drain stripes, drain first as generated
    set stripes {}
    set nf [dict get $piece nf]
    set left [lindex [dict get $piece diff] 0]
    for {set k 0} {$k <= $nf} {incr k} {
        set index [expr {[dict get $piece flip] ? $nf - $k : $k}]
        set role [expr {$index % 2 == 0 ? "drain" : "source"}]
        lappend stripes [list [expr {$left + 0.145 + $k * [dict get $piece pitch]}] \
            [dict get $piece $role]]
    }
    dict set piece stripes $stripes
    return $piece
}

# Tap band: diffusion, contacts and local interconnect, metal1 if asked
proc pieces::tap {kind x1 y1 x2 y2 {metal 0}} {
    if {$kind eq "n"} {
        set diffusion nsubstratendiff
        set contact nsubstratencontact
    } else {
        set diffusion psubstratepdiff
        set contact psubstratepcontact
    }
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {min($x1, $x2) + 0.12}] [expr {min($y1, $y2) + 0.12}] \
        [expr {max($x1, $x2) - 0.12}] [expr {max($y1, $y2) - 0.12}]
    rect locali $x1 $y1 $x2 $y2
    if {$metal} {
        rect mcon [expr {min($x1, $x2) + 0.12}] [expr {min($y1, $y2) + 0.12}] \
            [expr {max($x1, $x2) - 0.12}] [expr {max($y1, $y2) - 0.12}]
        rect metal1 $x1 $y1 $x2 $y2
    }
}
