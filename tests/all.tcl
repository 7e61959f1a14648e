# Runs every tests/*.test file in its own tclsh and adds up tcltest's counts.
# Its last line is 'N passed, N failed'; it exits non-zero when a test fails, and counts a file that
# crashes or prints no tcltest summary as a failure of its own.
# Usage: tclsh tests/all.tcl [pattern [folder]]   (test files matching pattern, default *.test, in folder,
# default this one)

set here [file dirname [file normalize [info script]]]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]
if {[llength $argv] > 1} {
    set here [file normalize [lindex $argv 1]]
}
set passed 0
set failed 0
set skipped 0
set files [lsort [glob -nocomplain -directory $here $pattern]]
if {![llength $files]} {
    puts "no test file matches $pattern in $here"
    puts "0 passed, 1 failed"
    exit 1
}
foreach f $files {
    set name [file tail $f]
    set status [catch {exec [info nameofexecutable] $f 2>@1} out]
    puts $out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s x]} {
        incr passed $p
        incr failed $x
        incr skipped $s
        if {$status && !$x} {
            puts "$name: exited with an error after its summary"
            incr failed
        }
    } else {
        puts "$name: no tcltest summary (the file crashed or did not call cleanupTests)"
        incr failed
    }
}
if {$skipped} {
    puts "$skipped tests were skipped (a skip is a failure here)"
    incr failed $skipped
}
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
