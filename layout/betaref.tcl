# Magic layout of the betaref core from the sizing file (env SIZING, OUT and LEF)

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir devices.tcl]
source [file join $layout_dir routing.tcl]

# Ends of every resistor that resistor_order may name, first end first
set resistor_ends {
    Rs {vrs VSS}
    Rb {VDD vrb}
}

# Nets that benches probe or force, labelled in the top cell
set probed_nets {vgn vgp vcp vrs vrb vm1 vm2}

# Sizing access

proc read_sizing {path} {
    if {![file readable $path]} {
        error "cannot read sizing file $path"
    }
    set reader [interp create]
    try {
        if {[catch {$reader eval [list source $path]} message]} {
            error "sizing file $path: $message"
        }
        if {![$reader eval {info exists sizing}]} {
            error "sizing file $path sets no variable sizing"
        }
        return [$reader eval {set sizing}]
    } finally {
        interp delete $reader
    }
}

proc need {sizing args} {
    if {[catch {dict exists $sizing {*}$args} found] || !$found} {
        error "sizing: missing key [join $args]"
    }
    return [dict get $sizing {*}$args]
}

proc need_count {sizing args} {
    set value [need $sizing {*}$args]
    if {![string is integer -strict $value] || $value < 0} {
        error "sizing: [join $args] = $value is not a count"
    }
    return $value
}

# Model, width and length of a device entry, with the model's kind checked
proc need_device {sizing name kind} {
    set model [need $sizing $name model]
    if {![string match ${kind}_* $model]} {
        error "sizing: $name model $model does not match ${kind}_*"
    }
    set sizes {}
    foreach size {w l} {
        set value [need $sizing $name $size]
        if {![string is double -strict $value] || $value <= 0} {
            error "sizing: $name $size = $value is not a size"
        }
        lappend sizes $value
    }
    return [list $model {*}$sizes]
}

proc smallest_odd {value} {
    set count [expr {int(ceil($value))}]
    return [expr {$count % 2 ? $count : $count + 1}]
}

# NMOS: the M3/M4 array with its dummy ring, and Mbn beside it

proc nmos_block {sizing} {
    lassign [need_device $sizing nunit nfet] model w l
    set unit [layout::mos $model $w $l]
    set beta [need_count $sizing beta]
    set m3 [need_count $sizing M3 units]
    set m4 [need_count $sizing M4 units]
    set mbn [need_count $sizing Mbn units]
    set ring [need_count $sizing dummy_ring]
    if {$beta < 1 || $m3 < 1} {
        error "sizing: beta and M3 units must be at least 1"
    }
    if {$m4 > $beta} {
        error "sizing: M4 units ($m4) exceed beta ($beta)"
    }

    # Odd sides, so that one site sits at the centre
    set sites [expr {$m3 + $beta}]
    set columns [smallest_odd [expr {sqrt($sites)}]]
    set rows [smallest_odd [expr {double($sites) / $columns}]]

    # Sites by distance from the centre, each followed by its mirror image
    set centre_row [expr {($rows - 1) / 2}]
    set centre_column [expr {($columns - 1) / 2}]
    set pairs {}
    for {set dr 0} {$dr <= $centre_row} {incr dr} {
        for {set dc [expr {-$centre_column}]} {$dc <= $centre_column} {incr dc} {
            if {$dr == 0 && $dc <= 0} {
                continue
            }
            lappend pairs [list [expr {$dr * $dr + $dc * $dc}] $dr $dc]
        }
    }
    set order [list [list $centre_row $centre_column]]
    foreach pair [lsort -integer -index 0 $pairs] {
        lassign $pair distance dr dc
        lappend order [list [expr {$centre_row + $dr}] [expr {$centre_column + $dc}]]
        lappend order [list [expr {$centre_row - $dr}] [expr {$centre_column - $dc}]]
    }
    set roles [dict create]
    set index 0
    foreach site $order {
        if {$index < $m3} {
            dict set roles $site M3
        } elseif {$index < $m3 + $m4} {
            dict set roles $site M4
        }
        incr index
    }

    set nets {
        M3 {gate vgn drain vgn source VSS}
        M4 {gate vgn drain vgp source vrs}
        MBN {gate vgn drain vcp source VSS}
        DN {gate VSS drain VSS source VSS}
    }
    set pitch [expr {[dict get $unit width] + [layout::um 0.5]}]
    set left [expr {-[lindex [dict get $unit bbox] 0]}]
    set count [dict create]
    set all_rows [expr {$rows + 2 * $ring}]
    set all_columns [expr {$columns + 2 * $ring}]
    set block_rows {}
    for {set r 0} {$r < $all_rows} {incr r} {
        set row {}
        for {set c 0} {$c < $all_columns} {incr c} {
            set site [list [expr {$r - $ring}] [expr {$c - $ring}]]
            set role DN
            if {[dict exists $roles $site]} {
                set role [dict get $roles $site]
            }
            dict incr count $role
            lappend row [layout::item $unit [expr {$c * $pitch + $left}] \
                [dict get $nets $role] ${role}_[dict get $count $role]]
        }
        lappend block_rows $row
    }

    # Mbn in columns right of the array, on its inner rows
    set inner [expr {max($rows, 1)}]
    set start [expr {$all_columns * $pitch + [layout::um 1.5]}]
    for {set k 0} {$k < $mbn} {incr k} {
        set r [expr {$ring + $k % $inner}]
        set x [expr {$start + ($k / $inner) * $pitch + $left}]
        lset block_rows $r [concat [lindex $block_rows $r] \
            [list [layout::item $unit $x [dict get $nets MBN] MBN_[expr {$k + 1}]]]]
    }
    return [layout::block nmos $block_rows]
}

