# Tests of aroset tables: the plan, the bins, ngspice's output, the tables and their manifest
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aroset
cd $root

set scratch [file join $root build tests tables]
file delete -force $scratch
file mkdir $scratch

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A copy of the small plan with MAP applied, for the cases that must fail
proc variant {name map} {
    set text [string map $map [aroset::read_text tests/cases/plan_small.tcl]]
    return [write [file join $::scratch plans plan_$name.tcl] $text]
}

# the small plan, built once; later tests read it
set small [file join $scratch small]
set small_built [catch {aroset::tables::build [aroset::tables::load_plan tests/cases/plan_small.tcl] $small 3} small_message]

# plan

test tables-plan-nokit {the made-up kit nokit stops the step} -body {
    aroset::tables::load_plan [variant nokit {"kit sky130A" "kit nokit"}]
} -returnCodes error -match glob -result {*plan_nokit.tcl:3: unknown kit "nokit"*}

test tables-plan-unknown-device {a device that aroset does not know stops the step} -body {
    aroset::tables::sweep_plan [aroset::tables::load_plan [variant unknown_device {"nfet_g5v0d10v5 " "nfet_g9v9 "}]]
} -returnCodes error -match glob -result {*plan_unknown_device.tcl:8: unknown device "nfet_g9v9"*}

test tables-plan-garbled {an unbalanced line of the plan is named with its line} -body {
    aroset::tables::load_plan [variant garbled [list "5e-8 1e-7" "5e-8 \{1e-7"]]
} -returnCodes error -match glob -result {*plan_garbled.tcl:10: unbalanced braces*}

test tables-plan-missing {a missing plan stops the step} -body {
    aroset::tables::load_plan [file join $scratch none.tcl]
} -returnCodes error -match glob -result {*none.tcl: no such file}

test tables-plan-outside-bin {a plan length just past the top bin edge is refused before any run} -body {
    aroset::tables::sweep_plan [aroset::tables::load_plan [variant outside_bin {"lengths {5}" "lengths {5 20.21}"}]]
} -returnCodes error -match glob -result {*nfet_g5v0d10v5 W = 10 um, L = 20.21 um is in no model bin*}

test tables-plan-bin-edge {a plan length on the top bin edge is taken} -body {
    set sweep [aroset::tables::sweep_plan [aroset::tables::load_plan [variant bin_edge {"lengths {5}" "lengths {5 20.2}"}]]]
    lrange [dict get $sweep devices nfet_g5v0d10v5 lengths] end-1 end
} -result {12.7 20.2}

test tables-plan-no-tnom {Vgs(T) temperatures without 25 C cannot carry the stated resistor coefficient} -body {
    aroset::tables::sweep_plan [aroset::tables::load_plan [variant no_tnom {"{20 30 5}" "{30 40 5}"}]]
} -returnCodes error -match glob -result {*must hold 25 C*}

test tables-plan-grid {the length grid holds each bin's lower edge and middle and the plan's own lengths} -body {
    set sweep [aroset::tables::sweep_plan [aroset::tables::load_plan designs/sweep_plan.tcl]]
    list [dict get $sweep devices nfet_03v3_nvt lengths] [llength [dict get $sweep devices nfet_g5v0d10v5 lengths]] \
        [lsearch -exact [dict get $sweep devices pfet_g5v0d10v5 lengths] 20]
} -result {{0.5 0.548 0.6 0.738 0.9} 17 16}

# bins read from the kit, at each edge of each device

foreach {device w l expected} {
    nfet_g5v0d10v5 10 0.5 inside
    nfet_g5v0d10v5 10 0.499 outside
    nfet_g5v0d10v5 10 20.2 inside
    nfet_g5v0d10v5 10 20.21 outside
    nfet_g5v0d10v5 0.42 5 inside
    nfet_g5v0d10v5 0.419 5 outside
    nfet_g5v0d10v5 1010 5 inside
    nfet_g5v0d10v5 1011 5 outside
    pfet_g5v0d10v5 10 0.5 inside
    pfet_g5v0d10v5 10 0.499 outside
    pfet_g5v0d10v5 10 20.2 inside
    pfet_g5v0d10v5 10 20.21 outside
    pfet_g5v0d10v5 0.42 20 inside
    pfet_g5v0d10v5 0.419 20 outside
    nfet_03v3_nvt 10 0.5 inside
    nfet_03v3_nvt 10 0.499 outside
    nfet_03v3_nvt 10 0.908 inside
    nfet_03v3_nvt 10 0.91 outside
    nfet_03v3_nvt 101 0.6 inside
    nfet_03v3_nvt 101.1 0.6 outside
    nfet_03v3_nvt 0.42 0.6 inside
    nfet_03v3_nvt 0.419 0.6 outside
} {
    test tables-bin-$device-$w-$l "$device W = $w, L = $l is $expected its bins" -body {
        set code [catch {aroset::kit::bin_of sky130A $device $w $l test} message]
        if {$code && ![string match "test: $device W = * um, L = * um is in no model bin*" $message]} {
            error $message
        }
        expr {$code ? "outside" : "inside"}
    } -result $expected
}

