# aroset datasheet: rows and points from the configuration, the worst value and margin, the CACE
# characterisation file, and the fallback when CACE fails
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aroset
package require yaml
cd $root

set scratch [file join $root build tests datasheet]
file delete -force $scratch
file mkdir $scratch

proc write {name text} {
    set path [file join $::scratch $name]
    aroset::write_files [dict create $path $text]
    return $path
}

proc row_named {config name} {
    foreach row [dict get $config rows] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row $name"
}

# worst value and margin

test datasheet-worst-max-first {the greatest value is the worst against a max, given first} -body {
    dict get [aroset::datasheet::worst {a 3.0 b 1.0} "" 5] label
} -result a

test datasheet-worst-max-second {the greatest value is the worst against a max, given second} -body {
    dict get [aroset::datasheet::worst {a 1.0 b 3.0} "" 5] label
} -result b

test datasheet-worst-min-first {the least value is the worst against a min, given first} -body {
    dict get [aroset::datasheet::worst {a 40 b 50} 45 ""] label
} -result a

test datasheet-worst-min-second {the least value is the worst against a min, given second} -body {
    dict get [aroset::datasheet::worst {a 50 b 40} 45 ""] label
} -result b

test datasheet-worst-both-limits {with both limits the value nearest either limit is the worst} -body {
    set worst [aroset::datasheet::worst {low 0.2 high 0.95 middle 0.5} 0.1 1.0]
    list [dict get $worst label] [format %.3f [dict get $worst margin]]
} -result {high 0.050}

test datasheet-margin-just-past {a value just past its max has a negative margin} -body {
    expr {[dict get [aroset::datasheet::worst {a 100.001} "" 100] margin] < 0}
} -result 1

test datasheet-margin-on-limit {a value on its limit has a margin of 0, so it meets} -body {
    dict get [aroset::datasheet::worst {a 45} 45 ""] margin
} -result 0

test datasheet-margin-min-just-past {a value just under its min has a negative margin} -body {
    expr {[dict get [aroset::datasheet::worst {a 44.999} 45 ""] margin] < 0}
} -result 1

test datasheet-worst-record {a row without a limit gives its range and no worst} -body {
    set worst [aroset::datasheet::worst {a 0.6 b 0.55 c 0.62} "" ""]
    list [dict get $worst value] [dict get $worst range]
} -result {{} {least {b 0.55} greatest {c 0.62}}}

test datasheet-worst-empty {no value at all fails} -body {
    aroset::datasheet::worst {} "" 5
} -returnCodes error -result {no value to judge}

test datasheet-worst-garbled {a value that is no number fails with its point named} -body {
    aroset::datasheet::worst {a 1.0 b nan} "" 5
} -returnCodes error -result {b: "nan" is not a number}

test datasheet-judge-missing {a row with a point missing has no worst, and says where} -body {
    set row [dict create samples 0 statistic "" min "" max 5]
    set judged [aroset::datasheet::judge $row {a 1.0} {b {no figure idd_ua was printed}}]
    list [dict get $judged worst] [dict keys [dict get $judged missing]]
} -result {{} b}

# sigma/mean of 1, 2, 3: the mean is 2 and sigma with N - 1 is 1, so 0.5
test datasheet-statistic-hand {sigma/mean of three samples against a hand calculation} -body {
    set row [dict create samples 3 statistic sigma/mean min "" max 0.6]
    set judged [aroset::datasheet::judge $row {{tt temp=27 vdd=3.3 seed=1} 1 {tt temp=27 vdd=3.3 seed=2} 2 {tt temp=27 vdd=3.3 seed=3} 3} {}]
    list [dict get $judged worst label] [dict get $judged worst value]
} -result {{tt temp=27 vdd=3.3, 3 samples} 0.5}

test datasheet-statistic-one {a statistic of one sample fails} -body {
    aroset::datasheet::statistic sigma {1.0}
} -returnCodes error -result {a sigma needs two samples or more, not 1}

# configuration and points

