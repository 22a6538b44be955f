# Guard ring check on small GDS cases from tests/cases/ring_cases.py
package require tcltest
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]

# the Python with KLayout's module, as the Makefile and CI choose it
set python python3
if {[info exists env(PYTHON)] && $env(PYTHON) ne ""} {
    set python $env(PYTHON)
} elseif {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}
set script [file join $root layout check_ring.py]
set cases [file join $root build tests ring]

# Run the check and return {pass|fail output}; a missing case file gives nocase so that it never passes as a fault.
proc check_ring {name args} {
    set gds [file join $::cases $name]
    if {$name ne "missing.gds" && ![file exists $gds]} {
        return [list nocase "no case file $gds"]
    }
    if {[catch {exec $::python $::script $gds {*}$args 2>@1} output options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            return [list error $output]
        }
        return [list fail $output]
    }
    return [list pass $output]
}

proc verdict {name args} {
    lassign [check_ring $name {*}$args] verdict output
    if {$verdict eq "pass" && [string match "ring check passed:*" $output]} {
        return pass
    }
    if {$verdict eq "fail" && [string match "*guard ring*" $output]} {
        return "fail guard ring"
    }
    return [list $verdict $output]
}

test ring-cases-written {ring_cases.py writes its cases} -body {
    file delete -force $cases
    exec $::python [file join $root tests cases ring_cases.py] $cases
    llength [glob -directory $cases *.gds]
} -result 34

# good layouts
test ring-good {closed ring around every device, VSS on metal1} -body {
    verdict good.gds
} -result pass

test ring-good-other-top {--top names another cell} -body {
    verdict good_core.gds --top core
} -result pass

test ring-device-at-inner-edge {a gate that touches the inside of the ring is enclosed} -body {
    verdict device_at_inner_edge.gds
} -result pass

test ring-two-closed-outer-first {an inner closed ring besides the guard ring} -body {
    verdict two_rings_outer_first.gds
} -result pass

test ring-two-closed-inner-first {the same, drawn in the other order} -body {
    verdict two_rings_inner_first.gds
} -result pass

test ring-nested-outer-first {two closed rings around every device, the outer one on VSS} -body {
    verdict nested_rings_outer_first.gds
} -result pass

test ring-nested-inner-first {the same, drawn in the other order} -body {
    verdict nested_rings_inner_first.gds
} -result pass

test ring-vss-on-li1 {VSS label on the ring's li1} -body {
    verdict vss_on_li1.gds
} -result pass

test ring-vss-on-met2 {VSS label on metal2, reached through mcon and via} -body {
    verdict vss_on_met2.gds
} -result pass

test ring-vss-on-met3 {VSS label on metal3, reached through via2} -body {
    verdict vss_on_met3.gds
} -result pass

# ring faults
test ring-deleted {no p+ tap at all} -body {
    verdict ring_deleted.gds
} -result {fail guard ring}

test ring-gap {one grid step cut out of the tap} -body {
    verdict ring_gap.gds
} -result {fail guard ring}

test ring-psdm-gap {tap closed but one grid step without psdm} -body {
    verdict ring_psdm_gap.gds
} -result {fail guard ring}

test ring-gap-inner-closed {open guard ring with a closed inner ring} -body {
    verdict ring_gap_inner_closed.gds
} -result {fail guard ring}

test ring-device-outside {a gate one grid step outside the ring} -body {
    verdict device_outside.gds
} -result {fail guard ring}

test ring-device-across-edge {a gate reaching one grid step past the outer edge} -body {
    verdict device_across_edge.gds
} -result {fail guard ring}

test ring-devices-outside-count {a gate and a resistor outside} -body {
    lindex [check_ring devices_outside_two.gds] 1
} -match glob -result "*guard ring does not enclose every device: 2 of 5 outside*"

test ring-split-large-first {two closed rings, each around part of the devices} -body {
    lindex [check_ring split_rings_large_first.gds] 1
} -match glob -result "*guard ring does not enclose every device: 1 of 4 outside, one at (42.000, 4.000) um*"

test ring-split-small-first {the same, drawn in the other order} -body {
    lindex [check_ring split_rings_small_first.gds] 1
} -match glob -result "*guard ring does not enclose every device: 1 of 4 outside, one at (42.000, 4.000) um*"

test ring-device-ring-abutting-outside {a resistor in its own ring that abuts the guard ring from outside} -body {
    lindex [check_ring device_ring_abutting_outside.gds] 1
} -match glob -result "*guard ring does not enclose every device: 1 of 4 outside, one at (23.345, 7.000) um*"

test ring-device-ring-overlapping-outside {a gate in its own ring that shares the guard ring's side from outside} -body {
    lindex [check_ring device_ring_overlapping_outside.gds] 1
} -match glob -result "*guard ring does not enclose every device: 1 of 4 outside, one at (23.000, 6.000) um*"

test ring-device-ring-touching-inside {a device ring that touches the guard ring from inside merges the same way and fails too} -body {
    lindex [check_ring device_ring_touching_inside.gds] 1
} -match glob -result "*guard ring does not enclose every device: 1 of 4 outside, one at (16.345, 7.000) um*"

test ring-vss-apart {VSS metal1 one grid step away from the ring's metal1} -body {
    verdict vss_apart.gds
} -result {fail guard ring}

test ring-vss-other-name {ring metal1 labelled VDD} -body {
    verdict vss_other_name.gds
} -result {fail guard ring}

test ring-vss-in-subcell {VSS label only in a subcell} -body {
    verdict vss_in_subcell.gds
} -result {fail guard ring}

test ring-vss-on-inner-ring-only {the outer of two closed rings left floating} -body {
    verdict vss_on_inner_ring_only.gds
} -result {fail guard ring}

test ring-vss-on-met3-without-via2 {labelled metal3 over the ring's metal2 without via2} -body {
    verdict vss_on_met3_without_via2.gds
} -result {fail guard ring}

test ring-vss-without-mcon {labelled metal1 over the ring without mcon} -body {
    verdict vss_without_mcon.gds
} -result {fail guard ring}

# inputs that hold no layout to check
test ring-missing-file {no GDS file} -body {
    lindex [check_ring missing.gds] 0
} -result fail

test ring-empty-file {zero bytes} -body {
    lindex [check_ring empty_file.gds] 0
} -result fail

test ring-garbled {text in place of GDS} -body {
    lindex [check_ring garbled.gds] 0
} -result fail

test ring-truncated {first half of a good GDS} -body {
    lindex [check_ring truncated.gds] 0
} -result fail

test ring-no-top {no cell betaref} -body {
    lindex [check_ring no_top.gds] 0
} -result fail

test ring-empty-layout {cell betaref without shapes} -body {
    lindex [check_ring empty_layout.gds] 0
} -result fail

test ring-no-devices {a ring but no gate or resistor} -body {
    lindex [check_ring no_devices.gds] 0
} -result fail

tcltest::cleanupTests
