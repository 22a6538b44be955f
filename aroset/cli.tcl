# The aroset command line

namespace eval aroset::cli {
    variable usage {usage: aroset COMMAND BLOCK [OPTIONS]

commands:
  schematic BLOCK --sizing FILE --out DIR [--design FILE]
      write DIR/BLOCK.sch and DIR/BLOCK.sym for xschem from the sizing file
  netlist BLOCK --schematic FILE --out DIR|FILE.spice [--design FILE]
      write DIR/BLOCK.spice (or FILE.spice), the subcircuit that xschem netlists from the schematic

The design file defaults to designs/BLOCK/design.tcl and names the kit.}
}

proc aroset::cli::main {arguments} {
    variable usage
    if {[llength $arguments] == 0 || [lindex $arguments 0] in {-h --help help}} {
        puts $usage
        return [expr {[llength $arguments] == 0 ? 2 : 0}]
    }
    set arguments [lassign $arguments command]
    if {[catch {dispatch $command $arguments} message options]} {
        if {[dict get $options -errorcode] eq "AROSET"} {
            puts stderr "aroset $command: $message"
        } else {
            puts stderr "aroset $command: internal error: [dict get $options -errorinfo]"
        }
        return 1
    }
    return 0
}

proc aroset::cli::dispatch {command arguments} {
    variable usage
    switch -- $command {
        schematic {
            set block [block_argument $arguments]
            set options [parse [lrange $arguments 1 end] {--sizing --out --design} \
                [list --design designs/$block/design.tcl]]
            foreach path [aroset::schematic::run $block [dict get $options --sizing] \
                    [dict get $options --design] [dict get $options --out]] {
                puts "wrote $path"
            }
        }
        netlist {
            set block [block_argument $arguments]
            set options [parse [lrange $arguments 1 end] {--schematic --out --design} \
                [list --design designs/$block/design.tcl]]
            puts "wrote [aroset::netlist::run $block [dict get $options --schematic] \
                [dict get $options --design] [dict get $options --out]]"
        }
        default {
            aroset::fail "unknown command \"$command\"\n$usage"
        }
    }
}

proc aroset::cli::block_argument {arguments} {
    set block [lindex $arguments 0]
    if {$block eq "" || [string match -* $block]} {
        aroset::fail "no block named (known: [join [aroset::schematic::blocks] {, }])"
    }
    if {$block ni [aroset::schematic::blocks]} {
        aroset::fail "unknown block \"$block\" (known: [join [aroset::schematic::blocks] {, }])"
    }
    return $block
}

# Options as a dict; every one in NAMES is needed unless DEFAULTS holds it
proc aroset::cli::parse {arguments names defaults} {
    set options $defaults
    while {[llength $arguments]} {
        set arguments [lassign $arguments name]
        if {$name ni $names} {
            aroset::fail "unknown option \"$name\" (options: [join $names {, }])"
        }
        if {[llength $arguments] == 0} {
            aroset::fail "option $name needs a value"
        }
        set arguments [lassign $arguments value]
        dict set options $name $value
    }
    foreach name $names {
        if {![dict exists $options $name]} {
            aroset::fail "option $name is needed"
        }
    }
    return $options
}
