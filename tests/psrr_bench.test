# The PSRR bench against the DC line slope, its regulation check and its refusals
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aroset
cd $root

set scratch [file join $root build tests psrr_bench]
set netlist build/netlist/betaref.spice
set figures_named {psrr_dc_db psrr_10_db psrr_1k_db psrr_100k_db}
set unregulated "the loop is not in regulation at the operating point"
source tests/cases/bench_copy.tcl

# Replace FROM by TO in TEXT, which must hold FROM exactly COUNT times
proc edit {text from to count where} {
    set found [regsub -all -- ***=$from $text [string map {& \\& \\ \\\\} $to] text]
    if {$found != $count} {
        aroset::fail "$where holds \"$from\" $found times, not $count"
    }
    return $text
}

# line bench stepped by 0.1 V either side of 3.3 V, so that its slope is the small-signal one
proc narrow_line {} {
    set text [bench_copy line.sp]
    set text [edit $text "alterparam vdd = 2.7" "alterparam vdd = 3.2" 1 benches/line.sp]
    set text [edit $text "alterparam vdd = 3.6" "alterparam vdd = 3.4" 1 benches/line.sp]
    return [edit $text "/ 0.9" "/ 0.2" 2 benches/line.sp]
}

proc regulation_bounds {error_mv rs_mv} {
    return [edit [bench_copy psrr.sp] "abs(loop_error_mv) lt 10 and vrs_mv gt 50" \
        "abs(loop_error_mv) lt $error_mv and vrs_mv gt $rs_mv" 1 benches/psrr.sp]
}

proc without_vref {text} {
    set count [regsub -line -nocase {^(\.subckt\s+betaref\s+\S+\s+\S+\s+)VREF\s} $text {\1} text]
    if {$count != 1} {
        aroset::fail "no VREF port to take from the betaref line"
    }
    return $text
}

# The tail Mt goes with its continuation lines, so the pair is left with no current.
proc without_tail {text} {
    set lines {}
    set removed 0
    set skipping 0
    foreach line [split $text \n] {
        if {$skipping && [string index $line 0] eq "+"} {
            continue
        }
        set skipping [regexp -nocase {^XMT\s} $line]
        if {$skipping} {
            incr removed
            continue
        }
        lappend lines $line
    }
    if {$removed != 1} {
        aroset::fail "the netlist holds $removed instances XMT, not one"
    }
    return [join $lines \n]
}

# A copy of a bench at tt, 27 C and 3.3 V, the bench's own default supply
proc tt_deck {text} {
    set lines [split $text \n]
    set header [aroset::kit::header sky130A tt nom nom "psrr bench test"]
    return [join [list [lindex $lines 0] $header ".temp 27" ".option seed=1" ".include betaref.spice" {*}[lrange $lines 1 end]] \n]
}

# Runs {NAME DECK_TEXT NETLIST_TEXT ...} in folders of their own, two at a time: {NAME OUTPUT ...}.
# One failed run fails the whole call, once every run has ended.
proc run_decks {decks} {
    set runs {}
    set names {}
    foreach {name deck text} $decks {
        set folder [file join $::scratch $name]
        file delete -force $folder
        file mkdir $folder
        aroset::write_files [dict create [file join $folder run.sp] [tt_deck $deck] [file join $folder betaref.spice] $text]
        lappend runs $folder run.sp
        lappend names $name
    }
    set outputs {}
    foreach name $names {folder output} [aroset::jobs::ngspice $runs 2] {
        lappend outputs $name $output
    }
    return $outputs
}

# The three runs that should succeed, once for all cases; the outcome is kept
proc clean_runs {} {
    if {![info exists ::clean_outcome]} {
        set ::clean_outcome [list [catch {
            set text [aroset::read_text [whole_block $::netlist]]
            set outputs [run_decks [list committed [bench_copy psrr.sp] $text \
                line [narrow_line] $text \
                no_tail [bench_copy psrr.sp] [without_tail $text]]]
            dict map {name output} $outputs {list $output [aroset::spice::figures $output]}
        } result] $result]
    }
    lassign $::clean_outcome code result
    if {$code} {
        aroset::fail $result
    }
    return $result
}

proc output_of {name} {
    return [lindex [dict get [clean_runs] $name] 0]
}

proc figures_of {name} {
    return [lindex [dict get [clean_runs] $name] 1]
}

