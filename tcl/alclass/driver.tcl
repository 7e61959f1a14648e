# ==========================================================================================
# driver.tcl: the gate driver classe_lv_drv, its devices and netlist
# ==========================================================================================

package require alclass::record
package require alclass::device
package require alclass::spec
package require alclass::spice
package require alclass::measure

namespace eval ::alclass::driver {

    # ---- ports ---------------------------------------------------------------------------------
    variable ports {RFIN EN VDD VSS GL G}

    # ---- enable devices, in fingers of the chain's finger width ---------------------------------
    # inv0's header and footer are twice its PMOS and NMOS, so that they keep most of its drive.
    variable gate_ratio      2
    variable enable_n        1
    variable enable_p        2
    variable feed_fingers    2
}

# One transistor: name, model, drain gate source bulk, fingers of width wf, length l.
proc ::alclass::driver::mos {name model d g s b nf wf l} {
    return [dict create name $name kind mos model $model pins [list $d $g $s $b] nf $nf \
        w [expr {$nf * $wf}] l $l]
}

# One cap_cmim (top plate first) or one rppd (body last), w and l in um. A cap_cmim larger than the
# kit's 30 um side is an array of nx by ny plates of w by l, their plates joined.
proc ::alclass::driver::part {name model pins w l {nx 1} {ny 1}} {
    return [dict create name $name kind [expr {$model eq "rppd" ? "res" : "cap"}] model $model \
        pins $pins w $w l $l nx $nx ny $ny]
}

# A cap_cmim array of the record by its key prefix (drv_cb: drv_cb_w_um, drv_cb_l_um, drv_cb_nx and
# drv_cb_ny).
proc ::alclass::driver::cap_array {rec name pins prefix} {
    return [part $name cap_cmim $pins [::alclass::record::get $rec ${prefix}_w_um] \
        [::alclass::record::get $rec ${prefix}_l_um] [::alclass::record::count $rec ${prefix}_nx] \
        [::alclass::record::count $rec ${prefix}_ny]]
}

# ---- the tapered chain ----------------------------------------------------------------------
# The chain runs from inv0, the record's drv_inv0 fingers, to the last stage, drv_last fingers grown
# with switch_fingers over step_fingers. A stage's input capacitance goes with its fingers, n + p,
# all of one width and length, so the chain's fan-out is F = (n_last + p_last) / (n0 + p0). It takes
# the fewest steps whose ratio rho = F^(1/steps) is at most drv_taper_max: steps = ceil(ln F / ln
# drv_taper_max), and at least one. The stages between are inv0 times rho^k, each side rounded to
# whole fingers. Returns a dict: steps, rho, fanout and stages (a list of {n p} from inv0 to the last).
proc ::alclass::driver::taper {rec} {
    set n0 [::alclass::record::count $rec drv_inv0_n_fingers]
    set p0 [::alclass::record::count $rec drv_inv0_p_fingers]
    set grow [expr {double([::alclass::record::count $rec switch_fingers]) \
        / [::alclass::record::count $rec step_fingers]}]
    set nl [expr {int(ceil([::alclass::record::count $rec drv_last_n_fingers] * $grow - 1e-9))}]
    set pl [expr {int(ceil([::alclass::record::count $rec drv_last_p_fingers] * $grow - 1e-9))}]
    set most [::alclass::record::get $rec drv_taper_max]
    if {![::alclass::record::number $most] || $most <= 1} {
        error "driver: drv_taper_max '$most' is not a number over 1"
    }
    set fanout [expr {double($nl + $pl) / ($n0 + $p0)}]
    if {$fanout <= 1} {
        error "driver: the last stage ($nl/$pl fingers) is not larger than inv0 ($n0/$p0)"
    }
    set steps [expr {max(1, int(ceil(log($fanout) / log($most) - 1e-9)))}]
    set rho [expr {pow($fanout, 1.0 / $steps)}]
    set stages {}
    for {set k 0} {$k < $steps} {incr k} {
        set s [expr {pow($rho, $k)}]
        lappend stages [list [expr {max(1, round($n0 * $s))}] [expr {max(1, round($p0 * $s))}]]
    }
    lappend stages [list $nl $pl]
    return [dict create steps $steps rho $rho fanout $fanout stages $stages]
}

