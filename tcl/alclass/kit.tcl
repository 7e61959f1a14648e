# ==========================================================================================
# kit.tcl: the one process kit alclass serves
# ==========================================================================================

namespace eval ::alclass::kit {
    variable name ihp-sg13g2
}

# Returns the kit's folder under PDK_ROOT, or fails with a message naming the kit.
proc ::alclass::kit::check {kit} {
    variable name
    if {$kit ne $name} {
        error "kit '$kit' is not supported: alclass draws and simulates on $name only"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "kit $kit: PDK_ROOT is not set"
    }
    set root [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory [file join $root libs.tech magic]]} {
        error "kit $kit: $root holds no libs.tech/magic"
    }
    return $root
}

package provide alclass::kit 0.1
