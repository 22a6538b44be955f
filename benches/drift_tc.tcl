#!/usr/bin/env tclsh
# betaref drift with the body temperature coefficient that the kit states for res_xhigh_po
# usage: tclsh benches/drift_tc.tcl ?-flat? ?-subcircuits? ?NETLIST?  (tt, 27 C and 3.3 V where SIGNOFF_HEADER and SIGNOFF_VDD are unset)
#   -flat         the coefficient set to zero, for comparing with benches/drift.sp
#   -subcircuits  print the resistor copies for the header and stop

set bench drift_tc
set cell betaref
set here [file dirname [file normalize [info script]]]
source [file join $here command_bench.tcl]
source [file join $here stated_tc.tcl]

set run [stated_run [file join $here drift.sp] "betaref drift with the stated coefficient of res_xhigh_po on every segment" $argv]
stated_figures $run {trim_code trim_code tc_ppm tc_ppm idd_ua idd_hot_ua}
