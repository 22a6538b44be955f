# The drift_tc bench: the coefficient it applies to one segment, its refusals, and a whole run against benches/drift.sp
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aroset
cd $root

set scratch [file join $root build tests drift_tc]
file delete -force $scratch
file mkdir $scratch
set netlist build/netlist/betaref.spice
set spiceinit "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

# Hand values of the stated body coefficient, -1.47e-3 - 5e-7 * sheet, at sheets of 1700 and 2300 ohm
set stated {low {tc1 -2.32e-3 tc2 2.7e-6} high {tc1 -2.62e-3 tc2 2.7e-6}}
set ratio_tolerance 0.002
set tc_tolerance_ppm 0.5

proc whole_block {path} {
    if {![file isfile $path]} {
        aroset::fail "no $path; run make netlist first"
    }
    if {![regexp -line -nocase {^\.subckt\s+betaref\s+.*\mTRIM\[0\]} [aroset::read_text $path]]} {
        aroset::fail "$path holds no betaref with TRIM ports; make netlist must write the whole block"
    }
    return $path
}

proc write_case {name text} {
    set path [file join $::scratch $name]
    aroset::write_files [dict create $path $text]
    return $path
}

# A header as signoff writes one, at 27 C and 3.3 V
proc header {name res} {
    return [write_case $name.spice "[aroset::kit::header sky130A tt $res $res drift_tc]\n.temp 27\n.param vdd=3.3\n"]
}

# The command line of benches/drift_tc.tcl with its own folder, for exec or a pipe
proc bench_command {name arguments {header ""}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set command [list env -u SIGNOFF_NETLIST -u SIGNOFF_VDD -u SIGNOFF_HEADER SIGNOFF_DIR=$folder]
    if {$header ne ""} {
        lappend command SIGNOFF_HEADER=$header
    }
    return [list {*}$command [info nameofexecutable] benches/drift_tc.tcl {*}$arguments]
}

# benches/drift_tc.tcl in its own folder: {exit_code output}
proc drift_tc {name arguments {header ""}} {
    set code [catch {exec {*}[bench_command $name $arguments $header] 2>@1} output]
    return [list $code $output]
}

proc finish_pipe {channel} {
    fconfigure $channel -blocking 1
    set output [read $channel]
    set code [catch {close $channel} message]
    return [list $code [string trim "$output\n[expr {$code ? $message : ""}]"]]
}

# ngspice on DECK in FOLDER with the bench's start-up file, started in the background; finish_pipe reads it
proc start_ngspice {folder deck} {
    aroset::write_files [dict create [file join $folder .spiceinit] $::spiceinit]
    return [open |[list sh -c {cd "$1" && exec ngspice -b "$2" 2>&1} sh $folder $deck] r]
}

proc ngspice_figures {outcome what} {
    lassign $outcome code output
    if {$code || [regexp -line -nocase {^\s*(error|fatal)\M.*$} $output line]} {
        aroset::fail "ngspice failed on $what: [expr {$code ? $output : $line}]"
    }
    return [aroset::spice::figures $output]
}

# One wrapped and one kit segment at 0.1 V, at -40 and 125 C: the resistance ratio of the two
proc segment_ratios {res} {
    set header [header header_$res $res]
    lassign [drift_tc subcircuits_$res -subcircuits $header] code subcircuits
    if {$code} {
        aroset::fail "drift_tc -subcircuits failed at res $res: $subcircuits"
    }
    set folder [file join $::scratch segment_$res]
    aroset::write_files [dict create [file join $folder own.spice] $subcircuits [file join $folder segment.sp] [join [list \
        "* one res_xhigh_po segment, the kit's and drift_tc's" \
        ".include $header" \
        ".include own.spice" \
        "Vkit kit 0 0.1" \
        "Xkit kit 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=35" \
        "Vown own 0 0.1" \
        "Xown own 0 0 drift_tc_res_xhigh_po_0p69 l=35" \
        ".control" \
        "dc temp -40 125 165" \
        "let ratio = i(vkit) / i(vown)" \
        "let ratio_cold = ratio\[0\]" \
        "let ratio_hot = ratio\[1\]" \
        "print ratio_cold ratio_hot" \
        ".endc" \
        ".end"] \n]\n]
    set figures [ngspice_figures [finish_pipe [start_ngspice $folder segment.sp]] "the segment at res $res"]
    return [list [aroset::spice::figure $figures ratio_cold] [aroset::spice::figure $figures ratio_hot]]
}

