# Test case for tests/all.tcl: one test passes, one fails.
package require tcltest 2
namespace import ::tcltest::*
test fail-1 {passes} -body {expr {2 * 2}} -result 4
test fail-2 {fails on purpose} -body {expr {2 * 3}} -result 5
cleanupTests
