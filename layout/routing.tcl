# Rows of devices with routing channels between them, spines and tap rings

namespace eval layout {
    variable rule [dict create]
}

proc layout::init_rules {} {
    variable rule
    foreach {name value} {
        stub 0.32  stub_space 0.30  overlap 0.10
        via1 0.26  via2 0.28
        track 0.32  track_pitch 0.64  track_gap 0.40
        clearance 0.40  channel_min 2.00
        strip 0.50
        spine 0.44  spine_pitch 0.80
    } {
        dict set rule $name [um $value]
    }
}

proc layout::rule {name} {
    variable rule
    return [dict get $rule $name]
}

# Items of a row: device, origin x in the block, terminal nets, instance name
proc layout::item {device x nets name} {
    return [dict create device $device x $x nets $nets name $name]
}

proc layout::block {name rows} {
    return [dict create name $name rows $rows]
}

proc layout::block_width {block} {
    set right 0
    foreach row [dict get $block rows] {
        foreach item $row {
            set bbox [dict get $item device bbox]
            set right [expr {max($right, [dict get $item x] + [lindex $bbox 2])}]
        }
    }
    return $right
}

# Every terminal leaves its cell on a metal1 stub, up or down, into the channel
# next to its row, where each net has one metal2 track. Channel k takes the
# stubs up from row k-1 and down from row k. Nets found in several channels
# also get a metal3 spine right of all blocks.
proc layout::channel_stubs {block} {
    set rows [dict get $block rows]
    set channels [lrepeat [expr {[llength $rows] + 1}] {}]
    set index 0
    foreach row $rows {
        foreach item $row {
            dict for {terminal net} [dict get $item nets] {
                lassign [dict get $item device terminals $terminal] tx ty side
                set channel [expr {$side eq "up" ? $index + 1 : $index}]
                set stub [dict create x [expr {[dict get $item x] + $tx}] \
                    net $net side $side row $index item $item terminal $terminal]
                lset channels $channel [concat [lindex $channels $channel] [list $stub]]
            }
        }
        incr index
    }
    return $channels
}

# Rows moved right, each just enough that its stubs keep clear of the stubs
# of the rows next to it in the channels that they share. With a list of
# movable instances only those move, and the rest stay where they are.
proc layout::settle_rows {block {movable {}}} {
    set rows [dict get $block rows]
    set reach [expr {[rule stub] + [rule stub_space]}]
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set moving {}
        foreach item [lindex $rows $r] {
            if {![llength $movable] || [dict get $item name] in $movable} {
                lappend moving $item
            }
        }
        set blocked {}
        if {$r > 0} {
            foreach up [row_stubs [lindex $rows [expr {$r - 1}]] up] {
                lassign $up ux unet
                foreach down [row_stubs $moving down] {
                    lassign $down x net
                    if {$net ne $unet} {
                        lappend blocked [list [expr {$ux - $x - $reach}] [expr {$ux - $x + $reach}]]
                    }
                }
            }
        }
        if {[llength $movable] && $r + 1 < [llength $rows]} {
            set above [lmap item [lindex $rows [expr {$r + 1}]] {
                if {[dict get $item name] in $movable} continue
                set item
            }]
            foreach up [row_stubs $moving up] {
                lassign $up x net
                foreach down [row_stubs $above down] {
                    lassign $down dx dnet
                    if {$net ne $dnet} {
                        lappend blocked [list [expr {$dx - $x - $reach}] [expr {$dx - $x + $reach}]]
                    }
                }
            }
        }
        set shift 0
        foreach span [lsort -integer -index 0 $blocked] {
            lassign $span low high
            if {$low < $shift && $high > $shift} {
                set shift $high
            }
        }
        if {$shift > 0} {
            lset rows $r [lmap item [lindex $rows $r] {
                if {![llength $movable] || [dict get $item name] in $movable} {
                    dict set item x [expr {[dict get $item x] + $shift}]
                }
                set item
            }]
        }
    }
    dict set block rows $rows
    return $block
}

# Stubs of one row on one side: {x net} pairs
proc layout::row_stubs {row side} {
    set stubs {}
    foreach item $row {
        dict for {terminal net} [dict get $item nets] {
            lassign [dict get $item device terminals $terminal] tx ty toward
            if {$toward eq $side} {
                lappend stubs [list [expr {[dict get $item x] + $tx}] $net]
            }
        }
    }
    return $stubs
}

proc layout::check_stubs {block channel stubs} {
    set reach [expr {[rule stub] + [rule stub_space]}]
    foreach first $stubs {
        foreach second $stubs {
            if {[dict get $first net] eq [dict get $second net]} {
                continue
            }
            if {abs([dict get $first x] - [dict get $second x]) < $reach} {
                error "[dict get $block name] channel $channel:\
                    [dict get $first net] and [dict get $second net] meet at x = [dict get $first x]"
            }
        }
    }
}

