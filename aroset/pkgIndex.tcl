package ifneeded aroset 0.1 [list apply {{dir} {
    foreach name {aroset dictfile kit jobs spice schematic netlist lef check tables mismatch toml solve search tune size datasheet model cace cli} {
        uplevel #0 [list source [file join $dir $name.tcl]]
    }
    package provide aroset 0.1
}} $dir]
