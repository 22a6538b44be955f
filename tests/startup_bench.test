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

# A misspelt node with a literal value only draws a warning from ngspice, so the copy renames vsc,
# whose release lets the start-up kick pull vgp down before 0.3 us.
set missing_from {v(xzero.vsc)=0}
set missing_to {v(xzero.vsc_missing)=0}

proc whole_block {path} {
    if {![file isfile $path]} {
        aroset::fail "no $path; run make netlist first"
    }
    if {![regexp -line -nocase {^\.subckt\s+betaref\s+.*\mVREF\M} [aroset::read_text $path]]} {
        aroset::fail "$path holds no betaref with a VREF port; make netlist must write the whole block"
    }
    return $path
}

proc missing_ic {text} {
    set count [regsub -all -- [string map {( \\( ) \\) . \\.} $::missing_from] $text $::missing_to text]
    if {$count != 1} {
        aroset::fail "benches/startup.sp holds $::missing_from $count times, not once"
    }
    return $text
}

# Both decks in one go, the committed bench and the copy with the missing node; the outcome is kept
proc run_decks {} {
    if {![info exists ::decks_outcome]} {
        set ::decks_outcome [list [catch {
            set netlist [whole_block $::netlist]
            file delete -force $::scratch
            set runs {}
            foreach {name text} [list committed [bench_copy startup.sp] \
                    missing_ic [missing_ic [bench_copy startup.sp]]] {
                set folder [file join $::scratch $name]
                file mkdir $folder
                aroset::write_files [dict create [file join $folder startup.sp] $text]
                file copy -force $netlist [file join $folder betaref.spice]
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

test startup-bench-missing-edit {the copy renames exactly one .ic node} -body {
    set text [missing_ic [aroset::read_text benches/startup.sp]]
    list [regexp -all -line {^\.ic .*\mvsc_missing\M} $text] [regexp -all {xzero\.vsc\)} $text]
} -result {1 0}

test startup-bench-missing-ic {with one .ic node missing, the deck says the forced state was not reached and prints the never-settled time} -body {
    set output [output_of missing_ic]
    set figures [aroset::spice::figures $output]
    puts [outputChannel] [format "startup_bench: missing .ic, vrs %.3g V, vgp %.3g V, vout %.3g V at 0.3 us, settle_us %s" \
        [dict get $figures vrs_start] [dict get $figures vgp_start] [dict get $figures vout_start] \
        [aroset::spice::figure $figures settle_us]]
    list [regexp -line "^startup: $not_reached" $output] [expr {[aroset::spice::figure $figures settle_us] == $never_us}]
} -result {1 1}

test startup-bench-committed {the committed deck reaches the forced state at tt and prints both figures} -body {
    set output [output_of committed]
    set figures [aroset::spice::figures $output]
    puts [outputChannel] [format "startup_bench: committed, settle_us %s, idd_ratio %s" \
        [aroset::spice::figure $figures settle_us] [aroset::spice::figure $figures idd_ratio]]
    list [regexp -line "^startup: $not_reached" $output] [expr {[dict get $figures vrs_start] < 5e-3}]
} -result {0 1}

cleanupTests
