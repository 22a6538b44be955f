# aroset size, the drift search: M3's unit, Rs, R1 and the copy ratios, judged on the tables with the trim

namespace eval aroset::search {
    variable columns {unit_w unit_l rs alpha1 alpha2 r1 ratio_low ratio_nom ratio_high one_ratio_ppm trimmed_ppm worst status}
    variable res_corners {low nom high}
}

# The search space of the design file:
#   drift_search {units {{w 10 l 5} ...} rs {MIN MAX} alpha_units N trim_bits N step_max F tune 3}
proc aroset::search::space {design kit} {
    set space [aroset::dictfile::need $design drift_search]
    set where [aroset::dictfile::where $design drift_search]
    if {[catch {dict size $space}]} {
        aroset::fail "$where: drift_search is not a dict"
    }
    foreach key {units rs alpha_units trim_bits step_max tune} {
        if {![dict exists $space $key]} {
            aroset::fail "$where: drift_search has no $key"
        }
    }
    set model [dict get [aroset::dictfile::need $design choices] nunit model]
    if {![llength [dict get $space units]]} {
        aroset::fail "$where: drift_search has no unit to search"
    }
    foreach unit [dict get $space units] {
        foreach field {w l} {
            if {[catch {dict get $unit $field} value] || ![aroset::is_number $value] || $value <= 0} {
                aroset::fail "$where: the unit \"$unit\" needs a w and an l in um"
            }
        }
        aroset::kit::bin_of $kit $model [dict get $unit w] [dict get $unit l] "$where (unit [dict get $unit w]/[dict get $unit l] of $model)"
    }
    lassign [dict get $space rs] low high
    foreach value [list $low $high [dict get $space alpha_units] [dict get $space trim_bits] [dict get $space tune]] {
        if {![string is integer -strict $value] || $value < 1} {
            aroset::fail "$where: \"$value\" is not a count"
        }
    }
    if {$high < $low} {
        aroset::fail "$where: rs runs from $low down to $high"
    }
    # the sections of the trim need two bits or more
    if {[dict get $space trim_bits] < 2} {
        aroset::fail "$where: trim_bits is [dict get $space trim_bits], and the trim needs at least two bits"
    }
    set step_max [dict get $space step_max]
    if {![aroset::is_number $step_max] || $step_max <= 0} {
        aroset::fail "$where: step_max is \"$step_max\", and it must be a fraction above 0"
    }
    return $space
}

# Copy ratios ALPHA2 / ALPHA1 of whole units, each ratio {P Q} = P/Q with P and Q up to COUNT, the plainest first
proc aroset::search::ratios {count} {
    set seen {}
    set ratios {}
    for {set sum 2} {$sum <= 2 * $count} {incr sum} {
        for {set p 1} {$p < $sum} {incr p} {
            set q [expr {$sum - $p}]
            if {$p > $count || $q > $count} {
                continue
            }
            set value [format %.9g [expr {double($p) / $q}]]
            if {$value ni $seen} {
                lappend seen $value
                lappend ratios [list $p $q]
            }
        }
    }
    return $ratios
}

# Segments of the trim: one code step and the whole span, for BITS bits. The top section holds two
# segments in series, the next one, and each lower one twice as many in parallel as the one above.
proc aroset::search::trim_step {bits} {
    return [expr {pow(2, 2 - $bits)}]
}

proc aroset::search::trim_span {bits} {
    return [expr {((1 << $bits) - 1) * [trim_step $bits]}]
}

# Best R1/Rs for each resistor corner, with its worst drift over processes and both cases:
# {low {ratio R worst {KEY DRIFT}} nom ... high ...}, and {one {ratio R worst {KEY DRIFT}}}
proc aroset::search::corner_fits {series} {
    variable res_corners
    set fits {}
    foreach res $res_corners {
        set chosen [dict filter $series script {key value} {expr {[lindex $key 1] eq $res}}]
        if {![dict size $chosen]} {
            continue
        }
        lassign [aroset::solve::fit_ratio $chosen 1.0 1.0] ratio key drift
        dict set fits $res [dict create ratio $ratio worst [list $key $drift]]
    }
    lassign [aroset::solve::fit_ratio $series 1.0 1.0] ratio key drift
    dict set fits one [dict create ratio $ratio worst [list $key $drift]]
    return $fits
}

# Worst drift of the trimmed part: each resistor corner takes the code whose R1/Rs is best for it, from
# R1 + SPAN (code 0) down to R1 (the top code) in steps of STEP segments; R1/Rs is scaled by ALPHA1 / ALPHA2.
# Returns {DRIFT KEY {RES CODE ...}}
proc aroset::search::trimmed {series rs r1 alpha1 alpha2 bits} {
    variable res_corners
    set step [trim_step $bits]
    set top [expr {(1 << $bits) - 1}]
    set codes {}
    set drifts {}
    foreach res $res_corners {
        set chosen [dict filter $series script {key value} {expr {[lindex $key 1] eq $res}}]
        if {![dict size $chosen]} {
            continue
        }
        set best ""
        for {set code 0} {$code <= $top} {incr code} {
            set ratio [expr {($r1 + ($top - $code) * $step) * $alpha1 / ($rs * $alpha2)}]
            set worst [aroset::solve::worst_drift $chosen 1.0 1.0 $ratio]
            if {$best eq "" || [lindex $worst 1] < [lindex $best 2]} {
                set best [list $code {*}$worst]
            }
        }
        dict set codes $res [lindex $best 0]
        dict set drifts [lindex $best 1] [lindex $best 2]
    }
    lassign [aroset::solve::worst $drifts] key drift
    return [list $drift $key $codes]
}

