# Test case for tests/all.tcl: two tests that pass.
package require tcltest 2
namespace import ::tcltest::*
test pass-1 {one} -body {expr {1 + 1}} -result 2
test pass-2 {two} -body {string length ab} -result 2
cleanupTests
