# Runner fixture: two passing tests, one of them listed as a miss
package require tcltest
namespace import tcltest::test

test runner-fixture-pass {passes} -body {expr {1 + 1}} -result 2
test runner-fixture-fixed {listed in misses, passes now} -body {string length abc} -result 3

tcltest::cleanupTests
