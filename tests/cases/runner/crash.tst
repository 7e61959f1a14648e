# Test case for tests/all.tcl: the file crashes before tcltest prints its summary.
package require tcltest 2
namespace import ::tcltest::*
test crash-1 {passes} -body {expr {1}} -result 1
error "this file crashes on purpose"
