# Checks of simulated figures against hand calculations

namespace eval aroset::check {}

# Ratio SIMULATED / HAND, which must lie within 1/BOUND and BOUND.
# Both figures must be numbers above zero, and BOUND above 1.
proc aroset::check::hand_ratio {simulated hand bound} {
    foreach {name value} [list simulated $simulated hand $hand bound $bound] {
        if {![aroset::is_number $value]} {
            aroset::fail "hand check: the $name value \"$value\" is not a number"
        }
    }
    foreach {name value} [list simulated $simulated hand $hand] {
        if {$value <= 0} {
            aroset::fail "hand check: the $name value $value is not above zero"
        }
    }
    if {$bound <= 1} {
        aroset::fail "hand check: the bound $bound is not above 1"
    }
    set ratio [expr {double($simulated) / $hand}]
    if {$ratio > $bound || $ratio < 1.0 / $bound} {
        aroset::fail [format "hand check: simulated %g over hand %g is %.3f, outside 1/%g to %g" \
            $simulated $hand $ratio $bound $bound]
    }
    return $ratio
}

# The Rs replica of a bench (instances PREFIX_1 ... in TEXT) against the sizing file:
# as many segments as Rs, of the segment's model and length, in one chain ending on VSS with the body on VSS.
proc aroset::check::rs_replica {text sizing {prefix XRR}} {
    set count [aroset::dictfile::count $sizing Rs segments]
    set model sky130_fd_pr__[aroset::dictfile::field $sizing segment model]
    set width [aroset::dictfile::length $sizing segment w]
    set length [aroset::dictfile::length $sizing segment l]

    set segments {}
    foreach entry [aroset::spice::logical_lines $text] {
        set line [lindex $entry 0]
        if {[regexp -nocase "^${prefix}_\[0-9\]+\\s" $line]} {
            lappend segments [aroset::spice::instance $line]
        }
    }
    if {[llength $segments] != $count} {
        aroset::fail "the Rs replica has [llength $segments] segments, and Rs has $count"
    }

    set upper ""
    foreach segment $segments {
        set name [dict get $segment name]
        if {[llength [dict get $segment nodes]] != 3} {
            aroset::fail "replica segment $name has [llength [dict get $segment nodes]] nodes, not 3"
        }
        lassign [dict get $segment nodes] top bottom body
        if {![string equal -nocase [dict get $segment model] $model]} {
            aroset::fail "replica segment $name is [dict get $segment model], not $model"
        }
        set params [dict get $segment params]
        set drawn [expr {[dict exists $params l] ? [dict get $params l] : ""}]
        if {![aroset::is_number $drawn] || abs($drawn - $length) > 1e-6 * $length} {
            aroset::fail "replica segment $name has L=$drawn, and the segment is $length um long"
        }
        set wide [aroset::kit::named_width [dict get $segment model]]
        if {$wide eq "" && [dict exists $params w]} {
            set wide [dict get $params w]
        }
        if {![aroset::is_number $wide] || abs($wide - $width) > 1e-6 * $width} {
            aroset::fail "replica segment $name is \"$wide\" um wide, and the segment $width um"
        }
        if {![string equal -nocase $body VSS]} {
            aroset::fail "replica segment $name has its body on $body, not VSS"
        }
        if {$upper ne "" && $top ne $upper} {
            aroset::fail "replica segment $name starts on $top, not on $upper where the chain ends"
        }
        set upper $bottom
    }
    if {![string equal -nocase $upper VSS]} {
        aroset::fail "the Rs replica ends on $upper, not VSS"
    }
    return $count
}
