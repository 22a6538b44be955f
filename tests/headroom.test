# The stack headroom of the sizing report against the schematic at ss, -40 C, 2.7 V
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aroset
cd $root

set report [aroset::read_text designs/betaref/sizing.md]
set output [exec bash benches/headroom.sh 2>@1]
if {![regexp -line {^ss -40 C 2.7 V: .*span and vdsat M5 (\S+) (\S+), Mc (\S+) (\S+)$} $output -> m5_span m5_vdsat mc_span mc_vdsat]} {
    aroset::fail "benches/headroom.sh printed no line for ss, -40 C, 2.7 V: $output"
}

proc reported {name} {
    if {![regexp "\\n\\| $name \\| (\\d+) \\|" $::report -> value]} {
        aroset::fail "designs/betaref/sizing.md has no headroom of $name"
    }
    return [expr {$value * 1e-3}]
}

# The sizing's device run biases M5 alone, without the cascode's body effect, which the block has
foreach {name span vdsat} [list M5 $m5_span $m5_vdsat Mc $mc_span $mc_vdsat] {
    test headroom-[string tolower $name]-report "the reported headroom of $name is within 50 mV of the schematic's" -body {
        set schematic [expr {$span - $vdsat}]
        list [expr {abs([reported $name] - $schematic) < 0.05}] \
            [format "report %.0f mV, schematic %.0f mV" [expr {[reported $name] * 1e3}] [expr {$schematic * 1e3}]]
    } -match glob -result {1 *}

    test headroom-[string tolower $name]-aim "$name keeps 100 mV over vdsat on the schematic" -body {
        set schematic [expr {$span - $vdsat}]
        list [expr {$schematic >= 0.1}] [format "%.0f mV" [expr {$schematic * 1e3}]]
    } -match glob -result {1 *}
}

cleanupTests
