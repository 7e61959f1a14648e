# Test case for tests/all.tcl: a skipped test, which counts as a failure there.
package require tcltest 2
namespace import ::tcltest::*
testConstraint never 0
test skip-1 {never runs} -constraints never -body {expr {1}} -result 1
cleanupTests
