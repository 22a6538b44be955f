# aroset size: the sizing file and report of betaref from the tables, the mismatch fits, the solve
# and operating points of the devices at the limits corners

namespace eval aroset::size {
    variable degeneration_choices {5 10 15 20 25 30 35 40}
    variable pair_unit_choices {1 2 3 4}
    variable cap_unit_limit 16
    variable startup_cases {{ff_cold_high_res 125} {ss_cold -40} {ss_cold 125}}
    variable gm_step 0.01
    variable boltzmann_over_q 8.617333e-5
}

# Limits-file corners as {name process res temp vdd}
proc aroset::size::limit_corners {path} {
    set corners [lmap corner [aroset::solve::corner_entries $path {name temp vdd}] {
        lmap key {name process res temp vdd} {dict get $corner $key}
    }]
    if {![llength $corners]} {
        aroset::fail "$path: no \[\[corner\]\]"
    }
    return $corners
}

proc aroset::size::check_counts {rs r1 rs_min r1_max} {
    if {$rs < $rs_min} {
        aroset::fail "Rs of $rs segments is refused: it needs at least $rs_min"
    }
    if {$r1 > $r1_max} {
        aroset::fail "R1 of $r1 segments is refused: it may have at most $r1_max, so that one shorted segment is 2 % or more"
    }
}

# The entry of a {KEY VALUE ...} dict with the least value: {KEY VALUE}; ties keep the first.
# The greatest is aroset::solve::worst.
proc aroset::size::least {values} {
    set best ""
    dict for {key value} $values {
        if {$best eq "" || $value < [lindex $best 1]} {
            set best [list $key $value]
        }
    }
    if {$best eq ""} {
        aroset::fail "nothing to compare"
    }
    return $best
}

# Offset of the op-amp in V: the pair and the mirror load, whose part is scaled by GM_RATIO, referred
# to the input. {sigma V pair V load V share FRACTION shares {pair F load F}}
proc aroset::size::offset {fits pair_model pair_area load_model load_area gm_ratio} {
    set budget [offset_budget [dict create pair [dict create model $pair_model area $pair_area weight 1] \
        load [dict create model $load_model area $load_area weight $gm_ratio]] $fits]
    return [dict create sigma [dict get $budget total] pair [dict get $budget sigmas pair] load [dict get $budget sigmas load] \
        share [dict get $budget shares pair] shares [dict get $budget shares]]
}

# Relative current error of two degenerated PMOS copies (each of AREA, source resistor of SEGMENTS),
# from the copy's transconductance over current GM_ID, which includes its degeneration
proc aroset::size::copy_error {gm_id current a_vt area segments segment_ohms a_r segment_area} {
    set device [expr {$gm_id * sqrt(2) * $a_vt / sqrt($area)}]
    if {$segments == 0} {
        return $device
    }
    set share [expr {1 - $gm_id * $current * $segments * $segment_ohms}]
    set resistor [expr {sqrt(2) * $a_r / sqrt($segment_area * $segments) * $share}]
    return [expr {hypot($device, $resistor)}]
}

# Relative sigma of VREF from {NAME {weight W sigma S} ...}: {total T shares {NAME FRACTION ...}}
proc aroset::size::budget {terms} {
    set total 0.0
    set parts {}
    dict for {name term} $terms {
        foreach key {weight sigma} {
            if {![dict exists $term $key] || ![aroset::is_number [dict get $term $key]]} {
                aroset::fail "budget: $name has no number for $key"
            }
        }
        set part [expr {[dict get $term weight] * [dict get $term sigma]}]
        dict set parts $name [expr {$part * $part}]
        set total [expr {$total + $part * $part}]
    }
    if {$total <= 0} {
        aroset::fail "budget: no contribution"
    }
    set shares {}
    dict for {name part} $parts {
        dict set shares $name [expr {$part / $total}]
    }
    return [dict create total [expr {sqrt($total)}] shares $shares]
}

# Input-referred offset of the op-amp from {NAME {model M area A weight W} ...} and the mismatch fits:
# {total V sigmas {NAME V ...} shares {NAME FRACTION ...} largest NAME}, each part weight sqrt(2) a_fit / sqrt(area)
proc aroset::size::offset_budget {terms fits} {
    if {[catch {dict size $terms} count] || !$count} {
        aroset::fail "offset budget: no terms"
    }
    set sigmas {}
    set parts {}
    set total 0.0
    dict for {name term} $terms {
        if {[catch {dict size $term}] || ![dict exists $term model]} {
            aroset::fail "offset budget: $name names no model"
        }
        set model [dict get $term model]
        foreach key {area weight} {
            if {![dict exists $term $key] || ![aroset::is_number [dict get $term $key]] || [dict get $term $key] <= 0} {
                aroset::fail "offset budget: $name has no $key above zero"
            }
        }
        if {![dict exists $fits $model a_fit]} {
            aroset::fail "offset budget: $name is a $model, which has no mismatch coefficient"
        }
        set sigma [expr {[dict get $term weight] * sqrt(2) * [dict get $fits $model a_fit] / sqrt([dict get $term area])}]
        dict set sigmas $name $sigma
        dict set parts $name [expr {$sigma * $sigma}]
        set total [expr {$total + $sigma * $sigma}]
    }
    set shares [dict map {name part} $parts {expr {$part / $total}}]
    return [dict create total [expr {sqrt($total)}] sigmas $sigmas shares $shares largest [lindex [aroset::solve::worst $shares] 0]]
}

# Line sensitivity of VREF from {NAME SENSITIVITY ...}, signed and per volt:
# {total T shares {NAME FRACTION ...} largest NAME}, the shares of the summed magnitudes
proc aroset::size::line_budget {terms} {
    if {[catch {dict size $terms} count]} {
        aroset::fail "line budget: the terms are not NAME SENSITIVITY pairs: $terms"
    }
    if {!$count} {
        aroset::fail "line budget: no terms"
    }
    set total 0.0
    set magnitude 0.0
    dict for {name sensitivity} $terms {
        if {![aroset::is_number $sensitivity]} {
            aroset::fail "line budget: $name has no number for its sensitivity: \"$sensitivity\""
        }
        set total [expr {$total + $sensitivity}]
        set magnitude [expr {$magnitude + abs($sensitivity)}]
    }
    if {$magnitude <= 0} {
        aroset::fail "line budget: no contribution"
    }
    set shares [dict map {name sensitivity} $terms {expr {abs($sensitivity) / $magnitude}}]
    return [dict create total $total shares $shares largest [lindex [aroset::solve::worst $shares] 0]]
}

# A line estimate must lie below the aim in magnitude; both per volt
proc aroset::size::check_line {corner estimate largest aim} {
    if {abs($estimate) >= $aim} {
        aroset::fail [format "line sensitivity at %s: the estimate of %+.4f %%/V is not below the aim of %.4f %%/V (largest contributor %s)" \
            $corner [expr {$estimate * 100}] [expr {$aim * 100}] $largest]
    }
}

# Signed sensitivities of VREF to the supply (per volt) at one corner, from the loop V(Rs) = Vgs3 - Vgs4:
# {terms {NAME S ...} figures {...}}
proc aroset::size::line_terms {tables choices bias op beta d1 d5 process where} {
    set nunit [dict get $choices nunit]
    set punit [dict get $choices punit]
    foreach key {i1 i2 vgs3 vrs temp segment_ohms} {
        set $key [dict get $bias $key]
    }

    # core: M4's drain follows the supply
    set nmodel [dict get $nunit model]
    set g3 [aroset::tables::sweep_value_at $tables $nmodel $process $temp [dict get $nunit l] $vgs3 \
        [expr {$i1 / [dict get $nunit w]}] gm_id_per_v]
    set span4 [expr {[figure $op v_one_${d1}_a $where] - $vrs}]
    set density4 [expr {$i1 / ($beta * [dict get $nunit w])}]
    set g4 [aroset::tables::sweep_value_at $tables $nmodel $process $temp [dict get $nunit l] $span4 $density4 gm_id_per_v]
    set k4 [aroset::tables::gds_id_at $tables $nmodel $process $temp [dict get $nunit l] $span4 $density4]

    # M4's source rises with I1 and its body stays on VSS, so gmbs/gm of M4 adds to V(Rs) in the loop
    set body [expr {[figure $op gmbs_m4 $where] / [figure $op gm_m4 $where]}]
    set loop [expr {$vrs * (1 + $body) - 1 / $g3 + 1 / $g4}]
    if {$loop <= 0} {
        aroset::fail [format "%s: the core loop has no gain against the supply (V(Rs) %.4f V, 1/(gm/ID) %.4f V for M3 and %.4f V for M4)" \
            $where $vrs [expr {1 / $g3}] [expr {1 / $g4}]]
    }
    set core [expr {$k4 / $g4 / $loop}]

    # cascoded copies: the cascode's span follows the supply, the main device's only through the cascode
    set figures [dict create g3 $g3 g4 $g4 k4 $k4 span4 $span4 body $body loop $loop core $core]
    set pmodel [dict get $punit model]
    foreach {copy cell current segments} [list m1 one $i1 $d1 mp one $i1 $d1 m5 two $i2 $d5 mc two $i2 $d5] {
        set span [expr {[figure $op s_${cell}_${segments}_a $where] - [figure $op vcs_$copy $where]}]
        set main [aroset::tables::gds_id_at $tables $pmodel $process $temp [dict get $punit l] $span [expr {$current / [dict get $punit w]}]]
        set degeneration [expr {1 - [cell_gm $op $cell $segments $current] * $current * $segments * $segment_ohms}]
        set cascode [expr {[figure $op gds_cs_$copy $where] / [figure $op gm_cs_$copy $where]}]
        dict set figures $copy [dict create span $span main $main degeneration $degeneration cascode $cascode \
            sensitivity [expr {$main * $degeneration * $cascode}]]
    }
    set a1 [dict get $figures m1 sensitivity]

    # VREF = R2 (Ip + Ic); I2 = Vgs3 / R1 moves with M3's current through Vgs3. M5 sets I2 through the
    # loop, so the op-amp takes its rise back and Mc keeps only the difference.
    set f1 [expr {$i1 / ($i1 + $i2)}]
    set f2 [expr {1 - $f1}]
    set through_vgs3 [expr {$f2 / ($g3 * $vgs3)}]
    set terms [dict create \
        M4 [expr {($f1 + $through_vgs3) * $core}] \
        M1/M2 [expr {($f1 + $through_vgs3) * $a1 / ($g3 * $loop) + $through_vgs3 * $a1}] \
        Mp/M2 [expr {$f1 * [dict get $figures mp sensitivity]}] \
        Mc/M5 [expr {$f2 * ([dict get $figures mc sensitivity] - [dict get $figures m5 sensitivity])}]]
    return [dict create terms $terms figures $figures]
}

