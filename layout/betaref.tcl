# Magic layout of betaref from the sizing file (env SIZING, OUT and LEF)

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir devices.tcl]
source [file join $layout_dir routing.tcl]

# Ports in pin order, with their use; the trim bits follow from the sizing
set ports {VDD power VSS ground VREF signal}

# Nets that benches probe or force, labelled in the top cell
set probed_nets {vgn vgp vcp vrs vrb vm1 vm2 vr1 vout vtb vtail vda}

set instances [dict create]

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

# Device cells of a sizing entry, with the entry's name on a size that the kit refuses
proc entry_mos {sizing name kind {w {}}} {
    lassign [need_device $sizing $name $kind] model width length
    if {$w ne ""} {
        set width $w
    }
    if {[catch {layout::mos $model $width $length} result]} {
        if {[string match "unknown model *" $result]} {
            error $result
        }
        error "$name: $result"
    }
    return $result
}

# Number and width of parallel fingers no wider than widest. Each finger
# stays on the 5 nm grid, so the fingers add up to exactly w.
proc fingers {w widest} {
    set steps [expr {int(round($w * 200))}]
    set count [expr {max(1, int(ceil($w / $widest - 1e-9)))}]
    while {$steps % $count} {
        incr count
    }
    return [list $count [expr {$steps / $count / 200.0}]]
}

# Folded device of an entry with its own w: {cell fingers}
proc folded_mos {sizing name kind widest} {
    lassign [need_device $sizing $name $kind] model w l
    lassign [fingers $w $widest] count finger
    return [list [entry_mos $sizing $name $kind $finger] $count]
}

proc instance {role} {
    global instances
    dict incr instances $role
    return ${role}_[dict get $instances $role]
}

proc entry {device role nets} {
    return [list $device $nets [instance $role]]
}

# Items side by side from x with gap between cell edges: {items right_edge}
proc pack {entries x gap} {
    set items {}
    set right $x
    foreach entry $entries {
        lassign $entry device nets name
        lassign [dict get $device bbox] x1 y1 x2 y2
        lappend items [layout::item $device [expr {$x - $x1}] $nets $name]
        set right [expr {$x + $x2 - $x1}]
        set x [expr {$right + $gap}]
    }
    return [list $items $right]
}

# Entries split into rows of at most capacity, as evenly as they go
proc chunks {entries capacity} {
    set count [llength $entries]
    set rows [expr {max(1, ($count + $capacity - 1) / $capacity)}]
    set size [expr {($count + $rows - 1) / $rows}]
    set result {}
    for {set k 0} {$k < $count} {incr k $size} {
        lappend result [lrange $entries $k [expr {$k + $size - 1}]]
    }
    return $result
}

proc capacity {device width gap {reserved 0}} {
    set pitch [expr {[dict get $device width] + $gap}]
    return [expr {max(1, int(($width + $gap - $reserved) / $pitch))}]
}

# Series stack from first to last, each device's drain the next one's source
proc stack_entries {device role gate first last count} {
    set node [string tolower $role]
    set entries {}
    for {set k 1} {$k <= $count} {incr k} {
        set source [expr {$k == 1 ? $first : "${node}_[expr {$k - 1}]"}]
        set drain [expr {$k == $count ? $last : "${node}_$k"}]
        lappend entries [entry $device $role$k [list gate $gate source $source drain $drain]]
    }
    return $entries
}

# NMOS: the M3/M4 array with its dummy ring, Mbn, Mtl and the tail beside it

