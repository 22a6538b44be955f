# The temperature trim rule of betaref through ngspice, and which benches trim
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aroset
cd $root

set scratch [file join $root build tests trim_rule]
file delete -force $scratch
file mkdir $scratch
set rule_path [file normalize designs/betaref/trim_rule.ctl]
set pick_path [file normalize benches/trim_pick.ctl]
source tests/cases/bench_copy.tcl

# Just inside or outside a boundary, as a fraction of it
set step 1e-4

# The rule's constants as a dict, from the text of a rule file
proc constants {text} {
    set result [dict create]
    foreach {all name value} [regexp -all -inline -line {^\s*let\s+(trim_\w+)\s*=\s*(\S+)\s*$} $text] {
        dict set result $name $value
    }
    if {[regexp -line {^\s*compose\s+trim_bounds_ua\s+values\s+(.+)$} $text -> values]} {
        dict set result trim_bounds_ua [regexp -all -inline {\S+} $values]
    }
    foreach name {trim_bits trim_measure trim_typical trim_low_ua trim_high_ua trim_bounds_ua} {
        if {![dict exists $result $name]} {
            aroset::fail "the rule holds no $name"
        }
    }
    return $result
}

set rule [constants [aroset::read_text $rule_path]]
set top [expr {(1 << [dict get $rule trim_bits]) - 1}]

# The step's order: the rule's constants, an analysis, the current, then the pick
set pick_deck {* betaref trim pick at @IDD@ uA
V1 a 0 1
R1 a 0 1k
.include @RULE@
.control
op
let trim_idd_ua = @IDD@
.endc
.include @PICK@
.control
print trim_code
.endc
.end
}

# ngspice on DECK (text) in its own folder NAME: the log
proc run_ngspice {name deck} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    aroset::write_files [dict create [file join $folder deck.sp] $deck]
    catch {exec sh -c {cd "$1" && exec ngspice -b deck.sp >run.log 2>&1} sh $folder}
    return [aroset::read_text [file join $folder run.log]]
}

# The pick on a current of IDD uA with the rule at RULE: {code log}, code "" where none was printed
proc pick {name idd {rule ""}} {
    if {$rule eq ""} {
        set rule $::rule_path
    }
    set deck [string map [list @IDD@ [format %.10g $idd] @RULE@ $rule @PICK@ $::pick_path] $::pick_deck]
    set log [run_ngspice $name $deck]
    set code ""
    if {[regexp -line {^\s*trim_code\s*=\s*(\S+)\s*$} $log -> value]} {
        set code [expr {round($value)}]
    }
    return [list $code $log]
}

# A copy of the committed rule with one regexp substitution, written to the scratch folder
proc garbled {name pattern replacement} {
    set text [aroset::read_text $::rule_path]
    if {![regsub -line $pattern $text $replacement text]} {
        aroset::fail "garbled: $pattern not found in $::rule_path"
    }
    set path [file join $::scratch $name.ctl]
    aroset::write_files [dict create $path $text]
    return $path
}

# Whether a log stopped on the rule: {error_line code_printed}
proc refused {log code} {
    list [regexp -line {^Error: trim rule:} $log] [expr {$code ne ""}]
}

# the pick on the committed rule

test trim-rule-bounds {a current just under boundary K gives code K-1 and just over it gives K} -body {
    set wrong {}
    set index 0
    foreach bound [dict get $rule trim_bounds_ua] {
        set code [expr {$index + 1}]
        foreach {side idd expected} [list under [expr {$bound * (1 - $step)}] [expr {$code - 1}] \
                over [expr {$bound * (1 + $step)}] $code] {
            set got [lindex [pick bound${code}_$side $idd] 0]
            if {$got ne $expected} {
                lappend wrong "$idd uA, $side boundary $code: code \"$got\", not $expected"
            }
        }
        incr index
    }
    join $wrong \n
} -result {}

test trim-rule-ends {a current just inside trim_low_ua gives code 0 and just inside trim_high_ua the top code} -body {
    list [lindex [pick low_inside [expr {[dict get $rule trim_low_ua] * (1 + $step)}]] 0] \
        [expr {[lindex [pick high_inside [expr {[dict get $rule trim_high_ua] * (1 - $step)}]] 0] == $top}]
} -result {0 1}

test trim-rule-outside {a current just outside either end stops with the rule's error and no code} -body {
    lassign [pick low_outside [expr {[dict get $rule trim_low_ua] * (1 - $step)}]] low_code low_log
    lassign [pick high_outside [expr {[dict get $rule trim_high_ua] * (1 + $step)}]] high_code high_log
    list [refused $low_log $low_code] [refused $high_log $high_code]
} -result {{1 0} {1 0}}

# garbled rules

