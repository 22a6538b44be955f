# Tests of aroset mismatch
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aroset
cd $root

set scratch [file join $root build tests mismatch]
file delete -force $scratch
file mkdir $scratch
set plan_text [aroset::read_text designs/sweep_plan.tcl]
set plan_line [expr {[lsearch -glob [split $plan_text \n] "*mismatch \{*"] + 1}]

# A copy of the sweep plan with MAP applied to its text
proc plan_copy {name map} {
    set path [file join $::scratch $name.tcl]
    aroset::write_files [dict create $path [string map $map $::plan_text]]
    return $path
}

proc spec_of {name map} {
    return [aroset::mismatch::plan_spec [aroset::tables::load_plan [plan_copy $name $map]]]
}

# Sizes of equal coefficient C (device, V um) against a kit value of 1
proc records {counts coefficient} {
    lmap count $counts {
        dict create w 4 l 2 pairs $count sigma [expr {$coefficient * sqrt(2) / sqrt(8)}] stated 1.0
    }
}

# A fit table and a manifest for PLAN in DIR, as aroset mismatch writes them
proc coefficient_dir {dir plan {rows {}}} {
    if {![llength $rows]} {
        set rows {
            {nfet_g5v0d10v5 pair_sigma 10 5 250 1.6e-03 V}
            {nfet_g5v0d10v5 pair_sigma_stated 10 5 250 1.64e-03 V}
            {nfet_g5v0d10v5 a_fit {} {} 250 8.1e-03 V*um}
            {nfet_g5v0d10v5 a_stated {} {} 250 8.2e-03 V*um}
            {nfet_g5v0d10v5 ratio {} {} 250 0.98780 1}
            {nfet_g5v0d10v5 tolerance {} {} 250 0.17964 1}
        }
    }
    set lines [list [join $aroset::mismatch::columns \t]]
    foreach row $rows {
        lappend lines [join $row \t]
    }
    set provenance [aroset::tables::provenance [aroset::tables::load_plan $plan]]
    aroset::write_files [dict create [file join $dir mismatch.tsv] "[join $lines \n]\n" \
        [file join $dir mismatch_manifest.tsv] [aroset::tables::manifest_text $provenance]]
    return $dir
}

# fit
test mismatch-fit-weights {sizes are weighted by their pair count, whatever their order} -body {
    set small [lindex [records 100 1.0] 0]
    set large [lindex [records 300 1.2] 0]
    lmap list [list [list $small $large] [list $large $small] \
            [list [dict replace $small pairs 300] [dict replace $large pairs 100]]] {
        format %.4f [dict get [aroset::mismatch::fit $list] a_fit]
    }
} -result {1.1500 1.1500 1.0500}

test mismatch-fit-sizes {a fit over sizes of unequal area returns the device coefficient} -body {
    set list {}
    foreach {w l pairs} {10 5 200 2 1 400} {
        lappend list [dict create w $w l $l pairs $pairs sigma [expr {sqrt(2) * 8.2e-3 / sqrt($w * $l)}] stated 8.2e-3]
    }
    set fit [aroset::mismatch::fit $list]
    list [format %.4e [dict get $fit a_fit]] [format %.4f [dict get $fit ratio]] [dict get $fit pairs]
} -result {8.2000e-03 1.0000 600}

test mismatch-tolerance {four standard errors of 1/sqrt(2(N-1)), pooled by count} -body {
    list [format %.4f [aroset::mismatch::tolerance {250 250 250}]] \
        [format %.4f [aroset::mismatch::tolerance {100 400}]] \
        [format %.4f [aroset::mismatch::tolerance {400 100}]] \
        [format %.4f [expr {4 / sqrt(2 * 249)}]] [format %.4f [aroset::mismatch::tolerance 250]]
} -result {0.1035 0.1267 0.1267 0.1792 0.1792}

test mismatch-fit-inside {a fit just inside the tolerance passes, on both sides} -body {
    set tolerance [aroset::mismatch::tolerance {100 400}]
    lmap sign {1 -1} {
        set fit [aroset::mismatch::fit [records {100 400} [expr {1 + $sign * $tolerance * 0.999}]]]
        format %.4f [aroset::mismatch::compare nfet_g5v0d10v5 [dict get $fit a_fit] [dict get $fit a_stated] [dict get $fit tolerance]]
    }
} -result {1.1266 0.8734}