# R1 of the candidate: the count that puts the middle of the trim on the nominal ratio, as {R1 STATUS}
proc aroset::search::r1_for {fits rs alpha1 alpha2 bits r1_max step_max} {
    set span [trim_span $bits]
    set wanted [expr {[dict get $fits nom ratio] * $rs * $alpha2 / $alpha1 - $span / 2.0}]
    set r1 [expr {int(round($wanted))}]
    if {$r1 < 1} {
        return [list 1 "R1 below one segment"]
    }
    if {$r1 > $r1_max} {
        return [list $r1 "R1 over $r1_max segments"]
    }
    if {[trim_step $bits] / $r1 > $step_max + 1e-12} {
        return [list $r1 [format "trim step %.2f %% over %.2f %%" [expr {100 * [trim_step $bits] / $r1}] [expr {100 * $step_max}]]]
    }
    return [list $r1 ok]
}

# The better of two scored rows: ok before refused, then the lower trimmed drift, then the first
proc aroset::search::better {a b} {
    set ok_a [expr {[dict get $a status] eq "ok"}]
    set ok_b [expr {[dict get $b status] eq "ok"}]
    if {$ok_a != $ok_b} {
        return [expr {$ok_a ? $a : $b}]
    }
    if {[dict get $b trimmed_ppm] < [dict get $a trimmed_ppm]} {
        return $b
    }
    return $a
}

# Rows in the order of the search, best first
proc aroset::search::ranked {rows} {
    set left $rows
    set ranked {}
    while {[llength $left]} {
        set best [lindex $left 0]
        foreach row [lrange $left 1 end] {
            set best [better $best $row]
        }
        lappend ranked $best
        set left [lsearch -all -inline -not -exact $left $best]
    }
    return $ranked
}

# Score one {unit rs} with its series: a row for each copy ratio
proc aroset::search::score {unit rs series design copies_built} {
    set space [aroset::dictfile::need $design drift_search]
    set r1_max [aroset::dictfile::need $design r1_segments_max]
    set bits [dict get $space trim_bits]
    set fits [corner_fits $series]
    set rows {}
    foreach ratio [ratios [dict get $space alpha_units]] {
        lassign $ratio p q
        # ALPHA2 / ALPHA1 = P / Q, with the smaller copy at one unit
        set alpha1 [expr {$q >= $p ? 1.0 : double($q) / $p}]
        set alpha2 [expr {$q >= $p ? double($p) / $q : 1.0}]
        lassign [r1_for $fits $rs $alpha1 $alpha2 $bits $r1_max [dict get $space step_max]] r1 status
        if {$status eq "ok" && !$copies_built && $p != $q} {
            set status "copies of more than one unit are not built"
        }
        if {$status eq "ok" && $rs < [aroset::dictfile::need $design rs_segments_min]} {
            set status "Rs below [aroset::dictfile::need $design rs_segments_min] segments"
        }
        lassign [trimmed $series $rs [expr {max($r1, 1)}] $alpha1 $alpha2 $bits] drift key
        lappend rows [dict create unit_w [dict get $unit w] unit_l [dict get $unit l] rs $rs \
            alpha1 [format %.6g $alpha1] alpha2 [format %.6g $alpha2] r1 $r1 \
            ratio_low [format %.4f [dict get $fits low ratio]] ratio_nom [format %.4f [dict get $fits nom ratio]] \
            ratio_high [format %.4f [dict get $fits high ratio]] \
            one_ratio_ppm [format %.2f [lindex [dict get $fits one worst] 1]] trimmed_ppm [format %.2f $drift] \
            worst [join [lrange $key 0 2] /] status $status]
    }
    return $rows
}

# The search: pair runs of every unit and Rs, the rows ranked best first
proc aroset::search::run {block options design kit} {
    set space [space $design $kit]
    set base [aroset::solve::inputs $block [dict create --sizing [dict get $options --sizing] \
        --design [dict get $options --design] --limits [dict get $options --limits]]]
    set tables [aroset::tables::open [dict get $options --tables]]
    set temperatures [aroset::solve::drift_temperatures $base $tables]
    set simulated $temperatures
    if {[dict get $base tdesign] ni $temperatures} {
        lappend simulated [dict get $base tdesign]
    }
    set folder [file join [dict get $options --runs] search]
    lassign [dict get $space rs] low high
    set rows {}
    foreach unit [dict get $space units] {
        for {set rs $low} {$rs <= $high} {incr rs} {
            set inputs [dict replace $base width [dict get $unit w] length [dict get $unit l] segments $rs]
            set name [format "w%g_l%g_rs%d" [dict get $unit w] [dict get $unit l] $rs]
            set pairs [aroset::solve::run_pairs $inputs $tables $simulated [dict get $options --jobs] [file join $folder $name]]
            set series [aroset::solve::corner_series $inputs $tables $temperatures $pairs]
            lappend rows {*}[score $unit $rs $series $design 0]
        }
    }
    return [ranked $rows]
}

proc aroset::search::text {rows command} {
    variable columns
    set lines [list "# generated by $command; the drift search on the tables, best first"]
    lappend lines [join $columns \t]
    foreach row $rows {
        lappend lines [join [lmap column $columns {dict get $row $column}] \t]
    }
    return "[join $lines \n]\n"
}

# A committed search file, best first
proc aroset::search::read {path} {
    variable columns
    set rows {}
    foreach row [aroset::generated_rows $path $columns {worst status} "search file"] {
        set entry {}
        foreach column $columns field [lindex $row 1] {
            dict set entry $column $field
        }
        lappend rows $entry
    }
    return $rows
}
