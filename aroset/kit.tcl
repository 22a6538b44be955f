# The kit's xschem library: where it is, and what its symbols hold

namespace eval aroset::kit {}

proc aroset::kit::xschem_dir {kit where} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        aroset::fail "PDK_ROOT is not set, so kit $kit cannot be found"
    }
    set folder [file join $::env(PDK_ROOT) $kit libs.tech xschem]
    if {$kit eq "" || ![file isdirectory $folder]} {
        aroset::fail "$where: unknown kit \"$kit\" (no folder $folder)"
    }
    return $folder
}

# Symbol of a kit device, as a path and as the name that a schematic uses
proc aroset::kit::device_symbol {kit model where} {
    set folder [xschem_dir $kit $where]
    set name sky130_fd_pr/$model.sym
    set path [file join $folder $name]
    if {![regexp {^[A-Za-z0-9_]+$} $model] || ![file isfile $path]} {
        aroset::fail "$where: unknown device \"$model\" (kit $kit has no symbol $name)"
    }
    return [list $name $path]
}

# Type and pins of a symbol file: {type TYPE pins {NAME {X Y} ...} template TEXT}.
# Pins are kept in file order, which is the order xschem netlists them in.
proc aroset::kit::symbol_info {path} {
    set text [aroset::read_text $path]
    set type ""
    regexp {(?:^|\n)K \{(?:[^\n]*\s)?type=([^\s\}]+)} $text -> type
    set template ""
    regexp {template="([^"]*)"} $text -> template
    set pins {}
    foreach {all x1 y1 x2 y2 name} [regexp -all -inline \
            {(?:^|\n)B 5 (\S+) (\S+) (\S+) (\S+) \{[^\n]*?name=([^\s\}]+)} $text] {
        dict set pins $name [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    if {$type eq "" || [dict size $pins] == 0} {
        aroset::fail "$path: no type or no pins found in the symbol"
    }
    return [dict create type $type pins $pins template $template]
}

# Width in um that a resistor model is named for (res_xhigh_po_0p69 is 0.69 um wide), or ""
proc aroset::kit::named_width {model} {
    if {[regexp {_([0-9]+)p([0-9]+)$} $model -> whole fraction]} {
        return $whole.$fraction
    }
    return ""
}