test datasheet-config-rows {every row of the limits file and of the project's part is read, limits first} -body {
    set config [aroset::datasheet::config signoff/betaref.toml]
    set limits [aroset::toml::read signoff/betaref.limits.toml]
    set own [aroset::toml::read signoff/betaref.toml]
    set names [lmap row [dict get $config rows] {dict get $row name}]
    set expected [concat [lmap row [aroset::toml::tables $limits spec] {dict get $row name}] \
        [lmap row [aroset::toml::tables $own spec] {dict get $row name}]]
    expr {$names eq $expected && [llength $names] > 10}
} -result 1

test datasheet-config-no-bench {a limits row whose figure names no bench fails with the row named} -body {
    set text [aroset::read_text signoff/betaref.limits.toml]
    append text "\n\[\[spec\]\]\nname = \"ripple\"\nfigure = \"ripple.vpp_mv\"\nmax = 1\n"
    set limits [write limits_ripple.toml $text]
    set own [string map [list signoff/betaref.limits.toml $limits] [aroset::read_text signoff/betaref.toml]]
    aroset::datasheet::config [write own_ripple.toml $own]
} -returnCodes error -match glob -result {*limits_ripple.toml: row ripple has the figure ripple.vpp_mv, and no bench ripple is in *}

test datasheet-config-garbled {a configuration that is no TOML fails with the file named} -body {
    aroset::datasheet::config [write garbled.toml "\[\[spec\]\nname = \"x\"\n"]
} -returnCodes error -match glob -result {*garbled.toml*}

test datasheet-config-missing {a configuration that does not exist fails} -body {
    aroset::datasheet::config [file join $scratch absent.toml]
} -returnCodes error -match glob -result {*absent.toml*}

test datasheet-points-at {a row with temperatures runs each at every corner, with the corner's other settings} -body {
    set config [aroset::datasheet::config signoff/betaref.toml]
    set points [aroset::datasheet::points $config [row_named $config supply_current] short]
    list [llength $points] [aroset::datasheet::label [lindex $points 0]] [aroset::datasheet::label [lindex $points end]]
} -result {24 {tt temp=-40 vdd=3.3} {fs temp=125 vdd=3.3}}

test datasheet-points-samples {a sampled row has its seeds at tt, 30 short and 200 long} -body {
    set config [aroset::datasheet::config signoff/betaref.toml]
    set row [row_named $config vref_sigma]
    set short [aroset::datasheet::points $config $row short]
    set long [aroset::datasheet::points $config $row long]
    list [llength $short] [llength $long] [aroset::datasheet::label [lindex $long end]]
} -result {30 200 {tt temp=27 vdd=3.3 seed=200}}

test datasheet-points-crossings {the crossings are 40 points, and sampled rows have none} -body {
    set config [aroset::datasheet::config signoff/betaref.toml]
    list [llength [aroset::datasheet::points $config [row_named $config startup_time] crossings]] \
        [llength [aroset::datasheet::points $config [row_named $config vref_sigma] crossings]] \
        [aroset::datasheet::label [lindex [aroset::datasheet::crossings] 5]]
} -result {40 0 {tt_high temp=-40 vdd=3.6}}

test datasheet-header-res {the header of a resistor corner swaps in its parameter files, and a sample takes the mismatch section} -body {
    set ss [aroset::datasheet::header sky130A {corner ss_cold process ss res high cap high temp -40 vdd 2.7 seed 0}]
    set sample [aroset::datasheet::header sky130A {corner tt process tt res nom cap nom temp 27 vdd 3.3 seed 7}]
    list [regexp {parameters_res_high\.spice} $ss] [regexp {\.temp -40\n\.param vdd=2\.7} $ss] \
        [regexp {combined/sky130\.lib\.spice tt_mm\n\.option seed=7\n} $sample]
} -result {1 1 1}

test datasheet-fallback-deck {the fallback deck holds the header and netlist, and not the deck's own supply} -body {
    set text [aroset::datasheet::fallback_deck sky130A benches/op.sp build/netlist/betaref.spice \
        {corner ff_hot process ff res low cap low temp 125 vdd 3.6 seed 0}]
    list [regexp -line {^\.param vdd=3\.6$} $text] [regexp -line {^\.param vdd=3\.3$} $text] \
        [regexp -line "^\\.include [file normalize build/netlist/betaref.spice]\$" $text] \
        [regexp -line {^alterparam trim_code = \$&trim_measure$} $text] [regexp -line {^\.include trim_step\.ctl} $text]
} -result {1 0 1 1 0}