proc stated_factor {res temperature} {
    set delta [expr {$temperature - 25.0}]
    dict with ::stated $res {
        return [expr {1 + $tc1 * $delta + $tc2 * $delta ** 2}]
    }
}

# the coefficient on one segment

foreach res {high low} {
    test drift-tc-segment-$res "at res $res the wrapped segment over the kit's matches the stated coefficient at -40 and 125 C" -body {
        lassign [segment_ratios $res] cold hot
        set expected_cold [stated_factor $res -40]
        set expected_hot [stated_factor $res 125]
        puts [outputChannel] [format "drift_tc: res %s, ratio %.5f at -40 C (hand %.5f), %.5f at 125 C (hand %.5f)" \
            $res $cold $expected_cold $hot $expected_hot]
        list [expr {abs($cold / $expected_cold - 1) < $ratio_tolerance}] [expr {abs($hot / $expected_hot - 1) < $ratio_tolerance}]
    } -result {1 1}
}

# refusals

test drift-tc-no-segment {a netlist without res_xhigh_po segments makes the bench exit non-zero with no tc_ppm} -body {
    lassign [drift_tc no_segment tests/cases/drift_tc_no_segment.spice] code output
    list $code [string match "*no res_xhigh_po segment*" $output] [regexp {tc_ppm\s*=} $output]
} -result {1 1 0}

test drift-tc-no-tc1 {a model file whose resbody card states no tc1 makes the bench exit non-zero with no tc_ppm} -body {
    set text [aroset::read_text [aroset::kit::continuous sky130A drift_tc models_resistors.spice]]
    if {[regsub -line {^(\.model\s+resbody\s+r\s+)tc1\s*=\s*\{[^\}]*\}\s*} $text {\1} text] != 1} {
        aroset::fail "the kit's models_resistors.spice has no resbody card with tc1 to remove"
    }
    set models [write_case models_no_tc1.spice $text]
    set header [write_case header_no_tc1.spice ".include $models\n.temp 27\n.param vdd=3.3\n"]
    lassign [drift_tc no_tc1 tests/cases/drift_tc_small.spice $header] code output
    list $code [string match "*resbody card of sky130_fd_pr__res_xhigh_po states no tc1*" $output] [regexp {tc_ppm\s*=} $output]
} -result {1 1 0}

test drift-tc-no-subckt {a header whose model files define no res_xhigh_po makes the bench exit non-zero} -body {
    set header [write_case header_no_subckt.spice ".include [aroset::kit::continuous sky130A drift_tc models_capacitors.spice]\n"]
    lassign [drift_tc no_subckt tests/cases/drift_tc_small.spice $header] code output
    list $code [string match "*defines .subckt sky130_fd_pr__res_xhigh_po*" $output] [regexp {tc_ppm\s*=} $output]
} -result {1 1 0}

test drift-tc-no-trim-port {a betaref without TRIM[1] makes the bench exit non-zero naming the port} -body {
    lassign [drift_tc no_trim tests/cases/drift_tc_no_trim1.spice] code output
    list $code [expr {[string first "has no port TRIM\[1\]" $output] >= 0}] [regexp {tc_ppm\s*=} $output]
} -result {1 1 0}

test drift-tc-unreadable {a netlist that cannot be read makes the bench exit non-zero} -body {
    lassign [drift_tc unreadable [file join $scratch absent.spice]] code output
    list $code [string match "*cannot read*absent.spice*" $output] [regexp {tc_ppm\s*=} $output]
} -result {1 1 0}

# whole runs on the schematic

