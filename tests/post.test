# ==========================================================================================
# post.test: the benches' post script on hand-worked files
# ==========================================================================================
source [file join [file dirname [info script]] common.tcl]
source [case waves.tcl measure]
set dir [scratch post]

# ---- bench files -------------------------------------------------------------------------
::waves::pa     $dir pa.dat 1.2
::waves::drive  $dir drive.dat
::waves::idle   $dir idle.dat -2e-6 -1.5e-6
foreach ghz {2.30 2.375 2.45 2.525 2.60} dbm {1.0 2.5 3.0 2.0 0.5} {
    ::waves::band $dir $ghz $dbm
}
file mkdir [file join $dir empty]

# one run of post.tcl
# Only the given SIGNOFF_ variables are set for the child, and the environment is put back.
proc post {bench settings} {
    set saved {}
    foreach key [array names ::env SIGNOFF_*] {
        dict set saved $key $::env($key)
        unset ::env($key)
    }
    set here [pwd]
    try {
        dict for {key value} $settings {
            set ::env($key) $value
        }
        cd $::root
        set status [catch {exec tclsh benches/post.tcl $bench 2>@1} out]
        regsub {\nchild process exited abnormally$} $out {} out
        if {$status} {
            set status [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
        }
    } finally {
        cd $here
        foreach key [array names ::env SIGNOFF_*] {
            unset ::env($key)
        }
        dict for {key value} $saved {
            set ::env($key) $value
        }
    }
    return [list $status $out]
}

# printed lines as dict
proc printed {out} {
    set found {}
    foreach line [split $out \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# Numbers within 1e-5 relative, since post prints six digits; 1e-6 absolute near 0.
proc printed_match {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {[string is double -strict $want] && [string is double -strict $got]} {
            if {abs($got - $want) > max(1e-5 * abs($want), 1e-6)} {
                return 0
            }
        } elseif {$want ne $got} {
            return 0
        }
    }
    return 1
}
customMatch printed printed_match

# ---- benches -----------------------------------------------------------------------------
# turn-on through a steep drain
test post-1 {pa at tt: vth 0.4774 V, von 80 x (1 - 0.4774/0.6) = 16.3467 %; 10 dBm, 50 %, PAE 9/26, cin 283.4467 fF, carrier edge 0.8 x 2 T/20 = 32.6531 ps, -20 dBc, equal drain peaks, 16 mA from VPA} -body {
    lassign [post pa [list SIGNOFF_DIR $dir SIGNOFF_CORNER tt]] status out
    set lines [printed $out]
    concat $status [dict keys $lines] [lmap name {pout_dbm drain_eff_pct pae_pct cin_ff rfin_edge_ps vpk_v von_pct
                                                  settle_db settle_von_pct vgs_in_v vgox_v h2_dbc lock_pct ivpa_ma} {dict get $lines $name}]
} -match printed -result {0 pout_dbm drain_eff_pct pae_pct cin_ff rfin_edge_ps vpk_v von_pct settle_db settle_von_pct vgs_in_v
    vgox_v h2_dbc lock_pct ivpa_ma 10 50 34.6154 283.447 32.6531 1 16.3467 0 0 1.2 1.2 -20 0 16}

test post-2 {pa at ss_hot: vth 0.4814 V, von 80 x (1 - 0.4814/0.6) = 15.8133 %} -body {
    lassign [post pa [list SIGNOFF_DIR $dir SIGNOFF_CORNER ss_hot]] status out
    list $status [dict get [printed $out] von_pct]
} -match printed -result {0 15.8133}

test post-3 {band: 1, 2.5, 3, 2 and 0.5 dBm at 2.30 to 2.60 GHz, span 2.5 dB} -body {
    lassign [post band [list SIGNOFF_DIR $dir]] status out
    concat $status [printed $out]
} -match printed -result {0 pout_dbm_2p30 1 pout_dbm_2p375 2.5 pout_dbm_2p45 3 pout_dbm_2p525 2 pout_dbm_2p60 0.5
    pout_span_db 2.5}

test post-4 {idle: VDD 2 uA and VPA 1.5 uA, 3.5 uA} -body {
    lassign [post idle [list SIGNOFF_DIR $dir]] status out
    list $status $out
} -result {0 {i_ua = 3.5}}

test post-5 {drive at tt: 10-90 % over 0.8 x 2 T/20 = 32.6531 ps, G 0 to 1.2 V, above 0.4774 V for (12 - 0.4774/0.3)/20 = 52.0433 %, RFIN 1.2 V from inv0's drain and rails, the gate's 1.2 V peak over drain - gate} -body {
    lassign [post drive [list SIGNOFF_DIR $dir SIGNOFF_CORNER tt]] status out
    concat $status [printed $out]
} -match printed -result {0 edge_ps 32.6531 vg_pp_v 1.2 duty_pct 52.0433 vgs_in_v 1.2 vgox_v 1.2}

# The modes bench: the drain holds a mode of Q 10 at 3.9 GHz and one of Q 44 at 2.27 GHz, the gate one
# of Q 30 at 2.27 GHz, then the gate's and the drain's Q at 2.27 GHz are swapped. The least damped is
# Q 44 at 2.27 GHz both ways; over 30 periods it decays 20 log10(e) pi 30 (2.27 / 2.45) / 44 =
# -17.2382 dB.
test post-15 {modes: the least damped of unequal Qs in both orders, Q 44 at 2.27 GHz, -17.2382 dB over 30 periods} -body {
    set out {}
    foreach {name drain gate} {one 44 30 other 30 44} {
        set folder [file join $dir modes_$name]
        file mkdir $folder
        ::waves::tanks $folder modes_drain.dat z_drain [list {3.9e9 10 50} [list 2.27e9 $drain 400]]
        ::waves::tanks $folder modes_gate.dat z_gate [list [list 2.27e9 $gate 4000]]
        lassign [post modes [list SIGNOFF_DIR $folder SIGNOFF_CORNER tt]] status text
        set lines [printed $text]
        lappend out $status [llength [dict keys $lines]] [lmap name {least_damped_ghz least_damped_q least_damped_decay_db} {
            format %.3g [dict get $lines $name]
        }]
    }
    set out
} -result {0 9 {2.27 44 -17.2} 0 9 {2.27 44 -17.2}}

# The slowest decay is the least f/Q: 2.0 GHz at Q 38 (52.6 MHz) against 2.6 GHz at Q 44 (59.1 MHz),
# with the larger Q in the drain and then in the gate. Over 30 periods it decays
# 20 log10(e) pi 30 (2.0 / 2.45) / 38 = -17.5859 dB.
test post-15b {modes: the least damped is the slowest decay, 2.0 GHz at Q 38 before 2.6 GHz at Q 44, in both orders} -body {
    set out {}
    foreach {name drain gate} {one {2.6e9 44 400} {2.0e9 38 4000} two {2.0e9 38 400} {2.6e9 44 4000}} {
        set folder [file join $dir modes_decay_$name]
        file mkdir $folder
        ::waves::tanks $folder modes_drain.dat z_drain [list $drain]
        ::waves::tanks $folder modes_gate.dat z_gate [list $gate]
        lassign [post modes [list SIGNOFF_DIR $folder SIGNOFF_CORNER tt]] status text
        set lines [printed $text]
        lappend out $status [lmap key {least_damped_ghz least_damped_q least_damped_decay_db} {
            format %.4g [dict get $lines $key]
        }]
    }
    set out
} -result {0 {2 38 -17.59} 0 {2 38 -17.59}}

test post-16 {modes: a folder without modes_gate.dat fails, naming it} -body {
    file mkdir [file join $dir modes_half]
    ::waves::tanks [file join $dir modes_half] modes_drain.dat z_drain {{2.27e9 40 400}}
    post modes [list SIGNOFF_DIR [file join $dir modes_half] SIGNOFF_CORNER tt]
} -match glob -result {1 {measure: */modes_half/modes_gate.dat: cannot read the file}}

# ---- failures ----------------------------------------------------------------------------
test post-6 {SIGNOFF_DIR unset fails} -body {
    post pa [list SIGNOFF_CORNER tt]
} -result {1 {post: SIGNOFF_DIR is not set}}

test post-7 {a folder without pa.dat fails, naming the file} -body {
    post pa [list SIGNOFF_DIR [file join $dir empty] SIGNOFF_CORNER tt]
} -match glob -result {1 {measure: */empty/pa.dat: cannot read the file}}

test post-8 {an unknown corner fails} -body {
    post pa [list SIGNOFF_DIR $dir SIGNOFF_CORNER tt_warm]
} -match glob -result {1 {device table */device_lv_nmos.csv: 0 rows of vth at corner tt_warm, not one}}

test post-9 {an unknown bench fails} -body {
    post sweep [list SIGNOFF_DIR $dir SIGNOFF_CORNER tt]
} -match glob -result {1 {post: no bench named sweep*}}

test post-10 {pa from a file without the carrier's current fails, naming i(vrf)} -body {
    set folder [file join $dir no_carrier]
    file mkdir $folder
    set data [::alclass::measure::read [file join $dir pa.dat]]
    set columns {}
    foreach name [dict get $data names] {
        if {$name ne "i(vrf)"} {
            dict set columns $name [dict get $data column $name]
        }
    }
    ::waves::write [file join $folder pa.dat] $columns
    post pa [list SIGNOFF_DIR $folder SIGNOFF_CORNER tt]
} -match glob -result {1 {measure: */no_carrier/pa.dat: no column i(vrf) *}}

test post-11 {a band missing one file fails, naming it} -body {
    file mkdir [file join $dir four]
    foreach ghz {2.30 2.375 2.45 2.525} {
        file copy -force [file join $dir band_$ghz.dat] [file join $dir four]
    }
    post band [list SIGNOFF_DIR [file join $dir four]]
} -match glob -result {1 {measure: */four/band_2.60.dat: cannot read the file}}

# The off bench: 50 ohm and a sine of peak amplitude sqrt(2 x 50 x P) at f0, so P by hand.
test post-13 {off: a sine of 1 mW x 10^-4.1 at f0 into 50 ohm reads -41 dBm, one of 10^-3.9 reads -39 dBm} -body {
    lmap dbm {-41 -39} {
        file mkdir [file join $dir off$dbm]
        ::waves::sine [file join $dir off$dbm] off.dat [expr {sqrt(2.0 * 50 * 1e-3 * pow(10.0, $dbm / 10.0))}]
        lassign [post off [list SIGNOFF_DIR [file join $dir off$dbm]]] status out
        list $status [printed $out]
    }
} -match printed -result {{0 {pout_dbm -41}} {0 {pout_dbm -39}}}

test post-14 {a folder without off.dat fails, naming the file} -body {
    post off [list SIGNOFF_DIR [file join $dir empty]]
} -match glob -result {1 {measure: */empty/off.dat: cannot read the file}}

test post-12 {the environment is as it was after a run} -body {
    set before [lsort [array get ::env SIGNOFF_*]]
    post idle [list SIGNOFF_DIR $dir]
    expr {[lsort [array get ::env SIGNOFF_*]] eq $before}
} -result 1

cleanupTests
