#!/usr/bin/env tclsh
# betaref against its Verilog-A model at one corner: VREF at three trim codes, supply current, start from a ramp
# usage: tclsh benches/model.tcl ?-osdi FILE? ?NETLIST?  (tt, 27 C and 3.3 V where SIGNOFF_HEADER and SIGNOFF_VDD are unset)

set bench model
set cell betaref
set here [file dirname [file normalize [info script]]]
source [file join $here command_bench.tcl]
set deck_path [file join $here model_check.sp]
set nodeset_path [file join $here model_nodeset.spice]
set processes {tt ss ff sf fs}
set resistor_corners {low nom high}

set osdi [file join [file dirname $here] build models betaref.osdi]
if {[lindex $argv 0] eq "-osdi"} {
    if {[llength $argv] < 2} {
        fail "-osdi needs a file"
    }
    set osdi [file normalize [lindex $argv 1]]
    set argv [lrange $argv 2 end]
}

# Process and resistor corner of the models that HEADER loads: the kit's library section (tt, nominal
# resistors) or the files of a section with the resistor corner swapped in
proc header_corner {header} {
    global env processes
    set text $header
    foreach {all path} [regexp -all -inline -line {^\s*\.include\s+(\S+)\s*$} $header] {
        if {[file isfile $path] && [file size $path] < 100000} {
            append text \n[read_text $path]
        }
    }
    set process ""
    set res ""
    if {[regexp -line {^\s*\.lib\s+\S+\s+(tt|ss|ff|sf|fs)\s*$} $text -> process]} {
        set res nom
    }
    regexp {/corners/(tt|ss|ff|sf|fs)\.spice} $text -> process
    if {[regexp {/parameters_res_(nom|high|low)\.spice} $text -> found]} {
        set res $found
    }
    if {$process eq "" || $res eq ""} {
        fail "the header names no process corner and resistor corner that the model knows"
    }
    if {[info exists env(SIGNOFF_PROCESS)] && $env(SIGNOFF_PROCESS) ne "" && $env(SIGNOFF_PROCESS) ne $process} {
        fail "the header loads process $process, and SIGNOFF_PROCESS is $env(SIGNOFF_PROCESS)"
    }
    return [list $process $res]
}

# One run of the check deck with DUT_LINES for the block in FOLDER/NAME: its figures
proc run {folder name header dut_lines vdd spiceinit} {
    global deck_path
    write_text [file join $folder $name.sp] \
        [join [list "* betaref against its model ($name)" $header {*}$dut_lines {*}[deck_body $deck_path $vdd] ".end"] \n]\n
    write_text [file join $folder .spiceinit] $spiceinit
    set output [run_ngspice $folder $name.sp $name.out]
    return [printed_figures $output {vref_code1_v vref_code14_v vref_v idd_ua settle_us} [file join $folder $name.out]]
}

# settings

set options [settings $argv]
dict with options {}
if {![file isfile $osdi]} {
    fail "no compiled model $osdi (make model compiles models/betaref.va)"
}
lassign [header_corner $header] process res
set process_index [lsearch -exact $processes $process]
set res_index [expr {[lsearch -exact $resistor_corners $res] - 1}]

# both sides, each in a folder of its own

set spiceinit "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
foreach side {netlist model} {
    file mkdir [file join $folder $side]
}
set circuit [run [file join $folder netlist] netlist $header \
    [list ".include $netlist" ".include $nodeset_path"] $vdd $spiceinit]
set model [run [file join $folder model] model $header [list \
    ".subckt betaref VDD VSS VREF TRIM\[3\] TRIM\[2\] TRIM\[1\] TRIM\[0\]" \
    "Nmodel VDD VSS VREF TRIM\[3\] TRIM\[2\] TRIM\[1\] TRIM\[0\] betaref_model process=$process_index res=$res_index" \
    ".ends" ".model betaref_model betaref"] $vdd "${spiceinit}osdi $osdi\n"]

# figures

puts "model: process $process, res $res"
foreach figure {vref_v idd_ua settle_us} {
    puts "circuit_$figure = [dict get $circuit $figure]"
    puts "model_$figure = [dict get $model $figure]"
}
set vref_error 0.0
foreach figure {vref_code1_v vref_code14_v vref_v} name {code1 code14 typical} {
    set error [expr {abs([dict get $model $figure] - [dict get $circuit $figure]) * 1e3}]
    puts "vref_error_${name}_mv = $error"
    set vref_error [expr {max($vref_error, $error)}]
}
puts "vref_error_mv = $vref_error"
foreach {figure name} {idd_ua idd_error_pct settle_us settle_error_pct} {
    puts "$name = [expr {abs([dict get $model $figure] / [dict get $circuit $figure] - 1) * 100}]"
}
