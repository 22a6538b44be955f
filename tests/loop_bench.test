# The loop bench: its netlist edit, and its phase margin against a closed-loop step and a missing capacitor
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aroset
cd $root

set scratch [file join $root build tests loop_bench]
file delete -force $scratch
file mkdir $scratch
set netlist build/netlist/betaref.spice

# The second-order relation holds for a loop with two poles. The committed loop has more, so we allow
# 8 degrees between the two methods, which still tells a margin of 30 degrees from one of 60.
set margin_tolerance 8

proc whole_block {path} {
    if {![file isfile $path]} {
        aroset::fail "no $path; run make netlist first"
    }
    if {![regexp -line -nocase {^\.subckt\s+betaref\s+.*\mVREF\M} [aroset::read_text $path]]} {
        aroset::fail "$path holds no betaref with a VREF port; make netlist must write the whole block"
    }
    return $path
}

# benches/loop.tcl on NETLIST in its own folder: {exit_code output figures}
proc loop_bench {name netlist {header ""}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set command [list env -u SIGNOFF_NETLIST -u SIGNOFF_VDD -u SIGNOFF_HEADER SIGNOFF_DIR=$folder]
    if {$header ne ""} {
        lappend command SIGNOFF_HEADER=$header
    }
    set code [catch {exec {*}$command [info nameofexecutable] benches/loop.tcl $netlist 2>@1} output]
    set figures {}
    if {!$code} {
        set figures [aroset::spice::figures $output]
    }
    return [list $code $output $figures]
}

proc write_case {name text} {
    set path [file join $::scratch $name.spice]
    aroset::write_files [dict create $path $text]
    return $path
}

# Phase margin of a two-pole loop whose closed-loop step overshoots by OVERSHOOT (0.1 for 10 %)
proc overshoot_margin {overshoot} {
    if {![aroset::is_number $overshoot] || $overshoot <= 0 || $overshoot >= 1} {
        aroset::fail "an overshoot of $overshoot gives no damping factor below 1"
    }
    set decay [expr {-log($overshoot)}]
    set zeta [expr {$decay / sqrt(acos(-1) ** 2 + $decay ** 2)}]
    set margin [expr {atan(2 * $zeta / sqrt(sqrt(1 + 4 * $zeta ** 4) - 2 * $zeta ** 2))}]
    return [expr {$margin * 180 / acos(-1)}]
}

# The schematic with the op-amp input gates on vr1 moved behind a 2 mV step source
proc stepped {text} {
    set moved [regsub -all -line {^(X\S+\s+\S+\s+)vr1(\s)} $text {\1vr1_in\2} text]
    if {$moved < 1} {
        aroset::fail "no gate on vr1 to move behind the step source"
    }
    if {[regsub -line {^\.ends\M} $text "Vstep vr1_in vr1 pwl(0 0 10u 0 10.01u 2m)\n.ends" text] != 1} {
        aroset::fail "the netlist has no .ends to put the step source before"
    }
    return $text
}

# The schematic without the compensation capacitor: every device with its gate on vout and the rest on VDD
proc without_capacitor {text} {
    set kept {}
    set removed 0
    set dropping 0
    foreach line [split $text \n] {
        if {$dropping && [string index $line 0] eq "+"} {
            continue
        }
        set dropping [regexp -nocase {^X\S*\s+VDD\s+vout\s+VDD\s+VDD\s} $line]
        if {$dropping} {
            incr removed
            continue
        }
        lappend kept $line
    }
    if {!$removed} {
        aroset::fail "no capacitor device with its gate on vout"
    }
    return [join $kept \n]
}

# the netlist edit

test loop-bench-no-vout {a cell without the net vout makes the bench exit non-zero} -body {
    set path [write_case no_vout ".subckt betaref VDD VSS VREF TRIM\[3\] TRIM\[2\] TRIM\[1\] TRIM\[0\]\nXM1 a b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1\n.ends\n"]
    lassign [loop_bench no_vout $path] code output
    list $code [string match "*no net vout in betaref*" $output]
} -result {1 1}

test loop-bench-no-gate {a vout that drives no gate makes the bench exit non-zero} -body {
    set path [write_case no_gate ".subckt betaref VDD VSS VREF TRIM\[3\] TRIM\[2\] TRIM\[1\] TRIM\[0\]\nXM1 vout b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1\nC1 vout VSS 1f\n.ends\n"]
    lassign [loop_bench no_gate $path] code output
    list $code [string match "*no gate on vout in betaref*" $output]
} -result {1 1}

