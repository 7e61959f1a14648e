# ==========================================================================================
# common.tcl: set-up shared by the test files
# ==========================================================================================
package require tcltest 2
namespace import ::tcltest::*
configure -verbose e

set ::root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $::root tcl alclass]
package require alclass::record
package require alclass::kit
package require alclass::netlist
package require alclass::spec
package require alclass::spice
package require alclass::supply
package require alclass::device
package require alclass::step1

# A scratch folder under build/test for one test file.
proc scratch {name} {
    set d [file join $::root build test $name]
    file delete -force $d
    file mkdir $d
    return $d
}

# The path of a test input written here, tests/cases/records/NAME or tests/cases/FOLDER/NAME.
proc case {name {folder records}} {
    return [file join $::root tests cases $folder $name]
}

# Writes text to path and returns the path.
proc write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

proc read_file {path} {
    set f [open $path]
    set t [read $f]
    close $f
    return $t
}

# Runs bin/alclass with args from the project's root; returns {exit-status output}.
proc alclass {args} {
    set here [pwd]
    cd $::root
    set status [catch {exec tclsh bin/alclass {*}$args 2>@1} out]
    cd $here
    regsub {\nchild process exited abnormally$} $out {} out
    return [list $status $out]
}
