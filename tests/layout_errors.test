# Exits of the layout script on bad sizing files, and one good build
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
set sizing [file join $root designs betaref sizing.tcl]
set work [makeDirectory layout_errors]

proc case {name edit} {
    global sizing work
    set handle [open $sizing]
    set text [read $handle]
    close $handle
    set path [file join $work $name.tcl]
    set handle [open $path w]
    puts -nonewline $handle [string map $edit $text]
    close $handle
    return $path
}

# The same with regular expressions, for counts that aroset size rewrites
proc case_regexp {name pattern replacement} {
    global sizing work
    set handle [open $sizing]
    set text [read $handle]
    close $handle
    if {![regsub -line $pattern $text $replacement text]} {
        error "$name: no match for $pattern in $sizing"
    }
    set path [file join $work $name.tcl]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Exit code and the script's own message line
proc run_layout {sizing_path} {
    global root rcfile work
    set ::env(SIZING) $sizing_path
    set ::env(OUT) [file join $work out]
    set ::env(LEF) [file join $work out betaref.lef]
    set status 0
    if {[catch {exec magic -dnull -noconsole -rcfile $rcfile \
            [file join $root layout betaref.tcl] </dev/null 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
    }
    set message ""
    foreach line [split $output \n] {
        if {[string match "betaref layout: *" $line] || [string match "betaref: *" $line]} {
            set message $line
        }
    }
    return [list $status $message]
}

test layout-missing-file {a sizing file that does not exist} -body {
    run_layout [file join $work none.tcl]
} -match glob -result {1 {betaref layout: cannot read sizing file *none.tcl}}

test layout-garbled {a sizing file that Tcl cannot read} -body {
    run_layout [case garbled {"resistor_end_dummies 1\n\}" "resistor_end_dummies 1"}]
} -match glob -result {1 {betaref layout: sizing file *garbled.tcl: *}}

test layout-missing-key {Mbn left out} -body {
    run_layout [case nokey {"Mbn {units 2}" ""}]
} -result {1 {betaref layout: sizing: missing key Mbn units}}

test layout-unknown-model {a model that the kit has no generator for} -body {
    run_layout [case nomodel {"model nfet_g5v0d10v5" "model nfet_nokit"}]
} -result {1 {betaref layout: unknown model nfet_nokit}}

test layout-wrong-kind {a pfet where the NMOS unit must be} -body {
    run_layout [case kind {"model nfet_g5v0d10v5" "model pfet_g5v0d10v5"}]
} -result {1 {betaref layout: sizing: nunit model pfet_g5v0d10v5 does not match nfet_*}}

test layout-width-below-kit {the PMOS unit just under the kit's 0.42 um} -body {
    run_layout [case narrow {"punit {model pfet_g5v0d10v5 w 4 l 20}" "punit {model pfet_g5v0d10v5 w 0.415 l 20}"}]
} -result {1 {betaref layout: punit: pfet_g5v0d10v5 w = 0.415 is not a size that the generator draws}}

test layout-no-segments {Rs with no segment} -body {
    run_layout [case_regexp segments {Rs \{segments [0-9]+\}} "Rs {segments 0}"]
} -result {1 {betaref layout: sizing: Rs needs at least one segment}}

test layout-bad-stack {a load stack that is no count} -body {
    run_layout [case_regexp stack {(load \{[^\}]*stack) [0-9]+} {\1 four}]
} -result {1 {betaref layout: sizing: load stack = four is not a count}}

test layout-no-trim {a trim with no bit} -body {
    run_layout [case_regexp trim {trim \{bits [0-9]+\}} "trim {bits 0}"]
} -result {1 {betaref layout: sizing: the trim needs at least two bits}}

test layout-m4-over-beta {more M4 units than the array has sites} -body {
    run_layout [case over {"M4 {units 24}" "M4 {units 25}"}]
} -result {1 {betaref layout: sizing: M4 units (25) exceed beta (24)}}

test layout-beta8 {the sizing with beta and M4 cut to 8 builds and writes a GDS} -body {
    lassign [run_layout [case beta8 {"beta 24" "beta 8" "M4 {units 24}" "M4 {units 8}"}]] status message
    list $status [string match "betaref: *" $message] \
        [file exists [file join $work out betaref.gds]]
} -result {0 1 1}

cleanupTests