# The number of the chain's last stage (its output is X<last>, into Cc).
proc ::alclass::driver::last_stage {rec} {
    return [dict get [taper $rec] steps]
}

# Every device of the driver cell from the record, in netlist order. Internal nets: ENB (EN
# inverted), H0 and F0 (inv0's gated rails), X0 to X<last> (the stages' outputs), RT (replica feed),
# RB2 and RB (replica stack), RK (GL's start charge).
proc ::alclass::driver::devices {rec} {
    variable gate_ratio
    variable enable_n
    variable enable_p
    variable feed_fingers
    set wf [::alclass::record::get $rec drv_finger_w_um]
    set l [::alclass::record::get $rec drv_l_um]
    set stages [dict get [taper $rec] stages]
    set last [expr {[llength $stages] - 1}]
    set nmos sg13_lv_nmos
    set pmos sg13_lv_pmos
    set out {}

    # enable
    lappend out [mos Men_n $nmos ENB EN VSS VSS $enable_n $wf $l] \
        [mos Men_p $pmos ENB EN VDD VDD $enable_p $wf $l]

    # inv0 takes the carrier on its gates, behind a header on ENB and a footer on EN; while EN is low
    # M0d holds its output low, so every later stage rests at a rail and draws no current. M0d is weak,
    # so that X0 falls over several carrier periods after EN falls and the gate tank gets no step.
    lassign [lindex $stages 0] n p
    lappend out [mos M0h $pmos H0 ENB VDD VDD [expr {$gate_ratio * $p}] $wf $l] \
        [mos M0p $pmos X0 RFIN H0 VDD $p $wf $l] \
        [mos M0n $nmos X0 RFIN F0 VSS $n $wf $l] \
        [mos M0f $nmos F0 EN VSS VSS [expr {$gate_ratio * $n}] $wf $l] \
        [dict create name M0d kind mos model $nmos pins {X0 ENB VSS VSS} nf 1 \
            w [::alclass::record::get $rec drv_hold_w_um] l [::alclass::record::get $rec drv_hold_l_um]]

    # the tapered stages, the last one skewed (a weaker pull-up) and driving Cc
    for {set k 1} {$k <= $last} {incr k} {
        lassign [lindex $stages $k] n p
        set in X[expr {$k - 1}]
        lappend out [mos M${k}p $pmos X$k $in VDD VDD $p $wf $l] \
            [mos M${k}n $nmos X$k $in VSS VSS $n $wf $l]
    }

    # gate coupling and the damping across L_g
    lappend out [part Cc cap_cmim [list X$last G] [::alclass::record::get $rec drv_cc_w_um] \
        [::alclass::record::get $rec drv_cc_l_um]] \
        [part Rd rppd {G GL VSS} [::alclass::record::get $rec drv_rd_w_um] \
        [::alclass::record::get $rec drv_rd_l_um]]

    # Replica bias on GL. Two replica diodes in a stack set RB2; a follower from RB2, loaded by
    # its own replica diode, drives GL, so GL sits at the replica's voltage and charges Cb within
    # a few carrier cycles after EN rises. EN low stops the feed and pulls RB2 and GL low.
    set unit [::alclass::record::count $rec drv_replica_fingers]
    set ratio [::alclass::record::count $rec drv_buffer_ratio]
    set sw [::alclass::record::get $rec switch_finger_w_um]
    set sl [::alclass::record::get $rec switch_l_um]
    lappend out [mos Mrs $pmos RT ENB VDD VDD $feed_fingers $wf $l] \
        [part Rr rppd {RT RB2 VSS} [::alclass::record::get $rec drv_rr_w_um] \
        [::alclass::record::get $rec drv_rr_l_um]] \
        [mos Mst $nmos RB2 RB2 RB VSS $unit $sw $sl] \
        [mos Mr $nmos RB RB VSS VSS $unit $sw $sl] \
        [mos Mfol $nmos VDD RB2 GL VSS [expr {$ratio * $unit}] $sw $sl] \
        [mos Mbl $nmos GL GL VSS VSS [expr {$ratio * $unit}] $sw $sl] \
        [mos Moff2 $nmos RB2 ENB VSS VSS [::alclass::record::count $rec drv_pulldown_fingers] $wf $l] \
        [mos Moff $nmos GL ENB VSS VSS [::alclass::record::count $rec drv_pulldown_fingers] $wf $l] \
        [cap_array $rec Cb {GL VSS} drv_cb]

    # GL's start by a shared charge. While EN is low, Mrp holds the cap_cmim Cr at VDD; when EN
    # rises, Mrn joins Cr to GL, so GL starts at VDD Cr/(Cr + Cb), near its bias, within a cycle,
    # and the follower only trims it. Cr stays on GL through Mrn and decouples it with Cb.
    lappend out [mos Mrp $pmos RK EN VDD VDD [::alclass::record::count $rec drv_kick_p_fingers] $wf $l] \
        [mos Mrn $nmos RK EN GL VSS [::alclass::record::count $rec drv_kick_n_fingers] $sw $sl] \
        [cap_array $rec Cr {RK VSS} drv_cr]
    return $out
}

