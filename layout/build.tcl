# ==========================================================================================
# build.tcl: Magic entry point of `alclass layout`
# ==========================================================================================
# The record, the GDS and the cell come in ALCLASS_RECORD, ALCLASS_GDS and ALCLASS_CELL, because
# Magic passes no arguments to a script. The caller reads 'alclass layout: done' as success.

proc ::alclass_build {} {
    set root $::env(ALCLASS_ROOT)
    source [file join $root tcl alclass record.tcl]
    source [file join $root layout switch.tcl]
    set rec [::alclass::record::read $::env(ALCLASS_RECORD)]
    set cell classe_lv_sw
    if {[info exists ::env(ALCLASS_CELL)] && $::env(ALCLASS_CELL) ne ""} {
        set cell $::env(ALCLASS_CELL)
    }
    if {$cell ne "classe_lv_sw"} {
        error "no layout script draws the cell $cell yet"
    }
    # A new cell in a new run folder: nothing is read from an earlier run.
    if {[file exists $cell.mag]} {
        error "$cell.mag exists in the run folder [pwd]; each run starts in an empty folder"
    }
    load $cell -silent
    ::alclass::layout::draw_switch $rec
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
