# aroset toml: TOML files read by tomllib, and their errors
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aroset
cd $root

set scratch [file join $root build tests toml]
file delete -force $scratch
file mkdir $scratch

proc write {name text} {
    set path [file join $::scratch $name]
    aroset::write_files [dict create $path $text]
    return $path
}

set sample {# limits in small
kind = "analog"
stretch = true

[kit]
name = "sky130"
corner = {process = "tt", res = "nom"}

[[spec]]
name = "supply_current"
max = 5
unit = "uA"
at = {vdd = 3.3, temp = [-40, 27, 125]}

[[spec]]
name = "vref_sigma"
max = 0.01   # over the mean
samples = 30
}

# reading
test toml-read-keys {top keys, a table and an inline table} -body {
    set data [aroset::toml::read [write sample.toml $sample]]
    list [dict get $data kind] [dict get $data stretch] [dict get $data kit name] [dict get $data kit corner res]
} -result {analog true sky130 nom}

test toml-read-tables {the [[spec]] entries in file order, with numbers and an array in an inline table} -body {
    set specs [aroset::toml::tables [aroset::toml::read [write sample.toml $sample]] spec]
    list [llength $specs] [dict get [lindex $specs 0] at] [dict get [lindex $specs 1] max] [dict get [lindex $specs 1] samples]
} -result {2 {vdd 3.3 temp {-40 27 125}} 0.01 30}

test toml-tables-absent {no [[corner]] gives an empty list} -body {
    aroset::toml::tables [aroset::toml::read [write sample.toml $sample]] corner
} -result {}

test toml-read-limits {the signoff limits file has eight corners, tt first} -body {
    set corners [aroset::toml::tables [aroset::toml::read signoff/betaref.limits.toml] corner]
    list [llength $corners] [dict get [lindex $corners 0] name] [dict get [lindex $corners 0] temp]
} -result {8 tt 27}

test toml-read-infinity {inf comes back as text, so it is no number} -body {
    set data [aroset::toml::read [write infinity.toml "max = inf\n"]]
    list [dict get $data max] [aroset::is_number [dict get $data max]]
} -result {inf 0}

# errors
test toml-missing {a missing file fails with its name} -body {
    aroset::toml::read [file join $scratch missing.toml]
} -returnCodes error -match glob -result {*missing.toml: No such file or directory}

test toml-garbled {a garbled file fails with its name, line and column} -body {
    aroset::toml::read [write garbled.toml "kind = \"analog\"\n\[\[corner\]\nname = \"tt\"\n"]
} -returnCodes error -match glob -result {*garbled.toml: * (at line 2, column *)}

test toml-duplicate-key {a key given twice fails with its name} -body {
    aroset::toml::read [write twice.toml "temp = 27\ntemp = 125\n"]
} -returnCodes error -match glob -result {*twice.toml: * (at line 2, column *)}

test toml-not-text {a file that is no UTF-8 fails with its name} -body {
    set path [file join $scratch binary.toml]
    set channel [open $path wb]
    puts -nonewline $channel "kind = \"\xff\"\n"
    close $channel
    aroset::toml::read $path
} -returnCodes error -match glob -result {*binary.toml: *codec can't decode*}

cleanupTests
