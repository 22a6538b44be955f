# Tests of the netlist comparison, and of the drawn template against the grid's netlist
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aroset
cd $root

set scratch [file join $root build tests compare]
file delete -force $scratch
file mkdir $scratch
set design designs/betaref/design.tcl
set grid tests/cases/betaref_grid.spice

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A two-device subcircuit, with one line of it replaced when asked
set small [join {
    "* a small netlist"
    ".subckt blk A B C"
    "XM1 A B C C sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 mult=1 m=1"
    "XR1 A mid C sky130_fd_pr__res_xhigh_po_0p69 L=35 mult=1 m=1"
    "XR2 mid B C sky130_fd_pr__res_xhigh_po_0p69 L=35 mult=1 m=1"
    ".ends"
} \n]\n

proc small_with {name old new} {
    set text [string map [list $old $new] $::small]
    if {$text eq $::small} {
        error "small_with: $old not found"
    }
    return [write $name $text]
}

# comparison
test compare-same {a netlist agrees with itself, and the count names devices and nets} -body {
    set path [write same.spice $small]
    aroset::netlist::compare $path $path
} -result {blk: 3 devices and 4 nets agree}

test compare-case {names compare without case, as SPICE reads them} -body {
    aroset::netlist::compare [write lower.spice $small] [write upper.spice [string toupper $small]]
} -result {blk: 3 devices and 4 nets agree}

test compare-missing-file {a missing netlist fails} -body {
    aroset::netlist::compare [write here.spice $small] [file join $scratch none.spice]
} -returnCodes error -match glob -result "*none.spice: no such netlist"

test compare-garbled {an instance line too short to read fails with its line} -body {
    aroset::netlist::compare [write good.spice $small] [small_with garbled.spice "XR2 mid B C" "XR2"]
} -returnCodes error -match glob -result "*garbled.spice: line 5: too few words for an instance: XR2*"

test compare-no-ends {a subcircuit that never ends fails} -body {
    aroset::netlist::compare [write good2.spice $small] [small_with noends.spice ".ends" ""]
} -returnCodes error -match glob -result "*noends.spice: subcircuit blk has no .ends"

test compare-no-subckt {a file without a subcircuit fails} -body {
    aroset::netlist::compare [write empty.spice "* nothing\n"] [write good3.spice $small]
} -returnCodes error -match glob -result "*empty.spice: 0 subcircuits, and without a block named exactly one is needed"

test compare-device-missing-second {a device missing from the second netlist is named} -body {
    aroset::netlist::compare [write full.spice $small] [small_with less_b.spice "XR1 A mid C sky130_fd_pr__res_xhigh_po_0p69 L=35 mult=1 m=1\n" ""]
} -returnCodes error -match glob -result "*device XR1: only in *full.spice"

test compare-device-missing-first {a device missing from the first netlist is named} -body {
    aroset::netlist::compare [small_with less_a.spice "XR1 A mid C sky130_fd_pr__res_xhigh_po_0p69 L=35 mult=1 m=1\n" ""] [write full2.spice $small]
} -returnCodes error -match glob -result "*device XR1: only in *full2.spice"

test compare-width {a changed W is named with both values} -body {
    aroset::netlist::compare [write w2.spice $small] [small_with w3.spice "W=2" "W=3"]
} -returnCodes error -match glob -result "*device XM1: W 2 in *w2.spice, 3 in *w3.spice"

test compare-model {a changed model is named} -body {
    aroset::netlist::compare [write model_a.spice $small] [small_with model_b.spice "g5v0d10v5" "03v3_nvt"]
} -returnCodes error -match glob -result "*device XM1: model sky130_fd_pr__nfet_g5v0d10v5 in *, sky130_fd_pr__nfet_03v3_nvt in *"

test compare-join {a net that joins two nets of the other netlist is named with both} -body {
    aroset::netlist::compare [write apart.spice $small] [small_with joined.spice "XR2 mid B C" "XR2 A B C"]
} -returnCodes error -match glob -result "*net A of *joined.spice joins the nets A and mid of *apart.spice*"

test compare-renamed {a net under another name is named with both names} -body {
    aroset::netlist::compare [write mid.spice $small] [write middle.spice [string map {" mid " " middle "} $small]]
} -returnCodes error -match glob -result "*net mid of *mid.spice is named middle in *middle.spice"

test compare-ports {ports in another order are a difference} -body {
    aroset::netlist::compare [write ports_a.spice $small] [small_with ports_b.spice "blk A B C" "blk B A C"]
} -returnCodes error -match glob -result "*ports: A B C in *, B A C in *"

test compare-cli {the command fails on a difference and prints the agreement otherwise} -body {
    set same [write cli.spice $small]
    set other [small_with cli_w.spice "W=2" "W=4"]
    list [catch {exec tclsh bin/aroset compare $same $same} agree] $agree \
        [catch {exec tclsh bin/aroset compare $same $other} message] [string match "*device XM1: W 2 in *" $message] \
        [catch {exec tclsh bin/aroset compare $same} usage] [string match "*two netlists are needed*" $usage]
} -result {0 {blk: 3 devices and 4 nets agree} 1 1 1 1}

# the drawn template
test compare-template-grid {the template filled from the committed sizing netlists to the grid's netlist} -body {
    set out [file join $scratch template]
    aroset::schematic::run betaref designs/betaref/sizing.tcl $design $out
    set netlist [aroset::netlist::run betaref $out/betaref.sch $design $out]
    aroset::netlist::compare $grid $netlist
} -result {betaref: 299 devices and 247 nets agree}

test compare-template-short {a wire drawn by mistake between vda and vout is named by the comparison} -body {
    set copy [file join $scratch short]
    file delete -force $copy
    file mkdir $copy/designs
    file copy designs/betaref $copy/designs
    exec patch -p1 -s -d $copy < tests/cases/template_short.patch
    set out [file join $scratch short_out]
    aroset::schematic::run betaref designs/betaref/sizing.tcl $design $out $copy/designs/betaref/betaref.sch

    # the netlist step itself refuses the short, so the comparison reads what xschem wrote
    set refused [catch {aroset::netlist::run betaref $out/betaref.sch $design $out} message]
    lassign [aroset::netlist::xschem_text $out/betaref.sch $design $out] text errors
    set netlist [write short.spice $text]
    list $refused [string match "*Net shorted: vda - vout*" $message] \
        [catch {aroset::netlist::compare $grid $netlist} differences] \
        [regexp {net (vda|vout) of \S+ joins the nets vda and vout of } $differences]
} -result {1 1 1 1}

cleanupTests
