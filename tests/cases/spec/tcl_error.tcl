# ==========================================================================================
# tcl_error.tcl: a targets file that raises a Tcl error
# ==========================================================================================

namespace eval ::alclass::spec {
    variable f0_hz              2.45e9
    variable rl_ohm             [expr {50 / 0}]
}