proc nmos_block {sizing} {
    set unit [entry_mos $sizing nunit nfet]
    set beta [need_count $sizing beta]
    set m3 [need_count $sizing M3 units]
    set m4 [need_count $sizing M4 units]
    set mbn [need_count $sizing Mbn units]
    set mtl [need_count $sizing Mtl units]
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
        MTD {gate vtb drain vtb source VSS}
        MT {gate vtb drain vtail source vtl}
        MTL {gate vgn drain vtl source VSS}
        DN {gate VSS drain VSS source VSS}
    }
    set gap [layout::um 0.5]
    set pitch [expr {[dict get $unit width] + $gap}]
    set left [expr {-[lindex [dict get $unit bbox] 0]}]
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
            lappend row [layout::item $unit [expr {$c * $pitch + $left}] \
                [dict get $nets $role] [instance $role]]
        }
        lappend block_rows $row
    }

    # Mbn and then Mtl in columns right of the array, on its inner rows, so
    # that Mtl ends up next to the tail
    set inner [expr {max($rows, 1)}]
    set x [expr {$all_columns * $pitch - $gap + [layout::um 1.5]}]
    set roles [concat [lrepeat $mbn MBN] [lrepeat $mtl MTL]]
    set k 0
    foreach role $roles {
        set r [expr {$ring + $k % $inner}]
        set ox [expr {$x + ($k / $inner) * $pitch + $left}]
        lset block_rows $r [concat [lindex $block_rows $r] \
            [list [layout::item $unit $ox [dict get $nets $role] [instance $role]]]]
        incr k
    }
    set x [expr {$x + (([llength $roles] + $inner - 1) / $inner) * $pitch}]

    # Tail in its own columns, Mt in the middle of the Mtd units, dummies on the ring rows
    set tail [entry_mos $sizing tunit nfet]
    set mtd [need_count $sizing Mtd units]
    set mt [need_count $sizing Mt units]
    set half [expr {$mtd / 2}]
    set roles [concat [lrepeat $half MTD] [lrepeat $mt MT] [lrepeat [expr {$mtd - $half}] MTD]]
    set tail_columns [expr {([llength $roles] + $inner - 1) / $inner}]
    set tail_pitch [expr {[dict get $tail width] + $gap}]
    set tail_left [expr {-[lindex [dict get $tail bbox] 0]}]
    for {set c 0} {$c < $tail_columns} {incr c} {
        set ox [expr {$x + $c * $tail_pitch + $tail_left}]
        for {set r 0} {$r < $all_rows} {incr r} {
            set k [expr {$c * $inner + $r - $ring}]
            set role DN
            if {$r >= $ring && $r < $ring + $inner && $k < [llength $roles]} {
                set role [lindex $roles $k]
            }
            lset block_rows $r [concat [lindex $block_rows $r] \
                [list [layout::item $tail $ox [dict get $nets $role] [instance $role]]]]
        }
    }
    return [layout::block nmos $block_rows]
}

# Op-amp: the input pair in two rows of fingers, A and B in ABBA order and
# the second row the first one's complement

proc amp_block {sizing} {
    set widest [need $sizing nunit w]
    set ends [need_count $sizing dummy_ring]
    lassign [folded_mos $sizing pair nfet $widest] finger count
    set per_side [expr {[need_count $sizing pair units] * $count}]

    set nets {
        MA {gate vr1 drain vda source vtail}
        MB {gate vgn drain vout source vtail}
        DA {gate VSS drain VSS source VSS}
    }
    set block_rows {}
    foreach flip {0 1} {
        set entries {}
        for {set k 0} {$k < $ends} {incr k} {
            lappend entries [entry $finger DA [dict get $nets DA]]
        }
        for {set k 0} {$k < $per_side} {incr k} {
            set side [expr {($k % 4 == 0 || $k % 4 == 3) ^ $flip ? "MA" : "MB"}]
            lappend entries [entry $finger $side [dict get $nets $side]]
        }
        for {set k 0} {$k < $ends} {incr k} {
            lappend entries [entry $finger DA [dict get $nets DA]]
        }
        lappend block_rows [lindex [pack $entries 0 [layout::um 1.1]] 0]
    }
    return [layout::block amp $block_rows]
}

# PMOS: mirrors side by side with end dummies, cascodes and Mbp, loads and
# the compensation capacitor

