# The recovery bench on the schematic at tt, on a supply that never returns, and on a stand-in of known settling
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aroset
cd $root

set scratch [file join $root build tests recovery_bench]
set netlist build/netlist/betaref.spice
set never_us 2000
set not_running "the block was not running before the dip"
set outside "VREF is still outside 1 % of its operating point at the end"
source tests/cases/bench_copy.tcl

# The copy keeps the supply at the dip's level where it should return to full supply.
set return_from "{dip_back} {vdd})"
set return_to "{dip_back} {dip_low})"

set standin_deck {* recovery bench on a stand-in for betaref
.include betaref.spice
.include recovery.sp
.param vdd=3.3
.end
}

proc never_back {text} {
    set count [regsub -all -- "***=$::return_from" $text [string map {& \\& \\ \\\\} $::return_to] text]
    if {$count != 1} {
        aroset::fail "benches/recovery.sp holds $::return_from $count times, not once"
    }
    return $text
}

# The stand-in netlist with some of its .param values replaced
proc standin {settings} {
    set text [aroset::read_text tests/cases/recovery_standin.spice]
    dict for {name value} $settings {
        set count [regsub -line -- "(^\\.param\\s.*\\m$name=)\\S+" $text "\\1$value" text]
        if {$count != 1} {
            aroset::fail "the stand-in holds no single .param $name"
        }
    }
    return $text
}

# Writes each case's folder, {name {file text ...} ...}, and runs them two at a time: {name output ...}
proc run_cases {cases} {
    set runs {}
    foreach {name files} $cases {
        set folder [file join $::scratch $name]
        file delete -force $folder
        file mkdir $folder
        set contents {}
        dict for {file text} $files {
            dict set contents [file join $folder $file] $text
        }
        aroset::write_files $contents
        lappend runs $folder run.sp
    }
    set outputs {}
    foreach {folder output} [aroset::jobs::ngspice $runs 2] {
        lappend outputs [file tail $folder] $output
    }
    return $outputs
}

# Both schematic runs in one go; the outcome is kept
proc schematic_output {name} {
    if {![info exists ::schematic_outcome]} {
        set ::schematic_outcome [list [catch {
            set text [aroset::read_text [whole_block $::netlist]]
            set wrapper [aroset::read_text tests/cases/recovery_tt.sp]
            set bench [bench_copy recovery.sp]
            run_cases [list \
                committed [dict create run.sp $wrapper recovery.sp $bench betaref.spice $text] \
                never_back [dict create run.sp $wrapper recovery.sp [never_back $bench] betaref.spice $text]]
        } result] $result]
    }
    lassign $::schematic_outcome code result
    if {$code} {
        aroset::fail $result
    }
    return [dict get $result $name]
}

# Stand-in cases: the settings of each and the tau ln(error0 / (0.01 - rest)) that it must give, or the never value
set standin_cases {
    settle {{} hand}
    state_inside {{standin_offset 0.009 standin_vrs 0.051} hand}
    rest_inside {{standin_rest 0.0098} hand}
    rest_outside {{standin_rest 0.0102} never}
    offset_outside {{standin_offset 0.011} never}
    vrs_outside {{standin_vrs 0.049} never}
}

proc standin_output {name} {
    if {![info exists ::standin_outcome]} {
        set ::standin_outcome [list [catch {
            set bench [bench_copy recovery.sp]
            set cases {}
            dict for {case entry} $::standin_cases {
                lappend cases $case [dict create run.sp $::standin_deck recovery.sp $bench \
                    betaref.spice [standin [lindex $entry 0]]]
            }
            run_cases $cases
        } result] $result]
    }
    lassign $::standin_outcome code result
    if {$code} {
        aroset::fail $result
    }
    return [dict get $result $name]
}