# A length in um as a SPICE value with the u suffix, no float noise.
proc ::alclass::driver::um {x} {
    return "[format %.6g $x]u"
}

# The text of netlist/classe_lv_drv.spice for a record.
proc ::alclass::driver::netlist_text {rec} {
    return [subckt [devices $rec] [list \
        "* classe_lv_drv: input buffer with gated enable, tapered chain and replica-biased resonant gate" \
        "* Generated by tcl/alclass/driver.tcl (make netlist) from [dict get $rec _path]; do not edit."]]
}

# The subcircuit classe_lv_drv of a device list, after the header lines.
proc ::alclass::driver::subckt {devices header} {
    variable ports
    set lines [concat $header [list ".subckt classe_lv_drv $ports"]]
    foreach d $devices {
        set pins [join [dict get $d pins]]
        set w [um [dict get $d w]]
        set l [um [dict get $d l]]
        switch -- [dict get $d kind] {
            mos {lappend lines "X[dict get $d name] $pins [dict get $d model] w=$w l=$l ng=[dict get $d nf]"}
            cap {
                for {set k 1} {$k <= [dict get $d nx] * [dict get $d ny]} {incr k} {
                    lappend lines "X[dict get $d name][expr {$k > 1 ? "_$k" : ""}] $pins cap_cmim w=$w l=$l"
                }
            }
            res {lappend lines "X[dict get $d name] $pins rppd w=$w l=$l b=0"}
        }
    }
    lappend lines ".ends classe_lv_drv" ""
    return [join $lines \n]
}

# ---- sizing figures ------------------------------------------------------------------------
# The kit's cap_cmim per um2 and per um of edge at cap_typ (capacitors_mod.lib, cmim_core), and the
# rppd sheet resistance at res_typ (cornerRES.lib), in F and ohm.
namespace eval ::alclass::driver {
    variable cmim_area_f    1.5e-15
    variable cmim_edge_f    0.04e-15
    variable rppd_sheet     260.0
    variable rppd_dw_um     0.006
    variable replica_frac   0.01
}

# The switch's gate capacitance at a corner: C_gg per finger from the device table times the
# record's fingers, in F.
proc ::alclass::driver::gate_load {table rec corner} {
    set fingers [::alclass::record::count $rec switch_fingers]
    return [expr {[::alclass::device::only $table $corner cgg] * 1e-15 * $fingers}]
}

# The wiring on the switch's gate G in both cells' extraction, the record's gate_wiring_ff, in F.
proc ::alclass::driver::gate_wiring {rec} {
    set ff [::alclass::record::get $rec gate_wiring_ff]
    if {![::alclass::record::number $ff] || $ff < 0} {
        error "driver: gate_wiring_ff '$ff' is not a number of at least 0"
    }
    return [expr {$ff * 1e-15}]
}

