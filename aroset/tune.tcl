# aroset tune: drift of the whole block on its schematic for the best candidates of the search,
# R1 set so that the trim's middle suits the corners, R2 for VREF, and the trim rule

namespace eval aroset::tune {
    variable columns {candidate unit_w unit_l rs r1 r2 corner case code tc_ppm simulated idd_ua vref_v}
    variable cases {flat stated}
    variable vref_target 0.6
    variable ptat_share 0.4
    # The rule's whole range: a current outside half to twice the typical one is no running part
    variable range_factor 2.0
}

# Codes simulated for BITS bits: both ends and the middle; the others are interpolated
proc aroset::tune::simulated_codes {bits} {
    set top [expr {(1 << $bits) - 1}]
    return [list 0 [expr {1 << ($bits - 1)}] $top]
}

# Quadratic through three points (X Y), at X
proc aroset::tune::quadratic {points x} {
    lassign $points p0 p1 p2
    lassign $p0 x0 y0
    lassign $p1 x1 y1
    lassign $p2 x2 y2
    if {$x0 == $x1 || $x1 == $x2 || $x0 == $x2} {
        aroset::fail "quadratic: the points $x0, $x1 and $x2 are not distinct"
    }
    return [expr {$y0 * ($x - $x1) * ($x - $x2) / double(($x0 - $x1) * ($x0 - $x2))
        + $y1 * ($x - $x0) * ($x - $x2) / double(($x1 - $x0) * ($x1 - $x2))
        + $y2 * ($x - $x0) * ($x - $x1) / double(($x2 - $x0) * ($x2 - $x1))}]
}

# Box drift at every code from VREF(T) curves at three codes: {CODE {TC SIMULATED}}
proc aroset::tune::code_drifts {temperatures curves bits} {
    set codes [dict keys $curves]
    if {[llength $codes] != 3} {
        aroset::fail "code drifts: curves at [llength $codes] codes, and three are needed"
    }
    set drifts {}
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        if {$code in $codes} {
            set values [dict get $curves $code]
        } else {
            set values {}
            foreach index [lsearch -all $temperatures *] {
                lappend values [quadratic [lmap known $codes {list $known [lindex [dict get $curves $known] $index]}] $code]
            }
        }
        dict set drifts $code [list [aroset::solve::box_drift $temperatures $values] [expr {$code in $codes}]]
    }
    return $drifts
}

# The rule: code = TYPICAL + round(GAIN ln(I / I_TT)), between 0 and the top code. The boundaries sit
# halfway between codes, so the typical corner is in the middle of its code.
proc aroset::tune::rule_code {rule idd} {
    set code [expr {[dict get $rule typical] + round([dict get $rule gain] * log($idd / [dict get $rule idd_tt]))}]
    return [expr {min(max(int($code), 0), [dict get $rule top])}]
}

proc aroset::tune::rule_bounds {rule} {
    set bounds {}
    for {set code 1} {$code <= [dict get $rule top]} {incr code} {
        lappend bounds [expr {[dict get $rule idd_tt] * exp(($code - 0.5 - [dict get $rule typical]) / [dict get $rule gain])}]
    }
    return $bounds
}

# Worst drift of one candidate under RULE: {DRIFT {CORNER CASE}}
# DATA: {CORNER {CASE {idd A vref V drifts {CODE TC ...}}}}; each case reads its own current
proc aroset::tune::rule_worst {data rule} {
    set drifts {}
    dict for {corner cases} $data {
        dict for {case one} $cases {
            dict set drifts [list $corner $case] [dict get $one drifts [rule_code $rule [dict get $one idd]]]
        }
    }
    return [aroset::solve::worst $drifts]
}