# The max of the [[spec]] row NAME of a limits file, with the unit it must have
proc aroset::size::limit_max {path name unit} {
    set row ""
    foreach entry [aroset::toml::tables [aroset::toml::read $path] spec] {
        if {[dict exists $entry name] && [dict get $entry name] eq $name} {
            set row $entry
            break
        }
    }
    if {$row eq ""} {
        aroset::fail "$path: no \[\[spec\]\] row $name"
    }
    foreach key {max unit} {
        if {![dict exists $row $key]} {
            aroset::fail "$path: the row $name has no $key"
        }
    }
    if {![aroset::is_number [dict get $row max]]} {
        aroset::fail "$path: the row $name: max is not a number: [dict get $row max]"
    }
    if {[dict get $row unit] ne $unit} {
        aroset::fail "$path: the row $name is in [dict get $row unit], not $unit"
    }
    return [dict get $row max]
}

# Range checks of one corner; returns the failed bounds as text, empty when all hold
proc aroset::size::range_failures {corner figures} {
    set failures {}
    dict with figures {
        if {$tail < $tail_min} {
            lappend failures [format "%s: the pair's tail has %.0f mV, under %.0f mV (4 VT)" $corner [expr {$tail * 1e3}] [expr {$tail_min * 1e3}]]
        }
        if {$out - $tail < $pair_vdsat + $headroom} {
            lappend failures [format "%s: the op-amp output at %.3f V is within %.0f mV of the pair's source" $corner $out [expr {($out - $tail) * 1e3}]]
        }
        if {$vdd - $out < $load_vdsat + $headroom} {
            lappend failures [format "%s: the op-amp output at %.3f V leaves the load %.0f mV" $corner $out [expr {($vdd - $out) * 1e3}]]
        }
    }
    return $failures
}

# Headroom of a cascode stack: {main V cascode V}, each the span less vdsat
proc aroset::size::stack_headroom {vdd drop vsg_cascode vcp vdsat_main vdsat_cascode bottom} {
    set middle [expr {$vcp + $vsg_cascode}]
    return [dict create main [expr {$vdd - $drop - $middle - $vdsat_main}] \
        cascode [expr {$middle - $bottom - $vdsat_cascode}]]
}

