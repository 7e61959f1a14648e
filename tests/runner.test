# The test runner tests/all.tcl on files written here (tests/cases/runner/*.tst).
source [file join [file dirname [info script]] common.tcl]

# Runs tests/all.tcl on pattern in tests/cases/runner; returns {exit-status last-line}.
proc runner {pattern} {
    set status [catch {exec tclsh [file join $::root tests all.tcl] $pattern \
        [file join $::root tests cases runner]} out]
    regsub {\nchild process exited abnormally$} $out {} out
    return [list $status [lindex [split [string trim $out] \n] end]]
}

test runner-1 {passing files: exit 0 and the count} -body {
    runner pass.tst
} -result {0 {2 passed, 0 failed}}

test runner-2 {a failing test fails the run, and the passing ones still count} -body {
    runner {[fp]*.tst}
} -result {1 {3 passed, 1 failed}}

test runner-3 {a file that crashes before its summary counts as a failure} -body {
    runner crash.tst
} -result {1 {0 passed, 1 failed}}

test runner-4 {a skipped test counts as a failure} -body {
    runner skip.tst
} -result {1 {0 passed, 1 failed}}

test runner-5 {no file matching is a failure, not an empty pass} -body {
    runner none.tst
} -result {1 {0 passed, 1 failed}}

cleanupTests
