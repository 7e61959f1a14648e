# ==========================================================================================
# size.test: Step 3's points, margins, constraints and search
# ==========================================================================================
source [file join [file dirname [info script]] common.tcl]
package require alclass::size
set dir [scratch size]

set spec  [::alclass::spec::read [file join $::root design spec.tcl]]
set table [::alclass::device::read [file join $::root design device_lv_nmos.csv]]
set rec   [::alclass::record::read [file join $::root design classe_lv.design]]

# Numbers within 1e-9, words equal.
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {[string is double -strict $want] && [string is double -strict $got]} {
            if {abs($got - $want) > 1e-9} {
                return 0
            }
        } elseif {$want ne $got} {
            return 0
        }
    }
    return 1
}
customMatch near near

# ---- points ----------------------------------------------------------------------------------
test size-1 {the five points: corners, the crossings' passives, VDD and VPA scale} -body {
    lmap p [::alclass::size::points $spec] {
        list [dict get $p name] [dict get $p process] [dict get $p temp] [dict get $p cap] \
            [dict get $p vdd] [dict get $p pa_scale]
    }
} -result {{tt tt 27 typ 1.200 1.0} {ss_hot ss 85 wcs 1.080 0.9} {ff_cold ff -40 bcs 1.320 1.1} {ss_hot_bcs ss 85 bcs 1.080 0.9} {ff_cold_wcs ff -40 wcs 1.320 1.1}}

test size-2 {the constraint points: ff at 85 and -40 C, 1.32 V, VPA x 1.1, 25 ps carrier edges, DC-lossless feed} -body {
    lmap p [::alclass::size::constraint_points $spec] {
        list [dict get $p name] [dict get $p vdd] [dict get $p pa_scale] [dict get $p carrier_edge_ps] \
            [dict get $p feed_rdc_frac]
    }
} -result {{peak_ff_hot 1.320 1.1 25 0} {peak_ff_cold 1.320 1.1 25 0}}

# ---- margins ---------------------------------------------------------------------------------
test size-3 {margins by hand: turn-on 8% of 10% max 0.2, efficiency 44% of 40% min 0.1, 0 dBm against -3 dBm 0.9953} -body {
    list [::alclass::size::margin $spec turn_on max 8] [::alclass::size::margin $spec drain_eff min 44] \
        [format %.4f [::alclass::size::margin $spec pout min 0]]
} -match near -result {0.2 0.1 0.9953}

test size-4 {just past each limit the margin turns negative, on it it is 0} -body {
    list [expr {[::alclass::size::margin $spec turn_on max 10.01] < 0}] \
        [expr {[::alclass::size::margin $spec drain_eff min 39.99] < 0}] \
        [expr {[::alclass::size::margin $spec pout min -3.01] < 0}] \
        [::alclass::size::margin $spec turn_on max 10]
} -match near -result {1 1 1 0}

test size-5 {the least margin, unequal values in both orders} -body {
    list [::alclass::size::least {a 0.3 b -0.1 c 0.2}] [::alclass::size::least {c 0.2 b 0.3 a -0.1}]
} -result {{b -0.1} {a -0.1}}

test size-6 {a margin that is no number fails, naming it; no margins fails} -body {
    list [catch {::alclass::size::least {a 0.3 b x}} m1] $m1 [catch {::alclass::size::least {}} m2] $m2 \
        [catch {::alclass::size::margin $spec turn_on max nan} m3] $m3
} -result {1 {size: margin 'x' of b is not a number} 1 {size: no margins to pick the least from} 1 {size: turn_on: value 'nan' is not a number}}

test size-7 {objective margins: each point's turn-on, efficiency and output power} -body {
    ::alclass::size::objective_margins $spec {tt {von_pct 5 drain_eff_pct 60 pout_dbm -3}}
} -match near -result {tt/turn_on 0.5 tt/drain_eff 0.5 tt/pout 0.0}