# The rule with the least worst drift: the typical code over every code, the gain over a fixed grid of
# codes per unit of ln(I). {rule {...} worst {KEY DRIFT}}
proc aroset::tune::fit_rule {data bits} {
    variable range_factor
    if {![dict exists $data tt]} {
        aroset::fail "the rule needs the typical corner tt"
    }
    set top [expr {(1 << $bits) - 1}]
    if {![dict exists $data tt flat idd]} {
        aroset::fail "the rule needs the flat case at tt"
    }
    set idd_tt [dict get $data tt flat idd]
    set best ""
    for {set typical 0} {$typical <= $top} {incr typical} {
        for {set step 0} {$step <= 400} {incr step} {
            set gain [expr {0.5 * $step}]
            if {$gain == 0} {
                continue
            }
            set rule [dict create typical $typical gain $gain idd_tt $idd_tt top $top bits $bits]
            set worst [rule_worst $data $rule]
            if {$best eq "" || [lindex $worst 1] < [lindex $best 1 1] - 1e-9} {
                set best [list $rule $worst]
            }
        }
    }
    lassign $best rule worst
    dict set rule low [expr {$idd_tt / $range_factor}]
    dict set rule high [expr {$idd_tt * $range_factor}]
    return [dict create rule $rule worst $worst]
}

# The committed tune file: DATA of each candidate {NAME {sizing {...} corners DATA}}
proc aroset::tune::read {path} {
    variable columns
    set result {}
    foreach row [aroset::generated_rows $path $columns {candidate corner case} "tune file"] {
        lassign [lindex $row 1] candidate unit_w unit_l rs r1 r2 corner case code tc simulated idd vref
        dict set result $candidate sizing [dict create unit_w $unit_w unit_l $unit_l rs $rs r1 $r1 r2 $r2]
        dict set result $candidate corners $corner $case idd [expr {$idd * 1e-6}]
        dict set result $candidate corners $corner $case vref $vref
        dict set result $candidate corners $corner $case drifts $code $tc
    }
    return $result
}

# The best tuned candidate and its rule: {name NAME sizing {...} rule {...} worst {KEY DRIFT} data DATA}
proc aroset::tune::choose {tuned bits} {
    set best ""
    dict for {name one} $tuned {
        set fit [fit_rule [dict get $one corners] $bits]
        if {$best eq "" || [lindex [dict get $fit worst] 1] < [lindex [dict get $best worst] 1]} {
            set best [dict merge $fit [dict create name $name sizing [dict get $one sizing] data [dict get $one corners]]]
        }
    }
    return $best
}

# The rule's constants for the benches, in ngspice's control language
proc aroset::tune::rule_text {rule command} {
    set bounds [lmap bound [rule_bounds $rule] {format %.5f [expr {$bound * 1e6}]}]
    return [join [list \
        "* generated by $command: the temperature trim rule of betaref" \
        "* code K takes supply currents at 27 C (measured at code trim_measure) from trim_bounds_ua\[K-1\] up to trim_bounds_ua\[K\]" \
        ".control" \
        "let trim_bits = [dict get $rule bits]" \
        "let trim_measure = [expr {1 << ([dict get $rule bits] - 1)}]" \
        "let trim_typical = [dict get $rule typical]" \
        [format "let trim_low_ua = %.5f" [expr {[dict get $rule low] * 1e6}]] \
        [format "let trim_high_ua = %.5f" [expr {[dict get $rule high] * 1e6}]] \
        "compose trim_bounds_ua values [join $bounds]" \
        ".endc"] \n]\n
}

# Sizing text of a candidate: the committed sizing with M3's unit and the segment counts replaced
proc aroset::tune::candidate_sizing {text candidate} {
    set edits [list \
        {^(    nunit \{model \S+ w )\S+( l )\S+(\})$} "\\1[dict get $candidate unit_w]\\2[dict get $candidate unit_l]\\3" \
        {^(    Rs \{segments )\d+(\})$} "\\1[dict get $candidate rs]\\2" \
        {^(    R1 \{segments )\d+(\})$} "\\1[dict get $candidate r1]\\2" \
        {^(    R2 \{segments )\d+(\})$} "\\1[dict get $candidate r2]\\2" \
        {^(    trim \{bits )\d+(\})$} "\\1[dict get $candidate bits]\\2"]
    foreach {pattern replacement} $edits {
        if {![regsub -line $pattern $text $replacement text]} {
            aroset::fail "the sizing file has no line matching $pattern"
        }
    }
    return $text
}

