#!/usr/bin/env tclsh
# CTAT loop phase margin, from a Tian probe between the op-amp output vout and the gates it drives
# usage: tclsh benches/loop.tcl ?NETLIST?  (tt, 27 C and 3.3 V where SIGNOFF_HEADER and SIGNOFF_VDD are unset)

set bench loop
set cell betaref
set driver vout
set gates vout_gates

source [file join [file dirname [file normalize [info script]]] command_bench.tcl]

proc lsequence {count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result $index
    }
    return $result
}

proc is_mos {model} {
    return [regexp -nocase {fet} $model]
}

# Every .subckt as NAME -> {ports {...} lines {...}}, names in lower case
proc subcircuits {lines} {
    set result [dict create]
    set name ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set name [string tolower [lindex $words 1]]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string match *=* $word]} break
                lappend ports $word
            }
            dict set result $name [dict create ports $ports lines {}]
        } elseif {$first eq ".ends"} {
            set name ""
        } elseif {$name ne ""} {
            dict with result $name {
                lappend lines $line
            }
        }
    }
    return $result
}

# For each port of subcircuit NAME, whether everything inside that it reaches is a MOS gate.
# Capacitors count as neutral, so that extracted wiring capacitance on a gate does not hide it.
proc gate_only_ports {circuits name {depth 0}} {
    if {$depth > 20} {
        fail "subcircuit $name nests too deep"
    }
    set roles [dict create]
    foreach line [dict get $circuits $name lines] {
        set kind [string tolower [string index $line 0]]
        if {$kind eq "c" || $kind eq "."} {
            continue
        }
        lassign [device $line] instance nodes model
        set nodes [lmap node $nodes {string tolower $node}]
        if {$kind eq "x" && [dict exists $circuits [string tolower $model]]} {
            set inner [gate_only_ports $circuits [string tolower $model] [expr {$depth + 1}]]
            foreach node $nodes flag $inner {
                dict lappend roles $node [expr {$flag ? "gate" : "other"}]
            }
        } elseif {($kind eq "x" || $kind eq "m") && [is_mos $model] && [llength $nodes] >= 4} {
            foreach node $nodes index [lsequence [llength $nodes]] {
                dict lappend roles $node [expr {$index == 1 ? "gate" : "other"}]
            }
        } else {
            foreach node $nodes {
                dict lappend roles $node other
            }
        }
    }
    set flags {}
    foreach port [dict get $circuits $name ports] {
        set port [string tolower $port]
        lappend flags [expr {[dict exists $roles $port] && [lsort -unique [dict get $roles $port]] eq "gate"}]
    }
    return $flags
}

# The cell's lines with every gate terminal on DRIVER moved to GATES: {lines moved seen}
proc break_loop {circuits cell driver gates} {
    set moved {}
    set seen [expr {[lsearch -exact -nocase [dict get $circuits $cell ports] $driver] >= 0}]
    set lines {}
    foreach line [dict get $circuits $cell lines] {
        set kind [string tolower [string index $line 0]]
        if {$kind ni {x m}} {
            if {[lsearch -exact -nocase [regexp -all -inline {\S+} $line] $driver] >= 0} {
                set seen 1
            }
            lappend lines $line
            continue
        }
        lassign [device $line] instance nodes model rest
        if {[lsearch -exact -nocase $nodes $driver] < 0} {
            lappend lines $line
            continue
        }
        set seen 1
        if {[dict exists $circuits [string tolower $model]]} {
            set flags [gate_only_ports $circuits [string tolower $model]]
        } elseif {[is_mos $model] && [llength $nodes] >= 4} {
            set flags [lmap index [lsequence [llength $nodes]] {expr {$index == 1}}]
        } else {
            set flags {}
        }
        set changed 0
        set new {}
        foreach node $nodes flag $flags {
            if {$node eq ""} continue
            if {$flag ne "" && $flag && [string equal -nocase $node $driver]} {
                set node $gates
                set changed 1
            }
            lappend new $node
        }
        if {$changed} {
            lappend moved $instance
            set line [string trim "$instance [join $new] $model $rest"]
        }
        lappend lines $line
    }
    return [list $lines $moved $seen]
}

# settings

set options [settings $argv]
dict with options {}

# typical trim code

