# ==========================================================================================
# build.tcl: Magic entry point of `alclass layout`
# ==========================================================================================
# The record, the GDS and the cell come in ALCLASS_RECORD, ALCLASS_GDS and ALCLASS_CELL, because
# Magic passes no arguments to a script. The caller reads 'alclass layout: done' as success.

proc ::alclass_build {} {
    set root $::env(ALCLASS_ROOT)
    source [file join $root tcl alclass record.tcl]
    lappend ::auto_path [file join $root tcl alclass]
    package require alclass::driver
    source [file join $root layout switch.tcl]
    source [file join $root layout driver.tcl]
    set rec [::alclass::record::read $::env(ALCLASS_RECORD)]
    set cell classe_lv_sw
    if {[info exists ::env(ALCLASS_CELL)] && $::env(ALCLASS_CELL) ne ""} {
        set cell $::env(ALCLASS_CELL)
    }
    set draw [dict create classe_lv_sw ::alclass::layout::draw_switch \
        classe_lv_drv ::alclass::layout::draw_driver]
    if {![dict exists $draw $cell]} {
        error "no layout script draws the cell $cell yet"
    }
    # A new cell in a new run folder: nothing is read from an earlier run.
    if {[file exists $cell.mag]} {
        error "$cell.mag exists in the run folder [pwd]; each run starts in an empty folder"
    }
    load $cell -silent
    [dict get $draw $cell] $rec
    gds write $::env(ALCLASS_GDS)
    if {![file exists $::env(ALCLASS_GDS)] || [file size $::env(ALCLASS_GDS)] == 0} {
        error "Magic wrote no GDS to $::env(ALCLASS_GDS)"
    }
}

if {[catch ::alclass_build msg]} {
    puts "alclass layout: error: $msg"
    puts $::errorInfo
} else {
    puts "alclass layout: done"
}
quit -noprompt