# PMOS: mirror, cascodes and Mbp in two columns, end dummy rows at both ends

proc pmos_block {sizing} {
    set ends [need_count $sizing pmos_end_dummies]

    # M1 and M2 in halves, crossed over two rows
    foreach name {M1 M2 M1c M2c Mbp} {
        lassign [need_device $sizing $name pfet] model w l
        if {$name in {M1 M2}} {
            set w [expr {$w / 2.0}]
        }
        if {[catch {layout::mos $model $w $l} result]} {
            error "$name: $result"
        }
        set device($name) $result
    }

    set nets {
        M1 {gate vgp source VDD drain vm1}
        M2 {gate vgp source VDD drain vm2}
        M1c {gate vcp source vm1 drain vgn}
        M2c {gate vcp source vm2 drain vgp}
        Mbp {gate vcp source vrb drain vcp}
        DP {gate VDD source VDD drain VDD}
    }
    set plan {}
    for {set k 0} {$k < $ends} {incr k} {
        lappend plan [list DP:M1 DP:M1]
    }
    lappend plan {M1 M2} {M2 M1} {M1c M2c} {Mbp DP:Mbp}
    for {set k 0} {$k < $ends} {incr k} {
        lappend plan [list DP:Mbp DP:Mbp]
    }

    set widest 0
    foreach name [array names device] {
        set widest [expr {max($widest, [dict get $device($name) width])}]
    }
    set pitch [expr {$widest + [layout::um 0.6]}]
    set count [dict create]
    set block_rows {}
    foreach entries $plan {
        set row {}
        set column 0
        foreach entry $entries {
            lassign [split $entry :] role shape
            if {$shape eq ""} {
                set shape $role
            }
            set cell $device($shape)
            lassign [dict get $cell bbox] x1 y1 x2 y2
            set x [expr {$column * $pitch + ($pitch - $x1 - $x2) / 2}]
            dict incr count $role
            lappend row [layout::item $cell $x [dict get $nets $role] \
                [string toupper $role]_[dict get $count $role]]
            incr column
        }
        lappend block_rows $row
    }
    return [layout::block pmos $block_rows]
}

# Resistors: one row of segments in resistor_order, a dummy at each end.
# Segment k of a resistor joins node k-1 to node k, top and bottom taking
# turns so that every strap stays on one side of the row.

proc resistor_block {sizing} {
    global resistor_ends
    lassign [need_device $sizing segment res] model w l
    set segment [layout::resistor_segment $model $w $l]
    set pitch [layout::segment_pitch $model $w $l]
    set order [need $sizing resistor_order]
    set dummies [need_count $sizing resistor_end_dummies]

    set used [dict create]
    foreach name $order {
        if {![dict exists $resistor_ends $name]} {
            error "resistor_order names $name, which has no ends in the layout"
        }
        dict incr used $name
    }
    dict for {name count} $used {
        set segments [need_count $sizing $name segments]
        if {$segments != $count} {
            error "resistor_order has $count segments of $name, the sizing $segments"
        }
    }

    set places [concat [lrepeat $dummies RD] $order [lrepeat $dummies RD]]
    set left [expr {-[lindex [dict get $segment bbox] 0]}]
    set seen [dict create]
    set row {}
    set index 0
    foreach name $places {
        dict incr seen $name
        set k [dict get $seen $name]
        if {$name eq "RD"} {
            set nets {top VSS bottom VSS}
        } else {
            lassign [dict get $resistor_ends $name] first last
            set node [string tolower $name]
            set from [expr {$k == 1 ? $first : "${node}_[expr {$k - 1}]"}]
            set to [expr {$k == [dict get $used $name] ? $last : "${node}_$k"}]
            if {$k % 2} {
                set nets [list top $from bottom $to]
            } else {
                set nets [list bottom $from top $to]
            }
        }
        lappend row [layout::item $segment [expr {$index * $pitch + $left}] $nets \
            [string toupper $name]_$k]
        incr index
    }
    return [layout::block resistors [list $row]]
}

