# The pair's part of the offset budget against the offset bench with only the pair mismatched
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aroset
cd $root

set scratch [file join $root build tests offset_bench]
set netlist build/netlist/betaref.spice
set report [aroset::read_text designs/betaref/sizing.md]
set jobs [expr {min(2, [aroset::jobs::cores])}]
set samples 30
source tests/cases/bench_copy.tcl

proc reported {pattern} {
    if {![regexp $pattern $::report -> value]} {
        aroset::fail "designs/betaref/sizing.md has no match for $pattern"
    }
    return $value
}

# The kit's mismatch terms scale as 1 / sqrt(w l mult), and mult multiplies nothing else in the
# thick-oxide and res_xhigh_po subcircuits, so a huge mult takes a device's mismatch away and leaves
# the device as it was. KEEP is a pattern of the instance names that keep theirs.
proc quiet_netlist {text keep} {
    set lines {}
    set changed 0
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        if {[regexp {^[xX](\S+)\s} $line -> name] && ![regexp $keep $name]} {
            set count [regsub -all {\mmult=1\M} $line {mult=1e20} line]
            if {$count != 1} {
                aroset::fail "instance X$name holds mult=1 $count times, not once"
            }
            incr changed
        }
        lappend lines $line
    }
    if {!$changed} {
        aroset::fail "no instance to quiet in the netlist"
    }
    return [join $lines \n]
}

proc offset_deck {seed} {
    set text [bench_copy offset.sp]
    set lines [split $text \n]
    set header [aroset::kit::header sky130A tt_mm nom nom "offset bench test"]
    return [join [list [lindex $lines 0] $header ".temp 27" ".option seed=$seed" ".include betaref.spice" {*}[lrange $lines 1 end]] \n]
}

# Runs the offset bench on a netlist text once for each seed: the vos_mv values in seed order
proc offsets {name text seeds} {
    set runs {}
    foreach seed $seeds {
        set folder [file join $::scratch ${name}_$seed]
        file delete -force $folder
        file mkdir $folder
        aroset::write_files [dict create [file join $folder offset.sp] [offset_deck $seed] [file join $folder betaref.spice] $text]
        lappend runs $folder offset.sp
    }
    set values {}
    foreach {folder output} [aroset::jobs::ngspice $runs $::jobs] {
        if {![regexp -line {^vos_mv\s*=\s*(\S+)} $output -> value] || ![aroset::is_number $value]} {
            aroset::fail "$folder: no vos_mv"
        }
        lappend values $value
    }
    return $values
}

proc sigma {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

if {![file isfile $netlist]} {
    aroset::fail "no $netlist; run make netlist first"
}
set whole [aroset::read_text $netlist]

test offset-bench-quiet {with every device's mismatch taken away, two seeds give the same offset} -body {
    lassign [offsets quiet [quiet_netlist $whole {^$}] {1 2}] first second
    list [expr {abs($first - $second) < 1e-3}] [format "seed 1: %.4f mV, seed 2: %.4f mV" $first $second]
} -match glob -result {1 *}

# 30 samples give the sigma to about 13 % (one standard error); 40 % is three of them and catches a factor of 2
test offset-bench-pair-share {the pair's part of the offset budget is within 40 % of the bench with only the pair mismatched} -body {
    set estimate [reported {Chosen: [^\n]*\(pair ([0-9.]+) mV}]
    set seeds {}
    for {set seed 1} {$seed <= $::samples} {incr seed} {
        lappend seeds $seed
    }
    set measured [sigma [offsets pair [quiet_netlist $whole {^M[AB]\[}] $seeds]]
    set ratio [expr {$measured / $estimate}]
    list [expr {$ratio > 0.6 && $ratio < 1.4}] [format "bench %.3f mV with the pair alone, budget's pair %.3f mV" $measured $estimate]
} -match glob -result {1 *}

test offset-bench-quiet-refuses {a netlist line with no mult to change is refused} -body {
    quiet_netlist "XM3 a b c d sky130_fd_pr__nfet_g5v0d10v5 L=5 W=7 m=1" {^$}
} -returnCodes error -match glob -result {*XM3 holds mult=1 0 times*}

cleanupTests