test trim-rule-not-rising {boundaries that do not rise stop the pick} -body {
    set bounds [dict get $rule trim_bounds_ua]
    set swapped [list [lindex $bounds 1] [lindex $bounds 0] {*}[lrange $bounds 2 end]]
    set path [garbled not_rising {^(\s*compose\s+trim_bounds_ua\s+values\s+).*$} "\\1$swapped"]
    lassign [pick not_rising [dict get $rule trim_low_ua] $path] code log
    list [refused $log $code] [regexp -line {^Error: trim rule: .*does not rise} $log]
} -result {{1 0} 1}

test trim-rule-count {one boundary too few or too many stops the pick} -body {
    set bounds [dict get $rule trim_bounds_ua]
    set result {}
    foreach {name values} [list short [lrange $bounds 0 end-1] long [list {*}$bounds [dict get $rule trim_high_ua]]] {
        set path [garbled count_$name {^(\s*compose\s+trim_bounds_ua\s+values\s+).*$} "\\1$values"]
        lassign [pick count_$name [lindex $bounds 0] $path] code log
        lappend result [refused $log $code] [regexp -line {^Error: trim rule: trim_bounds_ua holds} $log]
    }
    set result
} -result {{1 0} 1 {1 0} 1}

test trim-rule-missing {a rule without one of its constants stops the pick and names the constant} -body {
    set wrong {}
    foreach name {trim_bits trim_measure trim_typical trim_low_ua trim_high_ua trim_bounds_ua} {
        set path [garbled missing_$name "^\\s*(let|compose)\\s+$name\\M.*\$" "* $name left out"]
        lassign [pick missing_$name [lindex [dict get $rule trim_bounds_ua] 0] $path] code log
        if {[refused $log $code] ne {1 0} || ![regexp -line "^Error: trim rule: $name is not set" $log]} {
            lappend wrong $name
        }
    }
    join $wrong
} -result {}

# a cell without TRIM ports

test trim-rule-three-ports {the drift bench on a betaref without TRIM ports fails on the subcircuit's parameters} -body {
    set text [aroset::read_text tests/cases/betaref_small_reference.spice]
    if {![regsub -line {^\.subckt betaref .*$} $text {.subckt betaref VDD VSS VREF} text]} {
        aroset::fail "the small reference holds no .subckt betaref"
    }
    set netlist [file join $scratch three_ports.spice]
    aroset::write_files [dict create $netlist $text]
    set body [lrange [split [bench_copy drift.sp] \n] 1 end]
    set deck [join [list "* betaref drift on a cell without TRIM ports" \
        [aroset::kit::header sky130A tt nom nom test] ".temp 27" ".include $netlist" {*}$body] \n]
    set log [run_ngspice three_ports $deck]
    list [regexp -line {^Too many parameters for subcircuit type "betaref"} $log] \
        [regexp -line {^\s*tc_ppm\s*=} $log]
} -result {1 0}

# trim step and fixed code

test trim-rule-step-and-typical {startup.sp trims through trim_step.ctl, and loop.tcl takes trim_typical from the rule file and does not trim} -body {
    set startup [aroset::read_text benches/startup.sp]
    set loop [aroset::read_text benches/loop.tcl]
    list [regexp -line {^\.include trim_step\.ctl$} $startup] \
        [regexp -line {^\.include\s+\S*trim_rule\.ctl} $startup] \
        [regexp {alterparam\s+trim_code\s*=\s*\$&trim_typical} $startup] \
        [regexp {designs betaref trim_rule\.ctl} $loop] \
        [expr {[string first {let\s+trim_typical} $loop] >= 0}] \
        [regexp {trim_step|trim_pick} $loop]
} -result {1 0 0 1 1 0}

test trim-rule-loop-deck {the loop bench ties each TRIM port at trim_typical} -body {
    set folder [file join $scratch loop]
    file mkdir $folder
    set header [file join $folder empty_header.spice]
    aroset::write_files [dict create $header "* no models, so ngspice stops once the deck is written\n"]
    catch {exec env -u SIGNOFF_NETLIST -u SIGNOFF_VDD SIGNOFF_HEADER=$header SIGNOFF_DIR=$folder \
        [info nameofexecutable] benches/loop.tcl tests/cases/betaref_small_reference.spice 2>@1}
    set deck [aroset::read_text [file join $folder loop.sp]]

    # The small reference is the cell of sizing_small.tcl, so its TRIM ports follow that file's trim bits.
    set bits [aroset::dictfile::count [aroset::dictfile::load tests/cases/sizing_small.tcl sizing] trim bits]
    set ports {}
    set wrong {}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend ports TRIM\[$bit\]
        set level [expr {[dict get $rule trim_typical] >> $bit & 1 ? 3.3 : 0}]
        if {![regexp -line "^Vtrim$bit TRIM\\\[$bit\\\] 0 $level\$" $deck]} {
            lappend wrong "TRIM\[$bit\] not at $level V"
        }
    }
    list [join $wrong {, }] [expr {"Xdut VDD VSS VREF [join $ports] betaref" in [split $deck \n]}]
} -result {{} 1}

cleanupTests