proc pmos_block {sizing width} {
    set ends [need_count $sizing pmos_end_dummies]
    set unit [entry_mos $sizing punit pfet]
    set cascode [entry_mos $sizing pcascode pfet]
    set gap [layout::um 0.6]
    set dummy {gate VDD source VDD drain VDD}

    # Mirror, its source resistor's node and the cascode's drain
    set mirrors {
        M1 vgp vgn  M2 vgp vgp  Mp vgp VREF  M5 vout vr1  Mc vout VREF  Mcb vout {}
    }
    set units [dict create]
    set most 0
    foreach {name gate out} $mirrors {
        dict set units $name [need_count $sizing $name units]
        set most [expr {max($most, [dict get $units $name])}]
    }
    set entries {}
    set cascodes {}
    for {set k 0} {$k < $most} {incr k} {
        foreach {name gate out} $mirrors {
            if {$k >= [dict get $units $name]} {
                continue
            }
            set node [string tolower $name]
            set source [expr {[need_count $sizing $name degeneration] ? "s_$node" : "VDD"}]
            if {$out eq ""} {
                lappend entries [entry $unit [string toupper $name] \
                    [list gate $gate source $source drain vtb]]
            } else {
                lappend entries [entry $unit [string toupper $name] \
                    [list gate $gate source $source drain v$node]]
                lappend cascodes [entry $cascode [string toupper $name]C \
                    [list gate vcp source v$node drain $out]]
            }
        }
    }

    set block_rows {}
    set reserved [expr {2 * $ends * ([dict get $unit width] + $gap)}]
    foreach chunk [chunks $entries [capacity $unit $width $gap $reserved]] {
        set row {}
        for {set k 0} {$k < $ends} {incr k} {
            lappend row [entry $unit DP $dummy]
        }
        lappend row {*}$chunk
        for {set k 0} {$k < $ends} {incr k} {
            lappend row [entry $unit DP $dummy]
        }
        lappend block_rows [lindex [pack $row 0 $gap] 0]
    }

    set row {}
    for {set k 0} {$k < $ends} {incr k} {
        lappend row [entry $cascode DP $dummy]
    }
    lappend row {*}$cascodes
    for {set k 0} {$k < $ends} {incr k} {
        lappend row [entry $cascode DP $dummy]
    }
    lappend row [entry [entry_mos $sizing Mbp pfet] MBP {gate vcp source vrb drain vcp}]
    foreach chunk [chunks $row [capacity $cascode $width $gap]] {
        lappend block_rows [lindex [pack $chunk 0 $gap] 0]
    }

    # Load: two series stacks, side A diode-connected
    set load [entry_mos $sizing load pfet]
    set stack [need_count $sizing load stack]
    foreach role {MLA MLB} last {vda vout} {
        set chain [stack_entries $load $role vda VDD $last $stack]
        foreach chunk [chunks $chain [capacity $load $width $gap]] {
            lappend block_rows [lindex [pack $chunk 0 $gap] 0]
        }
    }

    # Compensation capacitor in rows of its own. Whole units take fewer rows,
    # and so fewer channels, than units folded to the unit width. Spare units
    # follow with every terminal on VDD. They leave room for a metal change of
    # the compensation and keep the extracted devices in the order they had
    # with four units, so that signoff's fixed mismatch seeds draw as before.
    set plate [entry_mos $sizing cap pfet]
    set entries {}
    for {set k [need_count $sizing cap units]} {$k > 0} {incr k -1} {
        lappend entries [entry $plate MCAP {gate vout drain VDD source VDD}]
    }
    for {set k [need_count $sizing cap_spares]} {$k > 0} {incr k -1} {
        lappend entries [entry $plate DP $dummy]
    }
    foreach chunk [chunks $entries [capacity $plate $width $gap]] {
        lappend block_rows [lindex [pack $chunk 0 $gap] 0]
    }
    return [layout::block pmos $block_rows]
}

# Entries added at the right ends of a block's rows, each in the first row
# that it fits within width; rows past the block's last one are added
proc fill_rows {block entries width} {
    set gap [layout::um 0.5]
    set rows [dict get $block rows]
    set ends [lmap row $rows {
        set right 0
        foreach item $row {
            set right [expr {max($right, [dict get $item x] + [lindex [dict get $item device bbox] 2])}]
        }
        expr {$right + [layout::um 1.5]}
    }]
    set names {}
    foreach entry $entries {
        set size [dict get [lindex $entry 0] width]
        set index 0
        while {$index < [llength $rows] && [lindex $ends $index] + $size > $width} {
            incr index
        }
        if {$index == [llength $rows]} {
            lappend rows {}
            lappend ends 0
        }
        lassign [pack [list $entry] [lindex $ends $index] $gap] items right
        lset rows $index [concat [lindex $rows $index] $items]
        lset ends $index [expr {$right + $gap}]
        lappend names [lindex $entry 2]
    }
    dict set block rows $rows
    return [layout::settle_rows $block $names]
}

# Temperature trim at the foot of R1

proc trim_bits {sizing} {
    set bits [need_count $sizing trim bits]
    if {$bits < 2} {
        error "sizing: the trim needs at least two bits"
    }
    return $bits
}

