# aroset tune on hand-made curves, currents and files
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aroset
cd $root

set scratch [file join $root build tests tune]
file delete -force $scratch
file mkdir $scratch

proc write {name text} {
    set path [file join $::scratch $name]
    aroset::write_files [dict create $path $text]
    return $path
}

set committed_tune [file join $root designs betaref tune.tsv]
testConstraint committedTune [file isfile $committed_tune]

# quadratic
test tune-quadratic-hand {through 1 + x + x^2 at 0, 1 and 2 the value at 3 is 13} -body {
    format %.9f [aroset::tune::quadratic {{0 1} {1 3} {2 7}} 3]
} -result 13.000000000

test tune-quadratic-order {the order of the three points does not matter} -body {
    format %.9f [aroset::tune::quadratic {{15 7} {0 1} {8 3}} 4]
} -result [format %.9f [aroset::tune::quadratic {{0 1} {8 3} {15 7}} 4]]

test tune-quadratic-equal-x {two points at the same x fail} -body {
    aroset::tune::quadratic {{0 1} {0 3} {2 7}} 1
} -returnCodes error -result {quadratic: the points 0, 0 and 2 are not distinct}

# drift at every code
# VREF(T) bows by 0.4 uV/C^2 about 27 C, and its slope of 30 uV/C falls by 4 uV/C a code.
# The bow puts the least VREF inside the range, near 10 C at code 4.
proc vref {code t} {
    expr {0.6 + 4e-7 * ($t - 27) ** 2 + ($t - 27) * (3e-5 - 4e-6 * $code)}
}
set temperatures {}
for {set t -40} {$t <= 125} {incr t 5} {
    lappend temperatures $t
}
set curves {}
foreach code {0 8 15} {
    dict set curves $code [lmap t $temperatures {vref $code $t}]
}

