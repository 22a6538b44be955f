# Common parts of the command benches (drift_tc, loop, noise); each sets bench to its name first

proc fail {message} {
    global bench
    puts stderr "$bench: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    if {[catch {open $path w} channel]} {
        fail "cannot write $path"
    }
    puts -nonewline $channel $text
    close $channel
}

# netlist reading

# Lines with continuations joined and comments dropped
proc logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines]} {
                lset lines end "[lindex $lines end] [string trimleft [string range $line 1 end]]"
            }
            continue
        }
        lappend lines $line
    }
    return $lines
}

# A device line split into {name nodes model rest}: the words before the first KEY=VALUE are the
# name, the nodes and the model, and REST keeps the parameters as written (they may hold spaces).
proc device {line} {
    set positional $line
    set rest ""
    if {[regexp -indices {\s[A-Za-z_][A-Za-z0-9_]*\s*=} $line at]} {
        set positional [string range $line 0 [lindex $at 0]]
        set rest [string trim [string range $line [lindex $at 0] end]]
    }
    set words [regexp -all -inline {\S+} $positional]
    return [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end] $rest]
}

# settings

# What signoff passes in its environment, or tt, 27 C and 3.3 V where SIGNOFF_HEADER and SIGNOFF_VDD
# are unset: {netlist PATH vdd V header TEXT header_path PATH folder PATH}. ARGUMENTS may name the
# netlist; header_path is empty for the default header.
proc settings {arguments} {
    global bench
    if {[llength $arguments] > 1} {
        fail "usage: tclsh benches/$bench.tcl ?NETLIST?"
    }
    return [dict merge [supply_and_header] [netlist_and_folder $arguments]]
}

proc supply_and_header {} {
    global env
    set vdd [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : 3.3}]
    if {![string is double -strict $vdd]} {
        fail "SIGNOFF_VDD is \"$vdd\", not a number"
    }
    if {[info exists env(SIGNOFF_HEADER)] && $env(SIGNOFF_HEADER) ne ""} {
        set header_path [file normalize $env(SIGNOFF_HEADER)]
        set header ".include $header_path"
    } elseif {[info exists env(PDK_ROOT)]} {
        set header_path ""
        set header ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27"
    } else {
        fail "neither SIGNOFF_HEADER nor PDK_ROOT is set"
    }
    return [dict create vdd $vdd header $header header_path $header_path]
}

proc netlist_and_folder {arguments} {
    global bench env
    if {[llength $arguments]} {
        set netlist [file normalize [lindex $arguments 0]]
    } elseif {[info exists env(SIGNOFF_NETLIST)]} {
        set netlist [file normalize $env(SIGNOFF_NETLIST)]
    } else {
        fail "no netlist: give a path or set SIGNOFF_NETLIST"
    }
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $env(SIGNOFF_DIR)]
    } else {
        set folder [file join [pwd] build $bench [file rootname [file tail $netlist]]]
    }
    file mkdir $folder
    return [dict create netlist $netlist folder $folder]
}

# runs

# ngspice -b on DECK in FOLDER, its output in LOG there; returns the output. A failed run, or an
# error line in OUTPUT (SCANNED, where given, is the output with known harmless sequences taken out)
# stops the bench.
proc run_ngspice {folder deck log {filter ""}} {
    set path [file join $folder $log]
    file delete $path
    set status [catch {exec sh -c {cd "$1" && exec ngspice -b "$2" >"$3" 2>&1} sh $folder $deck $log} message]
    set output [expr {[file exists $path] ? [read_text $path] : ""}]

    # ngspice names the line of a parse error first and the error itself two lines further on
    regsub -all -line {^Error on line (\d+).*\n.*\n\s*(.*)$} $output {\2 (deck line \1)} scanned
    if {$filter ne ""} {
        set scanned [{*}$filter $scanned]
    }
    foreach pattern {
        {^\s*(error|fatal)\M.*$}
        {^.*simulation\(s\) aborted.*$}
        {^.*undefined parameter.*$}
        {^.*unable to open.*$}
        {^.*no such command.*$}
        {^.*is not a valid .* line, ignored.*$}
        {^.*too (few|many) parameters for subcircuit.*$}
        {^warning from checkvalid:.*$}
    } {
        if {[regexp -line -nocase $pattern $scanned line]} {
            fail "ngspice: [string trim $line] (see $path)"
        }
    }
    if {$status} {
        fail "ngspice failed on [file join $folder $deck] ($message, see $path)"
    }
    return $output
}

# The figures that OUTPUT prints as NAME = NUMBER; each of NAMES must be there
proc printed_figures {output names log} {
    set figures [dict create]
    foreach {all name value} [regexp -all -inline -line {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $output] {
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            fail "ngspice printed no number for $name (see $log)"
        }
    }
    return $figures
}

# The lines of DECK_PATH after its title and before .end, with relative includes made absolute to
# its folder and its one line .param vdd=... set to VDD
proc deck_body {deck_path vdd} {
    set body [lrange [split [string trimright [read_text $deck_path]] \n] 1 end]
    if {[regexp -nocase {^\.end$} [string trim [lindex $body end]]]} {
        set body [lrange $body 0 end-1]
    }
    set edited {}
    set vdd_lines 0
    foreach line $body {
        if {[regexp -nocase {^(\s*\.inc(?:lude)?\s+)(\S+)(.*)$} $line -> start path end]} {
            set path [string trim $path "\"'"]
            if {[file pathtype $path] ne "absolute"} {
                set line "$start[file join [file dirname $deck_path] $path]$end"
            }
        } elseif {[regexp -nocase {^\s*\.param\s+vdd\s*=\s*\S+\s*$} $line]} {
            set line ".param vdd=$vdd"
            incr vdd_lines
        }
        lappend edited $line
    }
    if {$vdd_lines != 1} {
        fail "$deck_path holds $vdd_lines lines .param vdd=..., not one"
    }
    return $edited
}
