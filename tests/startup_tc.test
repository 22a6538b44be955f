# The startup_tc bench: its refusals, and a whole run against benches/startup.sp
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aroset
cd $root

set scratch [file join $root build tests startup_tc]
file delete -force $scratch
file mkdir $scratch
set netlist build/netlist/betaref.spice
set spiceinit "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
set settle_tolerance_us 0.05
set ratio_tolerance 1e-4
source tests/cases/bench_copy.tcl

# what check_ports says when it refuses a deck
set port_refusal {as port \d+, where|ports, where|has no port|instantiates no|holds no \.subckt}

proc finish_pipe {channel} {
    fconfigure $channel -blocking 1
    set output [read $channel]
    set code [catch {close $channel} message]
    return [list $code [string trim "$output\n[expr {$code ? $message : ""}]"]]
}

# benches/startup_tc.tcl at tt, 27 C and 3.3 V in its own folder, started in the background
proc start_bench {name arguments} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    return [open |[list env -u SIGNOFF_NETLIST -u SIGNOFF_VDD -u SIGNOFF_HEADER SIGNOFF_DIR=$folder \
        [info nameofexecutable] benches/startup_tc.tcl {*}$arguments 2>@1] r]
}

# benches/startup_tc.tcl run to its end: {exit_code output}
proc startup_tc {name arguments} {
    return [finish_pipe [start_bench $name $arguments]]
}

# benches/startup.sp on NETLIST through startup_tt.sp, with the bench's start-up file, started in the background
proc start_plain {name netlist} {
    set folder [file join $::scratch $name]
    aroset::write_files [dict create [file join $folder startup.sp] [bench_copy startup.sp] \
        [file join $folder .spiceinit] $::spiceinit]
    file copy -force $netlist [file join $folder betaref.spice]
    file copy -force tests/cases/startup_tt.sp $folder
    return [open |[list sh -c {cd "$1" && exec ngspice -b startup_tt.sp 2>&1} sh $folder] r]
}

# refusals

test startup-tc-no-segment {a netlist without res_xhigh_po segments makes the bench exit non-zero with no settle_us} -body {
    lassign [startup_tc no_segment tests/cases/drift_tc_no_segment.spice] code output
    list $code [string match "*no res_xhigh_po segment*" $output] [regexp {settle_us\s*=} $output]
} -result {1 1 0}

test startup-tc-unreadable {a netlist that cannot be read makes the bench exit non-zero} -body {
    lassign [startup_tc unreadable [file join $scratch absent.spice]] code output
    list $code [string match "*cannot read*absent.spice*" $output] [regexp {settle_us\s*=} $output]
} -result {1 1 0}

test startup-tc-port-order {a betaref with TRIM[2] ahead of TRIM[3] makes the bench exit non-zero naming the port} -body {
    lassign [startup_tc swapped tests/cases/startup_tc_swapped_trim.spice] code output
    list $code [expr {[string first "has TRIM\[3\] as port 5, where" $output] >= 0}] [regexp {settle_us\s*=} $output]
} -result {1 1 0}

test startup-tc-vref-order {a betaref with VREF ahead of VSS makes the bench exit non-zero naming the port out of place} -body {
    set text [aroset::read_text tests/cases/drift_tc_small.spice]
    if {[regsub -line -nocase {^(\.subckt\s+betaref\s+VDD)\s+VSS\s+VREF\M} $text {\1 VREF VSS} text] != 1} {
        aroset::fail "tests/cases/drift_tc_small.spice has no .subckt betaref VDD VSS VREF line"
    }
    set path [file join $scratch vref_first.spice]
    aroset::write_files [dict create $path $text]
    lassign [startup_tc vref_first $path] code output
    list $code [expr {[string first "has VSS as port 3, where" $output] >= 0}] [regexp {settle_us\s*=} $output]
} -result {1 1 0}

# The small cell has no core nets for the deck's .nodeset and .ic, so ngspice may still stop on it.
test startup-tc-port-order-kept {the same cell with its TRIM ports in order passes the port check} -body {
    lassign [startup_tc in_order tests/cases/drift_tc_small.spice] code output
    regexp $port_refusal $output
} -result 0

# whole run on the schematic

test startup-tc-whole {at tt the flat bench gives the trim code, settle_us and idd_ratio of benches/startup.sp} -body {
    set netlist [file normalize [whole_block $netlist]]
    set bench_pipe [start_bench whole [list -flat $netlist]]
    set plain_pipe [start_plain plain $netlist]
    lassign [finish_pipe $bench_pipe] bench_code bench_output
    lassign [finish_pipe $plain_pipe] plain_code plain_output
    if {$bench_code} {
        aroset::fail "the startup_tc bench failed on $netlist: $bench_output"
    }
    if {$plain_code || [set line [aroset::jobs::error_line $plain_output]] ne ""} {
        aroset::fail "ngspice failed on benches/startup.sp: [expr {$plain_code ? $plain_output : $line}]"
    }

    set bench [aroset::spice::figures $bench_output]
    set plain [aroset::spice::figures $plain_output]
    foreach name {trim_code settle_us idd_ratio} {
        set $name [list [aroset::spice::figure $bench $name] [aroset::spice::figure $plain $name]]
    }
    puts [outputChannel] [format "startup_tc: tt, flat bench settle_us %.3f, idd_ratio %.5f, trim code %d; startup.sp settle_us %.3f, idd_ratio %.5f, trim code %d" \
        [lindex $settle_us 0] [lindex $idd_ratio 0] [lindex $trim_code 0] \
        [lindex $settle_us 1] [lindex $idd_ratio 1] [expr {round([lindex $trim_code 1])}]]
    list [expr {[lindex $trim_code 0] == [lindex $trim_code 1]}] \
        [expr {abs([lindex $settle_us 0] - [lindex $settle_us 1]) <= $settle_tolerance_us}] \
        [expr {abs([lindex $idd_ratio 0] - [lindex $idd_ratio 1]) <= $ratio_tolerance}]
} -result {1 1 1}

cleanupTests
