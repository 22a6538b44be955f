# Tests of the hand check of I1 and of the Rs replica check
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aroset
cd $root

proc ratio {simulated hand bound} {
    format %.4f [aroset::check::hand_ratio $simulated $hand $bound]
}

# hand_ratio: the bound, in both orders
test hand-inside-above {simulated just under 1.6 times the hand value passes} -body {
    ratio 1.59 1.0 1.6
} -result 1.5900

test hand-outside-above {simulated just over 1.6 times the hand value fails} -body {
    ratio 1.61 1.0 1.6
} -returnCodes error -match glob -result "*is 1.610, outside 1/1.6 to 1.6"

test hand-inside-below {simulated just over 1/1.6 of the hand value passes} -body {
    ratio 1.0 1.59 1.6
} -result 0.6289

test hand-outside-below {simulated just under 1/1.6 of the hand value fails} -body {
    ratio 1.0 1.61 1.6
} -returnCodes error -match glob -result "*is 0.621, outside 1/1.6 to 1.6"

test hand-factor-two {a factor of 2 either way fails} -body {
    list [catch {ratio 2.0 1.0 1.6}] [catch {ratio 1.0 2.0 1.6}]
} -result {1 1}

test hand-equal {equal values give 1} -body {
    ratio 0.2215 0.2215 1.6
} -result 1.0000

# hand_ratio: inputs that are no figure
test hand-missing {a missing figure fails} -body {
    ratio "" 1.0 1.6
} -returnCodes error -result {hand check: the simulated value "" is not a number}

test hand-zero {a zero figure fails in either place} -body {
    list [catch {ratio 0 1.0 1.6} first] $first [catch {ratio 1.0 0.0 1.6} second] $second
} -result {1 {hand check: the simulated value 0 is not above zero} 1 {hand check: the hand value 0.0 is not above zero}}

test hand-negative {a negative figure fails} -body {
    ratio 1.0 -1.0 1.6
} -returnCodes error -result {hand check: the hand value -1.0 is not above zero}

test hand-garbled {garbled figures fail} -body {
    lmap value {abc 1.2.3 nan inf 0x10 {1 2}} {catch {ratio $value 1.0 1.6}}
} -result {1 1 1 1 1 1}

test hand-bound {a bound of 1 or less fails} -body {
    list [catch {ratio 1.0 1.0 1.0}] [catch {ratio 1.0 1.0 0.5}] [catch {ratio 1.0 1.0 x}]
} -result {1 1 1}

# rs_replica against a sizing of 5 segments of 0.69 x 35 um
set sizing [aroset::dictfile::load tests/cases/sizing_reference.tcl sizing]

proc replica {count {model sky130_fd_pr__res_xhigh_po_0p69} {length 35} {body VSS} {last VSS}} {
    set lines {}
    set upper rep_0
    for {set index 1} {$index <= $count} {incr index} {
        set lower [expr {$index == $count ? $last : "rep_$index"}]
        lappend lines "XRR_$index $upper $lower $body $model L=$length"
        set upper $lower
    }
    return [join $lines \n]
}

test replica-match {a replica like Rs passes} -body {
    aroset::check::rs_replica [replica 5] $sizing
} -result 5

test replica-count {one segment fewer or more fails} -body {
    list [catch {aroset::check::rs_replica [replica 4] $sizing} message] $message \
        [catch {aroset::check::rs_replica [replica 6] $sizing}]
} -result {1 {the Rs replica has 4 segments, and Rs has 5} 1}

test replica-length {another segment length fails} -body {
    aroset::check::rs_replica [replica 5 sky130_fd_pr__res_xhigh_po_0p69 34.9] $sizing
} -returnCodes error -result {replica segment XRR_1 has L=34.9, and the segment is 35 um long}

test replica-width {a segment of another width fails} -body {
    aroset::check::rs_replica [replica 5 sky130_fd_pr__res_xhigh_po_0p35] $sizing
} -returnCodes error -result {replica segment XRR_1 is sky130_fd_pr__res_xhigh_po_0p35, not sky130_fd_pr__res_xhigh_po_0p69}

test replica-body {a body off VSS fails} -body {
    aroset::check::rs_replica [replica 5 sky130_fd_pr__res_xhigh_po_0p69 35 VDD] $sizing
} -returnCodes error -result {replica segment XRR_1 has its body on VDD, not VSS}

test replica-end {a chain that ends off VSS fails} -body {
    aroset::check::rs_replica [replica 5 sky130_fd_pr__res_xhigh_po_0p69 35 VSS floating] $sizing
} -returnCodes error -result {the Rs replica ends on floating, not VSS}

test replica-broken {a chain with a gap fails} -body {
    aroset::check::rs_replica [string map {"XRR_3 rep_2" "XRR_3 rep_9"} [replica 5]] $sizing
} -returnCodes error -result {replica segment XRR_3 starts on rep_9, not on rep_2 where the chain ends}

test replica-none {a deck without a replica fails} -body {
    aroset::check::rs_replica "title\nV1 a 0 1\n" $sizing
} -returnCodes error -result {the Rs replica has 0 segments, and Rs has 5}

test replica-no-length {a segment without L fails} -body {
    aroset::check::rs_replica [string map {" L=35" ""} [replica 5]] $sizing
} -returnCodes error -result {replica segment XRR_1 has L=, and the segment is 35 um long}

cleanupTests
