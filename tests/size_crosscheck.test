# aroset size against simulations of the schematic: the VREF budget against a 30-sample Monte Carlo,
# the supply current against the op bench at tt, the start-up time against the startup bench at its worst case
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aroset
cd $root

set scratch [file join $root build tests size_crosscheck]
file delete -force $scratch
file mkdir $scratch
set netlist [file normalize build/netlist/betaref.spice]
set report [aroset::read_text designs/betaref/sizing.md]
set jobs [expr {min(2, [aroset::jobs::cores])}]
source tests/cases/bench_copy.tcl

proc reported {pattern} {
    if {![regexp $pattern $::report -> value]} {
        error "designs/betaref/sizing.md has no match for $pattern"
    }
    return $value
}

# A bench deck with the corner header, temperature and netlist in front, as signoff supplies them
proc bench_deck {bench header temp vdd} {
    set text [bench_copy $bench.sp]
    if {![regsub -line {^\.param vdd=\S+$} $text ".param vdd=$vdd" text]} {
        error "benches/$bench.sp sets no .param vdd"
    }
    set lines [split $text \n]
    return [join [list [lindex $lines 0] $header ".temp $temp" ".include $::netlist" {*}[lrange $lines 1 end]] \n]
}

proc figure {output name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value] || ![aroset::is_number $value]} {
        error "no figure $name in the output"
    }
    return $value
}

# 30 samples give the sigma to about 13 % (one standard error, 1 / sqrt(2 x 29)); 40 % is three of them
test size-crosscheck-vref-sigma {the VREF budget is within 40 % of a 30-sample Monte Carlo of the schematic} -body {
    set estimate [expr {[reported {Estimate: ([0-9.]+) %}] / 100.0}]
    set runs {}
    for {set seed 1} {$seed <= 30} {incr seed} {
        set folder [file join $::scratch mc_$seed]
        file mkdir $folder
        set deck [bench_deck op [aroset::kit::header sky130A tt_mm nom nom test] 27 3.3]
        set deck [string map [list "\n.control" "\n.option seed=$seed\n.control"] $deck]
        aroset::write_files [dict create [file join $folder op.sp] $deck]
        lappend runs $folder op.sp
    }
    set values {}
    foreach {folder output} [aroset::jobs::ngspice $runs $::jobs] {
        lappend values [figure $output vref_v]
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ([llength $values] - 1)) / $mean}]
    set ratio [expr {$sigma / $estimate}]
    list [expr {$ratio > 0.6 && $ratio < 1.4}] [format "Monte Carlo %.3f %%, budget %.3f %%" [expr {$sigma * 100}] [expr {$estimate * 100}]]
} -match glob -result {1 *}

test size-crosscheck-supply {the supply current of the report is within 30 % of the op bench at tt} -body {
    set estimate [reported {Supply current at tt, 3.3 V, 27 C: ([0-9.]+) uA}]
    set folder [file join $::scratch op_tt]
    file mkdir $folder
    aroset::write_files [dict create [file join $folder op.sp] [bench_deck op [aroset::kit::header sky130A tt nom nom test] 27 3.3]]
    set output [lindex [aroset::jobs::ngspice [list $folder op.sp] 1] 1]
    set measured [figure $output idd_ua]
    list [expr {abs($estimate / $measured - 1) < 0.3}] [format "bench %.3f uA, report %.3f uA" $measured $estimate]
} -match glob -result {1 *}

# The bench's worst start at the present schematic is ff_cold_high_res at 125 C from the zero state.
# Held both ways within 1.5, so an estimate off by a factor of 2 either way is caught.
test size-crosscheck-startup {the start-up estimate at ff_cold_high_res and 125 C is within a factor of 1.5 of the startup bench there} -body {
    set estimate [reported {\n\| ff_cold_high_res \| 125 \| 3\.6 \|(?: [0-9.]+ \|){5} ([0-9.]+) \|\n}]
    set corner ""
    foreach entry [aroset::solve::corner_entries signoff/betaref.limits.toml] {
        if {[dict get $entry name] eq "ff_cold_high_res"} {
            set corner $entry
        }
    }
    if {$corner eq ""} {
        error "signoff/betaref.limits.toml has no corner ff_cold_high_res"
    }
    set folder [file join $::scratch startup_ff_cold_high_res_125]
    file mkdir $folder
    aroset::write_files [dict create [file join $folder startup.sp] \
        [bench_deck startup [aroset::kit::header sky130A [dict get $corner process] [dict get $corner res] [dict get $corner cap] test] \
            125 [dict get $corner vdd]]]
    # ngspice as signoff runs the bench: in its default mode the start from the zero state ended at
    # 5.5 mA at 100 us, in a state that is no solution of the circuit
    set output [lindex [aroset::jobs::ngspice [list $folder startup.sp] 1 {{set ngbehavior=hsa} {set ng_nomodcheck}}] 1]
    set measured [figure $output settle_us]
    set ratio [expr {$estimate / $measured}]
    list [expr {$ratio > 0.67 && $ratio < 1.5}] [format "bench %.1f us, report %.1f us, ratio %.2f" $measured $estimate $ratio]
} -match glob -result {1 *}

cleanupTests