# Phase margin in degrees of the CTAT loop: a dominant pole at the op-amp output, the input pole of R1
# and the pair's gate, and the mirror's pole with its zero at twice the frequency
proc aroset::size::phase_margin {gm_pair a2 c_out r1 c_in gm_load c_load} {
    set p1 [expr {1.0 / ($r1 * $c_in)}]
    set pm [expr {$gm_load / $c_load}]
    set gain [expr {$gm_pair * $a2 / $c_out}]
    set magnitude {{gain p1 pm w} {
        expr {$gain / $w * hypot(1, $w / (2 * $pm)) / hypot(1, $w / $pm) / hypot(1, $w / $p1)}
    }}
    set low [expr {$gain * 1e-3}]
    set high [expr {$gain * 10}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[apply $magnitude $gain $p1 $pm $middle] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set ugf [expr {sqrt($low * $high)}]
    set degrees [expr {180 / acos(-1)}]
    set margin [expr {90 - $degrees * (atan($ugf / $p1) + atan($ugf / $pm) - atan($ugf / (2 * $pm)))}]
    return [dict create margin $margin ugf_hz [expr {$ugf / (2 * acos(-1))}]]
}

# Operating points of the devices

# COUNT elements in series from TOP to BOTTOM, inner nodes NAME_1 ...; TEMPLATE is one element's line,
# with @NAME, @UPPER and @LOWER for its instance name and its two ends
proc aroset::size::series {name count top bottom template} {
    set lines {}
    set upper $top
    for {set k 1} {$k <= $count} {incr k} {
        set lower [expr {$k == $count ? $bottom : "${name}_$k"}]
        lappend lines [string map [list @NAME X${name}_$k @UPPER $upper @LOWER $lower] $template]
        set upper $lower
    }
    return $lines
}

# One run a corner: every device alone, biased at its current from ideal sources (an analysis deck, not the block)
proc aroset::size::device_deck {kit corner bias choices} {
    variable degeneration_choices
    variable pair_unit_choices
    variable gm_step
    lassign $corner name process res temp vdd
    set lines [list "* aroset size: device operating points at $name (an analysis deck, not the block)" \
        [aroset::kit::header $kit $process $res $res "aroset size"] \
        ".option reltol=1e-6 abstol=1e-16 vntol=1e-9" ".temp $temp" "Vdd vdd 0 $vdd"]
    set printed {}
    set segment [dict get $choices segment]
    set rmodel sky130_fd_pr__[dict get $segment model]
    set rlength [dict get $segment l]
    set punit [dict get $choices punit]
    set psize "W=[dict get $punit w] L=[dict get $punit l] nf=1"
    set pmodel sky130_fd_pr__[dict get $punit model]

    # degenerated PMOS copies as diodes at I1 and I2, and at 1 % more for the transconductance
    foreach {cell current} [list one [dict get $bias i1] two [dict get $bias i2]] {
        foreach segments $degeneration_choices {
            foreach {tag factor} [list a 1 b [expr {1 + $gm_step}]] {
                set node ${cell}_${segments}_$tag
                lappend lines {*}[series r_$node $segments vdd s_$node "@NAME @UPPER @LOWER 0 $rmodel L=$rlength"] \
                    "XP_$node g_$node g_$node s_$node vdd $pmodel $psize" \
                    "I_$node g_$node 0 [expr {$current * $factor}]"
                lappend printed "v_$node = v(g_$node)" "s_$node = v(s_$node)"
            }
            set node ${cell}_${segments}_a
            lappend printed "cgg_${cell}_$segments = @m.xp_$node.m$pmodel\[cgg\]" "vdsat_${cell}_$segments = @m.xp_$node.m$pmodel\[vdsat\]"
        }
    }

    # cascode devices, cascode bias and the pair candidates
    set cascode [dict get $choices pcascode]
    set cmodel sky130_fd_pr__[dict get $cascode model]
    foreach {cell current} [list one [dict get $bias i1] two [dict get $bias i2]] {
        lappend lines "XC_$cell c_$cell c_$cell vdd vdd $cmodel W=[dict get $cascode w] L=[dict get $cascode l] nf=1" \
            "I_c_$cell c_$cell 0 $current"
        lappend printed "vc_$cell = v(c_$cell)" "vdsat_c_$cell = @m.xc_$cell.m$cmodel\[vdsat\]"
    }

    # each copy's cascode at its current, its gate on vcp and its drain at VREF or Vgs3 as in the block
    foreach {copy current drain} {m1 i1 vgs3 mp i1 vref m5 i2 vgs3 mc i2 vref} {
        lappend lines "XCS_$copy cd_$copy vcp cs_$copy vdd $cmodel W=[dict get $cascode w] L=[dict get $cascode l] nf=1" \
            "I_cs_$copy vdd cs_$copy [dict get $bias $current]" "Vcd_$copy cd_$copy 0 [dict get $bias $drain]"
        lappend printed "vcs_$copy = v(cs_$copy)" "gm_cs_$copy = @m.xcs_$copy.m$cmodel\[gm\]" "gds_cs_$copy = @m.xcs_$copy.m$cmodel\[gds\]"
    }

    # one M4 unit at its current with its source on V(Rs), for its body effect
    set nunit [dict get $choices nunit]
    set nmodel sky130_fd_pr__[dict get $nunit model]
    lappend lines "XN4 n4 n4 s4 0 $nmodel W=[dict get $nunit w] L=[dict get $nunit l] nf=1" \
        "Vs4 s4 0 [dict get $bias vrs]" "I_n4 vdd n4 [dict get $bias m4_unit_current]"
    lappend printed "gm_m4 = @m.xn4.m$nmodel\[gm\]" "gmbs_m4 = @m.xn4.m$nmodel\[gmbs\]"
    set mbp [dict get $choices Mbp]
    lappend lines {*}[series rb [dict get $choices Rb] vdd vrb "@NAME @UPPER @LOWER 0 $rmodel L=$rlength"] \
        "XMBP vcp vcp vrb vdd sky130_fd_pr__[dict get $mbp model] W=[dict get $mbp w] L=[dict get $mbp l] nf=1" \
        "I_bias vcp 0 [dict get $bias ibias]"
    lappend printed "vcp = v(vcp)"
    # each pair unit as a follower from M3's gate, so its source sits where the tail will
    lappend lines "Vgate3 gate3 0 [dict get $bias vgs3]" "Vpd pd 0 [expr {[dict get $bias vdd] - 1.2}]"
    set index 0
    foreach candidate [dict get $choices pair_candidates] {
        incr index
        set model sky130_fd_pr__[dict get $candidate model]
        foreach units $pair_unit_choices {
            set node pair_${index}_$units
            lappend lines "XN_$node pd gate3 $node 0 $model W=[dict get $candidate w] L=[dict get $candidate l] nf=1" \
                "I_$node $node 0 [expr {[dict get $bias side] / $units}]"
            lappend printed "tail_$node = v($node)" "gm_$node = @m.xn_$node.m$model\[gm\]" \
                "cgg_$node = @m.xn_$node.m$model\[cgg\]" "vdsat_$node = @m.xn_$node.m$model\[vdsat\]"
        }
    }

    # the mirror load stack as a diode at one side's current, twice for its transconductance
    set load [dict get $choices load]
    set lmodel sky130_fd_pr__[dict get $load model]
    set stack [dict get $load stack]
    foreach {tag factor} [list a 1 b [expr {1 + $gm_step}]] {
        lappend lines {*}[series l_$tag $stack vdd load_$tag \
            "@NAME @LOWER load_$tag @UPPER vdd $lmodel W=[dict get $load w] L=[dict get $load l] nf=1"] \
            "I_load_$tag load_$tag 0 [expr {[dict get $bias side] * $factor}]"
        lappend printed "v_load_$tag = v(load_$tag)"
    }
    lappend printed "cgg_load = @m.xl_a_1.m$lmodel\[cgg\]" "vdsat_load = @m.xl_a_$stack.m$lmodel\[vdsat\]"

    # each pair candidate's load stack as a diode held 0.3 V above that candidate's tail
    set index 0
    foreach candidate [dict get $choices pair_candidates] {
        incr index
        foreach units $pair_unit_choices {
            set node pair_${index}_$units
            lappend lines "E_ld_$node ld_$node lds_$node $node 0 1" "V_ld_$node lds_$node 0 0.3"
            lappend lines {*}[series ld_$node $stack vdd ld_$node \
                "@NAME @LOWER ld_$node @UPPER vdd $lmodel W=[dict get $load w] L=[dict get $load l] nf=1"]
            lappend printed "i_load_$node = abs(i(v_ld_$node))"
        }
    }

    # compensation capacitor unit from the op-amp output to VDD, its gate on the gate of each M5 copy
    set cap [dict get $choices cap]
    set cmodel sky130_fd_pr__[dict get $cap model]
    foreach segments $degeneration_choices {
        lappend lines "XCAP_$segments vdd g_two_${segments}_a vdd vdd $cmodel W=[dict get $cap w] L=[dict get $cap l] nf=1"
        lappend printed "cgg_cap_$segments = @m.xcap_$segments.m$cmodel\[cgg\]"
    }

    # tail diode bias: one tunit at the current of one Mtd unit
    set tunit [dict get $choices tunit]
    lappend lines "XTB tb tb 0 0 sky130_fd_pr__[dict get $tunit model] W=[dict get $tunit w] L=[dict get $tunit l] nf=1" \
        "I_tb vdd tb [expr {[dict get $bias i2] / double([dict get $choices Mtd])}]"
    lappend printed "vtb = v(tb)"

    # pull-up stacks: the loop sense's on the tail diode bias into VSS for its running current and
    # through the diode Md into a sense node at mid-supply for the trip, the core sense's on Vgs3
    set pullup [dict get $choices pullup]
    set pmodel_pullup sky130_fd_pr__[dict get $pullup model]
    set middle [expr {$vdd / 2.0}]
    lappend lines "Vgn gn 0 [dict get $bias vgs3]" "Vsense sense 0 0" "Vmid mid 0 $middle" "Vsense_core sense_core 0 0"
    lappend lines {*}[series pu [dict get $pullup stack] vdd sense \
        "@NAME @LOWER tb @UPPER vdd $pmodel_pullup W=[dict get $pullup w] L=[dict get $pullup l] nf=1"]
    lappend lines {*}[series pc [dict get $pullup stack] vdd sense_core \
        "@NAME @LOWER gn @UPPER vdd $pmodel_pullup W=[dict get $pullup w] L=[dict get $pullup l] nf=1"]
    lappend printed "i_pullup = abs(i(vsense))" "i_pullup_core = abs(i(vsense_core))"
    set diode [dict get $choices Md]
    lappend lines {*}[series pt [dict get $pullup stack] vdd pt_bottom \
        "@NAME @LOWER tb @UPPER vdd $pmodel_pullup W=[dict get $pullup w] L=[dict get $pullup l] nf=1"] \
        "XMD trip trip pt_bottom vdd sky130_fd_pr__[dict get $diode model] W=[dict get $diode w] L=[dict get $diode l] nf=1" \
        "Vtrip trip 0 $middle"
    lappend printed "i_pullup_trip = abs(i(vtrip))"

    # kick device; Msn, Mvdn and Mtl on Vgs3 with their drains at mid-supply
    set kick [dict get $choices Mkg]
    lappend lines "Vkick kick 0 1" \
        "XKICK kick vdd 0 0 sky130_fd_pr__[dict get $kick model] W=[dict get $kick w] L=[dict get $kick l] nf=1"
    lappend printed "i_kick = -i(vkick)"
    foreach {name device} [list msn [dict get $choices Msn] mvdn [dict get $choices Mvdn] mtl $nunit] {
        set model sky130_fd_pr__[dict get $device model]
        lappend lines "V_$name d_$name 0 $middle" \
            "X$name d_$name gn 0 0 $model W=[dict get $device w] L=[dict get $device l] nf=1"
        lappend printed "i_$name = -i(v_$name)"
    }
    set msn_model sky130_fd_pr__[dict get $choices Msn model]
    lappend printed "cgg_msn = @m.xmsn.m$msn_model\[cgg\]"

    lappend lines ".control" "op"
    foreach line $printed {
        lassign [split $line =] figure expression
        lappend lines "let [string trim $figure] = [string trim $expression]" "print [string trim $figure]"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# name = value lines of a run; every expected figure must be there once
proc aroset::size::figures {output where} {
    set values {}
    foreach {all name value} [regexp -all -inline -line {^([a-z0-9_]+)\s+=\s+(\S+)\s*$} $output] {
        if {![aroset::is_number $value]} {
            aroset::fail "$where: $name is not a number: $value"
        }
        dict set values $name $value
    }
    return $values
}

proc aroset::size::figure {values name where} {
    if {![dict exists $values $name]} {
        aroset::fail "$where: the device run printed no $name"
    }
    return [dict get $values $name]
}

# Sizing

# Choices of the design file that the sizing copies or starts from, each checked against a bin
proc aroset::size::choices {design kit} {
    set choices [aroset::dictfile::need $design choices]
    set where [aroset::dictfile::where $design choices]
    if {[catch {dict size $choices}]} {
        aroset::fail "$where: choices is not a dict"
    }
    foreach key {nunit punit pcascode segment load tunit cap Mbp pullup Md Cc Cu Msc Mkc Mkg Msn Mpass Mgate Mvd Mvdn Mtrim} {
        if {![dict exists $choices $key]} {
            aroset::fail "$where: choices has no $key"
        }
        check_device $kit $key [dict get $choices $key] $where
    }
    foreach key {pair_candidates Rb Mbn Mtd Mt Mtl Mrn} {
        if {![dict exists $choices $key]} {
            aroset::fail "$where: choices has no $key"
        }
    }
    foreach candidate [dict get $choices pair_candidates] {
        check_device $kit pair $candidate $where
    }

    # spare capacitor units, none unless the design file asks
    if {![dict exists $choices cap_spares]} {
        dict set choices cap_spares 0
    }
    set spares [dict get $choices cap_spares]
    if {![string is integer -strict $spares] || $spares < 0} {
        aroset::fail "$where: cap_spares is \"$spares\", not a count of units"
    }
    return $choices
}

proc aroset::size::check_device {kit key entry where} {
    foreach field {model w l} {
        if {[catch {dict exists $entry $field} found] || !$found} {
            aroset::fail "$where: $key has no $field"
        }
    }
    set model [dict get $entry model]
    if {[string match res_* $model]} {
        return
    }
    aroset::kit::bin_of $kit $model [dict get $entry w] [dict get $entry l] "$where ($key)"
    return
}

# The solve's pair table at the flat case: {PROCESS/RES {temperatures {T ...} vrs {V ...} i1 {A ...} rs {Ohm ...}}},
# in rising temperature
proc aroset::size::solve_pairs {path} {
    if {![file isfile $path]} {
        aroset::fail "$path: no such file (run aroset solve)"
    }
    set rows [aroset::tables::read_table $path \
        {process res case temp_c rs_ohm vrs_v i1_a density_a_per_um vgs3_table_v vgs3_pair_v} {process res case}]
    set pairs {}
    foreach row [lsort -real -index 3 $rows] {
        lassign $row process res case temp rs vrs i1 density
        if {$case eq "flat"} {
            foreach key {temperatures vrs i1 rs density} value [list $temp $vrs $i1 $rs $density] {
                set known [expr {[dict exists $pairs $process/$res $key] ? [dict get $pairs $process/$res $key] : {}}]
                dict set pairs $process/$res $key [linsert $known end $value]
            }
        }
    }
    return $pairs
}

# The solve's pairs must have M3's unit of the sizing: their current over density is the unit's width
proc aroset::size::check_solve {pairs nunit where} {
    dict for {corner series} $pairs {
        set width [expr {[lindex [dict get $series i1] 0] / [lindex [dict get $series density] 0]}]
        if {abs($width - [dict get $nunit w]) > 1e-6 * [dict get $nunit w]} {
            aroset::fail [format "%s: the solve ran with an M3 unit %g um wide, and the chosen unit is %g um; run aroset solve on the chosen sizing" \
                $where $width [dict get $nunit w]]
        }
    }
}

# Vgs from the tables, linear between the grid temperatures around TEMP
proc aroset::size::vgs_at {tables device process length density temp} {
    set grid [lsort -real [aroset::tables::temperatures $tables]]
    set index [lsearch -real -sorted -increasing -bisect $grid $temp]
    set points [lrange $grid $index [expr {$index + 1}]]
    if {$index < 0 || ([llength $points] == 1 && $temp != [lindex $grid end])} {
        aroset::fail "tables: $temp C is outside the Vgs(T) grid"
    }
    set values [lmap t $points {aroset::tables::vgs $tables $device $process $length $density $t}]
    return [aroset::solve::interpolate $points $values $temp]
}

# The pair of a process and resistor corner at TEMP, linear between the grid temperatures around it
proc aroset::size::pair_at {pairs process res temp where} {
    if {![dict exists $pairs $process/$res]} {
        aroset::fail "$where: no pair at $process, res $res"
    }
    set series [dict get $pairs $process/$res]
    set temperatures [dict get $series temperatures]
    if {$temp < [lindex $temperatures 0] || $temp > [lindex $temperatures end]} {
        aroset::fail "$where: no pair around $temp C at $process, res $res"
    }
    set result {}
    foreach key {vrs i1 rs} {
        dict set result $key [aroset::solve::interpolate $temperatures [dict get $series $key] $temp]
    }
    return $result
}

proc aroset::size::solve_ratio {path} {
    if {![file isfile $path]} {
        aroset::fail "$path: no such file (run aroset solve)"
    }
    foreach row [aroset::tables::read_table $path {fit r1_over_rs process res case drift_ppm_per_c} {fit process res case}] {
        if {[lindex $row 0] eq "both"} {
            return [list [lindex $row 1] [lindex $row 5]]
        }
    }
    aroset::fail "$path: no row of the fit \"both\""
}

proc aroset::size::main {block options} {
    if {[catch {aroset::solve::paper_check} message]} {
        aroset::fail "refused: $message"
    }
    set out [dict get $options --out]
    set sizing_path [file join $out sizing.tcl]
    if {[dict get $options --stage] eq "core"} {
        # the tuned core alone, on the committed sizing, so that the solve can run on it before the whole sizing
        set design [aroset::dictfile::load [dict get $options --design] design]
        set bits [dict get [aroset::dictfile::need $design drift_search] trim_bits]
        set trim [aroset::tune::choose [aroset::tune::read [dict get $options --tune]] $bits]
        set text [aroset::tune::candidate_sizing [aroset::read_text [dict get $options --sizing]] \
            [dict merge [dict get $trim sizing] [dict create bits $bits]]]
        aroset::write_files [dict create $sizing_path $text]
        puts "wrote $sizing_path (the tuned core only)"
        return
    }
    set result [size $block $options]
    set report_path [file join $out sizing.md]
    set rule_path [file join $out trim_rule.ctl]
    aroset::write_files [dict create $sizing_path [sizing_text $result $options] $report_path [report_text $result $options] \
        $rule_path [aroset::tune::rule_text [dict get $result trim rule] "aroset size $block from [dict get $options --tune]"]]
    puts "wrote $sizing_path"
    puts "wrote $report_path"
    puts "wrote $rule_path"
}

proc aroset::size::size {block options} {
    variable degeneration_choices
    variable pair_unit_choices
    variable cap_unit_limit
    variable startup_cases
    variable gm_step
    variable boltzmann_over_q
    set design [aroset::dictfile::load [dict get $options --design] design]
    set named [aroset::dictfile::need $design block]
    if {$named ne $block} {
        aroset::fail "[aroset::dictfile::where $design block]: block is \"$named\", not \"$block\""
    }
    set kit [aroset::dictfile::need $design kit]
    aroset::kit::root $kit [aroset::dictfile::where $design kit]
    set choices [choices $design $kit]
    foreach key {beta vref_target rs_segments_min r1_segments_max vref_sigma_max offset_sigma_max margin
            pair_share_min phase_margin_aim headroom_v startup_us_max release_error_max} {
        set value [aroset::dictfile::need $design $key]
        if {![aroset::is_number $value]} {
            aroset::fail "[aroset::dictfile::where $design $key]: $key must be a number, not \"$value\""
        }
        set $key $value
    }
    set alpha1 [aroset::solve::ratio_entry $design alpha1]
    set alpha2 [aroset::solve::ratio_entry $design alpha2]
    if {$alpha1 != 1 || $alpha2 != 1} {
        aroset::fail "[aroset::dictfile::where $design alpha1]: this sizing builds Mp and Mc as single copies, so alpha1 and alpha2 must be {1 1}"
    }

    set tables [aroset::tables::open [dict get $options --tables]]
    set fits [aroset::mismatch::coefficients [dict get $options --tables] [dict get $options --plan]]
    foreach device [list [dict get $choices nunit model] [dict get $choices punit model] res_xhigh_po] {
        if {![dict exists $fits $device a_fit]} {
            aroset::fail "[dict get $options --tables]/mismatch.tsv: no mismatch coefficient of $device"
        }
    }
    set solve_dir [dict get $options --solve]
    lassign [solve_ratio [file join $solve_dir $block.tsv]] ratio ratio_drift
    set pairs [solve_pairs [file join $solve_dir ${block}_pairs.tsv]]
    set committed [aroset::dictfile::load [dict get $options --sizing] sizing]
    set solved_rs [aroset::dictfile::count $committed Rs segments]

    # core: the tuned candidate of the drift search and its trim rule
    set bits [dict get [aroset::dictfile::need $design drift_search] trim_bits]
    set search [aroset::search::read [dict get $options --search]]
    set tuned [aroset::tune::read [dict get $options --tune]]
    set trim [aroset::tune::choose $tuned $bits]
    set chosen [dict get $trim sizing]
    set rs [dict get $chosen rs]
    set r1 [dict get $chosen r1]
    check_counts $rs $r1 $rs_segments_min $r1_segments_max
    dict set choices nunit w [dict get $chosen unit_w]
    dict set choices nunit l [dict get $chosen unit_l]
    dict set choices trim_bits $bits
    set nunit [dict get $choices nunit]
    check_solve $pairs $nunit "$solve_dir/${block}_pairs.tsv"
    set segment [dict get $choices segment]
    if {$release_error_max <= 0.01} {
        aroset::fail "[aroset::dictfile::where $design release_error_max]: release_error_max must lie above the 1 % band"
    }
    set limits [limit_corners [dict get $options --limits]]
    set corners [linsert $limits end {ss_cold_high_supply ss high -40 3.6}]

    # the startup bench's worst cases, each a limits-file corner at a temperature of its own
    set cases {}
    set extra {}
    foreach entry $startup_cases {
        lassign $entry base temp
        set found [lsearch -exact -index 0 $limits $base]
        if {$found < 0} {
            aroset::fail "the start-up case $base is no corner of [dict get $options --limits]"
        }
        lassign [lindex $limits $found] -> process res own vdd
        set name [expr {$temp == $own ? $base : "${base}_at_$temp"}]
        dict set cases $name [list $base $temp $process]
        if {$name ne $base} {
            lappend extra [list $name $process $res $temp $vdd]
        }
    }
    set bias {}
    set mbn [dict get $choices Mbn]
    foreach corner [concat $corners $extra] {
        lassign $corner name process res temp vdd
        set pair [pair_at $pairs $process $res $temp "$solve_dir/${block}_pairs.tsv"]
        set segment_ohms [expr {[dict get $pair rs] / $solved_rs}]
        # V(Rs) moves only logarithmically with the count, so I1 scales with it
        set i1 [expr {[dict get $pair vrs] / ($rs * $segment_ohms)}]
        set vgs3 [vgs_at $tables [dict get $nunit model] $process [dict get $nunit l] [expr {$i1 / [dict get $nunit w]}] $temp]
        set i2 [expr {$vgs3 / ($r1 * $segment_ohms)}]
        set side [expr {$i2 * [dict get $choices Mt] / [dict get $choices Mtd] / 2.0}]
        dict set bias $name [dict create i1 $i1 i2 $i2 vgs3 $vgs3 vrs [dict get $pair vrs] segment_ohms $segment_ohms \
            ibias [expr {$mbn * $i1}] side $side vdd $vdd temp $temp m4_unit_current [expr {$i1 / $beta}] vref $vref_target]
    }

    # device operating points
    set folder [file join [dict get $options --runs] devices]
    file delete -force $folder
    set runs {}
    foreach corner [concat $corners $extra] {
        set name [lindex $corner 0]
        set sub [file join $folder $name]
        file mkdir $sub
        aroset::write_files [dict create [file join $sub devices.sp] [device_deck $kit $corner [dict get $bias $name] $choices]]
        lappend runs $sub devices.sp
    }
    set ops {}
    foreach {sub output} [aroset::jobs::ngspice $runs [dict get $options --jobs]] {
        dict set ops [file tail $sub] [figures $output $sub/run.log]
    }

    # op-amp pair: the first candidate whose tail keeps 4 VT at ss_cold and whose offset meets the aim
    set aim [expr {$offset_sigma_max / $margin}]
    set load [dict get $choices load]
    set load_area [expr {[dict get $load w] * [dict get $load l] * [dict get $load stack]}]
    set tt [dict get $ops tt]
    set cold [dict get $ops ss_cold]
    set side_tt [dict get $bias tt side]
    set gm_load [expr {$gm_step * $side_tt / ([figure $tt v_load_a tt] - [figure $tt v_load_b tt])}]
    set tail_min [expr {4 * $boltzmann_over_q * ([dict get $bias ss_cold temp] + 273.15)}]
    set pair_choice ""
    set pair_trials {}
    set index 0
    foreach candidate [dict get $choices pair_candidates] {
        incr index
        set model [dict get $candidate model]
        if {![dict exists $fits $model a_fit]} {
            aroset::fail "[dict get $options --tables]/mismatch.tsv: no mismatch coefficient of $model"
        }
        foreach units $pair_unit_choices {
            set gm_pair [expr {$units * [figure $tt gm_pair_${index}_$units tt]}]
            set area [expr {[dict get $candidate w] * [dict get $candidate l] * $units}]
            set estimate [offset $fits $model $area [dict get $load model] $load_area [expr {$gm_load / $gm_pair}]]
            set tail [figure $cold tail_pair_${index}_$units ss_cold]
            # the quartered pair must fail the row by 20 % or more, so that the shrunk-pair fault is caught
            set shrunk [offset $fits $model [expr {$area / 4.0}] [dict get $load model] $load_area [expr {$gm_load / $gm_pair}]]
            set ok [expr {[dict get $estimate sigma] <= $aim && [dict get $estimate share] >= $pair_share_min && $tail >= $tail_min
                && [dict get $shrunk sigma] >= 1.2 * $offset_sigma_max}]
            lappend pair_trials [dict merge $estimate [dict create model $model units $units tail $tail ok $ok quarter [dict get $shrunk sigma] \
                gm_pair $gm_pair w [dict get $candidate w] l [dict get $candidate l]]]
            if {$ok && $pair_choice eq ""} {
                set pair_choice [list $index $units [dict merge $candidate [dict create units $units]] $estimate $shrunk]
            }
        }
        if {$pair_choice ne ""} {
            break
        }
    }
    if {$pair_choice eq ""} {
        aroset::fail "no pair candidate meets an offset of [format %.3g [expr {$aim * 1e3}]] mV with [expr {$pair_share_min * 100}] % in the pair and a tail of 4 VT at ss_cold"
    }
    lassign $pair_choice pair_index pair_units pair offset_estimate quarter

    # VREF budget and the degeneration of the copies, with the stack headroom at ss_cold
    set punit [dict get $choices punit]
    set p_area [expr {[dict get $punit w] * [dict get $punit l]}]
    set a_n [dict get $fits [dict get $nunit model] a_fit]
    set a_r [dict get $fits res_xhigh_po a_fit]
    set segment_area [expr {[dict get $segment w] * [dict get $segment l]}]
    set i1 [dict get $bias tt i1]
    set i2 [dict get $bias tt i2]
    set vgs3 [dict get $bias tt vgs3]
    set vrs [dict get $bias tt vrs]
    set ohms [dict get $bias tt segment_ohms]
    set f1 [expr {$i1 / ($i1 + $i2)}]
    set f2 [expr {1 - $f1}]
    set r2 [dict get $chosen r2]
    set vt [expr {$boltzmann_over_q * 300.15}]
    set n_core [expr {$vrs / ($vt * log($beta))}]
    set best ""
    set budget_trials {}
    foreach d1 $degeneration_choices {
        foreach d5 $degeneration_choices {
            set copy1 [copy_error [cell_gm $tt one $d1 $i1] $i1 [dict get $fits [dict get $punit model] a_fit] $p_area $d1 $ohms $a_r $segment_area]
            set copy5 [copy_error [cell_gm $tt two $d5 $i2] $i2 [dict get $fits [dict get $punit model] a_fit] $p_area $d5 $ohms $a_r $segment_area]
            set terms [dict create \
                M3 [dict create weight [expr {$f1 / $vrs + $f2 / $vgs3}] sigma [expr {$a_n / sqrt([dict get $nunit w] * [dict get $nunit l])}]] \
                M4 [dict create weight [expr {$f1 / $vrs}] sigma [expr {$a_n / sqrt([dict get $nunit w] * [dict get $nunit l] * $beta)}]] \
                M1/M2 [dict create weight [expr {$f1 * $n_core * $vt / $vrs}] sigma $copy1] \
                Mp/M2 [dict create weight $f1 sigma $copy1] \
                Mc/M5 [dict create weight $f2 sigma $copy5] \
                R2 [dict create weight 1 sigma [expr {$a_r / sqrt($segment_area * $r2)}]] \
                Rs [dict create weight $f1 sigma [expr {$a_r / sqrt($segment_area * $rs)}]] \
                R1 [dict create weight $f2 sigma [expr {$a_r / sqrt($segment_area * $r1)}]] \
                offset [dict create weight [expr {$f2 / $vgs3}] sigma [dict get $offset_estimate sigma]]]
            set estimate [budget $terms]
            set headroom [headrooms $cold [dict get $bias ss_cold] $d1 $d5 $vref_target]
            set low [lindex [least $headroom] 1]
            set ok [expr {[dict get $estimate total] <= $vref_sigma_max / $margin && $low >= $headroom_v}]
            set cost [expr {3 * $d1 + 3 * $d5}]
            lappend budget_trials [dict create d1 $d1 d5 $d5 total [dict get $estimate total] headroom $low ok $ok]
            if {$ok && ($best eq "" || $cost < [dict get $best cost])} {
                set best [dict create d1 $d1 d5 $d5 cost $cost budget $estimate terms $terms headroom $headroom]
            }
        }
    }
    if {$best eq ""} {
        set closest [lindex [lsort -real -command {apply {{a b} {expr {$a < $b ? -1 : $a > $b}}}} \
            -index 0 [lmap trial $budget_trials {list [dict get $trial total] $trial}]] 0 1]
        aroset::fail [format "no degeneration of the copies meets the VREF budget of %.3f %% with %g V of headroom at ss_cold (least estimate %.3f %% with %d and %d segments, headroom %.0f mV)" \
            [expr {$vref_sigma_max / $margin * 100}] $headroom_v [expr {[dict get $closest total] * 100}] \
            [dict get $closest d1] [dict get $closest d5] [expr {[dict get $closest headroom] * 1e3}]]
    }
    set d1 [dict get $best d1]
    set d5 [dict get $best d5]

    # line sensitivity at every corner, below half the limit
    set line_aim [expr {[limit_max [dict get $options --limits] line_sensitivity %/V] / 100.0 / 2}]
    set line {}
    foreach corner $corners {
        lassign $corner name process
        set estimate [line_terms $tables $choices [dict get $bias $name] [dict get $ops $name] $beta $d1 $d5 $process $name]
        set budget [line_budget [dict get $estimate terms]]
        check_line $name [dict get $budget total] [dict get $budget largest] $line_aim
        dict set line $name [dict merge $estimate $budget]
    }

    # compensation: the fewest capacitor units with the aimed margin at every corner
    set cap_units ""
    set margins {}
    set fewer ""
    for {set units 1} {$units <= $cap_unit_limit} {incr units} {
        set margins {}
        foreach corner $limits {
            set name [lindex $corner 0]
            dict set margins $name [loop_margin [dict get $ops $name] [dict get $bias $name] $units $pair_index $pair_units $d5 $r1 [dict get $load stack]]
        }
        set worst [least [dict map {name value} $margins {dict get $value margin}]]
        if {[lindex $worst 1] >= $phase_margin_aim} {
            set cap_units $units
            break
        }
        set fewer $worst
    }
    if {$cap_units eq ""} {
        aroset::fail "no compensation of up to $cap_unit_limit units reaches $phase_margin_aim degrees at every corner"
    }

    # range of the op-amp, supply current and start-up estimate
    set ranges {}
    set range_failed {}
    foreach name {ss_cold ss_cold_high_supply ff_hot ff_hot_low_supply} {
        set op [dict get $ops $name]
        set vdd [dict get $bias $name vdd]
        set figures [dict create tail [figure $op tail_pair_${pair_index}_$pair_units $name] \
            tail_min [expr {4 * $boltzmann_over_q * ([dict get $bias $name temp] + 273.15)}] \
            out [figure $op v_two_${d5}_a $name] vdd $vdd headroom $headroom_v \
            pair_vdsat [figure $op vdsat_pair_${pair_index}_$pair_units $name] load_vdsat [figure $op vdsat_load $name]]
        dict set ranges $name $figures
        lappend range_failed {*}[range_failures $name $figures]
    }
    if {[llength $range_failed]} {
        aroset::fail "op-amp range: [join $range_failed {; }]"
    }
    set idd [expr {3 * $i1 + $mbn * $i1 + 3 * $i2 + 2 * $side_tt + [figure $tt i_pullup tt] + [figure $tt i_pullup_core tt]}]

    # load check of the start-up boost at the lowest supply of the limits file
    set low_supply [tcl::mathfunc::min {*}[lmap corner $limits {lindex $corner 4}]]
    set checks {}
    foreach corner $limits {
        lassign $corner name process res temp vdd
        if {$vdd == $low_supply} {
            set op [dict get $ops $name]
            dict set checks $name [dict create tail [figure $op i_mtl $name] mvdn [figure $op i_mvdn $name] \
                sink [expr {[dict get $choices Mrn] * [dict get $bias $name i1]}] \
                load [figure $op i_load_pair_${pair_index}_$pair_units $name] \
                vda [expr {[figure $op tail_pair_${pair_index}_$pair_units $name] + 0.3}]]
        }
    }
    set load_checks [check_load $checks]

    # start-up at the worst cases, from the bound on the release error, which the sizing's own must meet
    set startup {}
    set errors {}
    dict for {name case} $cases {
        set op [dict get $ops $name]
        set values [dict get $bias $name]
        set loop [loop_margin $op $values $cap_units $pair_index $pair_units $d5 $r1 [dict get $load stack]]
        set estimate [startup_estimate $op $values $loop $d1 $d5 [dict get $choices Mrn] $release_error_max]
        lassign $case base temp process
        set g3 [aroset::tables::sweep_value_at $tables [dict get $nunit model] $process $temp [dict get $nunit l] \
            [dict get $values vgs3] [expr {[dict get $values i1] / [dict get $nunit w]}] gm_id_per_v]
        set trip [dict create n_vt [expr {1 / $g3}] i_pullup [figure $op i_pullup_trip $name] i_msn [figure $op i_msn $name] \
            vgs3 [dict get $values vgs3] i1 [dict get $values i1] i2 [dict get $values i2]]
        set release [release_error $trip]
        dict set errors $name [dict get $release vref]
        dict set startup $name [dict merge $estimate $trip [dict create base $base temp $temp release $release]]
    }
    check_release $errors $release_error_max

    return [dict create choices $choices rs $rs r1 $r1 r2 $r2 ratio $ratio ratio_drift $ratio_drift solved_rs $solved_rs \
        search $search trim $trim \
        beta $beta pair $pair offset $offset_estimate quarter $quarter pair_trials $pair_trials d1 $d1 d5 $d5 \
        line $line line_aim $line_aim \
        budget [dict get $best budget] terms [dict get $best terms] headroom [dict get $best headroom] budget_trials $budget_trials \
        cap_units $cap_units fewer $fewer margins $margins ranges $ranges idd $idd startup $startup load_checks $load_checks bias $bias \
        aims [dict create offset $aim vref [expr {$vref_sigma_max / $margin}] share $pair_share_min pm $phase_margin_aim \
            startup $startup_us_max headroom $headroom_v release $release_error_max]]
}

# Transconductance over current of a degenerated copy from its two runs
proc aroset::size::cell_gm {op cell segments current} {
    variable gm_step
    set delta [expr {[figure $op v_${cell}_${segments}_a $cell] - [figure $op v_${cell}_${segments}_b $cell]}]
    if {$delta <= 0} {
        aroset::fail "the $cell copy with $segments segments gave no transconductance"
    }
    return [expr {$gm_step / $delta}]
}

# Spans less vdsat of every cascode stack at a corner
proc aroset::size::headrooms {op bias d1 d5 vref} {
    set vdd [dict get $bias vdd]
    set vcp [figure $op vcp cold]
    set result {}
    foreach {name cell segments bottom} [list M1 one $d1 [dict get $bias vgs3] M2 one $d1 [figure $op v_one_${d1}_a cold] \
            Mp one $d1 $vref M5 two $d5 [dict get $bias vgs3] Mc two $d5 $vref] {
        set drop [expr {$vdd - [figure $op s_${cell}_${segments}_a cold]}]
        set spans [stack_headroom $vdd $drop [expr {$vdd - [figure $op vc_$cell cold]}] $vcp \
            [figure $op vdsat_${cell}_$segments cold] [figure $op vdsat_c_$cell cold] $bottom]
        dict set result "$name" [dict get $spans main]
        dict set result "${name}c" [dict get $spans cascode]
    }
    return $result
}

# Elements and poles of the CTAT loop at one corner: the output node vout, the input node vr1 with the
# pair's and Msn's gates, and the mirror's pole, with the margin and unity-gain frequency
proc aroset::size::loop_margin {op bias cap_units pair_index pair_units d5 r1 stack} {
    variable gm_step
    set i2 [dict get $bias i2]
    set gm5 [expr {[cell_gm $op two $d5 $i2] * $i2}]
    set r1_ohms [expr {$r1 * [dict get $bias segment_ohms]}]
    set gm_pair [expr {$pair_units * [figure $op gm_pair_${pair_index}_$pair_units loop]}]
    set c_out [expr {$cap_units * [figure $op cgg_cap_$d5 loop] + 3 * [figure $op cgg_two_$d5 loop]}]
    set c_pair [expr {$pair_units * [figure $op cgg_pair_${pair_index}_$pair_units loop]}]
    set c_msn [figure $op cgg_msn loop]
    set c_in [expr {$c_pair + $c_msn}]
    set gm_load [expr {$gm_step * [dict get $bias side] / ([figure $op v_load_a loop] - [figure $op v_load_b loop])}]
    set c_load [expr {2 * $stack * [figure $op cgg_load loop]}]
    set a2 [expr {$gm5 * $r1_ohms}]
    set two_pi [expr {2 * acos(-1)}]
    set loop [phase_margin $gm_pair $a2 $c_out $r1_ohms $c_in $gm_load $c_load]
    return [dict merge $loop [dict create c_out $c_out gm_pair $gm_pair gm5 $gm5 a2 $a2 \
        integrator_hz [expr {$gm_pair * $a2 / ($two_pi * $c_out)}] \
        r1 $r1_ohms c_pair $c_pair c_msn $c_msn input_hz [expr {1 / ($two_pi * $r1_ohms * $c_in)}] \
        gm_load $gm_load c_load $c_load mirror_hz [expr {$gm_load / ($two_pi * $c_load)}] \
        zero_hz [expr {2 * $gm_load / ($two_pi * $c_load)}]]]
}

# Error left when the loop sense releases: {offset V ctat FRACTION vref FRACTION}. vsu falls where Msn's
# current on vr1 equals the pull-up's, so vr1 sits n VT ln(I_pullup / I_msn(Vgs3)) from vgn. I2 is off
# by that over Vgs3, and VREF by that times I2 / (I1 + I2).
proc aroset::size::release_error {figures} {
    foreach key {n_vt i_pullup i_msn vgs3 i1 i2} {
        if {![dict exists $figures $key] || ![aroset::is_number [dict get $figures $key]] || [dict get $figures $key] <= 0} {
            aroset::fail "release error: no $key above zero"
        }
    }
    dict with figures {
        set offset [expr {$n_vt * log($i_pullup / $i_msn)}]
        set ctat [expr {abs($offset) / $vgs3}]
        set vref [expr {$ctat * $i2 / ($i1 + $i2)}]
    }
    return [dict create offset $offset ctat $ctat vref $vref]
}

# The largest release error of {CASE FRACTION ...} must not exceed the bound; returns {CASE FRACTION}
proc aroset::size::check_release {errors bound} {
    if {[catch {dict size $errors} count] || !$count} {
        aroset::fail "release error: no case to judge"
    }
    dict for {name value} $errors {
        if {![aroset::is_number $value]} {
            aroset::fail "release error at $name: \"$value\" is not a number"
        }
    }
    set worst [aroset::solve::worst $errors]
    if {[lindex $worst 1] > $bound} {
        aroset::fail [format "the loop sense releases with %.1f %% of VREF left at %s, over the bound of %.1f %% (release_error_max)" \
            [expr {[lindex $worst 1] * 100}] [lindex $worst 0] [expr {$bound * 100}]]
    }
    return $worst
}

# Load check of the start-up boost at each corner of {CORNER {tail A mvdn A load A} ...}: half the tail's
# start-up current and the pull-down of vda must stay within the diode-side load stack's current with
# vda 0.3 V above the tail. Returns the figures with their sum as boost, or refuses every corner past it.
proc aroset::size::check_load {checks} {
    if {[catch {dict size $checks} count] || !$count} {
        aroset::fail "load check: no corner to judge"
    }
    set result {}
    set failed {}
    dict for {corner figures} $checks {
        foreach key {tail mvdn sink load} {
            if {[catch {dict exists $figures $key} found] || !$found} {
                aroset::fail "load check at $corner: no figure $key"
            }
            if {![aroset::is_number [dict get $figures $key]] || [dict get $figures $key] < 0} {
                aroset::fail "load check at $corner: $key is no current: \"[dict get $figures $key]\""
            }
        }
        # the load's output side mirrors its diode side, so it sources what the diode side is asked for
        set boost [expr {[dict get $figures tail] / 2.0 + [dict get $figures mvdn]}]
        set sink [dict get $figures sink]
        dict set result $corner [dict merge $figures [dict create boost $boost]]
        if {$boost >= $sink} {
            lappend failed [format "%s: half the tail %.1f nA and the vda pull-down %.1f nA make %.1f nA, which the load sources into vout against the sink's %.1f nA" \
                $corner [expr {[dict get $figures tail] / 2 * 1e9}] [expr {[dict get $figures mvdn] * 1e9}] \
                [expr {$boost * 1e9}] [expr {$sink * 1e9}]]
        }
    }
    if {[llength $failed]} {
        aroset::fail "load check of the start-up sink: [join $failed {; }]"
    }
    return $result
}

# Start-up time at one case: the kick on the PMOS gate line, the pull-down of the op-amp output, then
# linear settling from the release error bound to 1 %
proc aroset::size::startup_estimate {op bias loop d1 d5 mrn release_bound} {
    set vdd [dict get $bias vdd]
    set kick [expr {3 * [figure $op cgg_one_$d1 startup] * 1.0 / [figure $op i_kick startup]}]
    set swing [expr {$vdd - [figure $op v_two_${d5}_a startup]}]
    set pulldown [expr {[dict get $loop c_out] * $swing / ($mrn * [dict get $bias i1])}]
    set tau [expr {1 / (2 * acos(-1) * [dict get $loop ugf_hz])}]
    set settle [expr {$tau * log($release_bound / 0.01)}]
    return [dict create kick_us [expr {$kick * 1e6}] pulldown_us [expr {$pulldown * 1e6}] settle_us [expr {$settle * 1e6}] \
        total_us [expr {($kick + $pulldown + $settle) * 1e6}] swing $swing tau_us [expr {$tau * 1e6}] ugf_hz [dict get $loop ugf_hz]]
}

# Output files

proc aroset::size::sizing_text {result options} {
    set c [dict get $result choices]
    set pair [dict get $result pair]
    set entries [list \
        block betaref beta [dict get $result beta] "" "" \
        nunit [dict get $c nunit] punit [dict get $c punit] pcascode [dict get $c pcascode] segment [dict get $c segment] "" "" \
        M3 {units 1} M4 [list units [dict get $result beta]] Mbn [list units [dict get $c Mbn]] Mbp [dict get $c Mbp] "" "" \
        M1 [list units 1 degeneration [dict get $result d1]] M2 [list units 1 degeneration [dict get $result d1]] \
        Mp [list units 1 degeneration [dict get $result d1]] M5 [list units 1 degeneration [dict get $result d5]] \
        Mc [list units 1 degeneration [dict get $result d5]] Mcb [list units 1 degeneration [dict get $result d5]] "" "" \
        pair [list model [dict get $pair model] w [dict get $pair w] l [dict get $pair l] units [dict get $pair units]] \
        load [dict get $c load] tunit [dict get $c tunit] Mtd [list units [dict get $c Mtd]] Mt [list units [dict get $c Mt]] Mtl [list units [dict get $c Mtl]] \
        cap [dict merge [dict get $c cap] [dict create units [dict get $result cap_units]]] "" "" \
        pullup [dict get $c pullup] Md [dict get $c Md] Cc [dict get $c Cc] Cu [dict get $c Cu] Msc [dict get $c Msc] \
        Mkc [dict get $c Mkc] Mkg [dict get $c Mkg] Msn [dict get $c Msn] Mpass [dict get $c Mpass] Mgate [dict get $c Mgate] \
        Mrn [list units [dict get $c Mrn]] Mvd [dict get $c Mvd] Mvdn [dict get $c Mvdn] "" "" \
        Rs [list segments [dict get $result rs]] R1 [list segments [dict get $result r1]] \
        R2 [list segments [dict get $result r2]] Rb [list segments [dict get $c Rb]] \
        trim [list bits [dict get $c trim_bits]] Mtrim [dict get $c Mtrim] "" "" \
        cap_spares [dict get $c cap_spares] \
        dummy_ring 1 pmos_end_dummies 1 resistor_end_dummies 1]
    set lines [list "# generated by aroset size from [dict get $options --design], [dict get $options --tables] (tables and mismatch fits) and [dict get $options --solve]; rerun with make size" \
        "set sizing \{"]
    foreach {key value} $entries {
        if {$key eq ""} {
            lappend lines ""
        } else {
            lappend lines "    $key [list $value]"
        }
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

proc aroset::size::report_text {result options} {
    set b [dict get $result bias]
    set pair [dict get $result pair]
    set offset [dict get $result offset]
    set aims [dict get $result aims]
    set lines [list "# betaref sizing" "" \
        "Generated by aroset size from [dict get $options --design], the tables and mismatch fits in [dict get $options --tables] and the solve in [dict get $options --solve]. Figures are Aroset's estimates from device operating points, not bench results." ""]

    lappend lines "## Core" "" \
        [format "The solve on the committed sizing (Rs of %d segments) gives R1/Rs = %.4f for both resistor cases at one ratio, with a worst predicted drift of %.1f ppm/C. The drift search and the tune below set Rs = %d and R1 = %d (R1/Rs = %.4f without the trim's segments). M4 is %d units of M3's unit [dict get $result choices nunit w]/[dict get $result choices nunit l] um." \
            [dict get $result solved_rs] [dict get $result ratio] [dict get $result ratio_drift] [dict get $result rs] [dict get $result r1] \
            [expr {double([dict get $result r1]) / [dict get $result rs]}] [dict get $result beta]] ""
    lappend lines "| Corner | I1 (nA) | I2 (nA) | Vgs3 (V) | M3 density (nA/um) |" "|---|---|---|---|---|"
    dict for {name values} $b {
        lappend lines [format "| %s | %.1f | %.1f | %.3f | %.2f |" $name [expr {[dict get $values i1] * 1e9}] \
            [expr {[dict get $values i2] * 1e9}] [dict get $values vgs3] [expr {[dict get $values i1] * 1e9 / [dict get $result choices nunit w]}]]
    }
    lappend lines "" [format "R2 = %d segments sets VREF near 0.6 V at tt, 27 C, in the tune's simulation at the measuring code. alpha1 = alpha2 = 1: Mp and Mc are single copies of M2 and M5." [dict get $result r2]] ""

    set trim [dict get $result trim]
    set rule [dict get $trim rule]
    set search [dict get $result search]
    set ok [lsearch -all -inline -index 1 [lmap row $search {list $row [dict get $row status]}] ok]
    lappend lines "## Drift search" "" \
        [format "Every M3 unit of the design file and every Rs from %s segments was judged on the tables with an ideal mirror: for each resistor corner the best R1/Rs over the processes and both resistor cases, the one ratio for all, and the worst drift once the trim gives each resistor corner its best code. R1 puts the trim's middle on the nominal ratio. %d of %d candidates are whole numbers that can be built; the best ten:" \
            [join [dict get [aroset::dictfile::need [aroset::dictfile::load [dict get $options --design] design] drift_search] rs] { to }] [llength $ok] [llength $search]] "" \
        "| M3 unit (um) | Rs | R1 | alpha2/alpha1 | R1/Rs low, nom, high | One ratio (ppm/C) | Trimmed (ppm/C) | Worst |" "|---|---|---|---|---|---|---|---|"
    foreach row [lrange $search 0 9] {
        lappend lines [format "| %g/%g | %d | %d | %.4g | %.3f, %.3f, %.3f | %.1f | %.1f | %s |" [dict get $row unit_w] [dict get $row unit_l] \
            [dict get $row rs] [dict get $row r1] [expr {[dict get $row alpha2] / [dict get $row alpha1]}] [dict get $row ratio_low] \
            [dict get $row ratio_nom] [dict get $row ratio_high] [dict get $row one_ratio_ppm] [dict get $row trimmed_ppm] [dict get $row worst]]
    }
    lappend lines "" "Copies with other ratios than one would need a source resistor for each unit, which is not built; those rows are listed in the search file as refused." ""

    lappend lines "## Temperature trim" "" \
        [format "The schematic of each tuned candidate was simulated at every corner in both resistor cases at codes %s, the other codes interpolated (aroset tune, [dict get $options --tune]). Chosen: M3 unit %g/%g um, Rs %d, R1 %d and R2 %d segments. The rule reads the supply current at 27 C at code %d: code = %d + round(%.1f ln(I / %.4f uA)), between 0 and %d, so that tt sits in the middle of its code. Its whole range is %.4f to %.4f uA." \
            [join [aroset::tune::simulated_codes [dict get $rule bits]] {, }] [dict get $trim sizing unit_w] [dict get $trim sizing unit_l] \
            [dict get $trim sizing rs] [dict get $trim sizing r1] [dict get $trim sizing r2] [expr {1 << ([dict get $rule bits] - 1)}] \
            [dict get $rule typical] [dict get $rule gain] [expr {[dict get $rule idd_tt] * 1e6}] [dict get $rule top] \
            [expr {[dict get $rule low] * 1e6}] [expr {[dict get $rule high] * 1e6}]] "" \
        "| Corner | Supply current at 27 C (uA) | Code | Flat, trimmed (ppm/C) | Stated, trimmed (ppm/C) | Flat at code [dict get $rule typical] | Stated at code [dict get $rule typical] |" \
        "|---|---|---|---|---|---|---|"
    dict for {corner cases} [dict get $trim data] {
        set code [aroset::tune::rule_code $rule [dict get $cases flat idd]]
        set stated [aroset::tune::rule_code $rule [dict get $cases stated idd]]
        lappend lines [format "| %s | %.4f | %d | %.1f | %.1f | %.1f | %.1f |" $corner [expr {[dict get $cases flat idd] * 1e6}] $code \
            [dict get $cases flat drifts $code] [dict get $cases stated drifts $stated] \
            [dict get $cases flat drifts [dict get $rule typical]] [dict get $cases stated drifts [dict get $rule typical]]]
    }
    lappend lines "" [format "Worst predicted drift with the trim: %.1f ppm/C (%s). Each resistor case reads its own current, so the stated case may take the next code." \
        [lindex [dict get $trim worst] 1] [join [lindex [dict get $trim worst] 0] {, }]] ""

    lappend lines "## Op-amp pair" "" \
        [format "Aim: an offset sigma of %.3f mV (1.5 mV / 1.3) with at least %.0f %% of the variance in the pair, a tail of 4 VT at ss_cold, and a pair of a quarter of the width 20 %% or more over 1.5 mV. Candidates in the design file's order:" \
            [expr {[dict get $aims offset] * 1e3}] [expr {[dict get $aims share] * 100}]] "" \
        "| Model | W/L (um) | Units a side | Tail at ss_cold (mV) | Offset (mV) | Pair share | Quartered (mV) | Meets |" "|---|---|---|---|---|---|---|---|"
    foreach trial [dict get $result pair_trials] {
        lappend lines [format "| %s | %g/%g | %d | %.0f | %.3f | %.2f | %.3f | %s |" [dict get $trial model] [dict get $trial w] [dict get $trial l] \
            [dict get $trial units] [expr {[dict get $trial tail] * 1e3}] [expr {[dict get $trial sigma] * 1e3}] [dict get $trial share] \
            [expr {[dict get $trial quarter] * 1e3}] \
            [expr {[dict get $trial ok] ? "yes" : "no"}]]
    }
    lappend lines "" [format "Chosen: %s, %d units of %g/%g um a side, %.3f mV (pair %.3f mV, load %.3f mV). With the pair's width quartered the estimate is %.3f mV, %.0f %% over 1.5 mV." \
        [dict get $pair model] [dict get $pair units] [dict get $pair w] [dict get $pair l] [expr {[dict get $offset sigma] * 1e3}] \
        [expr {[dict get $offset pair] * 1e3}] [expr {[dict get $offset load] * 1e3}] [expr {[dict get $result quarter sigma] * 1e3}] \
        [expr {([dict get $result quarter sigma] / 1.5e-3 - 1) * 100}]] ""
    lappend lines "Shares of the chosen pair's offset variance:" "" "| Part | Share of the variance |" "|---|---|"
    dict for {name share} [dict get $offset shares] {
        lappend lines [format "| %s | %.1f %% |" $name [expr {$share * 100}]]
    }
    lappend lines ""

    lappend lines "## VREF variance budget" "" \
        [format "Aim: %.3f %% (1 %% / 1.3). The PMOS copies M1, M2 and Mp have %d source segments each, M5, Mc and Mcb %d, the fewest that meet the aim with %.0f mV of headroom in every stack at ss_cold. Estimate: %.3f %%." \
            [expr {[dict get $aims vref] * 100}] [dict get $result d1] [dict get $result d5] [expr {[dict get $aims headroom] * 1e3}] \
            [expr {[dict get $result budget total] * 100}]] "" \
        "| Contributor | Sensitivity | Sigma | Share of the variance |" "|---|---|---|---|"
    set shares [dict get $result budget shares]
    foreach name [lsort -command [list apply {{shares a b} {expr {[dict get $shares $b] > [dict get $shares $a] ? 1 : -1}}} $shares] [dict keys $shares]] {
        set term [dict get $result terms $name]
        lappend lines [format "| %s | %.4g | %.4g | %.1f %% |" $name [dict get $term weight] [dict get $term sigma] [expr {[dict get $shares $name] * 100}]]
    }
    lappend lines "" "Sensitivities are per volt for thresholds and the offset and per unit of relative error otherwise." ""
    lappend lines "Headroom (span less vdsat) at ss_cold, 2.7 V:" "" "| Device | Headroom (mV) |" "|---|---|"
    dict for {name value} [dict get $result headroom] {
        lappend lines [format "| %s | %.0f |" $name [expr {$value * 1e3}]]
    }

    set line [dict get $result line]
    set tt [dict get $line tt]
    set aim [expr {[dict get $result line_aim] * 100}]
    lappend lines "" "## Line sensitivity" "" \
        [format "Aim: below %.2f %%/V at every corner, half the line sensitivity limit of %g %%/V. M4's drain follows the supply, so I1 rises with it, and VREF = R2 (Ip + Ic) follows I1 directly and through Vgs3 = R1 I2. Each cascoded copy sees its cascode's span grow with the supply and passes that on through the cascode's gds/gm and its own degenerated gds/ID, against M2, whose spans stay put. M5 sets I2 through the loop, so the op-amp takes its rise back, and Mc keeps only the difference of the two. Signed sensitivities at tt, the local slope at the corner's supply:" $aim [expr {2 * $aim}]] "" \
        "| Contributor | Sensitivity (%/V) | Share |" "|---|---|---|"
    dict for {name sensitivity} [dict get $tt terms] {
        lappend lines [format "| %s | %+.4f | %.3f |" $name [expr {$sensitivity * 100}] [dict get $tt shares $name]]
    }
    set figures [dict get $tt figures]
    lappend lines "" [format "M3's and M4's gm/ID and M4's gds/ID come from the tables at L = %g um at each device's own span, Vgs3 for M3 and %.2f V from the PMOS gate line to V(Rs) for M4 at tt. M4's body effect, gmbs/gm = %.3f at tt, comes from one M4 unit on V(Rs) in the device run. The main PMOS's gds/ID comes from the tables at L = %g um at its span in the device run, %.3f V for M1 at tt. The %g/%g um cascode is not in the tables, so its gm and gds come from the device run, one cascode for each copy at its current with its drain at VREF or Vgs3." \
        [dict get $result choices nunit l] [dict get $figures span4] [dict get $figures body] [dict get $result choices punit l] \
        [dict get $figures m1 span] [dict get $result choices pcascode w] [dict get $result choices pcascode l]] "" \
        "| Corner | Supply (V) | Estimate (%/V) | Largest contributor |" "|---|---|---|---|"
    dict for {name value} $line {
        lappend lines [format "| %s | %g | %+.3f | %s |" $name [dict get $result bias $name vdd] [expr {[dict get $value total] * 100}] [dict get $value largest]]
    }
    lappend lines "" "At the 2.7 V corners the slope is taken at the bottom of the supply range, where M4's span is shortest, so it lies above the row's figure, the mean slope from 2.7 to 3.6 V. Where a main PMOS's span falls between the sweep's 0.1 and 0.5 V, the straight line between the two overstates its gds/ID, so the copies' terms at the cold corners are upper bounds."

    set c [dict get $result choices]
    set margins [dict get $result margins]
    set worst [least [dict map {name value} $margins {dict get $value margin}]]
    set fewer [dict get $result fewer]
    lappend lines "" "## Compensation" "" \
        [format "%d units of the capacitor (%g/%g um) are the fewest for which the loop model reaches %g degrees at every corner. The model takes the loop as an integrator at vout, which crosses unity where the pair's gm times gm5 R1 over 2 pi C_out is one, and bends it with the pole at vr1, R1 against the gates of the pair and of Msn, which both sit on vr1, and with the mirror's pole and its zero at twice that frequency. Gate capacitances come from the devices' operating points." \
            [dict get $result cap_units] [dict get $c cap w] [dict get $c cap l] [dict get $aims pm]]
    set spares [dict get $c cap_spares]
    if {$spares > 0} {
        lappend lines "" [format "The layout carries %d more unit%s as a spare with every terminal on VDD, which the loop does not see." \
            $spares [expr {$spares == 1 ? "" : "s"}]]
    }
    if {$fewer ne ""} {
        lappend lines "" [format "The aim is set against the loop bench's reading on the schematic, which lies below the model's, and not taken as a margin of its own. It lies between the model's worst margin at %d units (%.1f degrees at %s) and at %d units (%.1f degrees at %s)." \
            [expr {[dict get $result cap_units] - 1}] [lindex $fewer 1] [lindex $fewer 0] [dict get $result cap_units] [lindex $worst 1] [lindex $worst 0]]
    }
    lappend lines "" "| Corner | Phase margin (deg) | Unity-gain frequency (kHz) |" "|---|---|---|"
    dict for {name value} $margins {
        lappend lines [format "| %s | %.1f | %.1f |" $name [dict get $value margin] [expr {[dict get $value ugf_hz] / 1e3}]]
    }
    lappend lines "" "The dominant pole sits at vout, at the op-amp's output resistance, which the model leaves out, so the table gives vout's capacitance and the crossing it sets. C_out is the capacitor and the gates of M5, Mc and Mcb." "" \
        "| Corner | C_out (pF) | Pair gm (nS) | gm5 R1 | Crossing (kHz) | R1 (MOhm) | Pair gates (fF) | Msn gate (fF) | vr1 pole (kHz) |" \
        "|---|---|---|---|---|---|---|---|---|"
    dict for {name value} $margins {
        lappend lines [format "| %s | %.2f | %.0f | %.1f | %.1f | %.2f | %.0f | %.1f | %.1f |" $name [expr {[dict get $value c_out] * 1e12}] \
            [expr {[dict get $value gm_pair] * 1e9}] [dict get $value a2] [expr {[dict get $value integrator_hz] / 1e3}] \
            [expr {[dict get $value r1] / 1e6}] [expr {[dict get $value c_pair] * 1e15}] [expr {[dict get $value c_msn] * 1e15}] \
            [expr {[dict get $value input_hz] / 1e3}]]
    }
    lappend lines "" "The mirror's pole is the load's gm over the gates of both stacks, with a zero at twice its frequency:" "" \
        "| Corner | Load gm (nS) | Load gates (fF) | Mirror pole (kHz) | Mirror zero (kHz) |" "|---|---|---|---|---|"
    dict for {name value} $margins {
        lappend lines [format "| %s | %.1f | %.0f | %.1f | %.1f |" $name [expr {[dict get $value gm_load] * 1e9}] \
            [expr {[dict get $value c_load] * 1e15}] [expr {[dict get $value mirror_hz] / 1e3}] [expr {[dict get $value zero_hz] / 1e3}]]
    }
    lappend lines "" [format "The start-up boost is a current sink on vout (Mrn through Mpass and Mgate) and not a transconductor, so it adds no gain to the loop and there is no boosted margin to state. While it acts, the loop keeps its regular margin, at worst %.1f degrees (%s)." \
        [lindex $worst 1] [lindex $worst 0]]

    set startup [dict get $result startup]
    set release_bound [dict get $aims release]
    lappend lines "" "## Start-up" "" \
        [format "We estimate the start-up from the zero-current state at the startup bench's worst cases, each a corner of the limits file at a temperature of its own with a device run of its own. The estimate is the sum of three terms. The kick pulls the PMOS gate line (the gates of M1, M2 and Mp) down by 1 V with the current of Mkg. Mrn, %d units of M3's device and so %d I1, then pulls vout from VDD to its running level through C_out. The loop settles linearly to 1 %% from the error left when the loop sense releases, which takes tau ln(e / 0.01), with tau = 1 / (2 pi f_u) from the loop model and e the bound release_error_max of %g %%." \
            [dict get $c Mrn] [dict get $c Mrn] [expr {$release_bound * 100}]] "" \
        "| Corner | Temperature (C) | Supply (V) | Kick (us) | Pull-down (us) | Swing of vout (V) | tau (us) | Settling (us) | Total (us) |" \
        "|---|---|---|---|---|---|---|---|---|"
    dict for {name value} $startup {
        lappend lines [format "| %s | %g | %g | %.2f | %.1f | %.3f | %.1f | %.1f | %.1f |" [dict get $value base] [dict get $value temp] \
            [dict get $result bias $name vdd] [dict get $value kick_us] [dict get $value pulldown_us] [dict get $value swing] \
            [dict get $value tau_us] [dict get $value settle_us] [dict get $value total_us]]
    }
    set longest [aroset::solve::worst [dict map {name value} $startup {dict get $value total_us}]]
    set case [dict get $startup [lindex $longest 0]]
    lappend lines "" [format "The longest estimate is %.1f us, at %s and %g C, against the start-up limit of %g us." \
        [lindex $longest 1] [dict get $case base] [dict get $case temp] [dict get $aims startup]]
    if {[lindex $longest 1] > [dict get $aims startup]} {
        lappend lines "" "The estimate is over the limit, so the start-up row stays open."
    }
    lappend lines "" "vsu falls where Msn's current on vr1 equals the pull-up's, so at the release vr1 sits n VT ln(I_pullup / I_msn) from vgn, with I_msn Msn's current at Vgs3 and n VT from M3's gm/ID in the tables. The pull-up's current is taken through Md into a sense node at mid-supply, where Msn's drain is held too. I2 is then short by that drop over Vgs3, and VREF by that times I2 / (I1 + I2). The sizing's own error must stay within the bound at every case:" "" \
        "| Corner | Temperature (C) | Pull-up (nA) | Msn at Vgs3 (nA) | n VT (mV) | vr1 - vgn (mV) | I2 error (%) | VREF error (%) |" \
        "|---|---|---|---|---|---|---|---|"
    dict for {name value} $startup {
        set release [dict get $value release]
        lappend lines [format "| %s | %g | %.2f | %.1f | %.1f | %+.0f | %.1f | %.1f |" [dict get $value base] [dict get $value temp] \
            [expr {[dict get $value i_pullup] * 1e9}] [expr {[dict get $value i_msn] * 1e9}] [expr {[dict get $value n_vt] * 1e3}] \
            [expr {[dict get $release offset] * 1e3}] [expr {[dict get $release ctat] * 100}] [expr {[dict get $release vref] * 100}]]
    }

    lappend lines "" "## Load check of the start-up sink" "" \
        "The start-up's boost is a sink on vout: while vsu is high, Mrn pulls vout down through Mpass and Mgate. In the same time Mvd connects the load's diode node vda to Mvdn, and the tail may carry what Mtl passes, one M3 unit on vgn. The diode side of the load is then asked for half the tail and the pull-down of vda, and the output side, whose gate is the same vda, sources as much into vout. The sink must win against it, or vr1 never reaches the release, vsu stays high and the loop holds in its second state near VREF = 1.2 to 1.5 V. We check it at every corner of the limits file at the lowest supply, with Mtl and Mvdn at Vgs3 and their drains at mid-supply." "" \
        "The architecture's check for a boosted tail, half the tail and the vda pull-down within what one load stack carries with vda 0.3 V above the tail, is listed too. It does not hold here, and it does not apply to a sink on vout: the diode node falls below its running level while the sink acts and comes back once vsu falls." "" \
        "| Corner | Half the tail (nA) | vda pull-down (nA) | Sum (nA) | Sink (nA) | Load at tail + 0.3 V (nA) | vda (V) |" "|---|---|---|---|---|---|---|"
    dict for {name value} [dict get $result load_checks] {
        lappend lines [format "| %s | %.1f | %.1f | %.1f | %.1f | %.1f | %.3f |" $name [expr {[dict get $value tail] / 2 * 1e9}] \
            [expr {[dict get $value mvdn] * 1e9}] [expr {[dict get $value boost] * 1e9}] [expr {[dict get $value sink] * 1e9}] \
            [expr {[dict get $value load] * 1e9}] [dict get $value vda]]
    }

    lappend lines "" "## Op-amp range and supply current" ""
    lappend lines "Op-amp range (V):" "" "| Corner | Tail | Output | Pair vdsat | Load vdsat |" "|---|---|---|---|---|"
    dict for {name value} [dict get $result ranges] {
        lappend lines [format "| %s | %.3f | %.3f | %.3f | %.3f |" $name [dict get $value tail] [dict get $value out] \
            [dict get $value pair_vdsat] [dict get $value load_vdsat]]
    }
    lappend lines "" [format "Supply current at tt, 3.3 V, 27 C: %.3f uA (the core, the copies, the tail and the two pull-ups)." [expr {[dict get $result idd] * 1e6}]]
    return "[join $lines \n]\n"
}