# Deck of one corner: the supply current at 27 C at the measuring code, then the drift sweep of the
# benches at each simulated code
proc aroset::tune::deck {kit corner includes bits codes measure sweep} {
    lassign $corner name process res cap temp vdd
    set lines [list "* aroset tune: drift of betaref at $name at fixed trim codes (an analysis deck, not a bench)" \
        [aroset::kit::header $kit $process $res $cap "aroset tune"]]
    foreach path $includes {
        lappend lines ".include $path"
    }
    lappend lines ".options rshunt=1e12" ".param vdd=$vdd" ".param trim_code=$measure" "Vdd VDD 0 \{vdd\}" "Vss VSS 0 0"
    set ports {}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend lines "Vtrim$bit trim$bit 0 \{vdd * (floor(trim_code / [expr {1 << $bit}]) - 2 * floor(trim_code / [expr {2 << $bit}]))\}"
        lappend ports trim$bit
    }
    lappend lines "Xdut VDD VSS VREF [join $ports] betaref" \
        ".nodeset v(xdut.vgn)=0.75 v(xdut.vgp)=\{vdd-1.2\} v(xdut.vcp)=\{vdd-1.6\} v(xdut.vrs)=0.12" \
        "+ v(xdut.vout)=\{vdd-1.2\} v(xdut.vr1)=0.75 v(xdut.vtb)=0.7 v(xdut.vsu)=0 v(xdut.vsc)=0" \
        ".control" "dc temp 27 27 1" "let idd_ua = abs(i(vdd)) * 1e6" "print idd_ua" ".endc"
    foreach code $codes {
        lappend lines ".control" "alterparam trim_code = $code" "reset" "echo tune_code $code" ".endc" ".include $sweep"
    }
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# Figures of one deck's output: {idd A curves {CODE {V ...}}}
proc aroset::tune::deck_figures {output codes where} {
    if {![regexp -line {^idd_ua\s*=\s*(\S+)$} $output -> idd] || ![aroset::is_number $idd]} {
        aroset::fail "$where: no supply current"
    }
    set curves {}
    set code ""
    foreach line [split $output \n] {
        if {[regexp {^tune_code (\d+)$} $line -> code]} {
            dict set curves $code {}
        } elseif {$code ne "" && [regexp {^(\d+)\s+(\S+)\s*$} $line -> index value]} {
            if {![aroset::is_number $value]} {
                aroset::fail "$where: VREF at code $code is \"$value\""
            }
            dict lappend curves $code $value
        }
    }
    foreach code $codes {
        if {![dict exists $curves $code] || [llength [dict get $curves $code]] != 34} {
            aroset::fail "$where: no whole VREF sweep at code $code"
        }
    }
    return [dict create idd [expr {$idd * 1e-6}] curves $curves]
}

# Stated-case copies: the resistor subcircuits of benches/drift_tc.tcl and the netlist on them
proc aroset::tune::stated_files {kit netlist folder} {
    set header [file join $folder header.spice]
    aroset::write_files [dict create $header "[aroset::kit::header $kit tt nom nom {aroset tune}]\n"]
    if {[catch {exec env SIGNOFF_HEADER=$header [info nameofexecutable] benches/drift_tc.tcl -subcircuits} models]} {
        aroset::fail "benches/drift_tc.tcl -subcircuits: $models"
    }
    set text [aroset::read_text $netlist]
    set count [regsub -all -nocase {\msky130_fd_pr__res_xhigh_po_(\w+)} $text {drift_tc_res_xhigh_po_\1} text]
    if {!$count} {
        aroset::fail "$netlist: no res_xhigh_po segment"
    }
    set models_path [file join $folder res_xhigh_po_tc.spice]
    set netlist_path [file join $folder betaref_tc.spice]
    aroset::write_files [dict create $models_path "$models\n" $netlist_path $text]
    return [list $models_path $netlist_path]
}

