# ==========================================================================================
# common.tcl: set-up shared by the driver study scripts
# ==========================================================================================

set root [file normalize [file join [file dirname [file normalize [info script]]] .. .. ..]]
lappend auto_path [file join $root tcl alclass]
package require alclass::spice
package require alclass::measure
package require alclass::driver
package require alclass::device

set corners {tt {tt typ 27} ff_hot {ff bcs 85} ff_cold {ff bcs -40} ss_hot {ss wcs 85}}
set table   [::alclass::device::read [file join $root design device_lv_nmos.csv]]

# L_g in nH, as the benches' parameters give it (design/classe_lv.params.spice).
proc l_gate_nh {root} {
    set path [file join $root design classe_lv.params.spice]
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp -line {^\.param l_gate\s*=\s*(\S+)n$} $text -> value]} {
        error "driver study: no l_gate in nH in $path"
    }
    return $value
}
