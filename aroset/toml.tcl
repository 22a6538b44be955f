# TOML files, read by Python's tomllib through toml_json.py

package require json

namespace eval aroset::toml {
    variable script [file join [file dirname [file normalize [info script]]] toml_json.py]
}

# PATH as a dict. A TOML number and a quoted string both come back as text, so callers check numbers
# with aroset::is_number.
proc aroset::toml::read {path} {
    variable script
    if {[catch {exec python3 $script $path} text]} {
        if {[string first "$path: " $text] != 0} {
            set text "$path: $text"
        }
        aroset::fail $text
    }
    return [json::json2dict $text]
}

# The [[NAME]] entries of DATA, in file order
proc aroset::toml::tables {data name} {
    if {![dict exists $data $name]} {
        return {}
    }
    return [dict get $data $name]
}
