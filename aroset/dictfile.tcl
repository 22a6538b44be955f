# Sizing and design files: a Tcl script that sets one dict, one entry a line

namespace eval aroset::dictfile {}

# Read PATH, which must set VARIABLE to a dict, and return {value DICT lines {KEY LINE ...} path PATH}.
# The file is run in a safe interpreter, so it can set values but reach nothing else.
proc aroset::dictfile::load {path variable} {
    if {![file isfile $path]} {
        aroset::fail "$path: no such file"
    }
    if {[catch {aroset::read_text $path} text]} {
        aroset::fail "$path: cannot be read ($text)"
    }
    set lines [scan_entries $path $text $variable]

    set child [interp create -safe]
    try {
        interp eval $child [list set __text $text]
        set outcome [interp eval $child {
            set __code [catch {eval $__text} __message __options]
            list $__code $__message [expr {$__code ? [dict get $__options -errorinfo] : ""}]
        }]
        lassign $outcome code message trace
        if {$code} {
            set where ""
            if {[regexp {\("eval" body line (\d+)\)} $trace -> line]} {
                set where ":$line"
            }
            aroset::fail "$path$where: $message"
        }
        if {![interp eval $child [list info exists $variable]]} {
            aroset::fail "$path: sets no variable $variable"
        }
        set value [interp eval $child [list set $variable]]
    } finally {
        interp delete $child
    }

    if {[catch {dict size $value}]} {
        aroset::fail "$path: $variable is not a dict"
    }
    return [dict create value $value lines $lines path $path]
}

# Find the braced body of "set VARIABLE {" and check it entry by entry.
# Each entry must be a whole key-value pair on its own line, so a broken line is reported where it is.
proc aroset::dictfile::scan_entries {path text variable} {
    set number 0
    set inside 0
    set closed 0
    set lines {}
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {!$inside} {
            if {[regexp "^set\\s+$variable\\s+\\\{\$" $trimmed]} {
                set inside 1
            }
            continue
        }
        if {$trimmed eq "\}"} {
            set closed 1
            break
        }
        if {$trimmed eq ""} {
            continue
        }
        if {[string index $trimmed 0] eq "#"} {
            aroset::fail "$path:$number: a comment inside the dict would be read as entries"
        }
        if {![info complete $trimmed] || ![string is list $trimmed]} {
            aroset::fail "$path:$number: unbalanced braces or quotes: $trimmed"
        }
        if {[llength $trimmed] % 2} {
            aroset::fail "$path:$number: an entry needs a key and a value: $trimmed"
        }
        foreach {key value} $trimmed {
            if {[dict exists $lines $key]} {
                aroset::fail "$path:$number: $key is given twice (first on line [dict get $lines $key])"
            }
            dict set lines $key $number
        }
    }
    if {!$inside} {
        aroset::fail "$path: no line \"set $variable \{\" opens the dict"
    }
    if {!$closed} {
        aroset::fail "$path: the dict $variable has no closing brace on a line of its own"
    }
    return $lines
}

# "PATH:LINE" of a key, or just PATH when the key is absent
proc aroset::dictfile::where {file key} {
    set path [dict get $file path]
    if {[dict exists $file lines $key]} {
        return "$path:[dict get $file lines $key]"
    }
    return $path
}

proc aroset::dictfile::need {file key} {
    if {![dict exists $file value $key]} {
        aroset::fail "[dict get $file path]: no entry $key"
    }
    return [dict get $file value $key]
}

# Field FIELD of the entry KEY, such as "w" of "nunit"
proc aroset::dictfile::field {file key field} {
    set entry [need $file $key]
    if {[catch {dict size $entry}]} {
        aroset::fail "[where $file $key]: $key is not a list of fields: $entry"
    }
    if {![dict exists $entry $field]} {
        aroset::fail "[where $file $key]: $key has no field $field"
    }
    return [dict get $entry $field]
}

proc aroset::dictfile::count {file key field} {
    set value [field $file $key $field]
    if {![regexp {^[1-9][0-9]*$} $value]} {
        aroset::fail "[where $file $key]: $key $field must be a whole number of 1 or more, not \"$value\""
    }
    return [expr {$value}]
}

proc aroset::dictfile::length {file key field} {
    set value [field $file $key $field]
    if {![aroset::is_number $value] || $value <= 0} {
        aroset::fail "[where $file $key]: $key $field must be a length in um above 0, not \"$value\""
    }
    return $value
}

# The sizing and design files of BLOCK, each of which must name that block: {sizing FILE design FILE}
proc aroset::dictfile::block_files {block sizing_path design_path} {
    set files [dict create sizing [load $sizing_path sizing] design [load $design_path design]]
    dict for {kind file} $files {
        set named [need $file block]
        if {$named ne $block} {
            aroset::fail "[where $file block]: block is \"$named\", not \"$block\""
        }
    }
    return $files
}
