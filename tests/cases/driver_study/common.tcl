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

# The figures of one run's tb.dat at a corner and drive level, and its VDD power over cycles 31 to
# 40: {values pvdd_w data t0 t1}.
proc run_figures {path corner pin figures} {
    global table
    set r [::alclass::measure::figures $path [dict create f0 2.45e9 rl 50 pin_dbm $pin \
        vth [::alclass::device::only $table $corner vth] columns {input v(xdrv.in0)} figures $figures]]
    set data [::alclass::measure::read $path]
    lassign [::alclass::measure::window_in $data 2.45e9 31 40] t0 t1
    set pvdd [::alclass::measure::supply_power $data {vdd_v v(vdd) vdd_i i(vdd)} $t0 $t1 vdd_v vdd_i]
    return [list [dict get $r values] $pvdd $data $t0 $t1]
}
