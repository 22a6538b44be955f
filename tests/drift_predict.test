# The drift that sizing.md predicts at tt against benches/drift.sp on the schematic
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aroset
cd $root

set scratch [file join $root build tests drift_predict]
file delete -force $scratch
file mkdir $scratch
set netlist build/netlist/betaref.spice

# The prediction interpolates VREF(T) between three simulated codes, and the tune ran with the op-amp
# pair and capacitor of the sizing before; 3 ppm/C still tells a factor of 2 or a wrong sign of the
# tilt apart (the figure is some 70 ppm/C).
set tolerance_ppm 3.0

# The tt row of the report's trim table: {code flat_ppm stated_ppm}
proc predicted_tt {path} {
    set text [aroset::read_text $path]
    if {![regexp -line {^\| tt \| ([0-9.]+) \| (\d+) \| ([0-9.]+) \| ([0-9.]+) \|} $text -> idd code flat stated]} {
        aroset::fail "$path: no tt row in the trim table"
    }
    return [list $code $flat $stated]
}

# benches/drift.sp at tt, 3.3 V by plain ngspice on NETLIST: its output
proc drift_deck {name netlist} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set text [aroset::read_text benches/drift.sp]
    foreach file {trim_step.ctl drift_sweep.ctl} {
        if {[regsub -line "^\\.include [string map {. \\.} $file]\$" $text ".include [file join $::root benches $file]" text] != 1} {
            aroset::fail "benches/drift.sp has no line .include $file"
        }
    }
    set header "[aroset::kit::header sky130A tt nom nom drift_predict]\n.temp 27"
    aroset::write_files [dict create [file join $folder drift.sp] \
        "* benches/drift.sp on $netlist\n$header\n.include [file normalize $netlist]\n[join [lrange [split $text \n] 1 end] \n]"]
    set output [dict get [aroset::jobs::ngspice [list $folder drift.sp] 1] $folder]
    return $output
}

test drift-predict-report {the report's tt row is read; a report without it fails} -body {
    set path [file join $scratch no_row.md]
    aroset::write_files [dict create $path "# betaref sizing\n\n| Corner | x |\n"]
    list [llength [predicted_tt designs/betaref/sizing.md]] [catch {predicted_tt $path} message] $message
} -result [list 3 1 "[file join $scratch no_row.md]: no tt row in the trim table"]

test drift-predict-tt {the predicted flat drift and code at tt agree with benches/drift.sp on the schematic} -body {
    if {![file isfile $netlist]} {
        aroset::fail "no $netlist; run make views first"
    }
    lassign [predicted_tt designs/betaref/sizing.md] code flat stated
    set figures [aroset::spice::figures [drift_deck tt $netlist]]
    set measured [aroset::spice::figure $figures tc_ppm]
    set measured_code [expr {round([aroset::spice::figure $figures trim_code])}]
    puts [outputChannel] [format "drift at tt: predicted %.1f ppm/C at code %d, bench %.2f ppm/C at code %d" $flat $code $measured $measured_code]
    list [expr {$measured_code == $code}] [expr {abs($measured - $flat) <= $tolerance_ppm}]
} -result {1 1}

cleanupTests
