# aroset search on hand-made rows, corners and files
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aroset
cd $root

set scratch [file join $root build tests search]
file delete -force $scratch
file mkdir $scratch

proc write {name text} {
    set path [file join $::scratch $name]
    aroset::write_files [dict create $path $text]
    return $path
}

# The committed design with its drift_search line replaced, loaded as the search reads it
proc design_with {name space} {
    set text [aroset::read_text designs/betaref/design.tcl]
    if {![regsub -line {^    drift_search .*$} $text "    drift_search [list $space]" text]} {
        error "designs/betaref/design.tcl has no drift_search line"
    }
    return [aroset::dictfile::load [write $name $text] design]
}

proc row {name status trimmed} {
    return [dict create name $name status $status trimmed_ppm $trimmed]
}

# One corner at -40 and 125 C, whose VREF goes as vrs + vgs3 Rs/R1 at unit copy ratios
proc corner {vrs vgs3} {
    return [dict create temperatures {-40 125} vrs $vrs vgs3 $vgs3]
}

# the better of two
test search-better-ok-first {an ok row beats a refused one of less drift, in both orders} -body {
    set ok [row ok ok 80.0]
    set refused [row refused {R1 over 50 segments} 60.0]
    list [dict get [aroset::search::better $ok $refused] name] [dict get [aroset::search::better $refused $ok] name]
} -result {ok ok}

test search-better-less-drift {of two ok rows the lower trimmed drift wins, in both orders} -body {
    set low [row low ok 73.80]
    set high [row high ok 74.51]
    list [dict get [aroset::search::better $low $high] name] [dict get [aroset::search::better $high $low] name]
} -result {low low}

test search-better-refused-less-drift {of two refused rows the lower trimmed drift wins, in both orders} -body {
    set low [row low {trim step 1.04 % over 1.00 %} 70.0]
    set high [row high {R1 over 50 segments} 71.0]
    list [dict get [aroset::search::better $low $high] name] [dict get [aroset::search::better $high $low] name]
} -result {low low}

test search-better-tie {on equal drift the first row is kept} -body {
    list [dict get [aroset::search::better [row a ok 75.0] [row b ok 75.00]] name] \
        [dict get [aroset::search::better [row b ok 75.00] [row a ok 75.0]] name]
} -result {a b}

test search-ranked-scrambled {three rows given out of order come back best first} -body {
    set rows [list [row refused {R1 over 50 segments} 50.0] [row worse ok 90.0] [row best ok 74.9]]
    lmap one [aroset::search::ranked $rows] {dict get $one name}
} -result {best worse refused}

test search-ranked-every-order {every order of the three rows ranks the same} -body {
    set rows [list [row refused {R1 over 50 segments} 50.0] [row worse ok 90.0] [row best ok 74.9]]
    set orders {}
    foreach order {{0 1 2} {0 2 1} {1 0 2} {1 2 0} {2 0 1} {2 1 0}} {
        set ranked [aroset::search::ranked [lmap index $order {lindex $rows $index}]]
        lappend orders [join [lmap one $ranked {dict get $one name}] ,]
    }
    lsort -unique $orders
} -result {best,worse,refused}

# box drift and worst corner
# At R1/Rs = 2 VREF is 0.600, 0.606 and 0.603 V over 100 C, so 0.006 / 0.603 / 100 C
test search-box-drift-hand {the box drift of one corner is max less min over the mean and the span} -body {
    set one [dict create temperatures {-40 10 60} vrs {0.2 0.21 0.2} vgs3 {0.8 0.792 0.806}]
    format %.3f [aroset::solve::ratio_drift $one 1.0 1.0 2.0]
} -result [format %.3f [expr {(0.606 - 0.600) / 0.603 / 100 * 1e6}]]

# Rs 10, R1 40 and four bits span R1/Rs from 4.375 at code 0 down to 4.0 at code 15. Over that span tt drifts
# more than ss, and both drift least at code 0, where tt reads 0.2829 V at -40 C and 0.27 V at 125 C.
set tt_corner [corner {0.10 0.11} {0.80 0.70}]
set ss_corner [corner {0.10 0.12} {0.80 0.70}]
set tt_drift [format %.2f [expr {(0.10 + 0.8 / 4.375 - 0.11 - 0.7 / 4.375) \
    / ((0.10 + 0.8 / 4.375 + 0.11 + 0.7 / 4.375) / 2) / 165 * 1e6}]]

test search-trimmed-hand {the trimmed drift of one corner is the hand value at code 0} -body {
    lassign [aroset::search::trimmed [dict create {tt nom flat} $tt_corner] 10 40 1.0 1.0 4] drift key codes
    list [format %.2f $drift] $key $codes
} -result [list $tt_drift {tt nom flat} {nom 0}]