# Guard ring: closed p+ substrate ring around the whole core, tied to VSS.
# Its own via stack joins the VSS spine to the ring's bottom side.

proc draw_substrate_ring {ring width vss_x vss_bottom} {
    lassign $ring x1 y1 x2 y2
    layout::tap_ring $x1 $y1 $x2 $y2 $width mvpsubdiff mvpsubdiffcont

    set y [expr {$y1 + $width / 2}]
    set half_spine [expr {[layout::rule spine] / 2}]
    set half_via1 [expr {[layout::rule via1] / 2}]
    set half_via2 [expr {[layout::rule via2] / 2}]
    set half_track [expr {[layout::rule track] / 2}]
    set via1_x [expr {$vss_x - [layout::um 0.8]}]
    layout::paint_rect metal3 [expr {$vss_x - $half_spine}] [expr {$y - $half_spine}] \
        [expr {$vss_x + $half_spine}] $vss_bottom
    layout::paint_rect metal2 [expr {$via1_x - $half_track}] [expr {$y - $half_track}] \
        [expr {$vss_x + $half_spine}] [expr {$y + $half_track}]
    layout::paint_rect m3contact [expr {$vss_x - $half_via2}] [expr {$y - $half_via2}] \
        [expr {$vss_x + $half_via2}] [expr {$y + $half_via2}]
    layout::paint_rect m2contact [expr {$via1_x - $half_via1}] [expr {$y - $half_via1}] \
        [expr {$via1_x + $half_via1}] [expr {$y + $half_via1}]
}

# Nets in more than one channel get a spine; VDD and VSS always do
proc spine_nets {all_stubs} {
    set presence [dict create]
    foreach stubs $all_stubs {
        foreach channel_stubs $stubs {
            foreach net [lsort -unique [lmap stub $channel_stubs {dict get $stub net}]] {
                dict incr presence $net
            }
        }
    }
    set spines {VDD VSS}
    dict for {net count} $presence {
        if {$count > 1 && $net ni $spines} {
            lappend spines $net
        }
    }
    return $spines
}

# n-well over the PMOS block, its n+ ring, well taps in the channels, and a
# metal2 strap from the ring's bottom side to the VDD spine
proc draw_well {pmos ring well ring_width vdd_x} {
    lassign $ring x1 y1 x2 y2
    layout::paint_rect nwell {*}$well
    layout::tap_ring $x1 $y1 $x2 $y2 $ring_width mvnsubdiff mvnsubdiffcont
    set inset [expr {$ring_width + [layout::um 0.4]}]
    layout::tap_strips $pmos $x1 $x2 [expr {$x1 + $inset}] [expr {$x2 - $inset}] \
        mvnsubdiff mvnsubdiffcont

    set y [expr {$y1 + $ring_width / 2}]
    set x [expr {$x2 - $ring_width / 2}]
    set half_via [expr {[layout::rule via1] / 2}]
    set half_track [expr {[layout::rule track] / 2}]
    layout::paint_rect metal2 [expr {$x - $half_track}] [expr {$y - $half_track}] \
        [expr {$vdd_x + [layout::rule spine] / 2}] [expr {$y + $half_track}]
    layout::paint_rect m2contact [expr {$x - $half_via}] [expr {$y - $half_via}] \
        [expr {$x + $half_via}] [expr {$y + $half_via}]
    return $y
}

proc grow {rect by} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]]
}

