# Device cells from the kit's generators and the places of their terminals

namespace eval layout {
    variable scale 0
    variable devices [dict create]
}

# Internal units are set once, before anything is drawn
proc layout::init_units {} {
    variable scale
    units internal
    snap internal
    box 0um 0um 1um 1um
    set scale [lindex [box values] 2]
    if {$scale <= 0} {
        error "cannot read Magic's internal grid"
    }
}

proc layout::um {value} {
    variable scale
    return [expr {int(round($value * $scale))}]
}

proc layout::paint_rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Bounding box of one layer inside an area of the loaded cell, or {} when there is none
proc layout::probe {layer area} {
    box {*}$area
    select clear
    select area $layer
    if {[lindex [what -list] 0] eq ""} {
        return {}
    }
    set found [select bbox]
    select clear
    return $found
}

proc layout::centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2}]
}

# One cell for every model and parameter set; the kit's check clamps sizes
# silently, so a size that it changed is refused here.
proc layout::device {model parameters} {
    variable devices
    set key [list $model $parameters]
    if {[dict exists $devices $key]} {
        return [dict get $devices $key]
    }

    set generator sky130_fd_pr__$model
    if {[info commands ::sky130::${generator}_draw] eq ""} {
        error "unknown model $model"
    }
    set requested [magic::gencell_defaults $generator sky130 $parameters]
    set checked [sky130::${generator}_check $requested]
    foreach size {w l} {
        set want [dict get $requested $size]
        set got [dict get $checked $size]
        if {![string is double -strict $want] || abs($got - $want) > 1e-6} {
            error "$model $size = $want is not a size that the generator draws"
        }
    }
    set cell [magic::gencell_makecell sky130::$generator {*}$checked]

    load $cell
    select top cell
    set bbox [box values]
    set metal [probe metal1 $bbox]
    if {$metal eq ""} {
        error "the generator drew no $model cell for $parameters"
    }
    lassign $metal mx1 my1 mx2 my2

    switch -- [dict get $checked class] {
        mosfet {
            set poly [probe poly $bbox]
            lassign $poly px1 py1 px2 py2
            set gate [probe metal1 [list $px1 $my1 $px2 $my2]]
            set source [probe metal1 [list $mx1 $my1 $px1 $my2]]
            set drain [probe metal1 [list $px2 $my1 $mx2 $my2]]
            if {$poly eq "" || $gate eq "" || $source eq "" || $drain eq ""} {
                error "cannot find the terminals of $cell"
            }
            set terminals [dict create \
                gate [list [centre $gate] [lindex $gate 3] up] \
                source [list [centre $source] [lindex $source 1] down] \
                drain [list [centre $drain] [lindex $drain 1] down]]
        }
        resistor {
            set middle [expr {($my1 + $my2) / 2}]
            set top [probe metal1 [list $mx1 $middle $mx2 $my2]]
            set bottom [probe metal1 [list $mx1 $my1 $mx2 $middle]]
            if {$top eq "" || $bottom eq ""} {
                error "cannot find the terminals of $cell"
            }
            set terminals [dict create \
                top [list [centre $top] [lindex $top 3] up] \
                bottom [list [centre $bottom] [lindex $bottom 1] down]]
        }
        default {
            error "$model is neither a transistor nor a resistor"
        }
    }

    set entry [dict create name $cell bbox $bbox terminals $terminals \
        width [expr {[lindex $bbox 2] - [lindex $bbox 0]}] \
        height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
    dict set devices $key $entry
    return $entry
}

proc layout::mos {model w l} {
    return [device $model [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]]
}

proc layout::resistor_segment {model w l} {
    return [device $model [list w $w l $l nx 1 m 1 guard 0]]
}

# Pitch at which the generator itself repeats segments, so side by side
# segments keep the kit's spacing; the two-segment cell is only measured
proc layout::segment_pitch {model w l} {
    set one [resistor_segment $model $w $l]
    set pair [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        {*}[dict merge [cellname list property [dict get $one name] parameters] {nx 2}]]
    load $pair
    select top cell
    lassign [box values] x1 y1 x2 y2
    load [dict get $one name]
    cellname delete $pair
    return [expr {$x2 - $x1 - [dict get $one width]}]
}