# L_g in series with the bias node's decoupling cap c_bias resonates the gate capacitance c_gate
# at f0: 1/(omega^2) (1/c_gate + 1/c_bias), in H.
proc ::alclass::driver::l_gate {c_gate c_bias f0} {
    if {$c_gate <= 0 || $c_bias <= 0 || $f0 <= 0} {
        error "driver: L_g needs a positive gate load, bias capacitor and frequency"
    }
    set w [expr {2.0 * acos(-1) * $f0}]
    return [expr {(1.0 / $c_gate + 1.0 / $c_bias) / ($w * $w)}]
}

# GL's decoupling in F: Cb and the start charge's Cr, which Mrn holds on GL while EN is high.
proc ::alclass::driver::bias_c {rec} {
    set c 0.0
    foreach d [devices $rec] {
        if {[dict get $d name] in {Cb Cr}} {
            set c [expr {$c + [part_c $d]}]
        }
    }
    return $c
}

# A cap_cmim part's capacitance in F, every plate of its array.
proc ::alclass::driver::part_c {d} {
    return [expr {[dict get $d nx] * [dict get $d ny] * [cmim_c [dict get $d w] [dict get $d l]]}]
}

# A cap_cmim's capacitance (F) from its sides (um; square when l is not given), and the side of a
# square one (um, 5 nm grid) that gives c.
proc ::alclass::driver::cmim_c {w {l {}}} {
    variable cmim_area_f
    variable cmim_edge_f
    if {$l eq ""} {
        set l $w
    }
    return [expr {$cmim_area_f * $w * $l + $cmim_edge_f * 2.0 * ($w + $l)}]
}

proc ::alclass::driver::cmim_side {c} {
    variable cmim_area_f
    variable cmim_edge_f
    if {$c <= 0} {
        error "driver: a cap_cmim needs a positive capacitance"
    }
    set b [expr {4.0 * $cmim_edge_f}]
    set side [expr {(-$b + sqrt($b * $b + 4.0 * $cmim_area_f * $c)) / (2.0 * $cmim_area_f)}]
    return [format %.3f [expr {round($side * 200.0) / 200.0}]]
}

# An rppd's length (um) for a resistance (ohm) at width w (um), from the sheet resistance.
proc ::alclass::driver::rppd_length {r w} {
    variable rppd_sheet
    variable rppd_dw_um
    if {$r <= 0 || $w <= 0} {
        error "driver: an rppd needs a positive resistance and width"
    }
    return [format %.3f [expr {round($r * ($w + $rppd_dw_um) / $rppd_sheet * 200.0) / 200.0}]]
}

# The replica's current (A) at the switch's threshold current density, 1% of I_max per finger at
# V_gs = VDD, and the feed resistance (ohm) that sets it from vdd with the gate at vth.
proc ::alclass::driver::replica_feed {table corner fingers vdd} {
    variable replica_frac
    set imax [expr {[::alclass::device::get $table $corner imax $vdd $vdd] * 1e-3}]
    set vth [::alclass::device::only $table $corner vth]
    set i [expr {$replica_frac * $imax * $fingers}]
    return [list $i [expr {($vdd - $vth) / $i}]]
}

# An rppd's resistance (ohm) from its width and length (um), the inverse of rppd_length.
proc ::alclass::driver::rppd_r {w l} {
    variable rppd_sheet
    variable rppd_dw_um
    return [expr {$rppd_sheet * $l / ($w + $rppd_dw_um)}]
}

