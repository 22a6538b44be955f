# What ngspice does that the tables step guards against, kept as runs so the design notes can cite them
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aroset
cd $root

set scratch [file join $root build tests ngspice_traps]
file delete -force $scratch
file mkdir $scratch

proc run_case {deck} {
    set folder [file join $::scratch [file rootname $deck]]
    file mkdir $folder
    file copy -force tests/cases/$deck $folder
    return [aroset::spice::figures [aroset::spice::run $folder $deck]]
}

test traps-false-convergence {a dc sweep point that solves nothing is printed without an error} -body {
    set figures [run_case false_convergence.sp]
    set residual [aroset::spice::figure $figures residual]
    puts [outputChannel] [format "ngspice_traps: at Vin = %s V the sweep printed %s V, which misses its own equation by %.3f V" \
        [aroset::spice::figure $figures in_at] [aroset::spice::figure $figures x_at] $residual]
    expr {abs($residual) > 1}
} -result 1

test traps-dc-temp {a dc temp sweep leaves Vgs some tenths of a millivolt away from an op at the same temperature} -body {
    set figures [run_case dc_temp_offset.sp]
    set cold [expr {([aroset::spice::figure $figures swept_m35] - [aroset::spice::figure $figures op_m35]) * 1e3}]
    set hot [expr {([aroset::spice::figure $figures swept_125] - [aroset::spice::figure $figures op_125]) * 1e3}]
    puts [outputChannel] [format "ngspice_traps: dc temp minus op: %.3f mV at -35 C, %.3f mV at 125 C" $cold $hot]
    expr {abs($cold) > 0.2 && abs($hot) > 0.2}
} -result 1

cleanupTests
