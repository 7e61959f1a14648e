# ==========================================================================================
# benches.test: the block's benches through signoff sim
# ==========================================================================================
source [file join [file dirname [info script]] common.tcl]

# signoff reads the schematics from build/netlist.
foreach cell {classe_lv_sw classe_lv_drv classe_lv} {
    set r [alclass netlist --cell $cell --out [file join $::root build netlist $cell.spice]]
    if {[lindex $r 0]} {
        error "benches.test: alclass netlist --cell $cell failed: [lindex $r 1]"
    }
}

# One `signoff sim signoff/classe_lv.toml BENCH ARGS` from the project's root. signoff exits 1 when
# a row misses, so its exit status is not read; the figures of every run are returned as a dict
# keyed by the line's point ("pa tt pa_scale=1.0 vdd=1.2"), and a run line without figures fails.
proc sim {bench args} {
    set here [pwd]
    cd $::root
    catch {exec signoff sim signoff/classe_lv.toml $bench {*}$args 2>@1} text
    cd $here
    set runs {}
    foreach line [split $text \n] {
        if {![string match "$bench *: *" $line] || [string match "* mismatch: *" $line]} {
            continue
        }
        set colon [string first ": " $line]
        set point [string range $line 0 $colon-1]
        set figures {}
        foreach item [split [string range $line $colon+2 end] ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value] || ![string is double -strict $value]} {
                error "benches.test: signoff sim $bench printed no figures for $point: $line"
            }
            dict set figures $name $value
        }
        dict set runs $point $figures
    }
    if {![dict size $runs]} {
        error "benches.test: signoff sim $bench printed no run:\n$text"
    }
    return $runs
}

# ---- the drain supply's scale reaches the deck -------------------------------------------------
# ngspice keeps the last .param of a name, so a pa_scale left in an include would hold VPA at nominal
# (design review L5). The drain's mean current of a class-E stage follows VPA over its fixed load.
test benches-1 {pa at tt, 1.2 V: VPA x 1.1 raises the drain's mean current by about 1.1 (1.05 to 1.15)} -body {
    set runs [sim pa --schematic --corner tt --samples 0 --at vdd=1.2 --at pa_scale=1.0,1.1]
    set low [dict get $runs "pa tt pa_scale=1.0 vdd=1.2" ivpa_ma]
    set high [dict get $runs "pa tt pa_scale=1.1 vdd=1.2" ivpa_ma]
    set ratio [expr {$high / $low}]
    list [expr {$ratio > 1.05 && $ratio < 1.15}] [format %.3f $ratio]
} -match glob -result {1 *}

# ---- the gate-drain modes at the quiet bias ----------------------------------------------------
# The quiet row's second check: at each corner and supply of the quiet row, the modes bench finds
# the least damped mode of the drain's and the gate's impedance and its decay over 30 periods.
test benches-2 {modes at the quiet row's 12 points: a least damped mode between 1 and 6 GHz with a positive Q at each} -body {
    set runs [sim modes --schematic --at vdd=1.08,1.2,1.32 --at pa_scale=1.1 --at feed_rdc_frac=0]
    set bad {}
    dict for {point figures} $runs {
        if {![dict exists $figures least_damped_q] || [dict get $figures least_damped_q] <= 0
            || [dict get $figures least_damped_ghz] < 1 || [dict get $figures least_damped_ghz] > 6} {
            lappend bad $point
        }
    }
    list [dict size $runs] $bad
} -result {12 {}}

cleanupTests