# The sizing figures of the record's driver, one `name = value` a line: the gate load and L_g at
# each corner, the replica's target current and the stack current its feed gives (both diodes of
# the stack at the corner's threshold), and the values of the caps and resistors.
proc ::alclass::driver::report {spec table rec} {
    set f0 [::alclass::spec::get $spec f0_hz]
    set vdd [format %.3f [::alclass::spec::get $spec vdd_v]]
    set c_bias [bias_c $rec]
    set unit [::alclass::record::count $rec drv_replica_fingers]
    set rr [rppd_r [::alclass::record::get $rec drv_rr_w_um] [::alclass::record::get $rec drv_rr_l_um]]
    set wiring [gate_wiring $rec]
    set lines [list "# driver sizing figures of [file tail [dict get $rec _path]] at VDD $vdd V, cap_typ and res_typ;" \
        "# L_g resonates the gate load and the wiring on G" [format "gate_wiring_pf = %.4g" [expr {$wiring * 1e12}]]]
    set t [taper $rec]
    lappend lines "# the chain: F = (n_last + p_last) / (n0 + p0), steps = ceil(ln F / ln rho_max), rho = F^(1/steps)" \
        [format "taper_fanout = %.4g" [dict get $t fanout]] \
        [format "taper_steps = %d" [dict get $t steps]] \
        [format "taper_rho = %.4g" [dict get $t rho]]
    set k 0
    foreach stage [dict get $t stages] {
        lappend lines [format "inv%d_fingers = %d/%d" $k {*}$stage]
        incr k
    }
    foreach corner [::alclass::spec::corner_names $spec] {
        set cg [gate_load $table $rec $corner]
        lassign [replica_feed $table $corner $unit $vdd] i_target -
        set vth [::alclass::device::only $table $corner vth]
        lappend lines [format "c_gg_pf_%s = %.4g" $corner [expr {$cg * 1e12}]] \
            [format "l_gate_nh_%s = %.4g" $corner [expr {[l_gate [expr {$cg + $wiring}] $c_bias $f0] * 1e9}]] \
            [format "replica_target_ua_%s = %.4g" $corner [expr {$i_target * 1e6}]] \
            [format "replica_feed_ua_%s = %.4g" $corner [expr {($vdd - 2.0 * $vth) / $rr * 1e6}]]
    }
    foreach d [devices $rec] {
        if {[dict get $d kind] eq "cap"} {
            lappend lines [format "%s_pf = %.4g" [string tolower [dict get $d name]] [expr {[part_c $d] * 1e12}]]
        }
    }
    foreach {name w l} {rd drv_rd_w_um drv_rd_l_um rr drv_rr_w_um drv_rr_l_um} {
        lappend lines [format "%s_kohm = %.4g" $name \
            [expr {[rppd_r [::alclass::record::get $rec $w] [::alclass::record::get $rec $l]] / 1e3}]]
    }
    return "[join $lines \n]\n"
}

# ---- G's swing after extraction ------------------------------------------------------------
# vg_pp_v after extraction must lie within vg_pp_tol of the schematic's at every duty point.
namespace eval ::alclass::driver {
    variable vg_pp_tol      0.10
}

# The extracted vg_pp_v's deviation from the schematic's at a point, signed and relative, or
# "absent" where either is absent.
proc ::alclass::driver::vg_pp_deviation {point schematic extracted} {
    if {$schematic eq "absent" || $extracted eq "absent"} {
        return absent
    }
    foreach value [list $schematic $extracted] {
        if {![::alclass::record::number $value]} {
            error "driver: vg_pp_v '$value' at $point is not a number"
        }
    }
    if {$schematic <= 0} {
        error "driver: the schematic's vg_pp_v at $point is $schematic V, not positive"
    }
    return [expr {($extracted - $schematic) / double($schematic)}]
}

# The points of a list of {point schematic extracted ...} whose extracted vg_pp_v lies more than
# tol from the schematic's, each as {point deviation}; an absent value is a miss.
proc ::alclass::driver::vg_pp_misses {pairs tol} {
    set out {}
    foreach {point schematic extracted} $pairs {
        set deviation [vg_pp_deviation $point $schematic $extracted]
        if {$deviation eq "absent" || abs($deviation) > $tol} {
            lappend out $point $deviation
        }
    }
    return $out
}

