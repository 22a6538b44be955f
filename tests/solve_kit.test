# The kit solve of betaref: R1/Rs from the tables and simulated M3/M4 pairs, and a cross-check on the core
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aroset
cd $root

set scratch [file join $root build tests solve_kit]
set tables_dir build/tables
set sizing_path designs/betaref/sizing.tcl
set design_path designs/betaref/design.tcl
set jobs [expr {min(3, [aroset::jobs::cores])}]

proc options {args} {
    return [dict merge [dict create --tables $::tables_dir --sizing $::sizing_path --design $::design_path \
        --jobs $::jobs --out [file join $::scratch solve]] $args]
}

# One solve on the real tables for every test that needs it. Its error is kept, so that each such test fails on it.
proc solved {} {
    if {![info exists ::solve_outcome]} {
        set ::solve_outcome [list [catch {aroset::solve::kit_solve betaref [options]} result] $result]
    }
    lassign $::solve_outcome code result
    if {$code} {
        aroset::fail $result
    }
    return $result
}

# Straight lines over -40 to 125 C: V(Rs) = a (T + 273.15), Vgs3 = v0 - b T.
# The sum has zero drift at x = a / b, so at R1/Rs = (alpha2 / alpha1) b / a.
proc line_series {a v0 b} {
    set temperatures {}
    for {set t -40} {$t <= 125} {incr t 5} {
        lappend temperatures $t
    }
    return [dict create temperatures $temperatures \
        vrs [lmap t $temperatures {expr {$a * ($t + 273.15)}}] \
        vgs3 [lmap t $temperatures {expr {$v0 - $b * $t}}]]
}

# drift figures on made-up values
test solve-kit-box-drift {box drift is (max - min) / (mean * span) in ppm/C} -body {
    format %.1f [aroset::solve::box_drift {0 10 20} {1.0 3.0 2.0}]
} -result 50000.0

test solve-kit-worst-first {the worst corner is found when it comes first} -body {
    aroset::solve::worst {ss/high 7.5 tt/nom 2.5}
} -result {ss/high 7.5}

test solve-kit-worst-last {the worst corner is found when it comes last} -body {
    aroset::solve::worst {tt/nom 2.5 ss/high 7.5}
} -result {ss/high 7.5}

test solve-kit-worst-none {no corner to judge fails} -body {
    aroset::solve::worst {}
} -returnCodes error -result {worst drift: no corner to judge}

# Two V-shaped drifts: 3 |x - 4| + 1 and |x - 8| + 2 cross at x = 5.25 with 4.75
test solve-kit-minimise-order {the minimax of two unequal drifts is the same in both orders} -body {
    set first [list apply {{x} {tcl::mathfunc::max [expr {3 * abs($x - 4) + 1}] [expr {abs($x - 8) + 2}]}}]
    set second [list apply {{x} {tcl::mathfunc::max [expr {abs($x - 8) + 2}] [expr {3 * abs($x - 4) + 1}]}}]
    lmap command [list $first $second] {
        lmap value [aroset::solve::minimise $command 1 100] {format %.4f $value}
    }
} -result {{5.2500 4.7500} {5.2500 4.7500}}

test solve-kit-minimise-sides {a minimum near either end of the span is found} -body {
    list [format %.4f [lindex [aroset::solve::minimise {apply {{x} {expr {($x - 1.2) ** 2}}}} 1 100] 0]] \
        [format %.4f [lindex [aroset::solve::minimise {apply {{x} {expr {($x - 90) ** 2}}}} 1 100] 0]]
} -result {1.2000 90.0000}

test solve-kit-minimise-edge {a least value at the end of the span fails} -body {
    aroset::solve::minimise {apply {{x} {expr {$x}}}} 1 100
} -returnCodes error -match glob -result {minimise: the least value 1 lies at the end of the span, x = 1 *}

test solve-kit-fit-one-line {one straight corner is fitted to zero drift at (alpha2 / alpha1) b / a} -body {
    set series [dict create only [line_series 0.4e-3 0.8 1.4e-3]]
    lassign [aroset::solve::fit_ratio $series [expr {1.0 / 3}] 1] ratio key drift
    list [format %.4f $ratio] [format %.4f [expr {3 * 1.4 / 0.4}]] $key [expr {$drift < 1e-3}]
} -result {10.5000 10.5000 only 1}