# ---- constraints -----------------------------------------------------------------------------
test size-8 {duty 46.9 and 53.1% are each just outside 47 to 53%, 47 and 53% are not; a whole 40% counts} -body {
    ::alclass::size::violations $spec {a {duty_pct 46.9} b {duty_pct 53.1} c {duty_pct 47} d {duty_pct 53}
        e {duty_pct 40}}
} -match near -result [list a/duty_pct [expr {0.1 / 47}] b/duty_pct [expr {0.1 / 53}] e/duty_pct [expr {7.0 / 47}]]

test size-8b {a drive point without a duty (a gate that does not switch) scores 1, above 0.1% (0.9979) and 99.9% (0.8849)} -body {
    ::alclass::size::violations $spec {a {duty_pct absent} b {duty_pct 0.1} c {duty_pct 99.9}}
} -match near -result [list a/duty_pct 1.0 b/duty_pct [expr {46.9 / 47}] c/duty_pct [expr {46.9 / 53}]]

test size-9 {the peak just over 1.425 V and vgox just over 1.5675 V are violations, on the bound not} -body {
    ::alclass::size::violations $spec {peak_ff_hot {vpk_v 1.4251 vgox_v 1.5675}
        peak_ff_cold {vpk_v 1.425 vgox_v 1.5676}}
} -match near -result [list peak_ff_hot/vpk_v [expr {0.0001 / 1.425}] peak_ff_cold/vgox_v [expr {0.0001 / 1.5675}]]

# ---- decks and files -------------------------------------------------------------------------
test size-10 {a pa deck: the point's sections and parameters, the includes, the bench without its title} -body {
    set point [dict merge [lindex [::alclass::size::points $spec] 1] {carrier_edge_ps 120 feed_rdc_frac 1}]
    set deck [::alclass::size::pa_deck $::root $point $dir/p.spice [list $dir/a.spice]]
    list [lindex [split $deck \n] 0] [regexp -line {^\.lib cornerCAP.lib cap_wcs$} $deck] \
        [regexp -line {^\.param vdd=1.080$} $deck] [regexp -line {^\.param pa_scale=0.9$} $deck] \
        [regexp -line "^\\.include [file normalize $dir/a.spice]\$" $deck] \
        [regexp -line {^classe_lv pa testbench$} $deck] [regexp -line {^xpa rfin en vdd 0 gl g drain lx out classe_lv$} $deck]
} -result {{classe_lv pa run at ss_hot} 1 1 1 1 0 1}

