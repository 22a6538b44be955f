# Runner fixture: one passing test and one failing test listed in misses
package require tcltest
namespace import tcltest::test

test runner-fixture-also-ok {passes} -body {string toupper a} -result A
test runner-fixture-listed {fails, listed in misses} -body {string toupper a} -result a

tcltest::cleanupTests