test search-trimmed-worst-key {of two corners at one resistor corner the worse is reported, in both orders} -body {
    set one [aroset::search::trimmed [dict create {tt nom flat} $tt_corner {ss nom flat} $ss_corner] 10 40 1.0 1.0 4]
    set two [aroset::search::trimmed [dict create {ss nom flat} $ss_corner {tt nom flat} $tt_corner] 10 40 1.0 1.0 4]
    list [lindex $one 1] [format %.2f [lindex $one 0]] [lindex $two 1] [format %.2f [lindex $two 0]]
} -result [list {tt nom flat} $tt_drift {tt nom flat} $tt_drift]

test search-trimmed-worst-res {of two resistor corners the worse is reported, in both orders} -body {
    set one [aroset::search::trimmed [dict create {ss nom flat} $ss_corner {tt high stated} $tt_corner] 10 40 1.0 1.0 4]
    set two [aroset::search::trimmed [dict create {tt high stated} $tt_corner {ss nom flat} $ss_corner] 10 40 1.0 1.0 4]
    list [lindex $one 1] [lindex $one 2] [lindex $two 1] [lindex $two 2]
} -result {{tt high stated} {nom 0 high 0} {tt high stated} {nom 0 high 0}}

# segment counts
test search-rs-four {Rs of 4 segments is refused and named} -body {
    aroset::size::check_counts 4 20 5 50
} -returnCodes error -match glob -result {Rs of 4 segments is refused*}

test search-r1-fifty-one {R1 of 51 segments is refused and named} -body {
    aroset::size::check_counts 10 51 5 50
} -returnCodes error -match glob -result {R1 of 51 segments is refused*}

test search-counts-at-limits {Rs of 5 and R1 of 50 pass} -body {
    aroset::size::check_counts 5 50 5 50
} -result {}

# search space
test search-space-committed {the committed search space passes} -body {
    set design [aroset::dictfile::load designs/betaref/design.tcl design]
    dict get [aroset::search::space $design sky130A] rs
} -result {5 14}

test search-space-long-unit {a unit 30 um long is in no bin of nfet_g5v0d10v5 and is refused} -body {
    set design [design_with long_unit.tcl {units {{w 10 l 5} {w 10 l 30}} rs {5 14} alpha_units 3 trim_bits 4 step_max 0.01 tune 3}]
    aroset::search::space $design sky130A
} -returnCodes error -match glob -result {*long_unit.tcl:*nfet_g5v0d10v5 W = 10 um, L = 30 um is in no model bin*}

test search-space-no-tune {a search space without tune is refused with its line} -body {
    set design [design_with no_tune.tcl {units {{w 10 l 5}} rs {5 14} alpha_units 3 trim_bits 4 step_max 0.01}]
    aroset::search::space $design sky130A
} -returnCodes error -match glob -result {*no_tune.tcl:*: drift_search has no tune}

test search-space-rs-not-count {an Rs bound that is no count is refused} -body {
    set design [design_with rs_garbled.tcl {units {{w 10 l 5}} rs {5 many} alpha_units 3 trim_bits 4 step_max 0.01 tune 3}]
    aroset::search::space $design sky130A
} -returnCodes error -match glob -result {*rs_garbled.tcl:*: "many" is not a count}

test search-space-rs-falling {an Rs span that falls is refused} -body {
    set design [design_with rs_falling.tcl {units {{w 10 l 5}} rs {14 5} alpha_units 3 trim_bits 4 step_max 0.01 tune 3}]
    aroset::search::space $design sky130A
} -returnCodes error -match glob -result {*rs_falling.tcl:*: rs runs from 14 down to 5}

test search-space-no-units {a search space with no unit is refused} -body {
    set design [design_with no_units.tcl {units {} rs {5 14} alpha_units 3 trim_bits 4 step_max 0.01 tune 3}]
    aroset::search::space $design sky130A
} -returnCodes error -match glob -result {*no_units.tcl:*: drift_search has no unit to search}

test search-space-step-not-number {a step_max that is no number is refused} -body {
    set design [design_with step_garbled.tcl {units {{w 10 l 5}} rs {5 14} alpha_units 3 trim_bits 4 step_max 1% tune 3}]
    aroset::search::space $design sky130A
} -returnCodes error -match glob -result {*step_garbled.tcl:*: step_max is "1%", and it must be a fraction above 0}