proc build {sizing_path out lef_path} {
    global probed_nets
    set sizing [read_sizing $sizing_path]
    set top [need $sizing block]

    layout::init_units
    layout::init_rules
    set blocks [list [resistor_block $sizing] [nmos_block $sizing] [pmos_block $sizing]]

    # Channels and spines
    set all_stubs {}
    foreach block $blocks {
        set stubs [layout::channel_stubs $block]
        set channel 0
        foreach channel_stubs $stubs {
            layout::check_stubs $block $channel $channel_stubs
            incr channel
        }
        lappend all_stubs $stubs
    }
    set spines [spine_nets $all_stubs]

    # Blocks bottom to top: resistors, NMOS, then PMOS inside its n+ ring
    set ring_width [layout::um 0.86]
    set ring_clearance [layout::um 0.6]
    set well_margin [layout::um 0.5]
    set well_reach [expr {$ring_clearance + $ring_width + $well_margin}]
    set gaps [list 0 [layout::um 2.0] [expr {[layout::um 3.0] + $well_reach}]]
    set y 0
    set placed {}
    foreach block $blocks stubs $all_stubs gap $gaps {
        set plans [lmap channel_stubs $stubs {layout::assign_tracks $channel_stubs $spines}]
        set block [layout::stack_block $block $plans [expr {$y + $gap}]]
        set y [dict get $block y1]
        lappend placed $block
    }
    set nmos [lindex $placed 1]
    set pmos [lindex $placed 2]
    set pmos_box [list 0 [dict get $pmos y0] [layout::block_width $pmos] [dict get $pmos y1]]
    set well_ring [grow $pmos_box [expr {$ring_clearance + $ring_width}]]
    set well [grow $pmos_box $well_reach]

    set right [lindex $well 2]
    foreach block $placed {
        set right [expr {max($right, [layout::block_width $block])}]
    }
    set spine_x [dict create]
    set x [expr {$right + [layout::um 1.5]}]
    foreach net $spines {
        dict set spine_x $net $x
        set x [expr {$x + [layout::rule spine_pitch]}]
    }

    # The substrate ring keeps 2 um from the n-well and from the spines
    set core [list [lindex $well 0] 0 \
        [expr {$x - [layout::rule spine_pitch] + [layout::rule spine] / 2}] [lindex $well 3]]
    set substrate_ring [grow $core [expr {[layout::um 2.0] + $ring_width}]]

    # Devices and routing
    cellname create $top
    load $top
    catch {cellname delete (UNNAMED)}
    set taps [dict create]
    foreach block $placed stubs $all_stubs {
        layout::place_cells $block 0
        dict for {net ys} [layout::route_block $block $stubs 0 $spine_x] {
            dict lappend taps $net {*}$ys
        }
    }

    # Substrate taps in the NMOS channels run into the left side of the substrate ring
    set sx1 [lindex $substrate_ring 0]
    set sx2 [expr {[layout::block_width $nmos] + [layout::um 0.5]}]
    layout::tap_strips $nmos $sx1 $sx2 [expr {$sx1 + $ring_width + [layout::um 0.4]}] \
        [expr {$sx2 - [layout::um 0.4]}] mvpsubdiff mvpsubdiffcont

    dict lappend taps VDD [draw_well $pmos $well_ring $well $ring_width [dict get $spine_x VDD]]

    set spine_rects [dict create]
    foreach net $spines {
        if {![dict exists $taps $net]} {
            error "net $net has a spine but no track reaches it"
        }
        dict set spine_rects $net [layout::draw_spine [dict get $spine_x $net] [dict get $taps $net]]
    }

    # Guard ring
    draw_substrate_ring $substrate_ring $ring_width [dict get $spine_x VSS] \
        [lindex [dict get $spine_rects VSS] 1]

    # Labels: ports and probed nets, each on its spine
    layout::add_label VDD [dict get $spine_rects VDD] metal3 1
    layout::add_label VSS [dict get $spine_rects VSS] metal3 2
    foreach net $probed_nets {
        if {![dict exists $spine_rects $net]} {
            error "probed net $net has no spine to carry its label"
        }
        layout::add_label $net [dict get $spine_rects $net] metal3
    }

    # Outputs; stale device cells from an earlier run would linger in OUT
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    file mkdir $out
    foreach stale [glob -nocomplain -directory $out sky130_fd_pr__*.mag $top.mag $top.gds] {
        file delete $stale
    }
    cd $out
    writeall force
    gds write $top.gds
    if {$lef_path ne ""} {
        file mkdir [file dirname $lef_path]
        lef write $lef_path -pinonly
    }
    puts [format "%s: %.3f x %.3f um, written to %s" $top \
        [expr {($bx2 - $bx1) / double($layout::scale)}] \
        [expr {($by2 - $by1) / double($layout::scale)}] $out]
}

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set sizing_path [file normalize [env_or SIZING designs/betaref/sizing.tcl]]
set out [file normalize [env_or OUT build/layout]]
set lef_path [file normalize [env_or LEF build/lef/betaref.lef]]
if {[catch {build $sizing_path $out $lef_path} message]} {
    puts stderr "betaref layout: $message"
    exit 1
}
exit 0
