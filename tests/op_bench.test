# The op bench's Rs replica must stay equal to Rs in the committed sizing
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aroset
cd $root

test op-bench-replica {the replica in benches/op.sp has the sizing file's Rs segments, width and length} -body {
    set sizing [aroset::dictfile::load designs/betaref/sizing.tcl sizing]
    expr {[aroset::check::rs_replica [aroset::read_text benches/op.sp] $sizing]
        == [aroset::dictfile::count $sizing Rs segments]}
} -result 1

test op-bench-replica-count {benches/op.sp holds exactly as many XRR segments as Rs has in the sizing file} -body {
    set sizing [aroset::dictfile::load designs/betaref/sizing.tcl sizing]
    set segments [regexp -all -line {^XRR_\d+\s} [aroset::read_text benches/op.sp]]
    set count [aroset::dictfile::count $sizing Rs segments]
    expr {$segments == $count ? "equal" : "$segments in the replica, $count in Rs"}
} -result equal

test op-bench-prints {the op bench prints the five figures by name} -body {
    set text [aroset::read_text benches/op.sp]
    lmap name {vref_v idd_ua i1_ua vgs3_v vrs_mv} {regexp -line "^print .*\\m$name\\M" $text}
} -result {1 1 1 1 1}

cleanupTests
