# The startup bench must notice when its .ic does not reach the zero-current state
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aroset
cd $root

set scratch [file join $root build tests startup_bench]
set netlist build/netlist/betaref.spice
set never_us 2000
set not_reached "the zero-current state was not reached"
source tests/cases/bench_copy.tcl

# ngspice only warns about a misspelt net with a literal value, so the copy renames vgp and gives it
# the 3.3 V of startup_tt.sp. Left free, vgp is pulled down by the start-up kick already at t = 0.
set missing_from {v(xzero.vgp)={vdd}}
set missing_to {v(xzero.vgp_missing)=3.3}
set braced_to {v(xzero.vgp_missing)={vdd}}

# start-up group of the schematic, each name a device or a vector of units
set startup_devices {MPA MPB MDA MDB CCA CCB MSC MK2 MK3 MSN MPASS MGATE MRN MVD MVDN}

proc missing_ic {text {to ""}} {
    if {$to eq ""} {
        set to $::missing_to
    }
    set count [regsub -all -- ***=$::missing_from $text $to text]
    if {$count != 1} {
        aroset::fail "benches/startup.sp holds $::missing_from $count times, not once"
    }
    return $text
}

# The netlist without the start-up devices and their continuation lines
proc without_startup {text} {
    set lines {}
    set found {}
    set dropping 0
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            if {!$dropping} {
                lappend lines $line
            }
            continue
        }
        set dropping [expr {[regexp {^[xX]([A-Za-z0-9_]+)(\[[0-9]+\])?\s} $line -> name]
            && $name in $::startup_devices}]
        if {$dropping} {
            dict incr found $name
        } else {
            lappend lines $line
        }
    }
    foreach name $::startup_devices {
        if {![dict exists $found $name]} {
            aroset::fail "the netlist holds no start-up device $name"
        }
    }
    set text [join $lines \n]
    if {[regexp {\m(vsu|vsc)\M} $text net]} {
        aroset::fail "the sense net $net is left once the start-up devices are removed"
    }
    return $text
}

# All decks in one go: the committed bench, the copy with the missing node, and the committed bench
# on the netlist without the start-up. The outcome is kept.
proc run_decks {} {
    if {![info exists ::decks_outcome]} {
        set ::decks_outcome [list [catch {
            set netlist [aroset::read_text [whole_block $::netlist]]
            set bench [bench_copy startup.sp]
            set runs {}
            foreach {name deck cells} [list committed $bench $netlist \
                    missing_ic [missing_ic $bench] $netlist \
                    startup_removed $bench [without_startup $netlist]] {
                set folder [file join $::scratch $name]
                file delete -force $folder
                aroset::write_files [dict create [file join $folder startup.sp] $deck \
                    [file join $folder betaref.spice] $cells]
                file copy -force tests/cases/startup_tt.sp $folder
                lappend runs $folder startup_tt.sp
            }
            aroset::jobs::ngspice $runs 2
        } result] $result]
    }
    lassign $::decks_outcome code result
    if {$code} {
        aroset::fail $result
    }
    return $result
}

proc output_of {name} {
    return [dict get [run_decks] [file join $::scratch $name]]
}

test startup-bench-missing-edit {the copy renames exactly one .ic net} -body {
    set text [missing_ic [aroset::read_text benches/startup.sp]]
    list [regexp -all -line {^\.ic .*\mvgp_missing\M} $text] [regexp -all -line {^\.ic .*xzero\.vgp\)} $text]
} -result {1 0}

test startup-bench-startup-edit {the copy of the netlist loses every start-up device with its continuation lines and keeps the rest whole} -body {
    set text [without_startup [aroset::read_text [whole_block $netlist]]]
    set devices [regexp -all -inline -line {^[xX].*$} [string map [list "\n+" " "] $text]]
    list [llength [lsearch -all -regexp $devices {^[xX](MPA|MPB|MRN)\[|^[xX](MDA|MDB|CCA|CCB|MSC|MK2|MK3|MSN|MPASS|MGATE|MVD|MVDN)\s}]] \
        [llength [lsearch -all -regexp $devices {\mmult=.*\mmult=}]] \
        [expr {[llength [lsearch -all -regexp $devices {\mmult=}]] == [llength $devices]}] \
        [llength [lsearch -all -regexp $devices {^[xX]M3\s}]]
} -result {0 0 1 1}

test startup-bench-startup-missing {a netlist that lacks one start-up device is refused} -body {
    without_startup [regsub -line {^XMVDN\s.*$} [aroset::read_text [whole_block $netlist]] {}]
} -returnCodes error -result {the netlist holds no start-up device MVDN}

test startup-bench-braced-missing {a misspelt net forced to {vdd} stops ngspice} -body {
    set folder [file join $scratch braced_missing]
    file delete -force $folder
    aroset::write_files [dict create [file join $folder startup.sp] [missing_ic [bench_copy startup.sp] $braced_to]]
    file copy -force [whole_block $netlist] [file join $folder betaref.spice]
    file copy -force tests/cases/startup_tt.sp $folder
    set failed [catch {aroset::jobs::ngspice [list $folder startup_tt.sp] 1}]
    set output [aroset::read_text [file join $folder run.log]]
    list $failed [regexp -line {\.ic syntax error} $output] [regexp -line {^settle_us\s*=} $output]
} -result {1 1 0}

test startup-bench-missing-ic {with vgp missing from the .ic, the deck says at t = 0 that the forced state was not reached and prints the never-settled time} -body {
    set output [output_of missing_ic]
    set figures [aroset::spice::figures $output]
    puts [outputChannel] [format "startup_bench: missing .ic, vrs %.3g V, vgp %.3g V, vout %.3g V at t = 0, settle_us %s" \
        [dict get $figures vrs_start] [dict get $figures vgp_start] [dict get $figures vout_start] \
        [aroset::spice::figure $figures settle_us]]
    list [regexp -line "^startup: $not_reached" $output] [expr {[aroset::spice::figure $figures settle_us] == $never_us}]
} -result {1 1}

test startup-bench-committed {the committed deck reaches the forced state at tt and prints both figures} -body {
    set output [output_of committed]
    set figures [aroset::spice::figures $output]
    puts [outputChannel] [format "startup_bench: committed, settle_us %s, idd_ratio %s" \
        [aroset::spice::figure $figures settle_us] [aroset::spice::figure $figures idd_ratio]]
    list [regexp -line "^startup: $not_reached" $output] [expr {[dict get $figures vrs_start] < 5e-3}] \
        [regexp -line {non-existent node} $output]
} -result {0 1 0}

test startup-bench-removed {without the start-up devices the deck forces and probes only nets that are left, reaches the forced state and prints the never-settled time} -body {
    set output [output_of startup_removed]
    set figures [aroset::spice::figures $output]
    puts [outputChannel] [format "startup_bench: start-up removed, vrs %.3g V, vgp %.3g V, vout %.3g V at t = 0, settle_us %s, idd_ratio %s" \
        [dict get $figures vrs_start] [dict get $figures vgp_start] [dict get $figures vout_start] \
        [aroset::spice::figure $figures settle_us] [aroset::spice::figure $figures idd_ratio]]
    list [regexp -line {non-existent node} $output] [regexp -line "^startup: $not_reached" $output] \
        [expr {[aroset::spice::figure $figures settle_us] == $never_us}]
} -result {0 0 1}

cleanupTests
