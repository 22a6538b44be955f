# The kit's res_xhigh_po with the body temperature coefficient that its model file states, for the
# command benches drift_tc and startup_tc. Each sets bench and cell, sources command_bench.tcl and this
# file, and calls stated_run with its deck.

set resistor sky130_fd_pr__res_xhigh_po
set body_model resbody

# netlist reading

proc subckt_ports {lines name} {
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [string equal -nocase [lindex $words 1] $name]} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string match *=* $word]} break
                lappend ports $word
            }
            return $ports
        }
    }
    return ""
}

# model files

# Physical lines grouped into statements: a line and the "+" lines that continue it
proc statements {lines} {
    set result {}
    foreach line $lines {
        if {[string index [string trimleft $line] 0] eq "+" && [llength $result]} {
            lset result end [list {*}[lindex $result end] $line]
        } else {
            lappend result [list $line]
        }
    }
    return $result
}

# One statement as a single line. An inline ";" comment is cut from each line before the join,
# because the kit puts such comments on continued .param lines.
proc joined {statement} {
    set parts {}
    foreach line $statement {
        regsub {;.*$} $line "" line
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            set line [string trimleft [string range $line 1 end]]
        }
        lappend parts $line
    }
    return [join $parts " "]
}

proc unquote {word} {
    return [string trim $word "\"'"]
}

# The lines of FILE, or of its section SECTION (a .lib FILE SECTION call)
proc source_lines {path section} {
    set lines [split [read_text $path] \n]
    if {$section eq ""} {
        return $lines
    }
    set inside 0
    set body {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {!$inside && [llength $words] == 2 && [string equal -nocase [lindex $words 0] .lib]
                && [string equal -nocase [lindex $words 1] $section]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.endl\M} [string trim $line]]} {
            return $body
        } elseif {$inside} {
            lappend body $line
        }
    }
    fail "$path has no whole section $section"
}

# Every file that LINES load through .include and .lib, in the order ngspice reads them: {PATH LINES ...}
proc model_sources {lines folder {depth 0}} {
    variable visited
    if {$depth > 10} {
        fail "the includes below $folder nest too deep"
    }
    set sources {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string trim $line]]
        set first [string tolower [lindex $words 0]]
        if {$first in {.include .inc}} {
            set section ""
        } elseif {$first eq ".lib" && [llength $words] >= 3} {
            set section [lindex $words 2]
        } else {
            continue
        }
        set path [unquote [lindex $words 1]]
        if {[file pathtype $path] ne "absolute"} {
            set path [file join $folder $path]
        }
        set path [file normalize $path]
        if {[info exists visited($path,$section)]} {
            continue
        }
        set visited($path,$section) 1
        set inner [source_lines $path $section]
        lappend sources $path $inner
        lappend sources {*}[model_sources $inner [file dirname $path] [expr {$depth + 1}]]
    }
    return $sources
}

# The first definition of every subcircuit of the kit device or its fixed-width wrappers, as
# NAME -> {path PATH statements {...}}. ngspice keeps the first definition too.
proc device_subckts {sources device} {
    set found [dict create]
    foreach {path lines} $sources {
        set name ""
        foreach statement [statements $lines] {
            set words [regexp -all -inline {\S+} [joined $statement]]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt" && [regexp -nocase "^${device}(_\\w+)?\$" [lindex $words 1]]} {
                set name [string tolower [lindex $words 1]]
                set body [list $statement]
            } elseif {$name ne ""} {
                lappend body $statement
                if {$first eq ".ends"} {
                    if {![dict exists $found $name]} {
                        dict set found $name [dict create path $path statements $body]
                    }
                    set name ""
                }
            }
        }
    }
    return $found
}

# The parameters of a .model card as KEY -> VALUE, braces kept
proc card_parameters {text} {
    set result [dict create]
    foreach {all key value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^\}]*\}|[^\s\{]+)} $text] {
        dict set result [string tolower $key] $value
    }
    return $result
}

proc bare {value} {
    return [string trim [string trim $value] "{}"]
}

