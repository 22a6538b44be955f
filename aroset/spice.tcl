# Reading SPICE netlists

namespace eval aroset::spice {}

# Lines of TEXT with continuations joined and comments dropped, each as {LINE NUMBER}
proc aroset::spice::logical_lines {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                aroset::fail "line $number: a continuation with nothing to continue"
            }
            lset lines end 0 "[lindex $lines end 0] [string trimleft [string range $line 1 end]]"
            continue
        }
        lappend lines [list $line $number]
    }
    return $lines
}

# One instance line: {name NAME nodes {...} model MODEL params {KEY VALUE ...}}
proc aroset::spice::instance {line} {
    set positional $line
    set params {}
    if {[regexp -indices {\s[A-Za-z_][A-Za-z0-9_]*\s*=} $line at]} {
        set positional [string range $line 0 [lindex $at 0]]
        set rest [string range $line [lindex $at 0] end]
        foreach {all key value} [regexp -all -inline \
                {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*('[^']*'|"[^"]*"|\{[^\}]*\}|[^\s'"\{]+)} $rest] {
            dict set params [string tolower $key] $value
        }
    }
    set words [regexp -all -inline {\S+} $positional]
    if {[llength $words] < 3} {
        aroset::fail "too few words for an instance: $line"
    }
    return [dict create name [lindex $words 0] nodes [lrange $words 1 end-1] \
        model [lindex $words end] params $params]
}

# The subcircuit NAME of a netlist: {ports {...} devices {INSTANCE ...} other {LINE ...}}.
# "other" holds the lines in the body that are no X, M, R or C instance.
proc aroset::spice::subckt {text name} {
    set found 0
    set ports {}
    set devices {}
    set other {}
    foreach entry [logical_lines $text] {
        lassign $entry line number
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$found} {
            if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
                set found 1
                foreach word [lrange $words 2 end] {
                    if {[string match *=* $word]} break
                    lappend ports $word
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            return [dict create ports $ports devices $devices other $other]
        }
        if {[string match {[xmrc]*} $first]} {
            if {[catch {instance $line} device]} {
                aroset::fail "line $number: $device"
            }
            lappend devices $device
        } else {
            lappend other $line
        }
    }
    if {!$found} {
        aroset::fail "no subcircuit $name"
    }
    aroset::fail "subcircuit $name has no .ends"
}

# Figures that a deck printed as "name = number", as a dict.
# A name printed twice must carry the same value, and a value that is no number fails.
proc aroset::spice::figures {text} {
    set figures {}
    foreach {all name value} [regexp -all -inline -line {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $text] {
        if {![aroset::is_number $value]} {
            aroset::fail "the figure $name is \"$value\", not a number"
        }
        if {[dict exists $figures $name] && [dict get $figures $name] != $value} {
            aroset::fail "the figure $name was printed as [dict get $figures $name] and as $value"
        }
        dict set figures $name $value
    }
    return $figures
}

proc aroset::spice::figure {figures name} {
    if {![dict exists $figures $name]} {
        aroset::fail "no figure $name was printed"
    }
    return [dict get $figures $name]
}

# Run DECK in batch in FOLDER, single-threaded, and return what ngspice printed.
# ngspice exits 0 after many errors, so an "Error" line fails the run too.
proc aroset::spice::run {folder deck {settings {}}} {
    return [lindex [aroset::jobs::ngspice [list $folder $deck] 1 $settings] 1]
}