proc figure_list {figures} {
    return [lmap name $::figures_named {aroset::spice::figure $figures $name}]
}

file delete -force $scratch

# A factor of 2 in the ripple is 6 dB, and 1.5 dB is about 19 %.
test psrr-bench-line {at tt the 1 Hz figure agrees within 1.5 dB with the DC line slope from 3.2 to 3.4 V at the same code} -body {
    set psrr [figures_of committed]
    set line [figures_of line]
    set slope [aroset::spice::figure $line line_slope_mv_per_v]
    set from_line [expr {20 * log10(1e3 / abs($slope))}]
    set dc [aroset::spice::figure $psrr psrr_dc_db]
    puts [outputChannel] [format "psrr_bench: psrr_dc_db %.2f dB, line %.4f mV/V (%.2f dB), codes %g and %g" \
        $dc $slope $from_line [aroset::spice::figure $psrr trim_code] [aroset::spice::figure $line trim_code]]
    list [expr {[aroset::spice::figure $psrr trim_code] == [aroset::spice::figure $line trim_code]}] \
        [expr {abs($dc - $from_line) < 1.5}]
} -result {1 1}

test psrr-bench-order {the rejection falls from 10 Hz to 1 kHz to 100 kHz on the same run and stays above 0 dB} -body {
    lassign [figure_list [figures_of committed]] dc at_10 at_1k at_100k
    puts [outputChannel] [format "psrr_bench: tt, %.2f dB at 10 Hz, %.2f dB at 1 kHz, %.2f dB at 100 kHz" $at_10 $at_1k $at_100k]
    list [expr {$at_10 >= $at_1k}] [expr {$at_1k >= $at_100k}] [expr {$at_100k > 0}]
} -result {1 1 1}

test psrr-bench-unregulated {without the op-amp tail the bench says so and prints every figure as 0 dB} -body {
    set output [output_of no_tail]
    list [regexp -line "^psrr: $unregulated" $output] [lmap value [figure_list [figures_of no_tail]] {expr {$value == 0}}]
} -result {1 {1 1 1 1}}

# The copies move each bound to just past, or just inside, the state that the committed run measured.
test psrr-bench-bounds {a regulation bound just past the running state fails every figure, one just inside passes them} -body {
    set committed [figures_of committed]
    set error_mv [expr {abs([aroset::spice::figure $committed loop_error_mv])}]
    set rs_mv [aroset::spice::figure $committed vrs_mv]
    set text [aroset::read_text [whole_block $::netlist]]
    set outputs [run_decks [list \
        error_past [regulation_bounds [expr {0.9 * $error_mv}] 50] $text \
        rs_past [regulation_bounds 10 [expr {1.01 * $rs_mv}]] $text \
        inside [regulation_bounds [expr {1.1 * $error_mv}] [expr {0.99 * $rs_mv}]] $text]]
    set result {}
    foreach name {error_past rs_past inside} {
        set output [dict get $outputs $name]
        lappend result $name [regexp -line "^psrr: $unregulated" $output] \
            [expr {[figure_list [aroset::spice::figures $output]] eq [figure_list $committed]}]
    }
    set result
} -result {error_past 1 0 rs_past 1 0 inside 0 1}

test psrr-bench-garbled {a netlist without VREF and a deck probing a missing net both stop ngspice, and neither prints a passing figure} -body {
    set text [aroset::read_text [whole_block $::netlist]]
    set missing [edit [bench_copy psrr.sp] "v(xdut.vr1) - v(xdut.vgn)" "v(xdut.vr1_missing) - v(xdut.vgn)" 1 benches/psrr.sp]
    set code [catch {run_decks [list no_vref [bench_copy psrr.sp] [without_vref $text] missing_probe $missing $text]} message]
    set passing {}
    foreach name {no_vref missing_probe} {
        set log [aroset::read_text [file join $::scratch $name run.log]]
        foreach {all value} [regexp -all -inline -line {^psrr_1k_db\s*=\s*(\S+)\s*$} $log] {
            if {$value > 0} {
                lappend passing $name
            }
        }
    }
    list $code [regexp {no_vref/run\.sp} $message] [regexp {missing_probe/run\.sp} $message] [regexp {vr1_missing} $message] $passing
} -result {1 1 1 1 {}}

cleanupTests