proc trim_ports {sizing} {
    set ports {}
    for {set bit [expr {[trim_bits $sizing] - 1}]} {$bit >= 0} {incr bit -1} {
        lappend ports TRIM\[$bit\] signal
    }
    return $ports
}

proc trim_nets {sizing} {
    set nets {}
    for {set bit [expr {[trim_bits $sizing] - 1}]} {$bit >= 0} {incr bit -1} {
        lappend nets tr$bit
    }
    return $nets
}

# Section K runs from trK to tr(K-1), or to VSS for K = 0. The top section holds two
# segments in series, the next one segment, and each lower one twice as many in parallel
# as the one above, as the schematic writer draws them.
proc trim_chains {sizing} {
    set bits [trim_bits $sizing]
    if {$bits < 2} {
        error "sizing: the trim needs at least two bits"
    }
    set chains {}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set bottom [expr {$bit == 0 ? "VSS" : "tr[expr {$bit - 1}]"}]
        if {$bit == $bits - 1} {
            lappend chains [list RT$bit 2 tr$bit $bottom]
        } else {
            lappend chains [list RT$bit [expr {1 << ($bits - 2 - $bit)}] tr$bit $bottom parallel]
        }
    }
    return $chains
}

# Switch K shorts section K while TRIM[K] is high
proc trim_switches {sizing} {
    lassign [folded_mos $sizing Mtrim nfet [need $sizing nunit w]] cell count
    set entries {}
    for {set bit [expr {[trim_bits $sizing] - 1}]} {$bit >= 0} {incr bit -1} {
        set source [expr {$bit == 0 ? "VSS" : "tr[expr {$bit - 1}]"}]
        for {set k 0} {$k < $count} {incr k} {
            lappend entries [entry $cell MSW$bit [list gate TRIM\[$bit\] drain tr$bit source $source]]
        }
    }
    return $entries
}

# Resistor chains: {name segments first_end last_end ?parallel?}

proc resistor_chains {sizing} {
    set chains {}
    set r1_foot tr[expr {[trim_bits $sizing] - 1}]
    foreach {name first last} [list Rs vrs VSS R1 vr1 $r1_foot R2 VREF VSS Rb VDD vrb] {
        lappend chains [list $name [need_count $sizing $name segments] $first $last]
    }
    lappend chains {*}[trim_chains $sizing]
    foreach name {M1 M2 Mp M5 Mc Mcb} {
        set segments [need_count $sizing $name degeneration]
        if {$segments > 0} {
            lappend chains [list R$name $segments VDD s_[string tolower $name]]
        }
    }
    return $chains
}

# Two chains merged so that each one's segments spread evenly over the run
proc interleave {first second} {
    set merged {}
    set i 0
    set j 0
    set m [llength $first]
    set n [llength $second]
    while {$i < $m || $j < $n} {
        if {$j >= $n || ($i < $m && ($i + 0.5) * $n <= ($j + 0.5) * $m)} {
            lappend merged [lindex $first $i]
            incr i
        } else {
            lappend merged [lindex $second $j]
            incr j
        }
    }
    return $merged
}

# Resistors: every segment in rows no wider than width, a dummy at each end
# of every row, R1 with its trim sections and R2 interleaved. Segment k of a
# chain joins node k-1 to node k, top and bottom taking turns so that
# neighbouring segments of one chain share a strap on one side of the row.
# Segments of a parallel chain all join its two ends.

