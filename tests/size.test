# aroset size: segment counts, picks of worst and largest, the range check, the offset and budget sums, bad inputs
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aroset
cd $root

set scratch [file join $root build tests size]
file delete -force $scratch
file mkdir $scratch

proc options {args} {
    return [dict merge [dict create --tables build/tables --plan designs/sweep_plan.tcl --solve build/solve \
        --sizing designs/betaref/sizing.tcl --design designs/betaref/design.tcl \
        --limits signoff/betaref.limits.toml --search designs/betaref/search.tsv --tune designs/betaref/tune.tsv \
        --jobs 2 --out [file join $::scratch out] --runs [file join $::scratch runs]] $args]
}

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# segment counts
test size-rs-four {Rs of 4 segments is refused} -body {
    aroset::size::check_counts 4 20 5 50
} -returnCodes error -match glob -result {Rs of 4 segments is refused*}

test size-r1-fifty-one {R1 of 51 segments is refused} -body {
    aroset::size::check_counts 12 51 5 50
} -returnCodes error -match glob -result {R1 of 51 segments is refused*}

test size-counts-at-limits {Rs of 5 and R1 of 50 are taken} -body {
    aroset::size::check_counts 5 50 5 50
} -result {}

# limits corners
test size-corners {the eight corners of the limits file with their temperature and supply} -body {
    lrange [aroset::size::limit_corners signoff/betaref.limits.toml] 0 1
} -result {{tt tt nom 27 3.3} {ss_cold ss high -40 2.7}}

test size-corner-no-vdd {a corner without vdd fails with its name} -body {
    aroset::size::limit_corners [write no_vdd.toml "kind = \"analog\"\n\n\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27\n"]
} -returnCodes error -match glob -result {*no_vdd.toml: corner "tt" has no vdd}