# Tune runs of one candidate: {CORNER {idd A vref V cases {CASE {CODE TC ...}}}}
proc aroset::tune::candidate_runs {kit candidate sizing_text corners options folder} {
    variable cases
    set bits [dict get $candidate bits]
    set codes [simulated_codes $bits]
    set measure [expr {1 << ($bits - 1)}]
    file delete -force $folder
    file mkdir $folder
    set sizing [file join $folder sizing.tcl]
    aroset::write_files [dict create $sizing [candidate_sizing $sizing_text $candidate]]
    lassign [aroset::schematic::run betaref $sizing [dict get $options --design] [file join $folder xschem]] schematic
    set netlist [aroset::netlist::run betaref $schematic [dict get $options --design] [file join $folder netlist]]
    set stated [stated_files $kit $netlist $folder]
    set sweep [file normalize benches/drift_sweep.ctl]
    set runs {}
    foreach corner $corners {
        foreach case $cases {
            set run [file join $folder [lindex $corner 0]_$case]
            file mkdir $run
            set includes [expr {$case eq "flat" ? [list [file normalize $netlist]] : [lmap path $stated {file normalize $path}]}]
            aroset::write_files [dict create [file join $run drift.sp] [deck $kit $corner $includes $bits $codes $measure $sweep]]
            lappend runs $run drift.sp
        }
    }
    set temperatures [lmap index [lsearch -all [lrepeat 34 x] x] {expr {-40 + 5 * $index}}]
    set result {}
    foreach {run output} [aroset::jobs::ngspice $runs [dict get $options --jobs]] {
        regexp {^(.*)_(flat|stated)$} [file tail $run] -> corner case
        set figures [deck_figures $output $codes $run/run.log]
        set curves [dict get $figures curves]
        dict set result $corner $case idd [dict get $figures idd]
        dict set result $corner $case vref [lindex [dict get $curves $measure] 13]
        set drifts {}
        dict for {code one} [code_drifts $temperatures $curves $bits] {
            dict set drifts $code [lindex $one 0]
        }
        dict set result $corner $case drifts $drifts
    }
    return $result
}

