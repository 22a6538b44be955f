# The noise bench: its integral, the resistor bodies' noise against a hand calculation at 1 kHz,
# the trim switches' negative noise, and its refusals
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aroset
cd $root

set scratch [file join $root build tests noise_bench]
file delete -force $scratch
file mkdir $scratch
set netlist build/netlist/betaref.spice
if {![file isfile $netlist]} {
    aroset::fail "no $netlist; run make netlist first"
}
set report [aroset::read_text designs/betaref/sizing.md]
set boltzmann 1.380649e-23

# benches/noise.tcl at tt, 27 C and 3.3 V in a folder of its own: {exit_code output}
proc noise_bench {name netlist} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set command [list env -u SIGNOFF_HEADER -u SIGNOFF_VDD SIGNOFF_DIR=$folder [info nameofexecutable] benches/noise.tcl $netlist]
    set code [catch {exec {*}$command 2>@1} output]
    return [list $code $output]
}

proc figures {output} {
    set figures {}
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

# The deck that the bench ran on the netlist with the body noise, with its noise line and its
# density check replaced: ngspice's output
proc rerun {name noise_line after_density} {
    set folder [file join $::scratch sch]
    set text [aroset::read_text [file join $folder body.sp]]
    foreach {pattern replacement} [list {(?n)^noise v\(vref\) vdd .*$} $noise_line {(?n)^let positive = density gt 0$} "$after_density\nlet positive = density gt 0"] {
        if {![regsub $pattern $text $replacement text]} {
            aroset::fail "[file join $folder body.sp] has no line for $pattern"
        }
    }
    aroset::write_files [dict create [file join $folder $name.sp] $text]
    exec sh -c {cd "$1" && exec ngspice -b "$2.sp" >"$2.out" 2>&1} sh $folder $name
    return [aroset::read_text [file join $folder $name.out]]
}

proc reported {pattern} {
    if {![regexp $pattern $::report -> value]} {
        aroset::fail "designs/betaref/sizing.md has no match for $pattern"
    }
    return $value
}

lassign [noise_bench sch $netlist] code output
if {$code} {
    aroset::fail "benches/noise.tcl failed on $netlist: $output"
}
set bench [figures $output]

# ngspice integrates each interval as a power law; the same is done here from the printed density
test noise-bench-integral {vn_uv equals the printed density integrated from 0.1 to 10 kHz} -body {
    set text [rerun integral "noise v(vref) vdd dec 20 100 10k" "print frequency density"]
    set rows [regexp -all -inline -line {^\d+\s+(\S+)\s+(\S+)\s*$} $text]
    if {[llength $rows] != 41 * 3} {
        aroset::fail "the density table has [expr {[llength $rows] / 3}] rows, not 41"
    }
    set sum 0.0
    set previous ""
    foreach {all frequency density} $rows {
        set power [expr {$density * $density}]
        if {$previous ne ""} {
            lassign $previous low low_power
            set slope [expr {log($power / $low_power) / log($frequency / $low)}]
            set sum [expr {$sum + $low_power * $low / ($slope + 1) * (($frequency / $low) ** ($slope + 1) - 1)}]
        }
        set previous [list $frequency $power]
    }
    set integral [expr {sqrt($sum) * 1e6}]
    set ratio [expr {$integral / [dict get $::bench vn_uv]}]
    list [expr {abs($ratio - 1) < 0.02}] [format "integrated %.2f uV, bench %.2f uV" $integral [dict get $::bench vn_uv]]
} -match glob -result {1 *}

# Hand figures at tt, 27 C, 1 kHz from the sizing: I1, I2 and Vgs3 of the report's core table, the
# segment counts of the sizing file, the segment's resistance and gm/ID from Aroset's tables.
# R2 alone sets the impedance of VREF, so its noise is 4kT R2. R1's noise current adds to I2, which
# Mc copies into R2. Rs's noise voltage moves V(Rs) and so I1 by v / D, with D = V(Rs) - 1/(gm/ID)3
# + 1/(gm/ID)4, and VREF by that through the PTAT share f1 and, through Vgs3, the CTAT share f2.
# The degeneration Rd of an output copy passes 4kT/Rd as current, times gm Rd / (1 + gm Rd).
proc hand_figures {vref} {
    set sizing [aroset::read_text designs/betaref/sizing.tcl]
    foreach name {Rs R1 R2} {
        if {![regexp "\\n\\s*$name \\{segments (\\d+)\\}" $sizing -> count]} {
            aroset::fail "designs/betaref/sizing.tcl has no segment count of $name"
        }
        set segments($name) $count
    }
    foreach name {Mp Mc} {
        if {![regexp "\\n\\s*$name \\{units 1 degeneration (\\d+)\\}" $sizing -> count]} {
            aroset::fail "designs/betaref/sizing.tcl has no degeneration of $name"
        }
        set segments($name) $count
    }
    lassign [regexp -inline {\n\| tt \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \|} $::report] all i1 i2 vgs3
    if {$all eq ""} {
        aroset::fail "designs/betaref/sizing.md has no core row of tt"
    }
    set i1 [expr {$i1 * 1e-9}]
    set i2 [expr {$i2 * 1e-9}]
    set tables [aroset::tables::open build/tables]
    set ohms [aroset::tables::resistance $tables nom 0.69 35 25 flat]
    set gm_id3 [aroset::tables::gm_id_at $tables nfet_g5v0d10v5 tt 27 5 0.5 [expr {$i1 / 7.0}]]
    set gm_id4 [aroset::tables::gm_id_at $tables nfet_g5v0d10v5 tt 27 5 1.65 [expr {$i1 / 7.0 / 24}]]
    set four_kt [expr {4 * $::boltzmann * 300.15}]

    set r2 [expr {$segments(R2) * $ohms}]
    set rs [expr {$segments(Rs) * $ohms}]
    set f1 [expr {$i1 / ($i1 + $i2)}]
    set f2 [expr {1 - $f1}]
    set d [expr {$i1 * $rs - 1 / $gm_id3 + 1 / $gm_id4}]
    set hand [dict create \
        XR2 [expr {sqrt($four_kt * $r2)}] \
        XR1 [expr {$r2 * sqrt($four_kt * $segments(R1) * $ohms) / ($vgs3 / $i2)}] \
        XRS [expr {$vref * sqrt($four_kt * $rs) / $d * ($f1 + $f2 / ($gm_id3 * $vgs3))}]]
    foreach {name current} [list Mp $i1 Mc $i2] {
        set rd [expr {$segments($name) * $ohms}]
        set gm_rd [expr {[aroset::tables::gm_id_at $tables pfet_g5v0d10v5 tt 27 20 0.5 [expr {$current / 4.0}]] * $current * $rd}]
        dict set hand XR[string toupper $name] [expr {$r2 * sqrt($four_kt / $rd) * $gm_rd / (1 + $gm_rd)}]
    }
    return $hand
}

# Each body's share at 1 kHz, from one noise point with every device's part printed: {INSTANCE V/rtHz}
# summed in power over the segments of each resistor of the schematic, with the leaf lines of every
# device as {NAME VALUE ...} for the switch check
set parts [rerun parts "noise v(vref) vdd dec 1 1k 1k 1" "print all"]
set groups {}
set owner ""
foreach line [split [aroset::read_text [file join $scratch sch body_noise.spice]] \n] {
    if {[regexp {^Rbody_noise(\d+) } $line -> index]} {
        dict set owners $index [regsub {\[\d+\]$} $owner ""]
    } elseif {![string match Gbody_noise* $line]} {
        set owner [lindex $line 0]
    }
}
foreach {all index value} [regexp -all -inline -line {^onoise_r\.xdut\.rbody_noise(\d+) = (\S+)$} $parts] {
    set owner [dict get $owners $index]
    set sum [expr {[dict exists $groups $owner] ? [dict get $groups $owner] : 0.0}]
    dict set groups $owner [expr {$sum + $value * $value}]
}

# 30 % on a transfer that has several devices in it catches a factor of 2, and a swapped pair of resistors
foreach name {XR2 XR1 XRS XRMP XRMC} {
    test noise-bench-hand-[string tolower $name] "the body noise of $name at VREF at 1 kHz is within 30 % of the hand figure" -body {
        set hand [dict get [hand_figures [dict get $::bench vref_v]] $name]
        if {![dict exists $::groups $name]} {
            aroset::fail "ngspice printed no body noise of $name"
        }
        set simulated [expr {sqrt([dict get $::groups $name])}]
        set ratio [expr {$simulated / $hand}]
        list [expr {$ratio > 0.7 && $ratio < 1.3}] [format "ngspice %.1f nV, hand %.1f nV" [expr {$simulated * 1e9}] [expr {$hand * 1e9}]]
    } -match glob -result {1 *}
}

# The trim switches that are on give not-a-number parts (the root of a negative power); what they
# take from the total is the total's power less the sum of every other part.
test noise-bench-switches {the switches that are on give negative noise, under 1 % of the power at 1 kHz} -body {
    set total [expr {[regexp -line {^onoise_spectrum = (\S+)$} $::parts -> value] ? $value ** 2 : [aroset::fail "no onoise_spectrum"]}]
    set sum 0.0
    set unnumbered {}
    foreach {all name value} [regexp -all -inline -line {^(onoise(?:\.m|_r)\.\S+(?:\.(?:id|1overf|igs|igd|igb|rd|rs|rg|rbdb|rbpb|rbpd|rbps|rbsb)|_thermal|_1overf)) = (\S+)$} $::parts] {
        if {[string is double -strict $value] && $value == $value} {
            set sum [expr {$sum + $value * $value}]
        } else {
            lappend unnumbered [lindex [split $name .] 3]
        }
    }
    set share [expr {($total - $sum) / $total}]
    list [lsort -unique $unnumbered] [expr {$share < 0 && $share > -0.01}] [format "%.4f %%" [expr {$share * 100}]]
} -match glob -result {{xmsw0 xmsw3} 1 *}

# refusals
test noise-bench-negative {a density that is not above zero voids the run} -body {
    noise_bench negative tests/cases/noise_negative.spice
} -match glob -result {1 {*noise density of VREF is not above zero*}}

test noise-bench-copies {m divides a body's resistance, the kit's mult does not} -body {
    set text [aroset::read_text tests/cases/noise_negative.spice]
    if {![regsub {(?n)^(XR .*) mult=1 m=1$} $text {\1 mult=4 m=2} text]} {
        aroset::fail "tests/cases/noise_negative.spice has no segment XR with mult=1 m=1"
    }
    aroset::write_files [dict create [file join $scratch copies.spice] $text]
    lassign [noise_bench copies [file join $scratch copies.spice]] code output
    set copy [aroset::read_text [file join $scratch copies body_noise.spice]]
    regexp -line -inline {^Rbody_noise1 .*$} $copy
} -match glob -result {{Rbody_noise1 body_noise1 0 {* / 2}}}

test noise-bench-no-netlist {a missing netlist fails} -body {
    noise_bench missing build/tests/noise_bench/none.spice
} -match glob -result {1 {*cannot read*}}

test noise-bench-no-segment {a netlist without a res_xhigh_po segment fails} -body {
    aroset::write_files [dict create [file join $scratch plain.spice] ".subckt betaref VDD VSS VREF TRIM\[3\] TRIM\[2\] TRIM\[1\] TRIM\[0\]\nR1 VDD VREF 1Meg\n.ends betaref\n"]
    noise_bench plain [file join $scratch plain.spice]
} -match glob -result {1 {*no res_xhigh_po segment*}}

test noise-bench-no-length {a segment without its length fails} -body {
    aroset::write_files [dict create [file join $scratch short.spice] ".subckt betaref VDD VSS VREF TRIM\[3\] TRIM\[2\] TRIM\[1\] TRIM\[0\]\nXR VDD VREF VSS sky130_fd_pr__res_xhigh_po_0p69 mult=1\n.ends betaref\n"]
    noise_bench short [file join $scratch short.spice]
} -match glob -result {1 {*XR (sky130_fd_pr__res_xhigh_po_0p69) has no number for its length*}}

cleanupTests
