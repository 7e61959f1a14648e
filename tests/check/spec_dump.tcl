# ==========================================================================================
# spec_dump.tcl: prints design targets as read by alclass
# ==========================================================================================
# One line a value, for the Python checks: `key NAME VALUE`, `list NAME V ...`,
# `rating NAME VOLTS`, `corner NAME PROCESS TEMP RES CAP`, `crossing NAME PROCESS TEMP RES CAP`,
# `param NAME VALUE` and `limit ROW BOUND VALUE`.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl alclass]
package require alclass::spec

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tests/check/spec_dump.tcl SPEC"
    exit 2
}
if {[catch {::alclass::spec::read [lindex $argv 0]} spec]} {
    puts stderr $spec
    exit 1
}
dict for {key kind} $::alclass::spec::keys {
    set value [dict get $spec $key]
    switch -- $kind {
        number  {puts "key $key $value"}
        numbers {puts "list $key $value"}
        ratings {
            foreach {name volts source} $value {
                puts "rating $name $volts"
            }
        }
        corners {
            foreach {name process temp res cap} $value {
                puts "corner $name $process $temp $res $cap"
            }
        }
        crossings {
            foreach {name process temp res cap} $value {
                puts "crossing $name $process $temp $res $cap"
            }
        }
        params {
            foreach {name v} $value {
                puts "param $name $v"
            }
        }
        limits {
            foreach {row bound v} $value {
                puts "limit $row $bound $v"
            }
        }
    }
}