# The kit's device renamed, with the body resistance multiplied by the stated polynomial in temper.
# We drop tc1 and tc2 from the card, so that an ngspice that applies them never counts them twice.
proc own_device {definition device own model flat} {
    set path [dict get $definition path]
    set card ""
    foreach statement [dict get $definition statements] {
        if {[regexp -nocase "^\\.model\\s+$model\\s+r\\M" [joined $statement]]} {
            set card [joined $statement]
        }
    }
    if {$card eq ""} {
        fail "$path: $device has no .model $model card"
    }
    set parameters [card_parameters $card]
    foreach key {tc1 tnom} {
        if {![dict exists $parameters $key]} {
            fail "$path: the .model $model card of $device states no $key"
        }
    }
    set tc1 [bare [dict get $parameters tc1]]
    set tc2 [expr {[dict exists $parameters tc2] ? [bare [dict get $parameters tc2]] : 0}]
    set tnom [bare [dict get $parameters tnom]]
    if {$flat} {
        set tc1 0
        set tc2 0
    }
    set factor "(1 + ($tc1)*(temper-($tnom)) + ($tc2)*(temper-($tnom))**2)"

    set lines {}
    set bodies 0
    foreach statement [dict get $definition statements] {
        set line [joined $statement]
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            lappend lines [regsub -nocase "^(\\s*\\.subckt\\s+)$device\\M" [lindex $statement 0] "\\1$own"] {*}[lrange $statement 1 end]
        } elseif {$first eq ".ends"} {
            lappend lines ".ends $own"
        } elseif {$first eq ".model" && [string equal -nocase [lindex $words 1] $model]} {
            lappend lines [string trim [regsub -all -nocase {\mtc[12]\s*=\s*(\{[^\}]*\}|[^\s\{]+)} $line ""]]
        } elseif {[string match r* $first] && [string equal -nocase [lindex $words 3] $model]} {
            if {![regexp -nocase -indices {\mr\s*=\s*\{} $line at]} {
                fail "$path: the body resistor of $device has no r = {...} expression"
            }
            set open [lindex $at 1]
            set close [closing_brace $line $open]
            if {$close < 0} {
                fail "$path: the r expression of the body resistor of $device has no closing brace"
            }
            set expression [string trim [string range $line [expr {$open + 1}] [expr {$close - 1}]]]
            lappend lines "[string range $line 0 [expr {$open - 1}]]{($expression) * $factor}[string range $line [expr {$close + 1}] end]"
            incr bodies
        } else {
            lappend lines {*}$statement
        }
    }
    if {$bodies != 1} {
        fail "$path: $device has $bodies resistors of model $model, not one"
    }
    return [list [join $lines \n] $tc1 $tc2 $tnom]
}

proc closing_brace {text open} {
    set level 0
    for {set index $open} {$index < [string length $text]} {incr index} {
        switch -- [string index $text $index] {
            "\{" {incr level}
            "\}" {
                incr level -1
                if {$level == 0} {
                    return $index
                }
            }
        }
    }
    return -1
}

# A fixed-width wrapper of the kit, renamed to call the copy
proc own_wrapper {definition device own} {
    set lines {}
    foreach statement [dict get $definition statements] {
        foreach line $statement {
            lappend lines [regsub -all -nocase "\\m${device}(_\\w+)?\\M" $line "${own}\\1"]
        }
    }
    return [join $lines \n]
}

# ports that the deck drives

# Every instance of CELL in the deck must have as many nodes as the subcircuit has ports. A node named
# like a port must sit at that port's place, as must trimN for TRIM[N] and vref for VREF (each with a
# prefix or suffix such as zero_trim3 or vref_zero) and ground for VSS. Only the supply then goes by
# elimination in startup.sp, whose supplies are vramp and vzero.
proc check_ports {deck_path netlist cell} {
    set ports [subckt_ports [logical_lines [read_text $netlist]] $cell]
    if {$ports eq ""} {
        fail "$netlist holds no .subckt $cell"
    }
    set instances 0
    foreach line [logical_lines [read_text $deck_path]] {
        lassign [device $line] instance nodes model
        if {![string match -nocase x* $instance] || ![string equal -nocase $model $cell]} {
            continue
        }
        incr instances
        set index 0
        foreach node $nodes {
            if {[regexp -nocase {(?:^|_)trim(\d+)$} $node -> bit]} {
                set port "TRIM\[$bit\]"
            } elseif {[lsearch -exact -nocase $ports $node] >= 0} {
                set port $node
            } elseif {$node eq "0"} {
                set port VSS
            } elseif {[regexp -nocase {(?:^|_)vref(?:_|$)} $node]} {
                set port VREF
            } else {
                incr index
                continue
            }
            set place [lsearch -exact -nocase $ports $port]
            if {$place < 0} {
                fail "$cell in $netlist has no port $port"
            }
            if {$place != $index} {
                fail "$cell in $netlist has $port as port [expr {$place + 1}], where $deck_path connects it as port [expr {$index + 1}]"
            }
            incr index
        }
        if {[llength $ports] != [llength $nodes]} {
            fail "$cell in $netlist has [llength $ports] ports, where $deck_path connects [llength $nodes]"
        }
    }
    if {!$instances} {
        fail "$deck_path instantiates no $cell"
    }
}