# Zero drift at 12 (steep) and 9 (shallow). Both drift equally at 10.511, found by bisection of the
# two closed forms |a - x b| / (a (42.5 + 273.15) + x (v0 - 42.5 b)), 42.5 C being the mean temperature.
test solve-kit-fit-two-lines {two corners with unequal best ratios meet between them, in both orders} -body {
    set steep [line_series 0.4e-3 0.8 1.6e-3]
    set shallow [line_series 0.4e-3 0.8 1.2e-3]
    set results {}
    foreach series [list [dict create steep $steep shallow $shallow] [dict create shallow $shallow steep $steep]] {
        lassign [aroset::solve::fit_ratio $series [expr {1.0 / 3}] 1] ratio
        set equal [expr {abs([aroset::solve::ratio_drift $steep [expr {1.0 / 3}] 1 $ratio]
            - [aroset::solve::ratio_drift $shallow [expr {1.0 / 3}] 1 $ratio]) < 1e-4}]
        lappend results [format %.3f $ratio] [expr {$ratio > 9 && $ratio < 12}] $equal
    }
    set results
} -result {10.511 1 1 10.511 1 1}

test solve-kit-slope-sign {the end-to-end slope changes sign across the zero-drift ratio} -body {
    set series [line_series 0.4e-3 0.8 1.4e-3]
    list [expr {[aroset::solve::ratio_slope $series [expr {1.0 / 3}] 1 9.5] < 0}] \
        [expr {[aroset::solve::ratio_slope $series [expr {1.0 / 3}] 1 11.5] > 0}]
} -result {1 1}

# inputs
test solve-kit-corners {the limits file gives seven distinct process and resistor corners} -body {
    aroset::solve::limits_corners signoff/betaref.limits.toml
} -result {{tt nom} {ss high} {ff low} {ss low} {ff high} {sf nom} {fs nom}}

test solve-kit-corner-no-process {a corner without process fails with its name} -body {
    file mkdir $scratch
    set path [file join $scratch no_process.toml]
    aroset::write_files [dict create $path "kind = \"analog\"\n\n\[\[corner\]\]\nname = \"tt\"\nres = \"low\"\n"]
    aroset::solve::limits_corners $path
} -returnCodes error -match glob -result {*no_process.toml: corner "tt" has no process}

test solve-kit-missing-manifest {tables without a manifest stop the solve before any run} -body {
    set empty [file join $scratch empty_tables]
    file delete -force $empty
    file mkdir $empty
    aroset::solve::kit_solve betaref [options --tables $empty]
} -returnCodes error -match glob -result {*empty_tables/manifest.tsv: no manifest*}

test solve-kit-missing-table {a missing resistor table stops the solve and is named} -body {
    set partial [file join $scratch partial_tables]
    file delete -force $partial
    file mkdir $partial
    foreach path [glob -directory $tables_dir *] {
        if {[file tail $path] ne "res_xhigh_po"} {
            file link -symbolic [file join $partial [file tail $path]] [file normalize $path]
        }
    }
    aroset::solve::kit_solve betaref [options --tables $partial]
} -returnCodes error -match glob -result {*partial_tables/res_xhigh_po/resistance.tsv: no such table*}

# the solve on the real tables
# The architecture's R1/Rs of about 10 is for alpha1 = 1/3 and alpha2 = 1; the ratio scales with alpha2 / alpha1
test solve-kit-ratios {R1/Rs is near 10 (alpha1 = 1/3) in both cases, and one ratio for both lies between them} -body {
    set fits [dict get [solved] fits]
    set flat [dict get $fits flat ratio]
    set stated [dict get $fits stated ratio]
    set both [dict get $fits both ratio]
    puts [outputChannel] [format "solve_kit: R1/Rs %.4f flat, %.4f stated, %.4f both; worst %.2f, %.2f, %.2f ppm/C" \
        $flat $stated $both [dict get $fits flat worst_drift] [dict get $fits stated worst_drift] \
        [dict get $fits both worst_drift]]
    set design [aroset::dictfile::load $::design_path design]
    set scale [expr {3 * [aroset::solve::ratio_entry $design alpha1] / [aroset::solve::ratio_entry $design alpha2]}]
    set flat [expr {$flat * $scale}]
    set stated [expr {$stated * $scale}]
    set both [expr {$both * $scale}]
    list [expr {$flat > 7 && $flat < 14}] [expr {$stated > 7 && $stated < 14}] \
        [expr {$both > min($flat, $stated) && $both < max($flat, $stated)}]
} -result {1 1 1}

