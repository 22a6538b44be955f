# Runner fixture: one passing and one failing test
package require tcltest
namespace import tcltest::test

test runner-fixture-ok {passes} -body {expr {2 * 3}} -result 6
test runner-fixture-fail {fails} -body {expr {2 * 3}} -result 7

tcltest::cleanupTests