test tables-bin-order {the bin picked for a shared edge does not depend on the order of the bins} -body {
    set bins {{1 2 1 10} {2 4 1 10}}
    list [aroset::kit::pick_bin $bins 5 2] [aroset::kit::pick_bin [lreverse $bins] 5 2] \
        [aroset::kit::pick_bin $bins 5 4] [aroset::kit::pick_bin [lreverse $bins] 5 4.01]
} -result {{2 4 1 10} {2 4 1 10} {2 4 1 10} {}}

test tables-bin-not-a-size {a size that is not a number names the device} -body {
    aroset::kit::bin_of sky130A nfet_03v3_nvt 10 0.9u test
} -returnCodes error -result {test: nfet_03v3_nvt L = "0.9u" is not a size in um}

test tables-unknown-device {a device outside the kit's list is named} -body {
    aroset::kit::bins sky130A nfet_g9v9 test
} -returnCodes error -match glob -result {test: unknown device "nfet_g9v9"*}

# what ngspice wrote

set names {v(d1) @m.xv1.msky130_fd_pr__nfet_g5v0d10v5[id]}
set header " d v(d1) @m.xv1.msky130_fd_pr__nfet_g5v0d10v5\[id\]\n"

test tables-wrdata-good {rows after a repeated header are read} -body {
    set path [write [file join $scratch wrdata good.txt] "$header 1 0.7 1e-8\n$header 1 0.6 1e-8\n"]
    aroset::tables::read_wrdata $path $names 2
} -result {{0.7 1e-8} {0.6 1e-8}}

test tables-wrdata-missing {no data file means the analysis did not run} -body {
    aroset::tables::read_wrdata [file join $scratch wrdata none.txt] $names 2
} -returnCodes error -match glob -result {*none.txt: ngspice wrote no data*}

test tables-wrdata-short {a point fewer than the plan fails} -body {
    aroset::tables::read_wrdata [write [file join $scratch wrdata short.txt] "$header 1 0.7 1e-8\n"] $names 2
} -returnCodes error -match glob -result {*short.txt: 1 points where the plan has 2*}

test tables-wrdata-nan {a value that is not a number fails with its line} -body {
    aroset::tables::read_wrdata [write [file join $scratch wrdata nan.txt] "$header 1 nan 1e-8\n 1 0.6 1e-8\n"] $names 2
} -returnCodes error -match glob -result {*nan.txt:2: "nan" is not a converged value}

test tables-wrdata-huge {a value near 1e32, as a failed point gives, fails} -body {
    aroset::tables::read_wrdata [write [file join $scratch wrdata huge.txt] "$header 1 1.0e+32 1e-8\n 1 0.6 1e-8\n"] $names 2
} -returnCodes error -match glob -result {*huge.txt:2: "1.0e+32" is not a converged value}

test tables-wrdata-garbled {a row with a missing value fails with its line} -body {
    aroset::tables::read_wrdata [write [file join $scratch wrdata garbled.txt] "$header 1 0.7\n 1 0.6 1e-8\n"] $names 2
} -returnCodes error -match glob -result {*garbled.txt:2: 2 values where 3 were expected}

test tables-wrdata-columns {columns that are not the vectors asked for fail} -body {
    aroset::tables::read_wrdata [write [file join $scratch wrdata columns.txt] " d v(d2) x\n 1 0.7 1e-8\n"] $names 1
} -returnCodes error -match glob -result {*columns.txt:1: the columns are not the vectors asked for}