set rule [file join [file dirname [file dirname [file normalize [info script]]]] designs betaref trim_rule.ctl]
if {![file isfile $rule]} {
    fail "no trim rule $rule"
}
if {![regexp -line {^\s*let\s+trim_typical\s*=\s*(\d+)\s*$} [read_text $rule] -> typical]} {
    fail "$rule has no line \"let trim_typical = N\""
}

# the probed copy

set lines [logical_lines [read_text $netlist]]
set circuits [subcircuits $lines]
if {![dict exists $circuits $cell]} {
    fail "$netlist holds no .subckt $cell"
}
lassign [break_loop $circuits $cell $driver $gates] body moved seen
if {!$seen} {
    fail "no net $driver in $cell of $netlist"
}
if {![llength $moved]} {
    fail "no gate on $driver in $cell of $netlist"
}
puts "loop: gates moved from $driver to the probe: [join $moved {, }]"

set copy {}
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
        lappend copy $line {*}$body
        lappend copy "Vprobe $driver $gates dc 0 ac 1" "Iprobe 0 $gates dc 0 ac 0"
        set skip 1
        continue
    }
    if {[info exists skip]} {
        if {$first eq ".ends"} {
            unset skip
            lappend copy $line
        }
        continue
    }
    lappend copy $line
}
write_text [file join $folder probed.spice] "* $netlist with a Tian probe between $driver and $gates\n[join $copy \n]\n"

# the deck

set ports [dict get $circuits $cell ports]
set trim {}
foreach port $ports {
    if {[regexp -nocase {^TRIM\[(\d+)\]$} $port -> bit]} {
        lappend trim "Vtrim$bit $port 0 [expr {$typical >> $bit & 1 ? $vdd : 0}]"
    }
}
set high [format %.6g [expr {$vdd - 1.2}]]
set cascode [format %.6g [expr {$vdd - 1.6}]]
# Literal values, not {vdd}: ngspice only warns about a nodeset on a net that extraction renamed.
set deck [string map [list @HEADER@ $header @PORTS@ [join $ports] @TRIM@ [join $trim \n] @VDD@ $vdd @HIGH@ $high @CASCODE@ $cascode] {* betaref CTAT loop gain, Tian probe on vout
@HEADER@
.include probed.spice
Vdd VDD 0 @VDD@
Vss VSS 0 0
@TRIM@
Xdut @PORTS@ betaref
.nodeset v(xdut.vgn)=0.75 v(xdut.vgp)=@HIGH@ v(xdut.vcp)=@CASCODE@ v(xdut.vrs)=0.12
.nodeset v(xdut.vout)=@HIGH@ v(xdut.vr1)=0.75 v(xdut.vtb)=0.7
.nodeset v(xdut.vsu)=0 v(xdut.vsc)=0

.control
op
let running_vrs_mv = v(xdut.vrs) * 1e3
print running_vrs_mv

* voltage injection, then current injection
ac dec 40 1 100meg
alter @v.xdut.vprobe[acmag]=0
alter @i.xdut.iprobe[acmag]=1
ac dec 40 1 100meg

let tv = -ac1.v(xdut.vout) / ac1.v(xdut.vout_gates)
let ti = -ac2.i(v.xdut.vprobe) / (1 + ac2.i(v.xdut.vprobe))
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
let dc_gain_db = gain_db[0]
meas ac unity_hz when gain_db=0 fall=1
meas ac phase_at_unity find phase_deg at=unity_hz
let phase_margin_deg = 180 + phase_at_unity
let unity_gain_khz = unity_hz / 1e3
print dc_gain_db phase_margin_deg unity_gain_khz
.endc
.end
}]
write_text [file join $folder loop.sp] $deck
# ngspice reads this file before the one that signoff names, so it carries signoff's mode for the kit too
write_text [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

# run and figures

set output [run_ngspice $folder loop.sp loop.log]
set figures [printed_figures $output {running_vrs_mv dc_gain_db phase_margin_deg unity_gain_khz} [file join $folder loop.log]]

# A block left at zero current has no loop to measure, so its margin would mean nothing.
if {abs([dict get $figures running_vrs_mv]) < 20} {
    fail "the operating point is not the running state: V(Rs) is [dict get $figures running_vrs_mv] mV"
}

foreach name {phase_margin_deg unity_gain_khz dc_gain_db} {
    puts "$name = [dict get $figures $name]"
}
