# ==========================================================================================
# array_target.tcl: a targets file whose limits are an array
# ==========================================================================================

namespace eval ::alclass::spec {
    variable f0_hz              2.45e9
    variable limits
    set limits(pae)             30
}