# A diode whose current does not balance did not converge, even with no ngspice error
test tables-not-converged {a Vgs(T) point whose drain current misses the forced current fails} -body {
    set folder [file join $scratch notconverged]
    set sweep [dict create devices {nfet_g5v0d10v5 {width 10 lengths 5}} densities 1e-8 vgs_temperatures {20 25}]
    set device nfet_g5v0d10v5
    set vectors [aroset::tables::vgs_vectors $device 1]
    set line " d [join $vectors]\n"
    write [file join $folder vgs.txt] "$line 1 0.77 1e-7 0 0\n$line 1 0.76 0.9e-7 0 0\n"
    aroset::tables::vgs_rows $folder $sweep $device tt
} -returnCodes error -match glob -result {*L = 5 um at 1e-08 A/um and 25 C did not converge (drain current 9e-08 A against 1e-07 A forced)}

test tables-sweep-not-converged {a sweep point whose drain source carries another current than the device fails} -body {
    set folder [file join $scratch sweep_notconverged]
    set sweep [dict create devices {nfet_g5v0d10v5 {width 10 lengths 5 vds 1.65 vgs_points {0.7 0.72}}} \
        sweep_temperatures 27]
    set line " v-sweep [join [aroset::tables::sweep_vectors nfet_g5v0d10v5 1]]\n"
    write [file join $folder sweep_1.txt] "$line 0.7 1e-7 2e-6 1e-9 0.8 0 1e-7\n 0.72 1.2e-7 2.4e-6 1e-9 0.8 0 1.1e-7\n"
    aroset::tables::sweep_rows $folder $sweep nfet_g5v0d10v5 tt
} -returnCodes error -match glob -result {*L = 5 um, VDS = 1.65 V, VGS = 0.72 V at 27 C did not converge (device 1.2e-07 A against 1.1e-07 A in its drain source)}

test tables-balanced {the same point with the current balanced by impact ionisation is taken} -body {
    set folder [file join $scratch balanced]
    set sweep [dict create devices {nfet_g5v0d10v5 {width 10 lengths 5}} densities 1e-8 vgs_temperatures {25}]
    set line " d [join [aroset::tables::vgs_vectors nfet_g5v0d10v5 1]]\n"
    write [file join $folder vgs.txt] "$line 1 0.77 0.98e-7 0.02e-7 0\n"
    aroset::tables::vgs_rows $folder $sweep nfet_g5v0d10v5 tt
} -result {{tt 25 5 10 1e-8 9.800000e-08 2.000000e-09 0.7700000}}

# the small build

