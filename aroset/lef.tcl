# The pins of a block's LEF abstract against the ports of its subcircuit

namespace eval aroset::lef {}

# Words of TEXT with their line numbers, comments dropped
proc aroset::lef::words {text} {
    set words {}
    set number 0
    foreach line [split $text \n] {
        incr number
        foreach word [regexp -all -inline {\S+} [regsub {#.*$} $line ""]] {
            lappend words $word $number
        }
    }
    return $words
}

# Pin names of MACRO NAME in file order. Every pin must close with its own END
# and hold a shape, and the macro must close before the file ends.
proc aroset::lef::pins {text name} {
    set pins {}
    set inside 0
    set pin ""
    set previous ""
    foreach {word number} [words $text] {
        if {!$inside} {
            if {$previous eq "MACRO" && $word eq $name} {
                set inside 1
            }
        } elseif {$previous eq "PIN"} {
            if {$pin ne ""} {
                aroset::fail "line $number: PIN $word starts inside PIN $pin"
            }
            if {$word in $pins} {
                aroset::fail "line $number: a second PIN $word"
            }
            set pin $word
            set shapes 0
        } elseif {$previous eq "END" && $pin ne "" && $word eq $pin} {
            if {!$shapes} {
                aroset::fail "line $number: PIN $pin has no shape"
            }
            lappend pins $pin
            set pin ""
        } elseif {$previous eq "END" && $word eq $name} {
            if {$pin ne ""} {
                aroset::fail "line $number: MACRO $name ends inside PIN $pin"
            }
            return $pins
        } elseif {$word in {RECT POLYGON} && $pin ne ""} {
            incr shapes
        }
        set previous $word
    }
    if {!$inside} {
        aroset::fail "no MACRO $name"
    }
    if {$pin ne ""} {
        aroset::fail "the file ends inside PIN $pin of MACRO $name"
    }
    aroset::fail "the file ends inside MACRO $name"
}

# Every port of BLOCK's subcircuit in NETLIST must be a PIN of the LEF, and the LEF
# may hold no other pin. Returns the pins.
proc aroset::lef::check_ports {block lef_path netlist_path} {
    foreach {path what} [list $lef_path LEF $netlist_path netlist] {
        if {![file isfile $path]} {
            aroset::fail "$path: no such $what"
        }
    }
    if {[catch {aroset::spice::subckt [aroset::read_text $netlist_path] $block} subcircuit]} {
        aroset::fail "$netlist_path: $subcircuit"
    }
    set ports [dict get $subcircuit ports]
    if {![llength $ports]} {
        aroset::fail "$netlist_path: the subcircuit $block has no port"
    }
    if {[catch {pins [aroset::read_text $lef_path] $block} pins]} {
        aroset::fail "$lef_path: $pins"
    }

    set missing {}
    foreach port $ports {
        if {$port ni $pins} {
            lappend missing $port
        }
    }
    set extra {}
    foreach pin $pins {
        if {$pin ni $ports} {
            lappend extra $pin
        }
    }
    set faults {}
    if {[llength $missing]} {
        lappend faults "no PIN for [plural port $missing] [join $missing {, }]"
    }
    if {[llength $extra]} {
        lappend faults "extra [plural PIN $extra] [join $extra {, }]"
    }
    if {[llength $faults]} {
        aroset::fail "$lef_path: [join $faults {, and }] (ports of $block in $netlist_path)"
    }
    return $pins
}

proc aroset::lef::plural {noun items} {
    return [expr {[llength $items] == 1 ? $noun : "${noun}s"}]
}
