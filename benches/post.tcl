#!/usr/bin/env tclsh
# ==========================================================================================
# post.tcl: the benches' figures from their wrdata files
# ==========================================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl alclass]
package require alclass::spec
package require alclass::device
package require alclass::measure

namespace eval ::post {

    # ---- figures of each bench -------------------------------------------------------------
    variable figures {
        pa     {pout_dbm drain_eff_pct pae_pct cin_ff rfin_edge_ps vpk_v von_pct settle_db settle_von_pct
                vgs_in_v vgox_v h2_dbc lock_pct ivpa_ma}
        drive  {edge_ps vg_pp_v duty_pct vgs_in_v vgox_v}
        idle   {i_ua}
        off    {pout_dbm}
        quiet  {vd_pp_mv}
    }

    # ---- columns that differ from measure.tcl's names ------------------------------------------
    # The benches probe inv0's drain and gated rails inside the driver instance.
    variable columns {
        pa     {inv0_x v(xpa.xdrv.x0) inv0_h v(xpa.xdrv.h0) inv0_f v(xpa.xdrv.f0)}
        drive  {inv0_x v(xdrv.x0) inv0_h v(xdrv.h0) inv0_f v(xdrv.f0)}
    }

    # ---- band bench: carrier frequencies in GHz, one file each ------------------------------
    variable band_ghz {2.30 2.375 2.45 2.525 2.60}
}

proc ::post::usage {} {
    return "usage: tclsh benches/post.tcl BENCH (pa, band, quiet, modes, drive, idle or off), from the project's root, with\
SIGNOFF_DIR and SIGNOFF_CORNER set; reads SIGNOFF_DIR/BENCH.dat (band: band_F.dat for F in\
[join $::post::band_ghz {, }] GHz; modes: modes_drain.dat and modes_gate.dat)"
}

# A signoff variable, under its upper- or lower-case parameter name.
proc ::post::env {name} {
    foreach key [list SIGNOFF_[string toupper $name] SIGNOFF_$name] {
        if {[info exists ::env($key)] && $::env($key) ne ""} {
            return $::env($key)
        }
    }
    error "post: SIGNOFF_[string toupper $name] is not set"
}

# Every mode of the drain's and the gate's impedance at the quiet bias, then the least damped of
# them, the one whose envelope decays slowest (least f/Q), and its decay over the periods that the
# quiet bench waits before it measures.
proc ::post::modes_lines {dir f0} {
    set lines {}
    set notes {}
    set least {}
    foreach node {drain gate} {
        set path [file join $dir modes_$node.dat]
        set r [::alclass::measure::modes $path z_$node]
        set k 0
        foreach mode [dict get $r modes] {
            lassign $mode f q
            incr k
            lappend lines [format "mode_%s_%d_ghz = %.6g" $node $k [expr {$f * 1e-9}]]
            lappend lines [format "mode_%s_%d_q = %.6g" $node $k $q]
            if {![llength $least] || $f / $q < [lindex $least 0] / [lindex $least 1]} {
                set least [list $f $q]
            }
        }
        lappend notes {*}[dict get $r notes]
    }
    if {![llength $least]} {
        error "post: $dir: no mode in the drain's or the gate's impedance"
    }
    lassign $least f q
    lassign $::alclass::measure::window_quiet first
    lappend lines [format "least_damped_ghz = %.6g" [expr {$f * 1e-9}]]
    lappend lines [format "least_damped_q = %.6g" $q]
    lappend lines [format "least_damped_decay_db = %.6g" [::alclass::measure::mode_decay_db $f $q $f0 [expr {$first - 1}]]]
    foreach note $notes {
        lappend lines "note: $note"
    }
    return $lines
}

proc ::post::main {argv} {
    variable figures
    variable band_ghz
    global root
    if {[llength $argv] != 1 || [lindex $argv 0] in {-h --help help}} {
        error [usage]
    }
    set bench [lindex $argv 0]
    set dir [env dir]
    set spec [::alclass::spec::read [file join $root design spec.tcl]]
    set opts [dict create f0 [::alclass::spec::get $spec f0_hz] rl [::alclass::spec::get $spec rl_ohm]]

    # the switch's threshold at this corner
    if {$bench in {pa drive}} {
        set table [::alclass::device::read [file join $root design device_lv_nmos.csv]]
        dict set opts vth [::alclass::device::only $table [env corner] vth]
    }

    if {$bench eq "modes"} {
        return [modes_lines $dir [dict get $opts f0]]
    }
    if {$bench eq "band"} {
        set pouts {}
        set lines {}
        foreach ghz $band_ghz {
            set path [file join $dir band_$ghz.dat]
            set r [::alclass::measure::figures $path [dict replace $opts f0 [expr {$ghz * 1e9}] figures {pout_dbm}]]
            if {![dict exists $r values pout_dbm]} {
                error "post: $path: no pout_dbm ([join [dict get $r notes] {; }])"
            }
            lappend pouts [dict get $r values pout_dbm]
            lappend lines [format "pout_dbm_%s = %.6g" [string map {. p} $ghz] [dict get $r values pout_dbm]]
        }
        lappend lines [format "pout_span_db = %.6g" [::alclass::measure::span_db $pouts]]
        return $lines
    }
    if {![dict exists $figures $bench]} {
        error "post: no bench named $bench\n[usage]"
    }
    dict set opts figures [dict get $figures $bench]
    if {[dict exists $::post::columns $bench]} {
        dict set opts columns [dict get $::post::columns $bench]
    }
    return [::alclass::measure::lines [::alclass::measure::figures [file join $dir $bench.dat] $opts]]
}

if {[catch {::post::main $argv} lines]} {
    puts stderr $lines
    exit 1
}
puts [join $lines \n]