# The supply current at 125 C against two other figures. Flat, against benches/op.sp at tt, 125 C on the
# same netlist, a second deck. With the coefficient, against a hand value: at res nom the sheet is
# 2000 ohm, so tc1 = -1.47e-3 - 5e-7 * 2000 = -2.47e-3 and the segments at 125 C are
# 1 - 2.47e-3 * 100 + 2.7e-6 * 100^2 = 0.780 of their flat value (tnom 25 C). Every current of the block
# is a voltage over a resistor of these segments, with the drop over Rs nearly PTAT, so the current
# with the coefficient is the flat one over 0.780 to within a few tenths of a percent.
set hot_factor [expr {1 - 2.47e-3 * 100 + 2.7e-6 * 100 ** 2}]
set idd_tolerance 0.01

test drift-tc-whole {at tt the bench prints tc_ppm, and with the factor at 1 it gives the tc_ppm of benches/drift.sp} -body {
    set netlist [file normalize [whole_block $netlist]]
    set header [header header_tt nom]

    # The bench with its coefficient and the flat bench run together, then the plain deck.
    set stated_pipe [open |[list {*}[bench_command whole {} $header] $netlist 2>@1] r]
    set flat_pipe [open |[list {*}[bench_command whole_flat -flat $header] $netlist 2>@1] r]
    lassign [finish_pipe $stated_pipe] stated_code stated_output
    set folder [file join $scratch plain]
    set text [aroset::read_text benches/drift.sp]
    set include [file join $root benches trim_step.ctl]
    if {[regsub -line {^\.include trim_step\.ctl$} $text ".include $include" text] != 1} {
        aroset::fail "benches/drift.sp has no line .include trim_step.ctl"
    }
    aroset::write_files [dict create [file join $folder drift.sp] \
        "* benches/drift.sp on the schematic\n.include $header\n.include $netlist\n[join [lrange [split $text \n] 1 end] \n]"]
    set plain_pipe [start_ngspice $folder drift.sp]

    # benches/op.sp at tt, 125 C, for the supply current of the flat case, as the datasheet's fallback writes it
    set op_folder [file join $scratch op_hot]
    set point [dict create corner tt process tt res nom cap nom temp 125 vdd 3.3 seed 0]
    aroset::write_files [dict create [file join $op_folder op.sp] \
        [aroset::datasheet::fallback_deck sky130A benches/op.sp $netlist $point]]
    set op_pipe [start_ngspice $op_folder op.sp]

    lassign [finish_pipe $flat_pipe] flat_code flat_output
    set plain [ngspice_figures [finish_pipe $plain_pipe] "benches/drift.sp"]
    set op [ngspice_figures [finish_pipe $op_pipe] "benches/op.sp at 125 C"]

    foreach code [list $stated_code $flat_code] output [list $stated_output $flat_output] {
        if {$code} {
            aroset::fail "the drift_tc bench failed on $netlist: $output"
        }
    }
    set stated [aroset::spice::figures $stated_output]
    set flat [aroset::spice::figures $flat_output]
    set plain_tc [aroset::spice::figure $plain tc_ppm]
    puts [outputChannel] [format "drift_tc: tt, tc_ppm %.2f with the stated coefficient, %.2f flat, %.2f from drift.sp; idd_ua %.3f, trim code %d" \
        [aroset::spice::figure $stated tc_ppm] [aroset::spice::figure $flat tc_ppm] $plain_tc \
        [aroset::spice::figure $stated idd_ua] [aroset::spice::figure $stated trim_code]]
    set flat_idd [aroset::spice::figure $flat idd_ua]
    set stated_idd [aroset::spice::figure $stated idd_ua]
    set op_idd [aroset::spice::figure $op idd_ua]
    puts [outputChannel] [format "drift_tc: tt, 125 C, idd_ua %.4f flat, %.4f from op.sp; %.4f stated, %.4f by hand" \
        $flat_idd $op_idd $stated_idd [expr {$flat_idd / $hot_factor}]]
    list [aroset::is_number [aroset::spice::figure $stated tc_ppm]] \
        [expr {abs([aroset::spice::figure $flat tc_ppm] - $plain_tc) <= $tc_tolerance_ppm}] \
        [expr {abs($flat_idd - $op_idd) <= $idd_tolerance * $op_idd}] \
        [expr {abs($stated_idd - $flat_idd / $hot_factor) <= $idd_tolerance * $stated_idd}]
} -result {1 1 1 1}

cleanupTests