test tables-small-build {the small plan builds, with a manifest that names the library and the model hash} -body {
    if {$small_built} {
        error $small_message
    }
    set manifest [aroset::tables::read_manifest [file join $small manifest.tsv]]
    list [file tail [dict get $manifest library]] [string length [dict get $manifest model_hash]] \
        [dict get $manifest runs] [lsort [glob -tails -directory $small */*.tsv]]
} -result {sky130.lib.spice 64 3 {nfet_g5v0d10v5/sweep_tt.tsv nfet_g5v0d10v5/vgs_tt.tsv res_xhigh_po/resistance.tsv}}

test tables-header-units {every column of every table names its unit} -body {
    set columns {}
    foreach path [glob -directory $small */*.tsv] {
        lappend columns {*}[split [lindex [split [aroset::read_text $path] \n] 0] \t]
    }
    lsort -unique [lmap column $columns {
        expr {[regexp {_(c|um|v|a|a_per_um|per_v|ohm|ohm_per_sq|per_c|per_c2)$} $column] || $column in {process res_corner} ? "named" : $column}
    }]
} -result named

test tables-stale-plan {tables built from another plan are refused} -body {
    set copy [file join $scratch stale]
    file delete -force $copy
    file copy $small $copy
    set manifest [aroset::read_text [file join $copy manifest.tsv]]
    regsub -line {^plan_hash\t.*$} $manifest "plan_hash\t0000" manifest
    write [file join $copy manifest.tsv] $manifest
    aroset::tables::open $copy
} -returnCodes error -match glob -result {*stale tables: plan_hash was 0000, now *}

test tables-stale-models {tables built from other model files are refused} -body {
    set copy [file join $scratch stale_models]
    file delete -force $copy
    file copy $small $copy
    set manifest [aroset::read_text [file join $copy manifest.tsv]]
    regsub -line {^model_hash\t.*$} $manifest "model_hash\tffff" manifest
    write [file join $copy manifest.tsv] $manifest
    aroset::tables::open $copy
} -returnCodes error -match glob -result {*stale tables: model_hash was ffff, now *}

test tables-no-manifest {tables without a manifest are not complete} -body {
    set copy [file join $scratch nomanifest]
    file delete -force $copy
    file copy $small $copy
    file delete [file join $copy manifest.tsv]
    aroset::tables::open $copy
} -returnCodes error -match glob -result {*manifest.tsv: no manifest, so the tables beside it are not complete*}

test tables-missing-table {a table missing beside its manifest fails on use} -body {
    set copy [file join $scratch missing]
    file delete -force $copy
    file copy $small $copy
    file delete [file join $copy nfet_g5v0d10v5 vgs_tt.tsv]
    aroset::tables::vgs [aroset::tables::open $copy] nfet_g5v0d10v5 tt 5 1e-8 25
} -returnCodes error -match glob -result {*vgs_tt.tsv: no such table*}

test tables-garbled-table {a garbled table line is named with its line} -body {
    set copy [file join $scratch garbled]
    file delete -force $copy
    file copy $small $copy
    set path [file join $copy nfet_g5v0d10v5 vgs_tt.tsv]
    set lines [split [aroset::read_text $path] \n]
    lset lines 3 [regsub {\t[^\t]*$} [lindex $lines 3] "\t0,7"]
    write $path [join $lines \n]
    aroset::tables::vgs [aroset::tables::open $copy] nfet_g5v0d10v5 tt 5 1e-8 25
} -returnCodes error -match glob -result {*vgs_tt.tsv:4: vgs_v is "0,7", not a number}

test tables-failed-build {a build that fails leaves no manifest behind} -body {
    set out [file join $scratch failed]
    file copy -force $small $out
    set plan [aroset::tables::load_plan [variant outside_bin {"lengths {5}" "lengths {5 20.21}"}]]
    list [catch {aroset::tables::build $plan $out 1}] [file exists [file join $out manifest.tsv]]
} -result {1 0}

# lookups

test tables-vgs-grid {Vgs at a table density is the table's value, and between two it lies between} -body {
    set handle [aroset::tables::open $small]
    set low [aroset::tables::vgs $handle nfet_g5v0d10v5 tt 5 2e-8 25]
    set high [aroset::tables::vgs $handle nfet_g5v0d10v5 tt 5 5e-8 25]
    set middle [aroset::tables::vgs $handle nfet_g5v0d10v5 tt 5 3e-8 25]
    set row [lsearch -inline -regexp [split [aroset::read_text [file join $small nfet_g5v0d10v5 vgs_tt.tsv]] \n] \
        {^tt\t25\t5\t10\t2e-8\t}]
    list [expr {$low < $middle && $middle < $high}] [expr {$low == [lindex [split $row \t] end]}]
} -result {1 1}

# between the densities of the grid, against a separate operating point at that current
test tables-vgs-between-op {Vgs between two table densities matches a separate ngspice op within 0.3 mV} -body {
    set handle [aroset::tables::open $small]
    set folder [file join $scratch vgs_op]
    set lines [list "* one diode between the table's densities, tt" [aroset::kit::header sky130A tt nom nom test] \
        ".option reltol=1e-6 vntol=1e-9 abstol=1e-16" \
        "XA d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1" "I1 0 d 300n" ".control"]
    foreach temperature {20 30} {
        lappend lines "option temp = $temperature" "op" "let vgs_$temperature = v(d)" "print vgs_$temperature"
    }
    write [file join $folder op.sp] "[join [concat $lines {.endc .end}] \n]\n"
    set figures [aroset::spice::figures [aroset::spice::run $folder op.sp]]
    set errors {}
    foreach temperature {20 30} {
        set table [aroset::tables::vgs $handle nfet_g5v0d10v5 tt 5 3e-8 $temperature]
        lappend errors [format %.4f [expr {($table - [aroset::spice::figure $figures vgs_$temperature]) * 1e3}]]
    }
    puts [outputChannel] "tables: Vgs at 30 nA/um, table minus op: [join $errors { and }] mV at 20 and 30 C"
    expr {max(abs([lindex $errors 0]), abs([lindex $errors 1])) < 0.3}
} -result 1

test tables-vgs-outside {a density outside the table fails} -body {
    aroset::tables::vgs [aroset::tables::open $small] nfet_g5v0d10v5 tt 5 2e-7 25
} -returnCodes error -match glob -result {*the density 2e-7 A/um at L = 5 um lies outside the table (1e-9 to 1e-7 A/um)}

test tables-vgs-length {a length off the grid fails and names the grid} -body {
    aroset::tables::vgs [aroset::tables::open $small] nfet_g5v0d10v5 tt 6 1e-8 25
} -returnCodes error -match glob -result {*no Vgs(T) row at L = 6 um and 25 C (lengths 0.5 *}

test tables-vgs-falls {Vgs of the diode falls with temperature} -body {
    set handle [aroset::tables::open $small]
    set values [lmap temperature {20 25 30} {aroset::tables::vgs $handle nfet_g5v0d10v5 tt 5 1e-8 $temperature}]
    expr {[lindex $values 0] > [lindex $values 1] && [lindex $values 1] > [lindex $values 2]}
} -result 1

test tables-greatest {the greatest row is found whichever order the rows come in} -body {
    set rows {{a 1 2} {b 1 5} {c 1 3}}
    list [aroset::tables::greatest $rows 2] [aroset::tables::greatest [lreverse $rows] 2]
} -result {{b 1 5} {b 1 5}}

test tables-resistor-cases {the stated coefficient moves a segment by tc1 over 100 C, the flat one hardly at all} -body {
    set handle [aroset::tables::open $small]
    set r25 [aroset::tables::resistance $handle nom 0.69 35 25 flat]
    set r30 [aroset::tables::resistance $handle nom 0.69 35 30 flat]
    set s30 [aroset::tables::resistance $handle nom 0.69 35 30 stated]
    set hand [expr {$r25 * (1 - 2.47e-3 * 5 + 2.7e-6 * 25)}]
    list [expr {abs($r30 / $r25 - 1) < 1e-3}] [format %.6f [expr {$s30 / $hand}]] [expr {$r25 > 1.0e5 && $r25 < 1.2e5}]
} -result {1 1.000000 1}

test tables-resistor-case-unknown {a resistor case other than flat or stated fails} -body {
    aroset::tables::resistance [aroset::tables::open $small] nom 0.69 35 25 hot
} -returnCodes error -match glob -result {*unknown resistor case "hot"*}

# second computations

# gm/ID from the model's gm against the slope of ln(ID) between the sweep's neighbouring points,
# deep in weak inversion, where gm/ID = 1 / (n VT) with n from the same sweep's subthreshold slope
test tables-gm-id-slope {gm/ID deep in weak inversion matches 1/(n VT) from the sweep's own slope within 1 %} -body {
    set handle [aroset::tables::open $small]
    set rows [aroset::tables::sweep_rows_at $handle nfet_g5v0d10v5 tt 27 5 1.65]
    set at [lsearch -index 5 -real $rows 0.2]
    set below [lindex $rows [expr {$at - 1}]]
    set above [lindex $rows [expr {$at + 1}]]
    set slope [expr {([lindex $above 5] - [lindex $below 5]) / log([lindex $above 6] / [lindex $below 6])}]
    set n [expr {$slope / [aroset::tables::thermal_voltage 27]}]
    set predicted [expr {1.0 / ($n * [aroset::tables::thermal_voltage 27])}]
    set table [lindex $rows $at 8]
    puts [outputChannel] [format "tables: at VGS = 0.2 V, n = %.4f from the slope, gm/ID %.3f /V from the table, %.3f /V predicted" $n $table $predicted]
    expr {abs($table / $predicted - 1) < 0.01}
} -result 1

# one table point against a separate ngspice operating point at the same bias
test tables-point-op {a table point matches a separate ngspice op within 0.1 %} -body {
    set handle [aroset::tables::open $small]
    set point [aroset::tables::point $handle nfet_g5v0d10v5 tt 27 5 1.65 0.7]
    set folder [file join $scratch op]
    file mkdir $folder
    write [file join $folder op.sp] [join [list "* one point of the table, tt, 27 C" \
        [aroset::kit::header sky130A tt nom nom test] ".temp 27" \
        "XA d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1" "Vg g 0 0.7" "Vd d 0 1.65" \
        ".control" "op" "let gm = @m.xa.msky130_fd_pr__nfet_g5v0d10v5\[gm\]" \
        "let id = @m.xa.msky130_fd_pr__nfet_g5v0d10v5\[id\]" "print gm id" ".endc" ".end"] \n]\n
    set figures [aroset::spice::figures [aroset::spice::run $folder op.sp]]
    set gm [aroset::spice::figure $figures gm]
    set id [aroset::spice::figure $figures id]
    list [expr {abs([dict get $point id_a] / $id - 1) < 1e-3}] \
        [expr {abs([dict get $point gm_id_per_v] / ($gm / $id) - 1) < 1e-3}]
} -result {1 1}

# gds/ID between sweep spans, on the small plan with a second VDS
set spans [file join $scratch spans]
set spans_built [catch {aroset::tables::build [aroset::tables::load_plan [variant spans {"vds {1.65}" "vds {0.5 1.65}"}]] $spans 3} spans_message]

proc spans_handle {} {
    if {$::spans_built} {
        error $::spans_message
    }
    return [aroset::tables::open $::spans]
}

test tables-gds-between {gds/ID at 1 V lies between its unequal values at the sweep's 0.5 and 1.65 V} -body {
    set handle [spans_handle]
    lassign [lmap vds {0.5 1 1.65} {aroset::tables::gds_id_at $handle nfet_g5v0d10v5 tt 27 5 $vds 1e-8}] low middle high
    puts [outputChannel] [format "tables: gds/ID at 1e-8 A/um %.5f /V at 0.5 V, %.5f /V at 1 V, %.5f /V at 1.65 V" $low $middle $high]
    list [expr {$low != $high}] [expr {$middle > min($low, $high) && $middle < max($low, $high)}]
} -result {1 1}

test tables-gds-grid-point {at a sweep span and a row's own density, gds/ID is that row's value} -body {
    set handle [spans_handle]
    set row [lindex [aroset::tables::sweep_rows_at $handle nfet_g5v0d10v5 tt 27 5 0.5] 30]
    set value [aroset::tables::gds_id_at $handle nfet_g5v0d10v5 tt 27 5 0.5 [lindex $row 7]]
    expr {abs($value / [lindex $row 9] - 1) < 1e-9}
} -result 1

test tables-gm-id-same {at a sweep span the interpolated gm/ID equals gm_id_at} -body {
    set handle [spans_handle]
    expr {[aroset::tables::sweep_value_at $handle nfet_g5v0d10v5 tt 27 5 1.65 3e-8 gm_id_per_v]
        == [aroset::tables::gm_id_at $handle nfet_g5v0d10v5 tt 27 5 1.65 3e-8]}
} -result 1

test tables-gds-above-grid {a span just above the sweep's highest VDS fails and names it} -body {
    aroset::tables::gds_id_at [spans_handle] nfet_g5v0d10v5 tt 27 5 1.651 1e-8
} -returnCodes error -match glob -result {*VDS = 1.651 V at L = 5 um and 27 C is outside the sweep's spans (0.5, 1.65 V)}

test tables-gds-below-grid {a span just below the sweep's lowest VDS fails and names it} -body {
    aroset::tables::gds_id_at [spans_handle] nfet_g5v0d10v5 tt 27 5 0.499 1e-8
} -returnCodes error -match glob -result {*VDS = 0.499 V at L = 5 um and 27 C is outside the sweep's spans (0.5, 1.65 V)}

test tables-gds-length {a length off the grid fails and names it} -body {
    aroset::tables::gds_id_at [spans_handle] nfet_g5v0d10v5 tt 27 6 1 1e-8
} -returnCodes error -match glob -result {*L = 6 um is not a length of the sweep (lengths *}

test tables-gds-density {a density the sweep never reaches fails} -body {
    aroset::tables::gds_id_at [spans_handle] nfet_g5v0d10v5 tt 27 5 1 1e-3
} -returnCodes error -match glob -result {*VDS = 0.5 V never reaches 1e-3 A/um}

test tables-gds-garbled {a span that is no number fails} -body {
    aroset::tables::gds_id_at [spans_handle] nfet_g5v0d10v5 tt 27 5 one 1e-8
} -returnCodes error -match glob -result {*VDS "one" is not a number}

cleanupTests