# G's swing and duty of every drive run under two folders of point folders (signoff sim's
# spec/drive), the schematic's and the extraction's, as a table of lines and the misses. A point in
# one folder and not in the other, or a run without drive.dat, is an error.
proc ::alclass::driver::vg_pp_compare {spec table schematic_dir extracted_dir} {
    variable vg_pp_tol
    set f0 [::alclass::spec::get $spec f0_hz]
    set corners [lsort -decreasing [::alclass::spec::corner_names $spec]]
    set names {}
    foreach dir [list $schematic_dir $extracted_dir] {
        if {![file isdirectory $dir]} {
            error "driver: no folder $dir"
        }
        lappend names [lsort [lmap d [glob -nocomplain -directory $dir -type d *] {file tail $d}]]
    }
    lassign $names ours theirs
    if {![llength $ours]} {
        error "driver: $schematic_dir holds no run"
    }
    if {$ours ne $theirs} {
        error "driver: the points differ: $schematic_dir has [join $ours {, }]; $extracted_dir has [join $theirs {, }]"
    }
    set pairs {}
    set lines [list [format "%-48s %9s %9s %8s %9s %9s" point sch_vg_pp ext_vg_pp dev_pct sch_duty ext_duty]]
    foreach point $ours {
        set corner ""
        foreach name $corners {
            if {[string match ${name}_* $point]} {
                set corner $name
                break
            }
        }
        if {$corner eq ""} {
            error "driver: the run $point names no corner of the specification"
        }
        set vth [::alclass::device::only $table $corner vth]
        set row {}
        foreach dir [list $schematic_dir $extracted_dir] {
            set r [::alclass::measure::figures [file join $dir $point drive.dat] \
                [dict create f0 $f0 vth $vth figures {vg_pp_v duty_pct}]]
            foreach figure {vg_pp_v duty_pct} {
                lappend row [expr {[dict exists $r values $figure] ? [dict get $r values $figure] : "absent"}]
            }
        }
        lassign $row sv sd ev ed
        lappend pairs $point $sv $ev
        set dev [vg_pp_deviation $point $sv $ev]
        if {$dev ne "absent"} {
            set dev [format %.2f [expr {100.0 * $dev}]]
        }
        lappend lines [format "%-48s %9s %9s %8s %9s %9s" $point [figure_text $sv] [figure_text $ev] $dev \
            [figure_text $sd] [figure_text $ed]]
    }
    return [dict create lines $lines misses [vg_pp_misses $pairs $vg_pp_tol]]
}

proc ::alclass::driver::figure_text {value} {
    return [expr {$value eq "absent" ? $value : [format %.4g $value]}]
}

# ---- bench parameters ----------------------------------------------------------------------
# The text of design/classe_lv.params.spice: the drain supply and the network of Step 2 (its final
# figures), and L_g for the record's gate load at tt with the wiring on G, and its bias capacitors.
# The corner parameters (pa_scale, carrier_edge_ps, feed_rdc_frac) are never set here: each corner and each
# row's `at` sets them.
proc ::alclass::driver::params_text {step2 step2_path table rec f0} {
    set c_bias [bias_c $rec]
    set l_gate [l_gate [expr {[gate_load $table $rec tt] + [gate_wiring $rec]}] $c_bias $f0]
    set values [list \
        vpa_nom  [dict get $step2 vpa_v] \
        l_series [format %.6gn [dict get $step2 final_l_series_nh]] \
        l_feed   [format %.6gn [dict get $step2 l_feed_nh]] \
        l_gate   [format %.4gn [expr {$l_gate * 1e9}]] \
        c_block  [format %.6gp [dict get $step2 c_block_pf]] \
        c_par    [format %.6gp [dict get $step2 final_c_par_pf]] \
        cb_w     [format %.6gu [::alclass::record::get $rec cb_w_um]] \
        cb_l     [format %.6gu [::alclass::record::get $rec cb_l_um]] \
        cp_w     [format %.6gu [::alclass::record::get $rec cp_w_um]] \
        cp_l     [format %.6gu [::alclass::record::get $rec cp_l_um]]]
    set lines [list \
        "* classe_lv.params.spice: GENERATED by `alclass params` (tcl/alclass/driver.tcl); do not edit." \
        "* From [file tail $step2_path] and [file tail [dict get $rec _path]]: the benches' drain supply," \
        "* Step 2's network and L_g for the switch's gate load at tt and the wiring on G in both cells'" \
        "* extraction, with the bias capacitors Cb and Cr," \
        "* and the record's cap_cmim sides of Cb and Cp for the benches on the cells."]
    foreach {name value} $values {
        lappend lines [format ".param %-9s = %s" $name $value]
    }
    return "[join $lines \n]\n"
}

package provide alclass::driver 0.1