# The tune: the best candidates of the search, then R1 moved once so that the corners' best codes sit
# around the middle code, R2 set for VREF, and the file that aroset size reads
proc aroset::tune::main {block options} {
    variable vref_target
    variable ptat_share
    variable columns
    set design [aroset::dictfile::load [dict get $options --design] design]
    set kit [aroset::dictfile::need $design kit]
    set space [aroset::dictfile::need $design drift_search]
    set bits [dict get $space trim_bits]
    set step [aroset::search::trim_step $bits]
    set rows [aroset::search::read [dict get $options --search]]
    set corners {}
    foreach corner [aroset::solve::corner_entries [dict get $options --limits] {name temp vdd}] {
        set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : [dict get $corner res]}]
        lappend corners [list [dict get $corner name] [dict get $corner process] [dict get $corner res] $cap \
            [dict get $corner temp] [dict get $corner vdd]]
    }
    set sizing_text [aroset::read_text [dict get $options --sizing]]
    set committed [aroset::dictfile::load [dict get $options --sizing] sizing]
    set committed_bits [aroset::dictfile::count $committed trim bits]
    set committed_r1 [expr {[aroset::dictfile::count $committed R1 segments] + [aroset::search::trim_span $committed_bits] / 2.0}]
    set committed_rs [aroset::dictfile::count $committed Rs segments]
    set committed_r2 [aroset::dictfile::count $committed R2 segments]
    set chosen {}
    foreach row $rows {
        if {[dict get $row status] eq "ok" && [dict get $row alpha1] == 1 && [dict get $row alpha2] == 1
                && [llength $chosen] < [dict get $space tune]} {
            # R2 to start from: I1 follows 1/Rs and I2 1/R1, with the PTAT current near 40 % of the sum
            set r1 [expr {[dict get $row r1] + [aroset::search::trim_span $bits] / 2.0}]
            set scale [expr {$ptat_share * $committed_rs / [dict get $row rs] + (1 - $ptat_share) * $committed_r1 / $r1}]
            lappend chosen [dict create unit_w [dict get $row unit_w] unit_l [dict get $row unit_l] rs [dict get $row rs] \
                r1 [dict get $row r1] r2 [expr {max(1, int(round($committed_r2 / $scale)))}] bits $bits]
        }
    }
    if {![llength $chosen]} {
        aroset::fail "[dict get $options --search]: no candidate to tune"
    }
    set tuned {}
    set round 0
    while {[llength $chosen]} {
        incr round
        set next {}
        foreach candidate $chosen {
            set name [format "w%g_l%g_rs%d_r1_%d" [dict get $candidate unit_w] [dict get $candidate unit_l] \
                [dict get $candidate rs] [dict get $candidate r1]]
            if {[dict exists $tuned $name]} {
                continue
            }
            puts "tune: $name"
            if {[catch {candidate_runs $kit $candidate $sizing_text $corners $options [file join [dict get $options --runs] $name]} data]} {
                puts "tune: $name left out: $data"
                continue
            }
            # R2 for VREF at tt and the measuring code; VREF scales with R2 alone
            dict set candidate r2 [expr {max(1, int(round([dict get $candidate r2] * $vref_target / [dict get $data tt flat vref])))}]
            dict set tuned $name [dict create sizing $candidate corners $data]
            if {$round == 1} {
                set codes {}
                dict for {corner one} $data {
                    set best ""
                    foreach code [dict keys [dict get $one flat drifts]] {
                        set worst [tcl::mathfunc::max {*}[lmap case [dict keys $one] {dict get $one $case drifts $code}]]
                        if {$best eq "" || $worst < [lindex $best 1]} {
                            set best [list $code $worst]
                        }
                    }
                    lappend codes [lindex $best 0]
                }
                set median [lindex [lsort -integer $codes] [expr {[llength $codes] / 2}]]
                set shift [expr {int(round(($median - (1 << ($bits - 1))) * $step))}]
                if {$shift != 0 && [dict get $candidate r1] - $shift <= [aroset::dictfile::need $design r1_segments_max]} {
                    lappend next [dict replace $candidate r1 [expr {[dict get $candidate r1] - $shift}]]
                }
            }
        }
        set chosen $next
    }
    if {![dict size $tuned]} {
        aroset::fail "no candidate ran through the tune"
    }
    set lines [list "# generated by aroset tune $block from [dict get $options --search] (VREF(T) simulated at codes [join [simulated_codes $bits] {, }], the other codes interpolated)" \
        [join $columns \t]]
    dict for {name one} $tuned {
        set sizing [dict get $one sizing]
        dict for {corner cases} [dict get $one corners] {
            dict for {case data} $cases {
                dict for {code tc} [dict get $data drifts] {
                    lappend lines [join [list $name [dict get $sizing unit_w] [dict get $sizing unit_l] [dict get $sizing rs] \
                        [dict get $sizing r1] [dict get $sizing r2] $corner $case $code [format %.2f $tc] \
                        [expr {$code in [simulated_codes $bits]}] [format %.5f [expr {[dict get $data idd] * 1e6}]] \
                        [format %.5f [dict get $data vref]]] \t]
                }
            }
        }
    }
    aroset::write_files [dict create [dict get $options --out] "[join $lines \n]\n"]
    puts "wrote [dict get $options --out]"
}
