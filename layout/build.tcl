# Magic Tcl entry point: draws the cell named by ALCLASS_CELL (default classe_lv_sw) from the size record
# ALCLASS_RECORD and writes it as GDS to ALCLASS_GDS. Run by `alclass layout` in its own run folder as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/build.tcl
# It prints 'alclass layout: done' last; anything else is a failed layout.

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
    select top cell
    drc catchup
    set n [drc listall count total]
    puts "alclass layout: Magic DRC count [list $n]"
    foreach {why boxes} [drc listall why] {
        puts "alclass layout: Magic DRC [llength $boxes] x $why: [lrange $boxes 0 1]"
    }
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