proc resistor_block {sizing chains width} {
    lassign [need_device $sizing segment res] model w l
    set segment [layout::resistor_segment $model $w $l]
    # Rows face each other across a channel, so the pitch leaves room for a
    # stub of the next row half a pitch along
    set reach [expr {[layout::rule stub] + [layout::rule stub_space]}]
    set pitch [expr {max([layout::segment_pitch $model $w $l], 2 * $reach + [layout::um 0.02])}]
    set dummies [need_count $sizing resistor_end_dummies]

    set runs [dict create]
    set ends [dict create]
    foreach chain $chains {
        lassign $chain name segments first last parallel
        if {$segments < 1} {
            error "sizing: $name needs at least one segment"
        }
        dict set ends $name [list $first $last $segments $parallel]
        set run {}
        for {set k 1} {$k <= $segments} {incr k} {
            lappend run [list $name $k]
        }
        dict set runs $name $run
    }
    # The trim sections carry R1's current, so they follow R1 in its run
    set places {}
    dict for {name run} $runs {
        if {[dict exists $runs R1] && ($name eq "R2" || [string match RT* $name])} {
            continue
        }
        if {$name eq "R1"} {
            foreach section [dict keys $runs RT*] {
                lappend run {*}[dict get $runs $section]
            }
            if {[dict exists $runs R2]} {
                set run [interleave $run [dict get $runs R2]]
            }
        }
        lappend places {*}$run
    }

    set usable [expr {max($pitch, $width - 2 * $dummies * $pitch)}]
    set left [expr {-[lindex [dict get $segment bbox] 0]}]
    # Rows may run a tenth over width rather than add a row
    set count [llength $places]
    set rows [expr {max(1, int(ceil($count * $pitch / double($usable) - 0.1)))}]
    set block_rows {}
    foreach chunk [chunks $places [expr {($count + $rows - 1) / $rows}]] {
        set row {}
        set index 0
        foreach place [concat [lrepeat $dummies {RD 0}] $chunk [lrepeat $dummies {RD 0}]] {
            lassign $place name k
            if {$name eq "RD"} {
                set nets {top VSS bottom VSS}
            } else {
                lassign [dict get $ends $name] first last count parallel
                set node [string tolower $name]
                set from [expr {$k == 1 || $parallel ne "" ? $first : "${node}_[expr {$k - 1}]"}]
                set to [expr {$k == $count || $parallel ne "" ? $last : "${node}_$k"}]
                if {$k % 2} {
                    set nets [list top $from bottom $to]
                } else {
                    set nets [list bottom $from top $to]
                }
            }
            lappend row [layout::item $segment [expr {$index * $pitch + $left}] $nets \
                [instance [string toupper $name]]]
            incr index
        }
        lappend block_rows $row
    }
    return [layout::block resistors $block_rows]
}

# Start-up: pull-up stacks with their diodes and hold capacitors, the sense
# and kick devices, and the op-amp pull-downs. Returns the NMOS entries, the
# PMOS entries for free row ends, the pull-up block and the nets to label.

proc startup {sizing width} {
    set widest [need $sizing nunit w]

    # NMOS
    set unit [entry_mos $sizing nunit nfet]
    set entries {}
    for {set k [need_count $sizing Mrn units]} {$k > 0} {incr k -1} {
        lappend entries [entry $unit MRN {gate vgn drain vrx source VSS}]
    }
    foreach {name role nets} {
        Msc MSC {gate vgn drain vsc source VSS}
        Msn MSN {gate vr1 drain vsu source VSS}
        Mkc MK2 {gate vsc drain vcp source VSS}
        Mkg MK3 {gate vsc drain vgp source VSS}
        Mpass MPASS {gate vsu drain vout source vry}
        Mgate MGATE {gate vgp drain vry source vrx}
        Mvd MVD {gate vsu drain vda source vdx}
        Mvdn MVDN {gate vgn drain vdx source VSS}
    } {
        lassign [folded_mos $sizing $name nfet $widest] cell count
        for {set k 0} {$k < $count} {incr k} {
            lappend entries [entry $cell $role $nets]
        }
    }

    # PMOS: the two pull-up stacks in their own block, diodes and capacitors apart
    set gap [layout::um 0.6]
    set pullup [entry_mos $sizing pullup pfet]
    set stack [need_count $sizing pullup stack]
    set diode [entry_mos $sizing Md pfet]
    set block_rows {}
    set singles {}
    foreach side {A B} sense {vsc vsu} gate {vgn vtb} key {Cc Cu} {
        set bottom [string tolower p${side}_b]
        set chain [stack_entries $pullup MP$side $gate VDD $bottom $stack]
        foreach chunk [chunks $chain [capacity $pullup $width $gap]] {
            lappend block_rows [lindex [pack $chunk 0 $gap] 0]
        }
        lappend singles [entry $diode MD$side [list gate $sense drain $sense source $bottom]]
        lappend singles [entry [entry_mos $sizing $key pfet] CC$side [list gate $sense drain VDD source VDD]]
    }
    set pmos [layout::block startup_pmos $block_rows]

    return [list $entries $singles $pmos {vsu vsc}]
}

# Guard ring: closed p+ substrate ring around the whole cell, tied to VSS.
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