test size-corner-garbled-temp {a temperature that is no TOML value fails in the parser with its line} -body {
    aroset::size::limit_corners [write bad_temp.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = hot\nvdd = 3.3\n"]
} -returnCodes error -match glob -result {*bad_temp.toml: *(at line 4, column 8)}

test size-corner-text-temp {a quoted temperature fails with its corner and key} -body {
    aroset::size::limit_corners [write text_temp.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = \"hot\"\nvdd = 3.3\n"]
} -returnCodes error -match glob -result {*text_temp.toml: corner "tt": temp is not a number: hot}

test size-corner-unnamed {a corner without name is named by its place} -body {
    aroset::size::limit_corners [write no_name.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27\nvdd = 3.3\n\n\[\[corner\]\]\nprocess = \"ss\"\ntemp = -40\nvdd = 2.7\n"]
} -returnCodes error -match glob -result {*no_name.toml: corner 2 has no name}

# worst and largest, in both orders
test size-least-both-orders {the least of two unequal values in both orders} -body {
    list [aroset::size::least {ss_cold 52.1 tt 64.0}] [aroset::size::least {tt 64.0 ss_cold 52.1}]
} -result {{ss_cold 52.1} {ss_cold 52.1}}

test size-greatest-both-orders {the greatest of two unequal values in both orders} -body {
    list [aroset::solve::worst {a 1 b 2}] [aroset::solve::worst {b 2 a 1}]
} -result {{b 2} {b 2}}

test size-budget-largest-both-orders {the largest contributor of a budget in both orders} -body {
    set one [aroset::size::budget {M3 {weight 4 sigma 0.001} R2 {weight 1 sigma 0.002}}]
    set two [aroset::size::budget {R2 {weight 1 sigma 0.002} M3 {weight 4 sigma 0.001}}]
    list [lindex [aroset::solve::worst [dict get $one shares]] 0] [lindex [aroset::solve::worst [dict get $two shares]] 0] \
        [format %.6f [dict get $one total]]
} -result {M3 M3 0.004472}

test size-budget-garbled {a term without a sigma fails} -body {
    aroset::size::budget {M3 {weight 4}}
} -returnCodes error -match glob -result {budget: M3 has no number for sigma}

# line budget: signed sum, shares of the magnitudes, the largest in both orders
test size-line-largest-both-orders {the largest line contributor by magnitude in both orders} -body {
    set one [aroset::size::line_budget {M4 0.0015 Mp/M2 -0.003}]
    set two [aroset::size::line_budget {Mp/M2 -0.003 M4 0.0015}]
    list [dict get $one largest] [dict get $two largest] [format %.4f [dict get $one total]] \
        [format %.4f [dict get $two shares M4]]
} -result {Mp/M2 Mp/M2 -0.0015 0.3333}

test size-line-garbled {a sensitivity that is no number fails and names its term} -body {
    aroset::size::line_budget {M4 0.0015 M1/M2 high}
} -returnCodes error -match glob -result {line budget: M1/M2 has no number for its sensitivity*}

test size-line-missing {a term without a sensitivity fails} -body {
    aroset::size::line_budget {M4 0.0015 M1/M2}
} -returnCodes error -match glob -result {line budget: the terms are not NAME SENSITIVITY pairs*}

test size-line-empty {no terms fail} -body {
    aroset::size::line_budget {}
} -returnCodes error -result {line budget: no terms}

test size-line-past-aim {an estimate just past the aim of 0.5 %/V is refused with its corner and largest contributor} -body {
    aroset::size::check_line ss_cold 0.005001 M4 0.005
} -returnCodes error -result {line sensitivity at ss_cold: the estimate of +0.5001 %/V is not below the aim of 0.5000 %/V (largest contributor M4)}

test size-line-past-aim-negative {a negative estimate just past the aim is refused too} -body {
    aroset::size::check_line tt -0.005001 Mc/M5 0.005
} -returnCodes error -match glob -result {*estimate of -0.5001 %/V is not below*}

test size-line-inside-aim {an estimate just inside the aim is taken} -body {
    aroset::size::check_line tt 0.004999 M4 0.005
} -result {}

test size-line-limit {the aim's limit is the max of the line sensitivity row, in %/V} -body {
    aroset::size::limit_max signoff/betaref.limits.toml line_sensitivity %/V
} -result 1

test size-line-limit-missing {a limits file without the row fails} -body {
    aroset::size::limit_max [write no_line.toml "\[\[spec\]\]\nname = \"drift\"\nmax = 100\nunit = \"ppm/C\"\n"] line_sensitivity %/V
} -returnCodes error -match glob -result {*no_line.toml: no \[\[spec\]\] row line_sensitivity}

test size-line-limit-garbled {a max that is no number fails with its row} -body {
    aroset::size::limit_max [write bad_line.toml "\[\[spec\]\]\nname = \"line_sensitivity\"\nmax = \"one\"\nunit = \"%/V\"\n"] line_sensitivity %/V
} -returnCodes error -match glob -result {*bad_line.toml: the row line_sensitivity: max is not a number: one}

test size-line-limit-unit {a row in another unit fails} -body {
    aroset::size::limit_max [write unit_line.toml "\[\[spec\]\]\nname = \"line_sensitivity\"\nmax = 10\nunit = \"mV/V\"\n"] line_sensitivity %/V
} -returnCodes error -match glob -result {*unit_line.toml: the row line_sensitivity is in mV/V, not %/V}

# offset budget from the mismatch fits
set offset_fits {nfet_g5v0d10v5 {a_fit 8e-3} pfet_g5v0d10v5 {a_fit 12e-3}}

test size-offset-budget-both-orders {the larger of two unequal offset parts in both orders} -body {
    set pair {model nfet_g5v0d10v5 area 128 weight 1}
    set load {model pfet_g5v0d10v5 area 72 weight 0.25}
    set one [aroset::size::offset_budget [dict create pair $pair load $load] $offset_fits]
    set two [aroset::size::offset_budget [dict create load $load pair $pair] $offset_fits]
    list [dict get $one largest] [dict get $two largest] [format %.4f [expr {[dict get $one total] * 1e3}]] \
        [format %.2f [dict get $two shares pair]]
} -result {pair pair 1.1180 0.80}

test size-offset-budget-load-largest {a load with the larger part is picked in both orders} -body {
    set pair {model nfet_g5v0d10v5 area 128 weight 1}
    set load {model pfet_g5v0d10v5 area 72 weight 2}
    list [dict get [aroset::size::offset_budget [dict create pair $pair load $load] $offset_fits] largest] \
        [dict get [aroset::size::offset_budget [dict create load $load pair $pair] $offset_fits] largest]
} -result {load load}

test size-offset-budget-no-fit {a device whose model has no mismatch coefficient fails with the device and model} -body {
    aroset::size::offset_budget {pair {model nfet_03v3_nvt area 60 weight 1}} $offset_fits
} -returnCodes error -result {offset budget: pair is a nfet_03v3_nvt, which has no mismatch coefficient}

test size-offset-budget-garbled {an area that is no number fails} -body {
    aroset::size::offset_budget {pair {model nfet_g5v0d10v5 area big weight 1}} $offset_fits
} -returnCodes error -result {offset budget: pair has no area above zero}

test size-offset-budget-empty {no terms fail} -body {
    aroset::size::offset_budget {} $offset_fits
} -returnCodes error -result {offset budget: no terms}

test size-committed-line {the committed report's line estimate at every corner is below half the limit} -body {
    set text [aroset::read_text designs/betaref/sizing.md]
    if {![regexp {\n## Line sensitivity\n(.*?)(?:\n## |$)} $text -> section]} {
        error "no line sensitivity section in designs/betaref/sizing.md"
    }
    set values {}
    foreach {all corner value} [regexp -all -inline -line {^\| (\S+) \| [0-9.]+ \| ([-+][0-9.]+) \| \S+ \|$} $section] {
        dict set values $corner $value
    }
    set failed {}
    foreach corner [aroset::size::limit_corners signoff/betaref.limits.toml] {
        set name [lindex $corner 0]
        if {![dict exists $values $name] || abs([dict get $values $name]) >= 0.5} {
            lappend failed $name
        }
    }
    set failed
} -result {}

# range check, a case just past each bound
set inside {tail 0.100 tail_min 0.080 out 1.000 vdd 2.7 headroom 0.1 pair_vdsat 0.05 load_vdsat 0.2}
test size-range-inside {a corner inside every bound passes} -body {
    aroset::size::range_failures ss_cold $inside
} -result {}

test size-range-tail {a tail just under 4 VT fails} -body {
    aroset::size::range_failures ss_cold [dict replace $inside tail 0.0799]
} -match glob -result {*tail has 80 mV, under 80 mV*}

test size-range-low-output {an output just under the pair's source plus vdsat and headroom fails} -body {
    aroset::size::range_failures ss_cold [dict replace $inside out 0.2499]
} -match glob -result {*within 150 mV of the pair's source*}

test size-range-high-output {an output just over VDD less the load's vdsat and headroom fails} -body {
    aroset::size::range_failures ff_hot [dict replace $inside out 2.4001]
} -match glob -result {*leaves the load 300 mV*}

# offset and copy sums against hand numbers
test size-offset-hand {the pair term is sqrt(2) A / sqrt(WL), the load term scaled by the gm ratio} -body {
    set estimate [aroset::size::offset {nfet {a_fit 8e-3} pfet {a_fit 12e-3}} nfet 128 pfet 72 0.5]
    list [format %.4f [expr {[dict get $estimate pair] * 1e3}]] [format %.4f [expr {[dict get $estimate load] * 1e3}]] \
        [format %.4f [expr {[dict get $estimate sigma] * 1e3}]] [format %.2f [dict get $estimate share]]
} -result {1.0000 1.0000 1.4142 0.50}

test size-offset-quarter {a pair of a quarter of the area doubles the pair term} -body {
    set fits {nfet {a_fit 8.185e-3} pfet {a_fit 12.35e-3}}
    set full [aroset::size::offset $fits nfet 119.7 pfet 67.2 0.16]
    set quarter [aroset::size::offset $fits nfet 29.925 pfet 67.2 0.16]
    format %.3f [expr {[dict get $quarter pair] / [dict get $full pair]}]
} -result {2.000}

test size-offset-garbled {an area of zero fails} -body {
    aroset::size::offset {nfet {a_fit 8e-3} pfet {a_fit 12e-3}} nfet 0 pfet 72 0.5
} -returnCodes error -match glob -result {offset budget: pair has no area above zero}

test size-offset-no-fit {a load model without a mismatch coefficient fails} -body {
    aroset::size::offset {nfet {a_fit 8e-3}} nfet 128 pfet 72 0.5
} -returnCodes error -match glob -result {offset budget: load is a pfet, which has no mismatch coefficient}

test size-committed-quarter {the committed report's estimate for a quartered pair is at least 20 % over 1.5 mV} -body {
    set text [aroset::read_text designs/betaref/sizing.md]
    if {![regexp {quartered the estimate is ([0-9.]+) mV} $text -> value]} {
        error "no quartered estimate in designs/betaref/sizing.md"
    }
    expr {$value >= 1.8}
} -result 1

test size-copy-undegenerated {without segments the copy error is gm/ID sqrt(2) A / sqrt(WL)} -body {
    format %.5f [aroset::size::copy_error 10 1e-7 12e-3 80 0 110e3 0.0474 24.15]
} -result [format %.5f [expr {10 * sqrt(2) * 12e-3 / sqrt(80)}]]

# with the input pole at the one-pole crossing the loop crosses at 0.786 of it, so 90 - atan(0.786) = 51.8 degrees
test size-margin-single-pole {with far poles the margin is 90 degrees, with the input pole at the one-pole crossing 52} -body {
    set far [aroset::size::phase_margin 1e-6 1 1e-12 1 1e-18 1 1e-18]
    set equal [aroset::size::phase_margin 1e-6 1 1e-12 1e6 1e-12 1 1e-18]
    list [format %.1f [dict get $far margin]] [format %.0f [dict get $equal margin]]
} -result {90.0 52}

# loop model: vr1 carries the pair's gates and Msn's
set loop_op {v_two_10_a 2.0 v_two_10_b 1.99 gm_pair_1_2 1e-7 cgg_cap_10 1e-12 cgg_two_10 1e-13 cgg_pair_1_2 1e-13
    cgg_msn 5e-14 v_load_a 1.5 v_load_b 1.49 cgg_load 5e-14}
test size-loop-input-pole {the pole at vr1 is R1 against both pair sides' gates and Msn's gate} -body {
    set loop [aroset::size::loop_margin $loop_op {i2 1e-7 segment_ohms 1e5 side 2.5e-8} 4 1 2 10 10 10]
    list [format %.1f [expr {[dict get $loop input_hz] / 1e3}]] [format %.0f [expr {([dict get $loop c_pair] + [dict get $loop c_msn]) * 1e15}]] \
        [format %.2f [expr {[dict get $loop c_out] * 1e12}]]
} -result {636.6 250 4.30}

test size-loop-no-msn {a device run without Msn's gate fails} -body {
    aroset::size::loop_margin [dict remove $loop_op cgg_msn] {i2 1e-7 segment_ohms 1e5 side 2.5e-8} 4 1 2 10 10 10
} -returnCodes error -result {loop: the device run printed no cgg_msn}

# start-up estimate: 0.1 us kick, 18 us pull-down, 15.9 us ln(12) settling
test size-startup-hand {the three terms of the start-up estimate against hand numbers} -body {
    set estimate [aroset::size::startup_estimate {cgg_one_10 1e-13 i_kick 3e-6 v_two_10_a 2.1} {vdd 3.3 i1 1e-7} \
        {c_out 4.5e-12 ugf_hz 1e4} 10 10 3 0.12]
    lmap key {kick_us pulldown_us tau_us settle_us total_us} {format %.2f [dict get $estimate $key]}
} -result {0.10 18.00 15.92 39.55 57.65}

# release error: vr1 two n VT below vgn, 20 % of I2 and, with I1 = I2, 10 % of VREF
test size-release-hand {the release error from the trip of Msn against hand numbers} -body {
    set release [aroset::size::release_error [dict create n_vt 0.05 i_pullup [expr {1e-7 * exp(-2)}] i_msn 1e-7 vgs3 0.5 i1 1e-7 i2 1e-7]]
    lmap key {offset ctat vref} {format %.4f [dict get $release $key]}
} -result {-0.1000 0.2000 0.1000}

test size-release-missing {a release error without Msn's current fails} -body {
    aroset::size::release_error {n_vt 0.05 i_pullup 1e-8 vgs3 0.5 i1 1e-7 i2 1e-7}
} -returnCodes error -result {release error: no i_msn above zero}

test size-release-inside {a release error just inside the bound of 12 % is taken, the worst picked in both orders} -body {
    list [aroset::size::check_release {ss_cold 0.05 ss_cold_at_125 0.1199} 0.12] \
        [aroset::size::check_release {ss_cold_at_125 0.1199 ss_cold 0.05} 0.12]
} -result {{ss_cold_at_125 0.1199} {ss_cold_at_125 0.1199}}

test size-release-past {a release error just past the bound is refused with its case, in both orders} -body {
    set messages {}
    foreach errors {{ss_cold 0.05 ss_cold_at_125 0.1201} {ss_cold_at_125 0.1201 ss_cold 0.05}} {
        catch {aroset::size::check_release $errors 0.12} message
        lappend messages $message
    }
    set messages
} -result [lrepeat 2 {the loop sense releases with 12.0 % of VREF left at ss_cold_at_125, over the bound of 12.0 % (release_error_max)}]

test size-release-garbled {a release error that is no number fails} -body {
    aroset::size::check_release {ss_cold low} 0.12
} -returnCodes error -result {release error at ss_cold: "low" is not a number}

# load check of the start-up sink at ss, 125 C, 2.7 V: half the tail 76.7 nA and Mvdn 116.6 nA against two M3 units
test size-load-inside {half the tail and the vda pull-down just inside the sink's current are taken} -body {
    set checked [aroset::size::check_load {ss_hot_low_res {tail 153.4e-9 mvdn 116.6e-9 sink 193.4e-9 load 86.1e-9}}]
    format %.1f [expr {[dict get $checked ss_hot_low_res boost] * 1e9}]
} -result 193.3

test size-load-past {half the tail and the vda pull-down just past the sink's current are refused with the figures} -body {
    aroset::size::check_load {ss_cold {tail 69.6e-9 mvdn 53.9e-9 sink 140.0e-9 load 127.2e-9} ss_hot_low_res {tail 153.4e-9 mvdn 116.6e-9 sink 193.2e-9 load 86.1e-9}}
} -returnCodes error -result {load check of the start-up sink: ss_hot_low_res: half the tail 76.7 nA and the vda pull-down 116.6 nA make 193.3 nA, which the load sources into vout against the sink's 193.2 nA}

test size-load-order {the failing corner is named whichever comes first} -body {
    aroset::size::check_load {ss_hot_low_res {tail 153.4e-9 mvdn 116.6e-9 sink 193.2e-9 load 86.1e-9} ss_cold {tail 69.6e-9 mvdn 53.9e-9 sink 140.0e-9 load 127.2e-9}}
} -returnCodes error -result {load check of the start-up sink: ss_hot_low_res: half the tail 76.7 nA and the vda pull-down 116.6 nA make 193.3 nA, which the load sources into vout against the sink's 193.2 nA}

test size-load-no-sink {a corner without the sink's current fails} -body {
    aroset::size::check_load {ss_hot_low_res {tail 153.4e-9 mvdn 116.6e-9 load 86.1e-9}}
} -returnCodes error -result {load check at ss_hot_low_res: no figure sink}

test size-load-missing {a corner without the vda pull-down fails} -body {
    aroset::size::check_load {ss_hot_low_res {tail 153.4e-9 sink 193.4e-9 load 86.1e-9}}
} -returnCodes error -result {load check at ss_hot_low_res: no figure mvdn}

test size-load-garbled {a load current that is no number fails} -body {
    aroset::size::check_load {ss_hot_low_res {tail 153.4e-9 mvdn 116.6e-9 sink 193.4e-9 load high}}
} -returnCodes error -result {load check at ss_hot_low_res: load is no current: "high"}

test size-load-empty {no corner to check fails} -body {
    aroset::size::check_load {}
} -returnCodes error -result {load check: no corner to judge}

# bad inputs
test size-missing-tables {a folder without tables stops the step} -body {
    file mkdir [file join $scratch empty]
    aroset::size::size betaref [options --tables [file join $scratch empty]]
} -returnCodes error -match glob -result {*no manifest*}

test size-garbled-design {a broken entry of the design file is reported with its file and line} -body {
    set text [aroset::read_text designs/betaref/design.tcl]
    regsub -line {^    margin 1.3$} $text "    margin 1.3 1.4" text
    aroset::size::size betaref [options --design [write design_garbled.tcl $text]]
} -returnCodes error -match glob -result {*design_garbled.tcl:*}

test size-spares-garbled {cap_spares that is no count of units is refused with the design file named} -body {
    set text [aroset::read_text designs/betaref/design.tcl]
    if {[regsub {\mcap_spares 1\M} $text {cap_spares -1} text] != 1} {
        aroset::fail "designs/betaref/design.tcl has no cap_spares 1"
    }
    aroset::size::size betaref [options --design [write design_spares.tcl $text]]
} -returnCodes error -match glob -result {*design_spares.tcl*cap_spares is "-1", not a count of units*}

test size-outside-bin {a size just outside its bin is refused with the device named} -body {
    aroset::size::check_device sky130A pair {model nfet_03v3_nvt w 66.5 l 0.91} choices
} -returnCodes error -match glob -result {*nfet_03v3_nvt W = 66.5 um, L = 0.91 um is in no model bin*}

test size-inside-bin {the longest nfet_03v3_nvt of its bins is taken} -body {
    aroset::size::check_device sky130A pair {model nfet_03v3_nvt w 66.5 l 0.9} choices
} -result {}

test size-alpha-refused {alpha1 other than one is refused with its line} -body {
    set text [aroset::read_text designs/betaref/design.tcl]
    regsub -line {^    alpha1 \{1 1\}$} $text "    alpha1 {1 3}" text
    aroset::size::size betaref [options --design [write design_alpha.tcl $text]]
} -returnCodes error -match glob -result {*design_alpha.tcl:*alpha1 and alpha2 must be {1 1}*}

test size-release-bound-band {a release bound at the 1 % band is refused with its line} -body {
    set text [aroset::read_text designs/betaref/design.tcl]
    if {![regsub -line {^    release_error_max \S+$} $text "    release_error_max 0.01" text]} {
        error "designs/betaref/design.tcl has no release_error_max"
    }
    aroset::size::size betaref [options --design [write design_release.tcl $text]]
} -returnCodes error -match glob -result {*design_release.tcl:*release_error_max must lie above the 1 % band}

test size-startup-case-missing {a limits file without a start-up case's corner is refused} -body {
    set text [aroset::read_text signoff/betaref.limits.toml]
    if {![regsub {\[\[corner\]\]\nname = "ff_cold_high_res"\n} $text "\[\[corner\]\]\nname = \"ff_cold\"\n" text]} {
        error "signoff/betaref.limits.toml has no corner ff_cold_high_res"
    }
    aroset::size::size betaref [options --limits [write no_case.toml $text]]
} -returnCodes error -match glob -result {the start-up case ff_cold_high_res is no corner of *no_case.toml}

# moved here from solve_paper.test, which must run with nothing built
test size-runs-after-recompute {aroset size betaref runs when the paper recompute holds} -body {
    set output [exec [info nameofexecutable] bin/aroset size betaref --out build/tests/size/after_recompute \
        --runs build/tests/size/after_recompute_runs --jobs 2]
    regexp {wrote build/tests/size/after_recompute/sizing.tcl} $output
} -result 1

cleanupTests