test solve-kit-one-ratio-worse {one ratio for both cases drifts at least as much as either case at its own} -body {
    set fits [dict get [solved] fits]
    expr {[dict get $fits both worst_drift] >= [dict get $fits flat worst_drift]
        && [dict get $fits both worst_drift] >= [dict get $fits stated worst_drift]}
} -result 1

test solve-kit-every-corner {the drift is predicted at every corner, in both cases, at each of the three ratios} -body {
    set fits [dict get [solved] fits]
    lmap fit {flat stated both} {dict size [dict get $fits $fit drifts]}
} -result {14 14 14}

# The interpolation in ln(density) between table points is the only difference from the pair's own M3,
# and it stayed below 0.6 mV. 1 mV over the span is about 5 ppm/C of VREF at x near 0.3.
test solve-kit-vgs3-table {Vgs3 from the tables lies within 1 mV of the pair's M3 at every corner and temperature} -body {
    set largest 0
    dict for {key one} [dict get [solved] series] {
        foreach table [dict get $one vgs3] pair [dict get $one vgs3_pair] {
            set largest [expr {max($largest, abs($table - $pair))}]
        }
    }
    puts [outputChannel] [format "solve_kit: Vgs3 table against pair at most %.3f mV" [expr {$largest * 1e3}]]
    expr {$largest < 1e-3}
} -result 1

# The architecture takes the drop across Rs as n VT ln(beta) with n from the gm/ID tables. 10 % is the
# closeness that the drift needs if n were used in its place (1 % of the ratio is about 11 ppm/C).
test solve-kit-slope-factor {n of the pair at 27 C lies within 10 % of the table's slope factor at every corner} -body {
    set outside {}
    dict for {key slope} [dict get [solved] slopes] {
        set ratio [expr {[dict get $slope n_pair] / [dict get $slope n_table]}]
        if {abs($ratio - 1) > 0.1} {
            lappend outside [format "%s: n pair %.4f, n table %.4f" $key [dict get $slope n_pair] [dict get $slope n_table]]
        }
    }
    join $outside \n
} -result {}

test solve-kit-files {the result files have a header with units and a row for every corner} -body {
    set result [solved]
    set files [aroset::solve::result_files $result betaref [file join $scratch files]]
    aroset::write_files $files
    set drift [split [string trim [aroset::read_text [file join $scratch files betaref.tsv]]] \n]
    set pairs [split [string trim [aroset::read_text [file join $scratch files betaref_pairs.tsv]]] \n]
    list [lindex $drift 0] [llength $drift] [lindex $pairs 0] [llength $pairs]
} -result [list "fit\tr1_over_rs\tprocess\tres\tcase\tdrift_ppm_per_c" 43 \
    "process\tres\tcase\ttemp_c\trs_ohm\tvrs_v\ti1_a\tdensity_a_per_um\tvgs3_table_v\tvgs3_pair_v" 477]

test solve-kit-summary {the summary names R1/Rs of the three fits and the worst corner of each} -body {
    set lines [aroset::solve::summary [solved]]
    list [regexp {^R1/Rs = [0-9.]+ \(flat\), [0-9.]+ \(stated\), [0-9.]+ \(both at one ratio\)$} [lindex $lines 0]] \
        [llength [lsearch -all -regexp $lines {worst drift [0-9.]+ ppm/C at [a-z]+/[a-z]+}]]
} -result {1 3}

# Cross-check against the core