# Nets on tracks of one channel, first fit by left end; spine nets run to the right edge
proc layout::assign_tracks {stubs spines} {
    set span [dict create]
    foreach stub $stubs {
        set net [dict get $stub net]
        set x [dict get $stub x]
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] left right
            dict set span $net [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }

    set order {}
    dict for {net range} $span {
        lassign $range left right
        if {$net in $spines} {
            set right inf
        }
        lappend order [list $net $left $right]
    }
    set placed [first_fit $order [expr {[rule stub] + [rule track_gap]}]]
    return [dict create tracks [dict get $placed slots] count [dict get $placed count]]
}

# First fit of {NAME START END} spans into slots, by start and then name: a span takes the first
# slot whose last end lies GAP or more below its start. Returns {slots {NAME SLOT ...} count N}.
proc layout::first_fit {spans gap} {
    set ends {}
    set slots [dict create]
    foreach entry [lsort -real -index 1 [lsort -index 0 $spans]] {
        lassign $entry name start end
        set placed -1
        for {set slot 0} {$slot < [llength $ends]} {incr slot} {
            if {[lindex $ends $slot] + $gap <= $start} {
                set placed $slot
                break
            }
        }
        if {$placed < 0} {
            set placed [llength $ends]
            lappend ends $end
        } else {
            lset ends $placed $end
        }
        dict set slots $name $placed
    }
    return [dict create slots $slots count [llength $ends]]
}

proc layout::channel_height {count} {
    if {$count == 0} {
        return [rule channel_min]
    }
    set height [expr {2 * [rule clearance] + ($count - 1) * [rule track_pitch] + [rule track]}]
    return [expr {max($height, [rule channel_min])}]
}

proc layout::row_height {row} {
    set height 0
    foreach item $row {
        set height [expr {max($height, [dict get $item device height])}]
    }
    return $height
}

# Vertical plan of a block from y0: row bottoms and the y of every track
proc layout::stack_block {block plans y0} {
    set rows [dict get $block rows]
    set y $y0
    set row_y {}
    set track_y {}
    set channel_y {}
    for {set channel 0} {$channel <= [llength $rows]} {incr channel} {
        set plan [lindex $plans $channel]
        set base [expr {$y + [rule clearance] + [rule track] / 2}]
        set places [dict create]
        dict for {net track} [dict get $plan tracks] {
            dict set places $net [expr {$base + $track * [rule track_pitch]}]
        }
        lappend track_y $places
        set height [channel_height [dict get $plan count]]
        lappend channel_y [list $y [expr {$y + $height}]]
        set y [expr {$y + $height}]
        if {$channel < [llength $rows]} {
            lappend row_y $y
            set y [expr {$y + [row_height [lindex $rows $channel]]}]
        }
    }
    dict set block y0 $y0
    dict set block y1 $y
    dict set block row_y $row_y
    dict set block track_y $track_y
    dict set block channel_y $channel_y
    return $block
}

proc layout::place_cells {block x0} {
    foreach row [dict get $block rows] y [dict get $block row_y] {
        foreach item $row {
            set device [dict get $item device]
            set ox [expr {$x0 + [dict get $item x]}]
            set oy [expr {$y - [lindex [dict get $device bbox] 1]}]
            box $ox $oy $ox $oy
            getcell [dict get $device name] child 0 0 parent $ox $oy
            identify [dict get $item name]
        }
    }
}

# Stubs and tracks; returns the track ends that spines pick up, as net {y ...}
proc layout::route_block {block stubs x0 spine_x} {
    set half_stub [expr {[rule stub] / 2}]
    set half_via [expr {[rule via1] / 2}]
    set half_track [expr {[rule track] / 2}]
    set half_spine [expr {[rule spine] / 2}]
    set overlap [rule overlap]
    set taps [dict create]

    foreach channel_stubs $stubs places [dict get $block track_y] {
        set spans [dict create]
        set vias {}
        foreach stub $channel_stubs {
            set net [dict get $stub net]
            set item [dict get $stub item]
            set device [dict get $item device]
            lassign [dict get $device terminals [dict get $stub terminal]] tx ty side
            set row_bottom [lindex [dict get $block row_y] [dict get $stub row]]
            set ty [expr {$row_bottom - [lindex [dict get $device bbox] 1] + $ty}]
            set x [expr {$x0 + [dict get $stub x]}]
            set y [dict get $places $net]
            if {$side eq "up"} {
                paint_rect metal1 [expr {$x - $half_stub}] [expr {$ty - $overlap}] \
                    [expr {$x + $half_stub}] [expr {$y + $half_track}]
            } else {
                paint_rect metal1 [expr {$x - $half_stub}] [expr {$y - $half_track}] \
                    [expr {$x + $half_stub}] [expr {$ty + $overlap}]
            }
            lappend vias $x $y
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] left right
                dict set spans $net [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
            } else {
                dict set spans $net [list $x $x]
            }
        }

        dict for {net range} $spans {
            lassign $range left right
            set y [dict get $places $net]
            set right [expr {$right + $half_stub}]
            if {[dict exists $spine_x $net]} {
                set right [expr {[dict get $spine_x $net] + $half_spine}]
                dict lappend taps $net $y
            }
            paint_rect metal2 [expr {$left - $half_stub}] [expr {$y - $half_track}] \
                $right [expr {$y + $half_track}]
        }
        foreach {x y} $vias {
            paint_rect m2contact [expr {$x - $half_via}] [expr {$y - $half_via}] \
                [expr {$x + $half_via}] [expr {$y + $half_via}]
        }
    }
    return $taps
}