proc box_by_hand {values span} {
    set sorted [lsort -real $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    return [expr {([lindex $sorted end] - [lindex $sorted 0]) / $mean / $span * 1e6}]
}

test tune-code-drifts-hand {the curve at code 4 interpolated from codes 0, 8 and 15 gives the hand box drift} -body {
    set drifts [aroset::tune::code_drifts $temperatures $curves 4]
    lassign [dict get $drifts 4] drift simulated
    list [format %.4f $drift] $simulated
} -result [list [format %.4f [box_by_hand [lmap t $temperatures {vref 4 $t}] 165]] 0]

test tune-code-drifts-simulated {all 16 codes come back, codes 0, 8 and 15 marked simulated} -body {
    set drifts [aroset::tune::code_drifts $temperatures $curves 4]
    list [dict keys $drifts] [lmap code [dict keys $drifts] {lindex [dict get $drifts $code] 1}] \
        [format %.4f [lindex [dict get $drifts 15] 0]]
} -result [list {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {1 0 0 0 0 0 0 0 1 0 0 0 0 0 0 1} \
    [format %.4f [box_by_hand [lmap t $temperatures {vref 15 $t}] 165]]]

test tune-code-drifts-two-codes {curves at two codes fail} -body {
    aroset::tune::code_drifts $temperatures [dict remove $curves 8] 4
} -returnCodes error -result {code drifts: curves at 2 codes, and three are needed}

# the rule
set rule {typical 8 gain 40 idd_tt 1e-6 top 15 bits 4}
set step 1e-4

test tune-rule-bounds {15 bounds that rise} -body {
    set bounds [aroset::tune::rule_bounds $rule]
    list [llength $bounds] [expr {[lsort -real $bounds] eq $bounds}] [llength [lsort -unique -real $bounds]]
} -result {15 1 15}

test tune-rule-code-at-bounds {just below bound K the code is K - 1 and just above it is K} -body {
    set wrong {}
    set code 0
    foreach bound [aroset::tune::rule_bounds $rule] {
        incr code
        set below [aroset::tune::rule_code $rule [expr {$bound * (1 - $step)}]]
        set above [aroset::tune::rule_code $rule [expr {$bound * (1 + $step)}]]
        if {$below != $code - 1 || $above != $code} {
            lappend wrong [list $code $below $above]
        }
    }
    set wrong
} -result {}

test tune-rule-code-typical {the typical current takes the typical code} -body {
    aroset::tune::rule_code $rule 1e-6
} -result 8

test tune-rule-code-clamp {a current far below takes code 0, far above the top code} -body {
    list [aroset::tune::rule_code $rule 1e-9] [aroset::tune::rule_code $rule 1e-3]
} -result {0 15}

# One case drifting DRIFT at code 8 and 99 ppm/C at its neighbours
proc entry {idd drift} {
    dict create idd $idd vref 0.6 drifts [dict create 7 99.0 8 $drift 9 99.0]
}

test tune-rule-worst-corners {the worse of two corners is picked, in both orders} -body {
    set one [dict create ss [dict create flat [entry 1e-6 12.5]] ff [dict create flat [entry 1e-6 30.25]]]
    set two [dict create ff [dict create flat [entry 1e-6 30.25]] ss [dict create flat [entry 1e-6 12.5]]]
    list [aroset::tune::rule_worst $one $rule] [aroset::tune::rule_worst $two $rule]
} -result {{{ff flat} 30.25} {{ff flat} 30.25}}

test tune-rule-worst-cases {the worse of two cases of one corner is picked, in both orders} -body {
    set one [dict create tt [dict create flat [entry 1e-6 12.5] stated [entry 1e-6 30.25]]]
    set two [dict create tt [dict create stated [entry 1e-6 30.25] flat [entry 1e-6 12.5]]]
    list [aroset::tune::rule_worst $one $rule] [aroset::tune::rule_worst $two $rule]
} -result {{{tt stated} 30.25} {{tt stated} 30.25}}

test tune-rule-worst-own-current {each case takes the code of its own current} -body {
    set data [dict create tt [dict create flat [entry 1e-6 12.5] stated [entry 0.97e-6 12.5]]]
    aroset::tune::rule_worst $data $rule
} -result {{tt stated} 99.0}

# the fit
# Corners a, tt and b draw 0.9, 1.0 and 1.1 uA and drift least at codes 4, 8 and 12, rising by 3 ppm/C for
# each code away. The stated case draws 0.1 % more current and drifts 1 ppm/C more.
proc corner_data {idd best} {
    set flat {}
    set stated {}
    for {set code 0} {$code <= 15} {incr code} {
        dict set flat $code [expr {10.0 + 3 * abs($code - $best)}]
        dict set stated $code [expr {11.0 + 3 * abs($code - $best)}]
    }
    dict create flat [dict create idd $idd vref 0.6 drifts $flat] \
        stated [dict create idd [expr {$idd * 1.001}] vref 0.6 drifts $stated]
}
set fit_data [dict create tt [corner_data 1.0e-6 8] a [corner_data 0.9e-6 4] b [corner_data 1.1e-6 12]]

test tune-fit-rule-best-codes {the fitted rule gives every corner and case its best code} -body {
    set fit [aroset::tune::fit_rule $fit_data 4]
    set fitted [dict get $fit rule]
    set codes {}
    dict for {corner cases} $fit_data {
        dict for {case one} $cases {
            lappend codes $corner $case [aroset::tune::rule_code $fitted [dict get $one idd]]
        }
    }
    list $codes [dict get $fitted typical] [format %.2f [lindex [dict get $fit worst] 1]]
} -result {{tt flat 8 tt stated 8 a flat 4 a stated 4 b flat 12 b stated 12} 8 11.00}

test tune-fit-rule-range {the fitted rule runs from half to twice the typical current} -body {
    set fitted [dict get [aroset::tune::fit_rule $fit_data 4] rule]
    list [format %.3g [dict get $fitted low]] [format %.3g [dict get $fitted high]] [dict get $fitted top] [dict get $fitted bits]
} -result {5e-07 2e-06 15 4}

test tune-fit-rule-no-tt {data without tt fail} -body {
    aroset::tune::fit_rule [dict remove $fit_data tt] 4
} -returnCodes error -result {the rule needs the typical corner tt}

# tune file
set columns [join {candidate unit_w unit_l rs r1 r2 corner case code tc_ppm simulated idd_ua vref_v} \t]
set good_rows [join [list \
    [join {w10_l5_rs12_r1_40 10 5 12 40 25 tt flat 0 40.00 1 1.00000 0.60000} \t] \
    [join {w10_l5_rs12_r1_40 10 5 12 40 25 tt flat 1 35.50 0 1.00000 0.60000} \t] \
    [join {w10_l5_rs12_r1_40 10 5 12 40 25 ss stated 0 51.25 1 0.80000 0.59000} \t]] \n]

test tune-read-missing {a missing tune file fails} -body {
    aroset::tune::read [file join $scratch none.tsv]
} -returnCodes error -match glob -result {*none.tsv: no such tune file*}

test tune-read-no-command {a file without its generated-by line fails on line 1} -body {
    aroset::tune::read [write no_command.tsv "$columns\n$good_rows\n"]
} -returnCodes error -match glob -result {*no_command.tsv:1: no line naming the command*}

test tune-read-header {a file with two columns swapped in its header fails on line 2} -body {
    set swapped [join [lreplace [split $columns \t] 0 1 unit_w candidate] \t]
    aroset::tune::read [write header.tsv "# generated by tests/tune.test\n$swapped\n$good_rows\n"]
} -returnCodes error -match glob -result {*header.tsv:2: the header is not*}

test tune-read-not-number {a field that is no number fails with its line and column} -body {
    set bad [join {w10_l5_rs12_r1_40 10 5 12 40 25 tt flat 2 hot 0 1.00000 0.60000} \t]
    aroset::tune::read [write not_number.tsv "# generated by tests/tune.test\n$columns\n$good_rows\n$bad\n"]
} -returnCodes error -match glob -result {*not_number.tsv:6: tc_ppm is "hot", not a number}

test tune-read-hand {a good hand-made file reads back with the current in A} -body {
    set tuned [aroset::tune::read [write good.tsv "# generated by tests/tune.test\n$columns\n$good_rows\n"]]
    set one [dict get $tuned w10_l5_rs12_r1_40]
    list [dict keys $tuned] [dict get $one sizing r1] [dict get $one corners tt flat drifts] \
        [format %.3g [dict get $one corners ss stated idd]]
} -result {w10_l5_rs12_r1_40 40 {0 40.00 1 35.50} 8e-07}

test tune-read-committed-if-present {the committed tune file reads (skipped while designs/betaref/tune.tsv is absent)} -constraints committedTune -body {
    set tuned [aroset::tune::read $committed_tune]
    set corners [dict get [lindex [dict values $tuned] 0] corners]
    list [expr {[dict size $tuned] > 0}] [dict exists $corners tt flat idd]
} -result {1 1}

# rule constants for the benches
# The names that benches/trim_pick.ctl checks for, less the current that the step sets itself
proc pick_names {} {
    set names {}
    foreach {all name} [regexp -all -inline {\$\?&(trim_\w+)} [aroset::read_text benches/trim_pick.ctl]] {
        if {$name ne "trim_idd_ua" && $name ni $names} {
            lappend names $name
        }
    }
    return $names
}

proc constants {text} {
    set result {}
    foreach {all name value} [regexp -all -inline -line {^let\s+(trim_\w+)\s*=\s*(\S+)\s*$} $text] {
        dict set result $name $value
    }
    if {[regexp -line {^compose\s+trim_bounds_ua\s+values\s+(.+)$} $text -> values]} {
        dict set result trim_bounds_ua [regexp -all -inline {\S+} $values]
    }
    return $result
}

test tune-rule-text-names {the rule text sets every constant that trim_pick.ctl reads, inside .control} -body {
    set text [aroset::tune::rule_text [dict merge $rule {low 0.5e-6 high 2e-6}] "aroset size betaref"]
    set lines [split [string trimright $text \n] \n]
    list [lsort [dict keys [constants $text]]] [string index [lindex $lines 0] 0] \
        [lsearch -exact $lines .control] [lindex $lines end]
} -result [list [lsort [pick_names]] * 2 .endc]

test tune-rule-text-values {the rule text holds the rule's bits, codes, range and 15 rising bounds} -body {
    set values [constants [aroset::tune::rule_text [dict merge $rule {low 0.5e-6 high 2e-6}] "aroset size betaref"]]
    set bounds [dict get $values trim_bounds_ua]
    set chain [list [dict get $values trim_low_ua] {*}$bounds [dict get $values trim_high_ua]]
    set rising 1
    foreach below [lrange $chain 0 end-1] above [lrange $chain 1 end] {
        if {!($above > $below)} {
            set rising 0
        }
    }
    list [dict get $values trim_bits] [dict get $values trim_measure] [dict get $values trim_typical] \
        [dict get $values trim_low_ua] [dict get $values trim_high_ua] [llength $bounds] $rising \
        [lindex $bounds 7]
} -result [list 4 8 8 0.50000 2.00000 15 1 [format %.5f [expr {exp(-0.5 / 40)}]]]

test tune-rule-text-three-bits {three bits give 7 bounds and measure at code 4} -body {
    set three {typical 3 gain 40 idd_tt 1e-6 top 7 bits 3 low 0.5e-6 high 2e-6}
    set values [constants [aroset::tune::rule_text $three "aroset size betaref"]]
    list [dict get $values trim_bits] [dict get $values trim_measure] [llength [dict get $values trim_bounds_ua]]
} -result {3 4 7}

cleanupTests