# run

# Inside dynamic gmin stepping the kit's voltage term of a segment can overflow; ngspice then drops that
# attempt and true gmin stepping converges. Only that sequence is let pass, and the decks check the
# state that they keep (a regulated loop in the drift sweep, the forced state and the final band in the start).
proc gmin_recovered {text} {
    regsub -all {\nError: [^\n]* out of range for \^\n\s+in line [^\n]*\n\s*\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\n} \
        $text "\nNote: gmin stepping recovered from an overflow\n" text
    return $text
}

# The body of DECK_PATH on a copy of the netlist with every segment on the copy of the device, run
# by ngspice in the bench's folder. ARGUMENTS are the command line: ?-flat? ?-subcircuits? ?NETLIST?.
# Returns {output TEXT log PATH segments N tc1 TC1 own NAME}; -subcircuits prints the copies and exits.
proc stated_run {deck_path title arguments} {
    global bench cell resistor body_model
    set own ${bench}_res_xhigh_po

    set flat 0
    set subcircuits_only 0
    while {[llength $arguments] && [string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -flat {set flat 1}
            -subcircuits {set subcircuits_only 1}
            default {fail "unknown option $option (-flat or -subcircuits)"}
        }
    }
    if {[llength $arguments] > 1} {
        fail "usage: tclsh benches/$bench.tcl ?-flat? ?-subcircuits? ?NETLIST?"
    }

    set options [supply_and_header]
    dict with options {}
    if {$header_path ne ""} {
        set header_lines [split [read_text $header_path] \n]
        set header_folder [file dirname $header_path]
    } else {
        set header_lines [split $header \n]
        set header_folder [pwd]
    }

    # resistor copies
    set definitions [device_subckts [model_sources $header_lines $header_folder] $resistor]
    if {![dict exists $definitions $resistor]} {
        fail "no model file that the header loads defines .subckt $resistor"
    }
    lassign [own_device [dict get $definitions $resistor] $resistor $own $body_model $flat] device_text tc1 tc2 tnom
    set models [list "* $resistor with the body coefficient tc1 = $tc1, tc2 = $tc2 about $tnom C" $device_text]
    dict for {name definition} $definitions {
        if {$name ne $resistor} {
            lappend models "" [own_wrapper $definition $resistor $own]
        }
    }
    set models "[join $models \n]\n"
    if {$subcircuits_only} {
        puts -nonewline $models
        exit 0
    }

    set options [netlist_and_folder $arguments]
    dict with options {}
    check_ports $deck_path $netlist $cell

    # segments on the copies
    set copy {}
    set segments 0
    foreach line [logical_lines [read_text $netlist]] {
        if {[string match -nocase x* $line]} {
            lassign [device $line] instance nodes model rest
            if {[regexp -nocase "^${resistor}(_\\w+)?\$" $model -> suffix]} {
                if {![dict exists $definitions [string tolower $model]]} {
                    fail "$instance in $netlist is a $model, which no model file of the header defines"
                }
                set line [string trim "$instance [join $nodes] $own[string tolower $suffix] $rest"]
                incr segments
            }
        }
        lappend copy $line
    }
    if {!$segments} {
        fail "no res_xhigh_po segment ($resistor or a wrapper of it) in $netlist"
    }
    write_text [file join $folder res_xhigh_po_tc.spice] $models
    write_text [file join $folder segments_tc.spice] "* $netlist with every res_xhigh_po segment on $own\n[join $copy \n]\n"

    # the deck
    write_text [file join $folder $bench.sp] [join [list \
        "* $title" \
        $header \
        ".include res_xhigh_po_tc.spice" \
        ".include segments_tc.spice" \
        {*}[deck_body $deck_path $vdd] \
        ".end"] \n]\n
    write_text [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

    set output [run_ngspice $folder $bench.sp $bench.log gmin_recovered]
    return [dict create output $output log [file join $folder $bench.log] segments $segments tc1 $tc1 own $own]
}

# The figures that the run printed, each given out under its name in NAMES ({PRINTED NAME ...}),
# after a line on the segments; the trim code comes out as a whole number
proc stated_figures {run names} {
    global bench
    set figures [printed_figures [dict get $run output] [dict values $names] [dict get $run log]]
    puts "$bench: [dict get $run segments] segments of res_xhigh_po on [dict get $run own], tc1 = [dict get $run tc1]"
    dict for {printed name} $names {
        set value [dict get $figures $name]
        if {$name eq "trim_code"} {
            set value [expr {round($value)}]
        }
        puts "$printed = $value"
    }
}