# Hand figure of a stand-in case in us, from the stand-in's own defaults and the case's settings
proc hand_us {name} {
    set values {}
    regexp -line {^\.param\s(.*)$} [aroset::read_text tests/cases/recovery_standin.spice] -> line
    foreach pair $line {
        lassign [split $pair =] key value
        dict set values $key $value
    }
    set values [dict merge $values [lindex [dict get $::standin_cases $name] 0]]
    set tau_us [expr {[string map {u ""} [dict get $values standin_tau]]}]
    return [expr {$tau_us * log([dict get $values standin_error] / (0.01 - [dict get $values standin_rest]))}]
}

test recovery-bench-never-edit {the copy keeps the supply low exactly once, at the return} -body {
    set text [never_back [aroset::read_text benches/recovery.sp]]
    list [string first $return_from $text] [regexp -all -- "***=$return_to" $text]
} -result {-1 1}

test recovery-bench-committed {at tt, 27 C the schematic recovers, and recovery_us lies between 0 and 200} -body {
    set output [schematic_output committed]
    set figures [aroset::spice::figures $output]
    set recovery [aroset::spice::figure $figures recovery_us]
    puts [outputChannel] [format "recovery_bench: schematic at tt, vr1 - vgn %.2f mV, Rs %.1f mV before the dip, recovery_us %s" \
        [expr {([dict get $figures dip_vr1] - [dict get $figures dip_vgn]) * 1e3}] \
        [expr {[dict get $figures dip_vrs] * 1e3}] $recovery]
    list [regexp -line "^recovery: " $output] [expr {$recovery > 0 && $recovery < 200}]
} -result {0 1}

test recovery-bench-never-back {a supply that stays at 1.5 V gives the never-recovered figure and says why} -body {
    set output [schematic_output never_back]
    set recovery [aroset::spice::figure [aroset::spice::figures $output] recovery_us]
    list [regexp -line "^recovery: $outside\\s*\$" $output] [expr {$recovery == $never_us}]
} -result {1 1}

foreach {name entry} $standin_cases {
    lassign $entry settings expected
    test recovery-bench-standin-$name "the stand-in with [expr {[llength $settings] ? $settings : {its defaults}}] gives the $expected figure" -body {
        set output [standin_output $name]
        set recovery [aroset::spice::figure [aroset::spice::figures $output] recovery_us]
        if {$expected eq "hand"} {
            set hand [hand_us $name]
            puts [outputChannel] [format "recovery_bench: stand-in %s, recovery_us %s, from the exponential %.3f" $name $recovery $hand]
            list [regexp -line {^recovery: } $output] [expr {abs($recovery / $hand - 1) < 0.02}]
        } else {
            set reason [expr {$name eq "rest_outside" ? $outside : $not_running}]
            list [regexp -line "^recovery: $reason\\s*\$" $output] [expr {$recovery == $never_us}]
        }
    } -result [expr {$expected eq "hand" ? {0 1} : {1 1}}]
}

# A failed run must leave no figure behind, so the log is read as well as the error.
proc failed_run {name files} {
    set code [catch {run_cases [list $name $files]} message]
    set log [file join $::scratch $name run.log]
    set printed [expr {[file isfile $log] && [regexp -line {^recovery_us\s*=} [aroset::read_text $log]]}]
    list $code [string match "ngspice*" $message] $printed
}

test recovery-bench-no-netlist {without a netlist the run fails and prints no figure} -body {
    failed_run no_netlist [dict create run.sp $standin_deck recovery.sp [bench_copy recovery.sp]]
} -result {1 1 0}

test recovery-bench-no-betaref {a netlist without the betaref subckt fails the run, which prints no figure} -body {
    set text [standin {}]
    if {[regsub -all -line {^(\.subckt|\.ends) betaref\M} $text {\1 betaref_other} text] != 2} {
        aroset::fail "the stand-in has no single betaref subckt to rename"
    }
    failed_run no_betaref [dict create run.sp $standin_deck recovery.sp [bench_copy recovery.sp] betaref.spice $text]
} -result {1 1 0}

cleanupTests