test loop-bench-extracted-form {gates on vout move in Magic's form, with continuations and device subcircuits, and nothing else moves} -body {
    set path [write_case extracted [join {
        "* betaref, extracted by Magic"
        ".subckt pfet_cell a_n33_n100# a_15_n100# w_n200_n300# a_n60_20#"
        "X0 a_15_n100# a_n60_20# a_n33_n100# w_n200_n300# sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 w=4 l=20"
        "C0 a_n60_20# w_n200_n300# 1f"
        ".ends"
        ".subckt betaref VDD VSS VREF TRIM\[3\] TRIM\[2\] TRIM\[1\] TRIM\[0\]"
        "X0 vm5 vout"
        "+ s_m5 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58"
        "+ as=1.16 ps=8.58 w=4 l=20"
        "X1 vout vgn vtail VSS sky130_fd_pr__nfet_03v3_nvt ad=2.755 pd=19.58 w=9.5 l=0.9"
        "X2 s_mc vmc VDD vout pfet_cell"
        "Cw1 VSS vout 9.6e-14"
        ".ends betaref"
    } \n]\n]
    set header [write_case empty_header "* no models, so ngspice stops once the copy is written\n"]
    lassign [loop_bench extracted $path $header] code output
    set probed [aroset::read_text [file join $scratch extracted probed.spice]]
    list $code [string match "*moved from vout to the probe: X0, X2*" $output] \
        [regexp -line {^X0 vm5 vout_gates s_m5 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 } $probed] \
        [regexp -line {^X1 vout vgn vtail VSS } $probed] \
        [regexp -line {^X2 s_mc vmc VDD vout_gates pfet_cell$} $probed] \
        [regexp -line {^Cw1 VSS vout } $probed] \
        [regexp -line {^Vprobe vout vout_gates dc 0 ac 1$} $probed]
} -result {1 1 1 1 1 1 1}

test loop-bench-margin-relation {the two-pole relation gives 59.2 degrees for an overshoot of 9.48 %} -body {
    format %.1f [overshoot_margin 0.0948]
} -result 59.2

# the schematic in ngspice

test loop-bench-step {the loop bench's phase margin at tt lies within the tolerance of the margin from a closed-loop step} -body {
    set netlist [whole_block $netlist]
    lassign [loop_bench schematic $netlist] code output figures
    if {$code} {
        aroset::fail "the loop bench failed on $netlist: $output"
    }
    set margin [aroset::spice::figure $figures phase_margin_deg]

    set folder [file join $scratch step]
    aroset::write_files [dict create [file join $folder stepped.spice] [stepped [aroset::read_text $netlist]]]
    file copy -force tests/cases/loop_step.sp designs/betaref/trim_rule.ctl $folder
    set overshoot [aroset::spice::figure [aroset::spice::figures [aroset::spice::run $folder loop_step.sp]] step_overshoot]
    set step_margin [overshoot_margin $overshoot]
    puts [outputChannel] [format "loop_bench: phase margin %.2f deg at %.2f kHz; step overshoot %.2f %%, %.2f deg" \
        $margin [aroset::spice::figure $figures unity_gain_khz] [expr {$overshoot * 100}] $step_margin]
    expr {abs($margin - $step_margin) <= $margin_tolerance}
} -result 1

test loop-bench-no-capacitor {without the compensation capacitor the loop bench finds a lower phase margin} -body {
    set netlist [whole_block $netlist]
    set text [aroset::read_text $netlist]
    lassign [loop_bench schematic_again $netlist] code output figures
    if {$code} {
        aroset::fail "the loop bench failed on $netlist: $output"
    }
    lassign [loop_bench no_capacitor [write_case no_capacitor [without_capacitor $text]]] bare_code bare_output bare_figures
    if {$bare_code} {
        aroset::fail "the loop bench failed without the capacitor: $bare_output"
    }
    set margin [aroset::spice::figure $figures phase_margin_deg]
    set bare_margin [aroset::spice::figure $bare_figures phase_margin_deg]
    puts [outputChannel] [format "loop_bench: phase margin %.2f deg with the capacitor, %.2f deg without" $margin $bare_margin]
    expr {$bare_margin < $margin - 5}
} -result 1

cleanupTests