# Nets in more than one channel get a spine, and so do the ports and the
# labelled nets
proc spine_nets {all_stubs forced} {
    set presence [dict create]
    foreach stubs $all_stubs {
        foreach channel_stubs $stubs {
            foreach net [lsort -unique [lmap stub $channel_stubs {dict get $stub net}]] {
                dict incr presence $net
            }
        }
    }
    set spines {VDD VSS}
    foreach net $forced {
        if {$net ni $spines} {
            lappend spines $net
        }
    }
    dict for {net count} $presence {
        if {$count > 1 && $net ni $spines} {
            lappend spines $net
        }
    }
    return $spines
}

# Spine columns from x0: VDD and VSS each have their own, other spines share
# a column wherever their spans keep 1 um apart
proc spine_columns {spines spans x0} {
    set pitch [layout::rule spine_pitch]
    set places [dict create VDD $x0 VSS [expr {$x0 + $pitch}]]
    set order {}
    foreach net $spines {
        if {$net ni {VDD VSS}} {
            lappend order [list $net {*}[dict get $spans $net]]
        }
    }
    dict for {net column} [dict get [layout::first_fit $order [layout::um 1.0]] slots] {
        dict set places $net [expr {$x0 + (2 + $column) * $pitch}]
    }
    return $places
}

# n-well over a PMOS block, its n+ ring, well taps in the channels, and a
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
}

proc grow {rect by} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]]
}

# Placement for one width, with the blocks stacked bottom to top, the spines
# to their right and the substrate ring around them all
proc plan {sizing width} {
    global probed_nets ports instances
    set instances [dict create]
    set nmos [nmos_block $sizing]
    set amp [amp_block $sizing]
    set width [expr {max($width, [layout::block_width $amp])}]
    set chains [resistor_chains $sizing]
    set pmos_blocks [list [pmos_block $sizing $width]]
    set labelled $probed_nets

    # Start-up circuit; single devices take the free ends of the core rows,
    # and the pull-up rows go on top of the PMOS block in its n-well
    lassign [startup $sizing $width] startup_nmos startup_pmos pullups startup_nets
    set nmos [fill_rows $nmos $startup_nmos $width]
    set pmos [fill_rows [lindex $pmos_blocks 0] $startup_pmos $width]
    dict set pmos rows [concat [dict get $pmos rows] [dict get $pullups rows]]
    lset pmos_blocks 0 $pmos
    lappend labelled {*}$startup_nets

    # Trim switches take the row ends that the start-up leaves
    set nmos [fill_rows $nmos [trim_switches $sizing] $width]
    lappend labelled {*}[trim_nets $sizing]
    set pins [concat $ports [trim_ports $sizing]]

    # Bottom to top: resistors, NMOS, the op-amp, then the PMOS block in its n-well
    set blocks [concat [list [resistor_block $sizing $chains $width] $nmos $amp] $pmos_blocks]
    set first_well 3

    # Channels and spines
    set all_stubs {}
    set settled {}
    foreach block $blocks {
        set block [layout::settle_rows $block]
        set stubs [layout::channel_stubs $block]
        set channel 0
        foreach channel_stubs $stubs {
            layout::check_stubs $block $channel $channel_stubs
            incr channel
        }
        lappend settled $block
        lappend all_stubs $stubs
    }
    set spines [spine_nets $all_stubs [concat [dict keys $pins] $labelled]]

    set ring_width [layout::um 0.86]
    set ring_clearance [layout::um 0.6]
    set well_margin [layout::um 0.5]
    set well_reach [expr {$ring_clearance + $ring_width + $well_margin}]
    set y 0
    set placed {}
    set index 0
    foreach block $settled stubs $all_stubs {
        set gap [expr {$index == 0 ? 0 : [layout::um 2.0]}]
        if {$index >= $first_well} {
            set gap [expr {[layout::um 3.0] + ($index > $first_well ? 2 : 1) * $well_reach}]
        }
        set plans [lmap channel_stubs $stubs {layout::assign_tracks $channel_stubs $spines}]
        set block [layout::stack_block $block $plans [expr {$y + $gap}]]
        set y [dict get $block y1]
        lappend placed $block
        incr index
    }

    # Wells, and the spans that the spines must cover
    set wells {}
    set right 0
    set spans [dict create]
    foreach block $placed {
        set right [expr {max($right, [layout::block_width $block])}]
        foreach places [dict get $block track_y] {
            dict for {net track} $places {
                if {$net ni $spines} {
                    continue
                }
                if {[dict exists $spans $net]} {
                    lassign [dict get $spans $net] low high
                    dict set spans $net [list [expr {min($low, $track)}] [expr {max($high, $track)}]]
                } else {
                    dict set spans $net [list $track $track]
                }
            }
        }
    }
    foreach block [lrange $placed $first_well end] {
        set box [list 0 [dict get $block y0] [layout::block_width $block] [dict get $block y1]]
        set ring [grow $box [expr {$ring_clearance + $ring_width}]]
        set well [grow $box $well_reach]
        lappend wells [list $block $ring $well]
        set right [expr {max($right, [lindex $well 2])}]
    }
    foreach net $spines {
        if {![dict exists $spans $net]} {
            error "net $net has a spine but no track reaches it"
        }
    }
    set spine_x [spine_columns $spines $spans [expr {$right + [layout::um 1.5]}]]
    set spine_right [tcl::mathfunc::max {*}[dict values $spine_x]]

    # The substrate ring keeps 2 um from the n-wells and from the spines
    set core [list [lindex $wells 0 2 0] 0 \
        [expr {$spine_right + [layout::rule spine] / 2}] [lindex $wells end 2 3]]
    set substrate_ring [grow $core [expr {[layout::um 2.0] + $ring_width}]]

    return [dict create placed $placed all_stubs $all_stubs spines $spines labelled $labelled pins $pins \
        first_well $first_well wells $wells spine_x $spine_x substrate_ring $substrate_ring \
        ring_width $ring_width]
}