test size-11 {design files: the three netlists and an overridden L_s; a parameter not in the file fails} -body {
    set text ".param vpa_nom   = 0.35\n.param l_series  = 5.326n\n"
    lassign [::alclass::size::design_files $dir/files $rec $text {l_series 6e-9}] params nets
    list [read_file $params] [lmap n $nets {file tail $n}] \
        [catch {::alclass::size::design_files $dir/files $rec $text {l_gate 1e-9}} msg] $msg
} -result [list ".param vpa_nom   = 0.35\n.param l_series  = 6e-09\n" {classe_lv_sw.spice classe_lv_drv.spice classe_lv.spice} 1 {size: the benches' parameters hold no l_gate}]

test size-12 {a point of the variables: Csh as a square cap_cmim, Rr rounded to 5 nm, L_s in H} -body {
    lassign [::alclass::size::apply_x $rec {0.656 5.5 50.0012}] r over
    list [dict get $r csh_w_um] [dict get $r csh_l_um] [dict get $r drv_rr_l_um] $over
} -result {20.860 20.860 50.000 {l_series 5.5e-09}}

# ---- the search ------------------------------------------------------------------------------
# run_pa is replaced in this test file by a stand-in whose margins peak at Csh 0.8 pF, so that the
# search runs without ngspice.
proc ::alclass::size::run_pa {kit root base spec table files points figures} {
    set text [read_file [lindex $files 1 0]]
    regexp {XCsh D VSS cap_cmim w=([0-9.]+)u} $text -> side
    set c [::alclass::driver::cmim_c $side]
    set von [expr {5.0 + 1e14 * abs($c - 0.8e-12)}]
    set out {}
    foreach p $points {
        dict set out [dict get $p name] [dict create von_pct $von drain_eff_pct 50 pout_dbm 0 \
            duty_pct 50 vpk_v 1.2 vgox_v 1.3]
    }
    return $out
}

set ctx [dict create kit ihp-sg13g2 root $::root base $dir/tune spec $spec table $table rec $rec \
    params_text ".param l_series  = 5.326n\n" \
    points [concat [::alclass::size::points $spec] [::alclass::size::constraint_points $spec]]]

test size-13 {the evaluation cap stops the search and says so} -body {
    set ::alclass::size::evaluation_cap 5
    set r [::alclass::size::tune $ctx {0.656 5.326 50}]
    list [dict get $r status] [dict get $r evaluations]
} -cleanup {set ::alclass::size::evaluation_cap 100} -result {cap 5}

test size-14 {the stand-in's best Csh lies near 0.8 pF within the cap of 100} -body {
    set r [::alclass::size::tune $ctx {0.656 5.326 50}]
    list [expr {abs([lindex [dict get $r x] 0] - 0.8) < 0.01}] [expr {[dict get $r evaluations] <= 100}]
} -result {1 1}

# ---- supply ----------------------------------------------------------------------------------
# By hand at VPA 0.35 V x 1.1: k_pk 1.2/0.385 = 3.1169, 1.425/(1.1 x 3.1169) = 0.4156 -> 0.41 V;
# k_ox 1.4/0.385 = 3.6364, 1.5675/(1.1 x 3.6364) = 0.3919 -> 0.39 V, which binds.
test size-15 {the supply by hand, the worst peak and oxide at unequal points in both orders} -body {
    lmap results {{a {vpk_v 1.2 vgox_v 1.3} b {vpk_v 1.1 vgox_v 1.4}}
                  {b {vpk_v 1.1 vgox_v 1.4} a {vpk_v 1.2 vgox_v 1.3}}} {
        set r [::alclass::size::choose_supply $spec $results 0.35]
        list [dict get $r k_pk] [dict get $r k_pk_at] [dict get $r vpa_peak_v] [dict get $r k_ox] \
            [dict get $r k_ox_at] [dict get $r vpa_oxide_v] [dict get $r vpa_v] [dict get $r binds]
    }
} -result {{3.1169 a 0.41 3.6364 b 0.39 0.39 gate_oxide} {3.1169 a 0.41 3.6364 b 0.39 0.39 gate_oxide}}

test size-16 {a garbled peak or supply fails, naming it} -body {
    list [catch {::alclass::size::choose_supply $spec {a {vpk_v x vgox_v 1}} 0.35} m1] $m1 \
        [catch {::alclass::size::choose_supply $spec {a {vpk_v 1 vgox_v 1}} 0} m2] $m2
} -result {1 {size: vpk_v 'x' at a is not a number} 1 {size: drain supply '0' V is not a positive number}}

test size-17 {the peak points: four corners, three VDD points, 25 and 120 ps carrier edges at the highest VPA, lossless feed} -body {
    set p [::alclass::size::supply_points $spec]
    list [llength $p] [dict get [lindex $p 0] name] [dict get [lindex $p end] name] \
        [lsort -unique [lmap q $p {dict get $q pa_scale}]] [lsort -unique [lmap q $p {dict get $q feed_rdc_frac}]]
} -result {24 pk_tt_108_25 pk_ss_hot_132_120 1.1 0}

# The stand-in's peak (1.2 V) and oxide (1.3 V) do not follow VPA, so each round raises VPA again:
# 0.41 V from 0.35 V, then 1.425/(1.1 x 1.2/0.451) = 0.487 -> 0.48 V.
test size-18 {the supply rounds stop at three and say so} -body {
    set ::alclass::size::evaluation_cap 3
    set r [::alclass::size::rounds [dict merge $ctx [dict create base $dir/rounds \
        params_text ".param vpa_nom   = 0.35\n.param l_series  = 5.326n\n"]] {0.656 5.326 50} 0.35]
    list [dict get $r status] [llength [dict get $r rounds]] [lmap round [dict get $r rounds] {dict get $round vpa_v}]
} -cleanup {set ::alclass::size::evaluation_cap 100} -result {rounds 3 {0.35 0.41 0.48}}

# ---- records ---------------------------------------------------------------------------------
test size-19 {the record's tuned keys replaced, comments and other keys kept; a key not there fails} -body {
    set text "# comment\ncsh_w_um 20.86\ncsh_l_um 20.86\ndrv_rr_l_um 50\n"
    list [::alclass::size::record_text $text {csh_w_um 23.8 drv_rr_l_um 48.49}] \
        [catch {::alclass::size::record_text $text {cb_w_um 1}} msg] $msg
} -result [list "# comment\ncsh_w_um 23.8\ncsh_l_um 20.86\ndrv_rr_l_um 48.49\n" 1 {size: the record holds no key cb_w_um}]

test size-20 {the benches' parameters take Step 3's VPA and L_s; a size record without them fails} -body {
    set text "* a\n* b\n* c\n.param vpa_nom   = 0.35\n.param l_series  = 5.326n\n"
    set good [write_file $dir/good_size.txt "vpa_v = 0.38\nl_series_nh = 6.76\nrounds_converged = 1\n"]
    set bad [write_file $dir/bad_size.txt "vpa_v = 0.38\n"]
    list [::alclass::size::sized_params $text $good] [catch {::alclass::size::sized_params $text $bad} msg] $msg
} -match glob -result [list "* a\n* b\n* c\n* VPA and L_s from good_size.txt (Step 3, `alclass size`).\n.param vpa_nom   = 0.38\n.param l_series  = 6.76e-09\n" 1 {size: */bad_size.txt: no figure l_series_nh}]

test size-21 {margins: each row at its worst point, unequal values in both orders} -body {
    set a {von_pct 5 drain_eff_pct 45 pae_pct 31 pout_dbm 0 settle_db 0.01 settle_von_pct 0.1 vpk_v 1.2 vgs_in_v 1.3 vgox_v 1.4}
    set b {von_pct 8 drain_eff_pct 42 pae_pct 33 pout_dbm -1 settle_db 0.02 settle_von_pct 0.2 vpk_v 1.1 vgs_in_v 1.4 vgox_v 1.3}
    lmap order [list [list p $a q $b p_full $a q_full $b] [list q $b p $a q_full $b p_full $a]] {
        lmap m [::alclass::size::margins $spec $order] {lrange $m 0 2}
    }
} -result [lrepeat 2 {{drain_eff drain_eff_pct q} {pae pae_pct p} {pout pout_dbm q} {turn_on von_pct q} {settled settle_db q} {settled_turn_on settle_von_pct q} {peak_vds vpk_v p_full} {input_vgs vgs_in_v q_full} {turn_on_full_drive von_pct q_full} {gate_oxide vgox_v p_full}}]

# ---- the command's inputs ----------------------------------------------------------------------
test size-22 {alclass size refuses a missing Step 2 record, a garbled device table and a record without Rr's start} -body {
    set norr [write_file $dir/norr.design [regsub -line {^drv_rr_start_l_um .*$} [read_file [file join $::root design classe_lv.design]] {}]]
    set garbled [write_file $dir/garbled.csv "corner,figure\ntt,cgg\n"]
    list [alclass size --step2 $dir/none.txt --out $dir/s.txt --out-record $dir/r.design] \
        [alclass size --device $garbled --out $dir/s.txt --out-record $dir/r.design] \
        [alclass size --record $norr --out $dir/s.txt --out-record $dir/r.design] [file exists $dir/s.txt]
} -match glob -result {{1 {alclass: step2: */none.txt: cannot read the file}} {1 {alclass: device table */garbled.csv, line 1: the header is not corner,figure,vgs_v,vds_v,value,unit}} {1 {alclass: record */norr.design: key drv_rr_start_l_um is missing}} 0}

# ---- width -----------------------------------------------------------------------------------
test size-24 {unequal widths in both orders: the wider switch gets the larger chain, the smaller L_g and Csh} -body {
    lmap pair {{40 70} {70 40}} {
        lassign $pair a b
        lassign [::alclass::size::width_design $table $rec $a 2.45e9] ra oa
        lassign [::alclass::size::width_design $table $rec $b 2.45e9] rb ob
        list [expr {[::alclass::size::last_n $ra] > [::alclass::size::last_n $rb] ? "first" : "second"}] \
            [expr {[dict get $oa l_gate] < [dict get $ob l_gate] ? "first" : "second"}] \
            [expr {[dict get $ra csh_w_um] < [dict get $rb csh_w_um] ? "first" : "second"}] \
            [dict get $ra switch_fingers]
    }
} -result {{second second second 40} {first first first 70}}

# By hand: the record's Csh less 20 fingers of cds_q at tt (2.7 fF each), 54 fF.
test size-25 {Steps 0 to 2's own width keeps Csh; 20 more fingers take 54 fF from it} -body {
    lassign [::alclass::size::width_design $table $rec [dict get $rec step_fingers] 2.45e9] same -
    lassign [::alclass::size::width_design $table $rec [expr {[dict get $rec step_fingers] + 20}] 2.45e9] wide -
    set c0 [::alclass::driver::cmim_c [dict get $rec csh_w_um]]
    set c1 [::alclass::driver::cmim_c [dict get $wide csh_w_um]]
    list [expr {abs([::alclass::driver::cmim_c [dict get $same csh_w_um]] - $c0) < 0.2e-15}] \
        [expr {abs(($c0 - $c1) - 54e-15) < 0.5e-15}]
} -result {1 1}

test size-26 {the largest PAE wins, unequal values in both orders; garbled or none fails} -body {
    list [::alclass::size::pick_width {50 27.0 70 28.6 60 28.2}] [::alclass::size::pick_width {60 28.2 70 28.6 50 27.0}] \
        [catch {::alclass::size::pick_width {50 x}} m1] $m1 [catch {::alclass::size::pick_width {}} m2] $m2
} -result {{70 28.6} {70 28.6} 1 {size: PAE 'x' of 50 fingers is not a number} 1 {size: no widths to pick from}}

test size-27 {the saturation check against the simulated peak: just past 1.5 times it fails, on it holds} -body {
    set w [::alclass::size::width_checks $spec $table 70 30.347 0.018]
    set isat [dict get $w isat_a]
    list [dict get [::alclass::size::width_checks $spec $table 70 30.347 [expr {$isat / 1.5}]] isat_ok] \
        [dict get [::alclass::size::width_checks $spec $table 70 30.347 [expr {$isat / 1.5 * 1.0001}]] isat_ok] \
        [catch {::alclass::size::width_checks $spec $table 70 30.347 0} msg] $msg
} -result {1 0 1 {size: peak switch current '0' A is not a positive number}}

test size-28 {R_on just past 0.1 R_opt fails the width, on it holds} -body {
    set w [::alclass::size::width_checks $spec $table 70 30.347 0.018]
    set r_opt [expr {[dict get $w ron_ohm] / 0.1}]
    list [dict get [::alclass::size::width_checks $spec $table 70 $r_opt 0.018] ron_ok] \
        [dict get [::alclass::size::width_checks $spec $table 70 [expr {$r_opt * 0.9999}] 0.018] ron_ok]
} -result {1 0}

test size-29 {alclass size refuses a missing Step 1 record before it runs} -body {
    alclass size --step1 $dir/none1.txt --out $dir/s.txt --out-record $dir/r.design
} -match glob -result {1 {alclass: step2: */none1.txt: cannot read the file}}


# ---- the committed records -------------------------------------------------------------------
test size-23 {the committed record holds Step 3's Csh and Rr from design/size.txt, and its rounds ended} -body {
    set figures [::alclass::step2::read_figures [file join $::root design size.txt]]
    list [expr {[dict get $rec csh_w_um] == [dict get $figures csh_side_um]}] \
        [expr {[dict get $rec csh_l_um] == [dict get $figures csh_side_um]}] \
        [expr {[dict get $rec drv_rr_l_um] == [dict get $figures rr_l_um]}] \
        [dict get $figures rounds_converged]
} -result {1 1 1 1}

cleanupTests