test search-space-one-bit {a trim of one bit, which the schematic cannot build, is refused} -body {
    set design [design_with one_bit.tcl {units {{w 10 l 5}} rs {5 14} alpha_units 3 trim_bits 1 step_max 0.01 tune 3}]
    aroset::search::space $design sky130A
} -returnCodes error -match glob -result {*one_bit.tcl:*: trim_bits is 1, and the trim needs at least two bits}

test search-space-unit-no-length {a unit without a length is refused} -body {
    set design [design_with unit_no_l.tcl {units {{w 10}} rs {5 14} alpha_units 3 trim_bits 4 step_max 0.01 tune 3}]
    aroset::search::space $design sky130A
} -returnCodes error -match glob -result {*unit_no_l.tcl:*: the unit "w 10" needs a w and an l in um}

# copy ratios and trim sections
test search-ratios-three {up to three units each copy ratio comes once, the plainest first} -body {
    set ratios [aroset::search::ratios 3]
    set values [lmap ratio $ratios {format %.6f [expr {double([lindex $ratio 0]) / [lindex $ratio 1]}]}]
    list $ratios [expr {[llength [lsort -unique $values]] == [llength $values]}]
} -result {{{1 1} {1 2} {2 1} {1 3} {3 1} {2 3} {3 2}} 1}

# The trim sections of the schematic filled from the drawn template, in segments. RTK[1:N] is N
# segments in series and RTK[N:1] is N in parallel. The template draws four bits.
proc trim_sections {} {
    set out [file join $::scratch trim]
    aroset::schematic::run betaref designs/betaref/sizing.tcl designs/betaref/design.tcl $out
    set sections {}
    foreach {all name} [regexp -all -inline {name=(RT\d+(?:\[\d+:\d+\])?) } [aroset::read_text $out/betaref.sch]] {
        if {[regexp {^RT\d+\[1:(\d+)\]$} $name -> count]} {
            lappend sections [expr {double($count)}]
        } elseif {[regexp {^RT\d+\[(\d+):1\]$} $name -> count]} {
            lappend sections [expr {1.0 / $count}]
        } else {
            lappend sections 1.0
        }
    }
    return $sections
}

test search-trim-sections {step and span of the template's four bits are its least section and their sum} -body {
    set sections [trim_sections]
    list [llength $sections] [aroset::search::trim_step 4] [aroset::search::trim_span 4] \
        [tcl::mathfunc::min {*}$sections] [tcl::mathop::+ {*}$sections]
} -result {4 0.25 3.75 0.25 3.75}

# search file
set columns [join {unit_w unit_l rs alpha1 alpha2 r1 ratio_low ratio_nom ratio_high one_ratio_ppm trimmed_ppm worst status} \t]
set good_row [join {10 5 12 1 1 40 3.1 3.2 3.3 100.0 74.0 ff/high/flat ok} \t]

test search-read-missing {a missing search file fails} -body {
    aroset::search::read [file join $scratch none.tsv]
} -returnCodes error -match glob -result {*none.tsv: no such search file*}

test search-read-no-command {a file without its generated-by line fails on line 1} -body {
    aroset::search::read [write no_command.tsv "$columns\n$good_row\n"]
} -returnCodes error -match glob -result {*no_command.tsv:1: no line naming the command*}

test search-read-header {a file with a column missing from its header fails on line 2} -body {
    aroset::search::read [write header.tsv "# generated by tests/search.test\n[join [lrange [split $columns \t] 0 end-1] \t]\n$good_row\n"]
} -returnCodes error -match glob -result {*header.tsv:2: the header is not*}

test search-read-not-number {a field that is no number fails with its line and column} -body {
    set bad [join {10 5 12 1 1 40 3.1 3.2 3.3 100.0 low ff/high/flat ok} \t]
    aroset::search::read [write not_number.tsv "# generated by tests/search.test\n$columns\n$good_row\n$bad\n"]
} -returnCodes error -match glob -result {*not_number.tsv:4: trimmed_ppm is "low", not a number}

test search-read-hand {a good hand-made file reads back as rows} -body {
    set rows [aroset::search::read [write good.tsv "# generated by tests/search.test\n$columns\n$good_row\n"]]
    list [llength $rows] [dict get [lindex $rows 0] r1] [dict get [lindex $rows 0] worst]
} -result {1 40 ff/high/flat}

test search-read-committed {the committed search file reads, ok rows first, and is in ranked order} -body {
    set rows [aroset::search::read designs/betaref/search.tsv]
    set out_of_order 0
    foreach first [lrange $rows 0 end-1] second [lrange $rows 1 end] {
        if {[aroset::search::better $first $second] ne $first} {
            incr out_of_order
        }
    }
    list [expr {[llength $rows] > 0}] [dict get [lindex $rows 0] status] $out_of_order
} -result {1 ok 0}

cleanupTests