# A metal3 spine from the lowest to the highest of its taps, with a via2 at each
proc layout::draw_spine {x ys} {
    set half_spine [expr {[rule spine] / 2}]
    set half_via [expr {[rule via2] / 2}]
    set ys [lsort -integer $ys]
    set bottom [expr {[lindex $ys 0] - $half_spine}]
    set top [expr {[lindex $ys end] + $half_spine}]

    # One tap alone would leave metal3 under its minimum area
    set short [expr {[um 0.6] - ($top - $bottom)}]
    if {$short > 0} {
        set bottom [expr {$bottom - $short / 2}]
        set top [expr {$top + $short - $short / 2}]
    }
    paint_rect metal3 [expr {$x - $half_spine}] $bottom [expr {$x + $half_spine}] $top
    foreach y $ys {
        paint_rect m3contact [expr {$x - $half_via}] [expr {$y - $half_via}] \
            [expr {$x + $half_via}] [expr {$y + $half_via}]
    }
    return [list [expr {$x - $half_spine}] $bottom [expr {$x + $half_spine}] $top]
}

# A p+ or n+ tap ring on li and metal1, within the outer edge x1 y1 x2 y2
proc layout::tap_ring {x1 y1 x2 y2 width diffusion contact} {
    set li_margin [expr {($width - [um 0.57]) / 2}]
    set half_cut [um 0.085]
    set corner [um 0.40]
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]]

    foreach side $sides {
        lassign $side sx1 sy1 sx2 sy2
        paint_rect $diffusion $sx1 $sy1 $sx2 $sy2
    }
    foreach side $sides {
        lassign $side sx1 sy1 sx2 sy2
        set inner [list [expr {$sx1 + $li_margin}] [expr {$sy1 + $li_margin}] \
            [expr {$sx2 - $li_margin}] [expr {$sy2 - $li_margin}]]
        paint_rect locali {*}$inner
        paint_rect metal1 {*}$inner
    }

    # Cut rows stop short of the corners, so no contact area turns a corner
    set cx [expr {($x1 + $x1 + $width) / 2}]
    set cy [expr {($y1 + $y1 + $width) / 2}]
    set cx2 [expr {($x2 + $x2 - $width) / 2}]
    set cy2 [expr {($y2 + $y2 - $width) / 2}]
    set inset [expr {$width + $corner}]
    set cuts [list \
        [list [expr {$x1 + $inset}] [expr {$cy - $half_cut}] [expr {$x2 - $inset}] [expr {$cy + $half_cut}]] \
        [list [expr {$x1 + $inset}] [expr {$cy2 - $half_cut}] [expr {$x2 - $inset}] [expr {$cy2 + $half_cut}]] \
        [list [expr {$cx - $half_cut}] [expr {$y1 + $inset}] [expr {$cx + $half_cut}] [expr {$y2 - $inset}]] \
        [list [expr {$cx2 - $half_cut}] [expr {$y1 + $inset}] [expr {$cx2 + $half_cut}] [expr {$y2 - $inset}]]]
    foreach cut $cuts {
        paint_rect $contact {*}$cut
        paint_rect viali {*}$cut
    }
}

# Substrate or well taps along the middle of every channel of a block, on li
# only, so that the metal1 stubs cross them freely. They run from x1 to x2 into
# the ring, with cuts from cx1 to cx2, and keep every diffusion of the block
# within the latch-up distance of a tap.
proc layout::tap_strips {block x1 x2 cx1 cx2 diffusion contact} {
    set half [expr {[rule strip] / 2}]
    set half_cut [um 0.085]
    foreach range [dict get $block channel_y] {
        lassign $range bottom top
        set y [expr {($bottom + $top) / 2}]
        paint_rect $diffusion $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        paint_rect locali $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        paint_rect $contact $cx1 [expr {$y - $half_cut}] $cx2 [expr {$y + $half_cut}]
    }
}

proc layout::add_label {net rect layer {port 0} {use signal}} {
    box {*}$rect
    label $net center $layer
    if {$port > 0} {
        port make $port
        port use $use
        port class inout
    }
}
