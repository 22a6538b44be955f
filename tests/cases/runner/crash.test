# Runner fixture: one passing test, then an error while the file is sourced
package require tcltest
namespace import tcltest::test

test runner-fixture-before-crash {passes} -body {llength {a b}} -result 2

error "runner fixture crashes here"

tcltest::cleanupTests
