# Test runner all.tcl on the fixture files in tests/cases/runner
package require tcltest
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set fixtures [file join $root tests cases runner]

# Run all.tcl on the fixtures and return {exit-code last-line output}; the last line must end the output.
proc runner {args} {
    set command [list [info nameofexecutable] [file join $::root tests all.tcl] -dir $::fixtures {*}$args]
    set channel [open |[list {*}$command </dev/null 2>@1]]
    set output [read $channel]
    set code 0
    if {[catch {close $channel} message options]} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            return [list error $message $output]
        }
    }
    if {![regexp {(?:^|\n)([^\n]*)\n$} $output -> last]} {
        set last "no final line"
    }
    return [list $code $last $output]
}

test runner-passing-file {two passing tests, one listed that now passes} -body {
    lassign [runner -file pass.test] code last output
    list $code $last [string match "*listed miss now passes: runner-fixture-fixed*" $output]
} -result {0 {2 passed, 0 failed} 1}

test runner-failing-file {one unlisted failure fails the run} -body {
    lrange [runner -file fail.test] 0 1
} -result {1 {1 passed, 1 failed}}

test runner-listed-failure {a listed failure is reported and does not fail the run} -body {
    lassign [runner -file listed.test] code last output
    list $code $last [string match "*listed miss: runner-fixture-listed (fails on purpose)*" $output]
} -result {0 {1 passed, 0 failed} 1}

test runner-crashing-file {an error while a file is sourced is a failure} -body {
    lassign [runner -file crash.test] code last output
    list $code $last [string match "*crash.test did not finish*" $output]
} -result {1 {1 passed, 1 failed} 1}

test runner-whole-folder {every fixture file} -body {
    lrange [runner] 0 1
} -result {1 {5 passed, 2 failed}}

test runner-two-patterns {a listed failure and a pass, patterns in either order} -body {
    list [lrange [runner -file {listed.test pass.test}] 0 1] [lrange [runner -file {pass.test listed.test}] 0 1]
} -result {{0 {3 passed, 0 failed}} {0 {3 passed, 0 failed}}}

test runner-no-file {no test ran} -body {
    lrange [runner -file nothing*.test] 0 1
} -result {1 {0 passed, 0 failed}}

test runner-garbled-misses {a misses line without a reason} -body {
    lrange [runner -file pass.test -misses [file join $fixtures garbled_misses]] 0 1
} -result {1 {0 passed, 1 failed}}

test runner-missing-misses {no misses file} -body {
    lrange [runner -file pass.test -misses [file join $fixtures no_such_misses]] 0 1
} -result {1 {0 passed, 1 failed}}

test runner-unknown-option {an option all.tcl does not know} -body {
    lrange [runner -verbose p] 0 1
} -result {1 {0 passed, 1 failed}}

tcltest::cleanupTests