# The real core at tt with an ideal V-to-I converter of Vgs3 into R1, an ideal copy of alpha1 I1 and an
# ideal R2, at the flat-case ratio and 10 % either side. Returns {RATIO {DRIFT SLOPE} ...}.
proc core_drifts {ratios} {
    set folder [file join $::scratch crosscheck]
    file delete -force $folder
    file mkdir $folder
    aroset::schematic::run betaref $::sizing_path $::design_path [file join $folder xschem]
    aroset::netlist::run betaref [file join $folder xschem betaref.sch] $::design_path $folder

    set sizing [aroset::dictfile::load $::sizing_path sizing]
    set design [aroset::dictfile::load $::design_path design]
    set segments [aroset::dictfile::count $sizing Rs segments]
    set tables [aroset::tables::open $::tables_dir]
    set rs [expr {$segments * [aroset::tables::resistance $tables nom [aroset::dictfile::length $sizing segment w] \
        [aroset::dictfile::length $sizing segment l] 25 flat]}]
    set lines [list "* generated by tests/solve_kit.test: R1 at three ratios of Rs = $rs Ohm, and the Rs replica" \
        [format ".param alpha1=%.10g alpha2=%.10g r2=1e6" [aroset::solve::ratio_entry $design alpha1] \
            [aroset::solve::ratio_entry $design alpha2]]]
    foreach name {low mid high} ratio $ratios {
        lappend lines [format ".param r1_%s=%.10g" $name [expr {$ratio * $rs}]]
    }
    set upper rep_0
    for {set index 1} {$index <= $segments} {incr index} {
        set lower [expr {$index == $segments ? "VSS" : "rep_$index"}]
        lappend lines "XRR_$index $upper $lower VSS sky130_fd_pr__[aroset::dictfile::field $sizing segment model] L=[aroset::dictfile::length $sizing segment l]"
        set upper $lower
    }
    aroset::write_files [dict create [file join $folder crosscheck.spice] "[join $lines \n]\n"]
    aroset::check::rs_replica [aroset::read_text [file join $folder crosscheck.spice]] $sizing

    file copy -force tests/cases/solve_crosscheck.sp designs/betaref/trim_rule.ctl $folder
    # ngspice as signoff runs it for this kit: in its default mode the kit's resistor expression
    # overflowed at -20 C with the start-up of the start-up landing, before gmin stepping recovered
    set output [aroset::spice::run $folder solve_crosscheck.sp {{set ngbehavior=hsa} {set ng_nomodcheck}}]
    set rows {}
    set current ""
    foreach line [split $output \n] {
        if {[regexp {^core_temperature\s+(\S+)$} $line -> current]} {
            continue
        }
        if {$current ne "" && [regexp {^(vref_low|vref_mid|vref_high)\s*=\s*(\S+)$} $line -> name value]} {
            dict set rows $name $current $value
        }
    }
    set temperatures [dict keys [dict get $rows vref_mid]]
    set result {}
    foreach name {vref_low vref_mid vref_high} ratio $ratios {
        set values [dict values [dict get $rows $name]]
        set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
        set slope [expr {([lindex $values end] - [lindex $values 0]) / ($mean * ([lindex $temperatures end] - [lindex $temperatures 0])) * 1e6}]
        lappend result $ratio [list [aroset::solve::box_drift $temperatures $values] $slope $temperatures]
    }
    return $result
}

# Tolerance: the predicted drift must lie within a factor of 1.25 of the core's at 10 % either side of the
# solved ratio, and within 1.5 at the ratio itself, with the end-to-end slope of the same sign at the sides.
# The two differ by the table's interpolation of Vgs3 (up to 0.6 mV) and by leakage in the core above
# 100 C (Vgs3 0.8 mV and V(Rs) 0.3 mV above the pair at 125 C), which gave 7 to 8 % at the sides and
# 19 % at the minimum, where the drift is smallest. A factor of 2 fails at every ratio, and a flipped
# sign of dVgs3/dT fails the slopes.
set side_factor 1.25
set middle_factor 1.5

test solve-kit-crosscheck {the predicted drift at tt, flat, matches the core with ideal CTAT and output parts} -body {
    set result [solved]
    set series [dict get $result series {tt nom flat}]
    set alpha1 [dict get $result inputs alpha1]
    set alpha2 [dict get $result inputs alpha2]
    set ratio [dict get $result fits flat ratio]
    set ratios [list [expr {0.9 * $ratio}] $ratio [expr {1.1 * $ratio}]]
    set problems {}
    foreach {at figures} [core_drifts $ratios] side {low middle high} {
        lassign $figures drift slope temperatures
        if {$temperatures ne [dict get $series temperatures]} {
            lappend problems "the core deck ran at [join $temperatures], the solve at [join [dict get $series temperatures]]"
            break
        }
        set predicted [aroset::solve::ratio_drift $series $alpha1 $alpha2 $at]
        set predicted_slope [aroset::solve::ratio_slope $series $alpha1 $alpha2 $at]
        set text [format "R1/Rs %.4f: core %.2f ppm/C (slope %+.2f), predicted %.2f ppm/C (slope %+.2f)" \
            $at $drift $slope $predicted $predicted_slope]
        puts [outputChannel] "solve_kit: $text"
        set factor [expr {$side eq "middle" ? $middle_factor : $side_factor}]
        if {$predicted > $factor * $drift || $predicted < $drift / $factor} {
            lappend problems "$text, outside a factor of $factor"
        }
        if {$side ne "middle" && ($predicted_slope > 0) != ($slope > 0)} {
            lappend problems "$text, slopes of opposite sign"
        }
    }
    join $problems \n
} -result {}

cleanupTests