# the CACE characterisation file

test datasheet-cace-limits {the characterisation file holds the limits file's limits, each once} -body {
    set config [aroset::datasheet::config signoff/betaref.toml]
    set plan [aroset::datasheet::plan $config short]
    set figures [aroset::cace::bench_figures $config]
    set bench_points {}
    foreach {bench point} [dict get $plan runs] {
        if {[dict exists $figures $bench]} {
            dict lappend bench_points $bench $point
        }
    }
    set data [yaml::yaml2dict [aroset::cace::datasheet $config $bench_points $figures]]
    set compared 0
    foreach row [dict get $config rows] {
        if {[dict get $row kind] ne "bench" || [dict get $row statistic] ne ""
                || ![dict exists $figures [dict get $row bench]]} {
            continue
        }
        set spec [dict get $data parameters [dict get $row bench] spec [dict get $row figure]]
        foreach {key word} {min minimum max maximum} {
            if {[dict get $row $key] eq ""} {
                if {[dict exists $spec $word]} {
                    error "[dict get $row name]: $word in the file, none in the limits"
                }
                continue
            }
            if {[dict get $spec $word value] != [dict get $row $key]} {
                error "[dict get $row name]: $word [dict get $spec $word value] against [dict get $row $key]"
            }
            incr compared
        }
    }
    set compared
} -result 7

test datasheet-cace-conditions {each deck bench has one enumerated point a condition of its rows} -body {
    set config [aroset::datasheet::config signoff/betaref.toml]
    set config [dict set config rows [list [row_named $config supply_current] [row_named $config psrr_1k]]]
    set figures [aroset::cace::bench_figures $config]
    set bench_points {}
    foreach {bench point} [dict get [aroset::datasheet::plan $config short] runs] {
        dict lappend bench_points $bench $point
    }
    set data [yaml::yaml2dict [aroset::cace::datasheet $config $bench_points $figures]]
    list [llength [dict get $data parameters op conditions point enumerate]] \
        [llength [dict get $data parameters psrr conditions point enumerate]] \
        [dict get $data parameters psrr spec psrr_1k_db minimum fail]
} -result {24 3 0}

