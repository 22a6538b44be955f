#!/usr/bin/env tclsh
# betaref start-up with the body temperature coefficient that the kit states for res_xhigh_po
# usage: tclsh benches/startup_tc.tcl ?-flat? ?-subcircuits? ?NETLIST?  (tt, 27 C and 3.3 V where SIGNOFF_HEADER and SIGNOFF_VDD are unset)
#   -flat         the coefficient set to zero, for comparing with benches/startup.sp
#   -subcircuits  print the resistor copies for the header and stop

set bench startup_tc
set cell betaref
set here [file dirname [file normalize [info script]]]
source [file join $here command_bench.tcl]
source [file join $here stated_tc.tcl]

set run [stated_run [file join $here startup.sp] "betaref start-up with the stated coefficient of res_xhigh_po on every segment" $argv]
set figures [printed_figures [dict get $run output] {trim_code settle_us idd_ratio} [dict get $run log]]

puts "startup_tc: [dict get $run segments] segments of res_xhigh_po on [dict get $run own], tc1 = [dict get $run tc1]"
puts "trim_code = [expr {round([dict get $figures trim_code])}]"
puts "settle_us = [dict get $figures settle_us]"
puts "idd_ratio = [dict get $figures idd_ratio]"