# Widths from the NMOS block's own up to half as much again are tried in
# 2 um steps, and the arrangement with the smallest substrate ring wins. A width
# whose rows cannot be routed is passed over. When no width can be routed,
# the last error is raised.
proc best_plan {sizing} {
    set least [layout::block_width [nmos_block $sizing]]
    set best {}
    for {set width $least} {$width <= 1.5 * $least} {incr width [layout::um 2.0]} {
        if {[catch {plan $sizing $width} candidate options]} {
            set failure [list $options $candidate]
            continue
        }
        lassign [dict get $candidate substrate_ring] x1 y1 x2 y2
        set area [expr {double($x2 - $x1) * ($y2 - $y1)}]
        if {$best eq "" || $area < $best_area} {
            set best $candidate
            set best_area $area
        }
    }
    if {$best eq ""} {
        return -options {*}$failure
    }
    return $best
}

proc build {sizing_path out lef_path} {
    set sizing [read_sizing $sizing_path]
    set top [need $sizing block]

    layout::init_units
    layout::init_rules
    set plan [best_plan $sizing]
    dict with plan {}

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
    foreach block [lrange $placed 1 [expr {$first_well - 1}]] {
        set sx2 [expr {[layout::block_width $block] + [layout::um 0.5]}]
        layout::tap_strips $block $sx1 $sx2 [expr {$sx1 + $ring_width + [layout::um 0.4]}] \
            [expr {$sx2 - [layout::um 0.4]}] mvpsubdiff mvpsubdiffcont
    }

    foreach entry $wells {
        lassign $entry block ring well
        draw_well $block $ring $well $ring_width [dict get $spine_x VDD]
        dict lappend taps VDD [expr {[lindex $ring 1] + $ring_width / 2}]
    }

    set spine_rects [dict create]
    foreach net $spines {
        dict set spine_rects $net [layout::draw_spine [dict get $spine_x $net] [dict get $taps $net]]
    }

    # Guard ring
    draw_substrate_ring $substrate_ring $ring_width [dict get $spine_x VSS] \
        [lindex [dict get $spine_rects VSS] 1]

    # Labels: ports and probed nets, each on its spine
    set pin 0
    dict for {net use} $pins {
        layout::add_label $net [dict get $spine_rects $net] metal3 [incr pin] $use
    }
    foreach net $labelled {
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
        lef write $lef_path -hide
        write_header $lef_path "# generated by make views (layout/betaref.tcl, Magic lef write -hide)"
    }
    set w [expr {($bx2 - $bx1) / double($layout::scale)}]
    set h [expr {($by2 - $by1) / double($layout::scale)}]
    puts [format "%s: %.3f x %.3f um (%.0f um2), written to %s" $top $w $h [expr {$w * $h}] $out]
}

# Magic writes no comment of its own, so the first line is put in front
proc write_header {path line} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle "$line\n$text"
    close $handle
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