test datasheet-cace-template {the template escapes braces and quotes for xschem, and echoes the point first} -body {
    set text [aroset::cace::template benches/psrr.sp {psrr_1k_db} /x/headers build/netlist/betaref.spice]
    list [regexp {Vdd VDD 0 \\\{vdd\\\} ac 1} $text] [regexp {echo \\\\\\"psrr:} $text] \
        [regexp {echo CACE\\\{point\\\} \$&psrr_1k_db > CACE} $text] [regexp {alterparam trim_code = \$&trim_measure} $text]
} -result {1 1 1 1}

test datasheet-cace-results-short {a CACE parameter with fewer results than points fails with the point named} -body {
    set run [file join $scratch run_short]
    write run_short/parameters/op/run_0/ngspice_stdout.out "Circuit: op\n"
    write run_short/parameters/op/run_0/op_0.data "1 0.59 1.13\n"
    aroset::cace::read_results $run op {{corner tt process tt res nom cap nom temp 27 vdd 3.3 seed 0}
        {corner ff_hot process ff res low cap low temp 125 vdd 3.6 seed 0}} {vref_v idd_ua}
} -returnCodes error -result {1 results for 2 points (none at ff_hot temp=125 vdd=3.6)}

test datasheet-cace-results-garbled {a CACE result that is no number fails} -body {
    set run [file join $scratch run_garbled]
    write run_garbled/parameters/op/run_0/ngspice_stdout.out "Circuit: op\n"
    write run_garbled/parameters/op/run_0/op_0.data "1 0.59 nan\n"
    aroset::cace::read_results $run op {{corner tt process tt res nom cap nom temp 27 vdd 3.3 seed 0}} {vref_v idd_ua}
} -returnCodes error -result {op_0.data: idd_ua is "nan", not a number}

test datasheet-cace-results-shifted {a CACE result with a figure left out fails} -body {
    set run [file join $scratch run_shifted]
    write run_shifted/parameters/op/run_0/ngspice_stdout.out "Circuit: op\n"
    write run_shifted/parameters/op/run_0/op_0.data "1 0.59\n"
    aroset::cace::read_results $run op {{corner tt process tt res nom cap nom temp 27 vdd 3.3 seed 0}} {vref_v idd_ua}
} -returnCodes error -result {op_0.data holds "1 0.59", not a point and 2 figures}

test datasheet-cace-results-error {a CACE run whose ngspice reported an error fails, though it echoed numbers} -body {
    set run [file join $scratch run_error]
    write run_error/parameters/op/run_0/ngspice_stdout.out "Circuit: op\nError: measure  ramp_settle  (WHEN) : out of interval\n"
    write run_error/parameters/op/run_0/op_0.data "1 0.59 1.13\n"
    aroset::cace::read_results $run op {{corner tt process tt res nom cap nom temp 27 vdd 3.3 seed 0}} {vref_v idd_ua}
} -returnCodes error -result {run_0: ngspice: Error: measure  ramp_settle  (WHEN) : out of interval}

test datasheet-cace-results-no-log {a CACE run without ngspice's output to check fails} -body {
    set run [file join $scratch run_no_log]
    write run_no_log/parameters/op/run_0/op_0.data "1 0.59 1.13\n"
    aroset::cace::read_results $run op {{corner tt process tt res nom cap nom temp 27 vdd 3.3 seed 0}} {vref_v idd_ua}
} -returnCodes error -result {run_0 holds no ngspice_stdout.out to check}

# the whole step with CACE and stand-ins for it
# These run the op deck at two corners on the schematic netlist, through CACE and the fallback.

proc datasheet_run {name cace} {
    set out [file join $::scratch $name.md]
    set ::env(REAL_CACE) [file normalize build/cace/bin/cace]
    set status [catch {exec tclsh bin/aroset datasheet betaref --config tests/cases/datasheet_small.toml \
        --netlist build/netlist/betaref.spice --cace $cace --work [file join $::scratch $name] \
        --out $out --jobs 2 2>@1} message]
    if {$status} {
        error "aroset datasheet failed: $message"
    }
    return [aroset::read_text $out]
}

proc engines {text} {
    set engines {}
    foreach {all row engine} [regexp -all -inline -line {^\| (\w+) \|(?:[^|]*\|){5} ([^|]*) \|(?:[^|]*\|){2}$} $text] {
        if {$row ne "Row"} {
            dict set engines $row [string trim $engine]
        }
    }
    return $engines
}

test datasheet-cace-whole {with CACE whole, every row comes from CACE} -body {
    engines [datasheet_run whole build/cace/bin/cace]
} -result {supply_current cace core_vrs cace vref cace}

test datasheet-cace-crash {a CACE that exits non-zero leaves every row to the fallback} -body {
    set text [datasheet_run crash tests/cases/cace_standin/exits_with_error]
    list [engines $text] [regexp {it exited with code 1} $text] [regexp {missing} $text]
} -match glob -result {{supply_current {fallback (CACE: it exited with code 1*} core_vrs {fallback*} vref {fallback*}} 1 0}

test datasheet-cace-garbled {a garbled CACE result sends its bench to the fallback} -body {
    set text [datasheet_run garbled tests/cases/cace_standin/garbles_a_result]
    list [engines $text] [regexp {not a number} $text]
} -match glob -result {{supply_current {fallback (CACE: *} core_vrs {fallback*} vref {fallback*}} 1}

test datasheet-cace-short {a CACE parameter short of a point sends its bench to the fallback} -body {
    set text [datasheet_run short tests/cases/cace_standin/drops_a_point]
    list [engines $text] [regexp {1 results for 2 points} $text]
} -match glob -result {{supply_current {fallback (CACE: *} core_vrs {fallback*} vref {fallback*}} 1}

# the second computation of the datasheet's figures: the same points by CACE and by the fallback
# agree to the six digits that CACE's results file carries
test datasheet-cace-equals-fallback {CACE and the fallback give the same figures at tt and ff_hot} -body {
    datasheet_run whole build/cace/bin/cace
    datasheet_run crash tests/cases/cace_standin/exits_with_error
    set differences {}
    foreach {name file} {cace whole/data/values.tsv fallback crash/data/values.tsv} {
        foreach line [lrange [split [string trim [aroset::read_text [file join $scratch $file]]] \n] 1 end] {
            lassign [split $line \t] row point value
            dict set values $name "$row $point" $value
        }
    }
    dict for {key value} [dict get $values cace] {
        set other [dict get $values fallback $key]
        if {abs($value - $other) > 1e-5 * abs($other)} {
            lappend differences "$key: $value against $other"
        }
    }
    list [dict size [dict get $values cace]] $differences
} -result {6 {}}

cleanupTests

test datasheet-stopped-no-page {a run that stops leaves no page of an earlier run} -body {
    set out [write stale.md "# betaref datasheet\n\nfrom an earlier run\n"]
    set status [catch {exec tclsh bin/aroset datasheet betaref --config [file join $scratch absent.toml] \
        --engine fallback --out $out --work [file join $scratch stale] 2>@1} message]
    list $status [file exists $out] [regexp {absent.toml} $message]
} -result {1 0 1}

# The images folder also holds the model data of make modeldata: a run with plots removes its own
# plots from an earlier run and nothing else, though it stops at once
test datasheet-plots-keep-others {a run with plots removes the earlier plots and keeps the folder's other files} -body {
    set images [file join $scratch images]
    set model [write images/model.tsv "corner\tvalue\n"]
    set plot [write images/startup.png "a plot of an earlier run"]
    set status [catch {exec tclsh bin/aroset datasheet betaref --config [file join $scratch absent.toml] \
        --engine fallback --plots yes --images $images --out [file join $scratch plots.md] \
        --work [file join $scratch plots] 2>@1} message]
    list $status [file exists $model] [file exists $plot]
} -result {1 1 0}

# The commit that the page names, read in a small repository of its own: clean, then with a tracked
# file changed, as the page and its plots are once a run has written them
test datasheet-commit-text {the commit reads clean until a tracked file changes} -body {
    set repository [file join $scratch repository]
    file mkdir $repository
    set here [pwd]
    cd $repository
    try {
        exec git init -q .
        aroset::write_files [dict create page.md "a page\n"]
        exec git add page.md
        exec git -c user.name=test -c user.email=test@example.invalid commit -q -m page
        set clean [aroset::datasheet::commit_text]
        aroset::write_files [dict create page.md "a page written again\n"]
        set changed [aroset::datasheet::commit_text]
        set hash [exec git rev-parse --short HEAD]
    } finally {
        cd $here
    }
    list [expr {$clean eq $hash}] [expr {$changed eq "$hash with uncommitted changes"}]
} -result {1 1}

test datasheet-failed-runs {runs that fail leave their rows without a worst value, and the step fails} -body {
    set netlist [write other_cell.spice ".subckt other VDD VSS VREF T3 T2 T1 T0\nR1 VDD VSS 1k\n.ends\n"]
    set out [file join $scratch failed.md]
    set status [catch {exec tclsh bin/aroset datasheet betaref --config tests/cases/datasheet_small.toml \
        --netlist $netlist --engine fallback --out $out --work [file join $scratch failed] --jobs 2 2>@1} message]
    set text [aroset::read_text $out]
    list $status [regexp {rows without a figure: supply_current, core_vrs, vref} $message] \
        [regexp -line {^\| supply_current \| at most 5 uA \| missing \|} $text] [regexp {## Points without a figure} $text]
} -result {1 1 1 1}

# 30 values alternating 1 and 3: the mean is 2, sigma sqrt(30/29) = 1.01710, sigma/mean 0.50855
test datasheet-sample-notes {the long form gives a sampled row's statistic over the sign-off's seeds too} -body {
    set config [aroset::datasheet::config signoff/betaref.toml]
    dict set config rows [list [row_named $config vref_sigma]]
    set plan [aroset::datasheet::plan $config long]
    set results {}
    foreach point [dict get $plan points vref_sigma] {
        set seed [dict get $point seed]
        set value [expr {$seed > 30 ? 2 : ($seed % 2 ? 1 : 3)}]
        dict set results "op|[aroset::datasheet::label $point]" [dict create figures [dict create vref_v $value] failure ""]
    }
    aroset::datasheet::sample_notes $config $plan $results long
} -result {{vref_sigma over the seeds 1 to 30 alone: 0.5085}}

# The sentence beside supply_current: the least and greatest idd_ua of drift_tc over its points, with
# the corner and its supply. IDD gives the value at each corner by name; a corner left out has no run.
proc stated_case {form idd {rows {supply_current drift_resistor_tc}}} {
    set config [aroset::datasheet::config signoff/betaref.toml]
    dict set config rows [lmap name $rows {row_named $config $name}]
    set plan [aroset::datasheet::plan $config $form]
    set results {}
    if {[dict exists [dict get $plan points] drift_resistor_tc]} {
        foreach point [dict get $plan points drift_resistor_tc] {
            set corner [dict get $point corner]
            if {[dict exists $idd $corner]} {
                set figures [dict create tc_ppm 50 idd_ua [dict get $idd $corner]]
                if {[dict get $idd $corner] eq "none"} {
                    set figures [dict create tc_ppm 50]
                }
                dict set results "drift_tc|[aroset::datasheet::label $point]" [dict create figures $figures failure ""]
            }
        }
    }
    return [aroset::datasheet::stated_notes $config $plan $results $form]
}

proc stated_idd {pairs} {
    set idd {}
    foreach corner {tt ss_cold ff_hot ff_hot_low_supply ss_hot_low_res ff_cold_high_res sf fs} {
        dict set idd $corner 1.5
    }
    return [dict merge $idd $pairs]
}

test datasheet-stated-ends-first {the least and greatest idd_ua, the least at the first corner} -body {
    set notes [stated_case long [stated_idd {tt 1.2 ff_hot 1.8}]]
    list [regexp {of 1\.200 uA \(tt, 3\.3 V\) to 1\.800 uA \(ff_hot, 3\.6 V\), each at the corner's own supply \(idd_ua over 8 points\)} \
        [lindex [dict get $notes lines] 0]] [llength [dict get $notes lines]] [dict get $notes missing]
} -result {1 1 {}}

test datasheet-stated-ends-second {the least and greatest idd_ua, the greatest at the first corner} -body {
    set notes [stated_case long [stated_idd {tt 1.8 ss_hot_low_res 1.2}]]
    regexp {of 1\.200 uA \(ss_hot_low_res, 2\.7 V\) to 1\.800 uA \(tt, 3\.3 V\)} [lindex [dict get $notes lines] 0]
} -result 1

test datasheet-stated-flat {the sentence says that the row is on flat resistors} -body {
    regexp {^The figures of supply_current are on the kit's res_xhigh_po as ngspice simulates it, flat over temperature, without the temperature coefficient} \
        [lindex [dict get [stated_case long [stated_idd {}]] lines] 0]
} -result 1

test datasheet-stated-missing-figure {a drift_tc run that printed no idd_ua leaves the figure missing} -body {
    set notes [stated_case long [stated_idd {sf none}]]
    list [regexp {drift_tc gave no idd_ua at 1 of 8 points} [lindex [dict get $notes lines] 0]] [dict get $notes missing]
} -result {1 {{supply_current, beside it drift_tc.idd_ua at sf temp=27 vdd=3.3: no figure idd_ua was printed}}}

test datasheet-stated-missing-run {a corner without a drift_tc run leaves the figure missing} -body {
    set notes [stated_case long [dict remove [stated_idd {}] fs]]
    dict get $notes missing
} -result {{supply_current, beside it drift_tc.idd_ua at fs temp=27 vdd=3.3: no run}}

test datasheet-stated-garbled {an idd_ua that is no number fails with its point named} -body {
    stated_case long [stated_idd {ss_cold 1.3x}]
} -returnCodes error -match glob -result {*ss_cold temp=-40 vdd=2.7: "1.3x" is not a number*}

test datasheet-stated-no-bench {without a row that runs drift_tc there is no sentence} -body {
    stated_case long [stated_idd {}] {supply_current}
} -result {lines {} missing {}}

test datasheet-stated-short {the short form has no sentence} -body {
    stated_case short [stated_idd {}]
} -result {lines {} missing {}}