test mismatch-fit-past-high {a fit just past the tolerance above fails} -body {
    set tolerance [aroset::mismatch::tolerance {400 100}]
    set fit [aroset::mismatch::fit [records {400 100} [expr {1 + $tolerance * 1.001}]]]
    aroset::mismatch::compare nfet_g5v0d10v5 [dict get $fit a_fit] [dict get $fit a_stated] [dict get $fit tolerance]
} -returnCodes error -result {nfet_g5v0d10v5: the fitted coefficient 1.127 is 1.127 times the kit's 1, outside 1 +- 0.127}

test mismatch-fit-past-low {a fit just past the tolerance below fails} -body {
    set tolerance [aroset::mismatch::tolerance {100 400}]
    set fit [aroset::mismatch::fit [records {100 400} [expr {1 - $tolerance * 1.001}]]]
    aroset::mismatch::compare pfet_g5v0d10v5 [dict get $fit a_fit] [dict get $fit a_stated] [dict get $fit tolerance]
} -returnCodes error -result {pfet_g5v0d10v5: the fitted coefficient 0.8731 is 0.873 times the kit's 1, outside 1 +- 0.127}

test mismatch-too-few-pairs {a pair count whose tolerance cannot tell sqrt(2) apart is refused} -body {
    spec_of fewpairs {"pairs 250" "pairs 100"}
} -returnCodes error -match glob -result "*fewpairs.tcl:$plan_line: 100 pairs give a tolerance of 16.4 %, too wide*"

# stated coefficients
test mismatch-stated {the kit's coefficients, the native device's at its width} -body {
    lmap {device w l} {nfet_g5v0d10v5 10 5 pfet_g5v0d10v5 4 20 nfet_03v3_nvt 10 0.5 nfet_03v3_nvt 40 0.9} {
        format %.5e [aroset::mismatch::stated_vth sky130A $device $w $l here]
    }
} -result {8.20000e-03 1.20000e-02 8.22000e-03 8.05971e-03}

test mismatch-stated-resistor {the resistor body's coefficient} -body {
    expr {[aroset::mismatch::stated_resistor sky130A res_xhigh_po here]}
} -result 0.0464

# deck output
test mismatch-vth-missing {a vth that ngspice did not print fails with the device and size} -body {
    set output "@m.xa1.msky130_fd_pr__nfet_g5v0d10v5\[vth\] = 7.95e-01\n"
    aroset::mismatch::vth_differences $output nfet_g5v0d10v5 {10 5} 1 "nfet_g5v0d10v5 W = 10 um, L = 5 um"
} -returnCodes error -result {nfet_g5v0d10v5 W = 10 um, L = 5 um: ngspice printed no @m.xb1.msky130_fd_pr__nfet_g5v0d10v5[vth]}

test mismatch-vth-garbled {a vth that is no number fails with the device and size} -body {
    set output "@m.xa1.msky130_fd_pr__pfet_g5v0d10v5\[vth\] = 1.0e+00\n@m.xb1.msky130_fd_pr__pfet_g5v0d10v5\[vth\] = nan\n"
    aroset::mismatch::vth_differences $output pfet_g5v0d10v5 {4 4} 1 "pfet_g5v0d10v5 W = 4 um, L = 4 um"
} -returnCodes error -result {pfet_g5v0d10v5 W = 4 um, L = 4 um: ngspice printed @m.xb1.msky130_fd_pr__pfet_g5v0d10v5[vth] = "nan", not a number}

test mismatch-vth-read {printed values are paired in order} -body {
    set output "@m.xa1.msky130_fd_pr__nfet_03v3_nvt\[vth\] = 3.5e-02\n@m.xb1.msky130_fd_pr__nfet_03v3_nvt\[vth\] = 3.0e-02\n"
    format %.4f [aroset::mismatch::vth_differences $output nfet_03v3_nvt {10 0.5} 1 here]
} -result 0.0050

# plan checks
test mismatch-plan {the committed plan names three sizes of each device} -body {
    set spec [aroset::mismatch::plan_spec [aroset::tables::load_plan designs/sweep_plan.tcl]]
    list [dict keys [dict get $spec devices]] \
        [lmap {device entry} [dict get $spec devices] {llength [dict get $entry sizes]}] \
        [llength [dict get $spec resistor sizes]]
} -result {{nfet_g5v0d10v5 pfet_g5v0d10v5 nfet_03v3_nvt} {3 3 3} 3}

foreach {device from inside outside message} {
    nfet_g5v0d10v5 "{10 5}" "{10 20.2}" "{10 20.3}" "nfet_g5v0d10v5 W = 10 um, L = 20.3 um is in no model bin of kit sky130A*"
    pfet_g5v0d10v5 "{4 20}" "{4 20.2}" "{4 20.3}" "pfet_g5v0d10v5 W = 4 um, L = 20.3 um is in no model bin of kit sky130A*"
    nfet_03v3_nvt "{40 0.9}" "{40 0.908}" "{40 0.91}" "nfet_03v3_nvt W = 40 um, L = 0.91 um is in no model bin of kit sky130A (L 0.5 to 0.908 um*"
    res_xhigh_po "{0.69 35}" "{5.73 35}" "{5.74 35}" "res_xhigh_po W = 5.74 um is no width of kit sky130A (0.35, 0.69, 1.41, 2.85, 5.73 um)"
} {
    test mismatch-edge-$device "$device: a size just inside the kit's edge passes, just outside fails" -body {
        set spec [spec_of edge_in [list $from $inside]]
        set sizes [expr {[string match res_* $device] ? [dict get $spec resistor sizes] : [dict get $spec devices $device sizes]}]
        list [expr {[lindex $inside 0] in $sizes}] \
            [catch {spec_of edge_out [list $from $outside]} failure] \
            [string match "*edge_out.tcl:$plan_line: $message" $failure] $failure
    } -match glob -result {1 1 1 *}
}

test mismatch-unknown-device {a device the kit tables do not know fails with the plan line} -body {
    spec_of unknown {"nfet_03v3_nvt \{\{" "nfet_09v9 \{\{"}
} -returnCodes error -match glob -result "*unknown.tcl:$plan_line: unknown device \"nfet_09v9\"*"

test mismatch-unknown-kit {a plan on the made-up kit nokit fails with its line} -body {
    aroset::mismatch::main [dict create --plan [plan_copy nokit {"kit sky130A" "kit nokit"}] \
        --out [file join $scratch nokit_out] --jobs 1]
} -returnCodes error -match glob -result "*nokit.tcl:3: unknown kit \"nokit\"*"

test mismatch-bad-jobs {a job count that is no whole number fails} -body {
    aroset::mismatch::main [dict create --plan designs/sweep_plan.tcl --out [file join $scratch jobs] --jobs two]
} -returnCodes error -result {the job count must be a whole number of 1 or more, not "two"}

test mismatch-failed-run {a failed step removes the old manifest first} -body {
    set out [coefficient_dir [file join $scratch failed] designs/sweep_plan.tcl]
    set plan [aroset::tables::load_plan [plan_copy failed {"nfet_03v3_nvt \{\{" "nfet_09v9 \{\{"}]]
    list [catch {aroset::mismatch::build $plan $out 1}] [file exists [file join $out mismatch_manifest.tsv]]
} -result {1 0}

# reading the fit back
test mismatch-read {a fit table with a fresh manifest is read back} -body {
    set dir [coefficient_dir [file join $scratch good] designs/sweep_plan.tcl]
    aroset::mismatch::coefficients $dir designs/sweep_plan.tcl
} -result {nfet_g5v0d10v5 {a_fit 8.1e-03 unit V*um a_stated 8.2e-03 ratio 0.98780 tolerance 0.17964}}

test mismatch-missing-table {a manifest without its table fails} -body {
    set dir [coefficient_dir [file join $scratch missing] designs/sweep_plan.tcl]
    file delete [file join $dir mismatch.tsv]
    aroset::mismatch::coefficients $dir designs/sweep_plan.tcl
} -returnCodes error -match glob -result "*missing/mismatch.tsv: no such file (run aroset mismatch)"

test mismatch-missing-manifest {a table without its manifest fails} -body {
    set dir [coefficient_dir [file join $scratch nomanifest] designs/sweep_plan.tcl]
    file delete [file join $dir mismatch_manifest.tsv]
    aroset::mismatch::coefficients $dir designs/sweep_plan.tcl
} -returnCodes error -match glob -result "*nomanifest/mismatch_manifest.tsv: no manifest*(run aroset mismatch)"

test mismatch-garbled-line {a garbled line fails with its file and line} -body {
    set dir [coefficient_dir [file join $scratch garbled] designs/sweep_plan.tcl {
        {nfet_g5v0d10v5 pair_sigma 10 5 250 1.6e-03 V}
        {nfet_g5v0d10v5 a_fit {} {} 250 8.1e-O3 V*um}
    }]
    aroset::mismatch::coefficients $dir designs/sweep_plan.tcl
} -returnCodes error -match glob -result "*garbled/mismatch.tsv:3: garbled line: nfet_g5v0d10v5\ta_fit\t\t\t250\t8.1e-O3\tV*um"

test mismatch-short-fit {a device without all four fit lines fails} -body {
    set dir [coefficient_dir [file join $scratch short] designs/sweep_plan.tcl {
        {nfet_g5v0d10v5 a_fit {} {} 250 8.1e-03 V*um}
        {nfet_g5v0d10v5 a_stated {} {} 250 8.2e-03 V*um}
    }]
    aroset::mismatch::coefficients $dir designs/sweep_plan.tcl
} -returnCodes error -match glob -result "*short/mismatch.tsv: nfet_g5v0d10v5 has no ratio line"

test mismatch-stale {a manifest of an older plan is refused} -body {
    set plan [plan_copy stale {}]
    set dir [coefficient_dir [file join $scratch stale] $plan]
    aroset::write_files [dict create $plan "$plan_text\n# edited\n"]
    aroset::mismatch::coefficients $dir $plan
} -returnCodes error -match glob -result "*stale/mismatch_manifest.tsv: stale tables: plan_hash was *(run aroset mismatch again)"

# ngspice
test mismatch-seed {the deck's seed fixes the draw, and another seed draws anew} -body {
    set runs {}
    foreach {name seed} {first 7 again 7 other 8} {
        set folder [file join $scratch seed_$name]
        aroset::write_files [dict create [file join $folder pairs.sp] \
            [aroset::mismatch::transistor_deck sky130A nfet_g5v0d10v5 n {10 5} 3 $seed]]
        lappend runs $folder pairs.sp
    }
    set differences [lmap {folder output} [aroset::jobs::ngspice $runs 3] {
        aroset::mismatch::vth_differences $output nfet_g5v0d10v5 {10 5} 3 $folder
    }]
    lassign $differences first again other
    list [expr {$first eq $again}] [expr {$first ne $other}] [llength $first]
} -result {1 1 3}

# the fits that make mismatch wrote before the tests, refused when missing or stale
test mismatch-real {the real step on the committed plan agrees with the kit's coefficients} -body {
    set fits [aroset::mismatch::coefficients build/tables designs/sweep_plan.tcl]
    set checked [dict map {device fit} $fits {
        aroset::mismatch::compare $device [dict get $fit a_fit] [dict get $fit a_stated] [dict get $fit tolerance]
        expr {[dict get $fit tolerance] < 0.11}
    }]
    list $checked [file isdirectory [file join build mismatch.runs nfet_03v3_nvt_w10_l0p5]] \
        [llength [glob -directory [file join build mismatch.runs] *]]
} -result {{nfet_g5v0d10v5 1 pfet_g5v0d10v5 1 nfet_03v3_nvt 1 res_xhigh_po 1} 1 12}

test mismatch-real-pair-factor {the real fits against sqrt(2) times the kit's value fail} -body {
    set fits [aroset::mismatch::coefficients build/tables designs/sweep_plan.tcl]
    dict map {device fit} $fits {
        set failures {}
        foreach factor [list [expr {sqrt(2)}] [expr {1 / sqrt(2)}] 2 0.5] {
            lappend failures [catch {aroset::mismatch::compare $device [dict get $fit a_fit] \
                [expr {$factor * [dict get $fit a_stated]}] [dict get $fit tolerance]}]
        }
        set failures
    }
} -result {nfet_g5v0d10v5 {1 1 1 1} pfet_g5v0d10v5 {1 1 1 1} nfet_03v3_nvt {1 1 1 1} res_xhigh_po {1 1 1 1}}

cleanupTests
