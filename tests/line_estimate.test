# The sizing report's line estimate against the line bench on the schematic at tt, 27 C
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aroset
cd $root

set scratch [file join $root build tests line_estimate]
set netlist build/netlist/betaref.spice
source tests/cases/bench_copy.tcl

# The signed estimate in %/V at CORNER from the corner table of the report's line section
proc line_estimate {text corner} {
    if {![regexp {(?:^|\n)## Line sensitivity\n(.*?)(?:\n## |$)} $text -> section]} {
        aroset::fail "the sizing report has no line sensitivity section"
    }
    if {![regexp -line "^\\| $corner \\| \[0-9.\]+ \\| (\[-+\]\[0-9.\]+) \\| \\S+ \\|\$" $section -> value]
            || ![aroset::is_number $value]} {
        aroset::fail "the sizing report's line section has no estimate at $corner"
    }
    return $value
}

proc line_deck {} {
    set lines [split [bench_copy line.sp] \n]
    set header [aroset::kit::header sky130A tt nom nom "line estimate test"]
    return [join [list [lindex $lines 0] $header ".temp 27" ".include betaref.spice" {*}[lrange $lines 1 end]] \n]
}

# The bench's signed slope over its middle VREF, in %/V
proc bench_sensitivity {} {
    set folder [file join $::scratch tt]
    file delete -force $folder
    file mkdir $folder
    aroset::write_files [dict create [file join $folder line.sp] [line_deck] [file join $folder betaref.spice] [aroset::read_text $::netlist]]
    lassign [aroset::jobs::ngspice [list $folder line.sp] 1] folder output
    set figures {}
    foreach name {line_slope_mv_per_v line_mid_v} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value] || ![aroset::is_number $value]} {
            aroset::fail "$folder: no $name"
        }
        dict set figures $name $value
    }
    return [expr {[dict get $figures line_slope_mv_per_v] * 1e-3 / [dict get $figures line_mid_v] * 100}]
}

if {![file isfile $netlist]} {
    aroset::fail "no $netlist; run make netlist first"
}

# A ratio from 0.67 to 1.5 catches a factor of 2 and a swapped sign
test line-estimate-bench {the report's tt estimate is within a factor of 1.5 of the line bench, with the same sign} -body {
    set estimate [line_estimate [aroset::read_text designs/betaref/sizing.md] tt]
    set measured [bench_sensitivity]
    set ratio [expr {$estimate / $measured}]
    set note [format "estimate %+.3f %%/V, bench %+.3f %%/V, ratio %.2f" $estimate $measured $ratio]
    puts [outputChannel] "line estimate: $note"
    list [expr {$ratio >= 0.67 && $ratio <= 1.5}] $note
} -match glob -result {1 *}

test line-estimate-no-section {a report without the line section fails} -body {
    line_estimate "# betaref sizing\n\n## Core\n\n| tt | 101.1 | 188.2 | 0.748 | 14.44 |\n" tt
} -returnCodes error -result {the sizing report has no line sensitivity section}

test line-estimate-garbled {a line section whose tt estimate is no number fails} -body {
    line_estimate "# betaref sizing\n\n## Line sensitivity\n\n| Corner | Supply (V) | Estimate (%/V) | Largest contributor |\n|---|---|---|---|\n| tt | 3.3 | +0.1.5 | M4 |\n" tt
} -returnCodes error -result {the sizing report's line section has no estimate at tt}

test line-estimate-no-row {a line section without the tt row fails} -body {
    line_estimate "## Line sensitivity\n\n| ss_cold | 2.7 | +0.257 | M4 |\n\n## Compensation and start-up\n\n| tt | 68.7 | 10.6 |\n" tt
} -returnCodes error -result {the sizing report's line section has no estimate at tt}

cleanupTests
