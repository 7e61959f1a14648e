# ==========================================================================================
# record.tcl: reads the size record of classe_lv
# ==========================================================================================

namespace eval ::alclass::record {
    namespace export read get
}

# A plain finite number. Tcl's `string is double` also takes nan and inf, which ngspice prints
# for a failed figure, so a value must be written as digits.
proc ::alclass::record::number {value} {
    return [regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]
}

# The lines of a text file that hold something, as line number and trimmed line; blank lines and
# lines starting with '#' are left out. An unreadable file raises message.
proc ::alclass::record::lines {path message} {
    if {![file readable $path]} {
        error $message
    }
    set f [open $path r]
    set text [::read $f]
    close $f
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend out $n $line
        }
    }
    return $out
}

proc ::alclass::record::read {path} {
    set rec [dict create _path $path]
    foreach {n line} [lines $path "record $path: cannot read the file"] {
        if {![regexp {^([a-z][a-z0-9_]*)\s+(\S+)$} $line -> key value]} {
            error "record $path, line $n: not a `key value` line: $line"
        }
        if {![number $value]} {
            error "record $path, key $key: value '$value' is not a number"
        }
        if {[dict exists $rec $key]} {
            error "record $path, key $key: given twice (line $n)"
        }
        dict set rec $key $value
    }
    return $rec
}

# The value of key in a record read by ::alclass::record::read.
proc ::alclass::record::get {rec key} {
    if {![dict exists $rec $key]} {
        error "record [dict get $rec _path]: key $key is missing"
    }
    return [dict get $rec $key]
}

# A value that must be a whole number of at least min (a finger count).
proc ::alclass::record::count {rec key {min 1}} {
    set v [get $rec $key]
    if {![string is integer -strict $v] || $v < $min} {
        error "record [dict get $rec _path], key $key: '$v' is not a whole number of at least $min"
    }
    return $v
}

package provide alclass::record 0.1
