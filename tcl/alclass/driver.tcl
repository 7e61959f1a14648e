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
    # A header and a footer twice the stage they gate keep most of the gated stage's gain.
    variable gate_ratio      2
    variable enable_n        1
    variable enable_p        2
    variable pass_fingers    1
    variable rest_fingers    1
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

# Every device of the driver cell from the record, in netlist order. Internal nets: ENB (EN
# inverted), IN0 and IN1 (inv0's and inv1's inputs), PG0 (inv0's PMOS gate), PB and PE (its bias
# reference), H0, F0, H1, F1 (header and footer nodes), FB (feedback), X0 to X3 (stage outputs), RT
# (replica feed), RB2 and RB (replica stack), RK (GL's start charge).
proc ::alclass::driver::devices {rec} {
    variable gate_ratio
    variable enable_n
    variable enable_p
    variable pass_fingers
    variable rest_fingers
    variable feed_fingers
    set wf [::alclass::record::get $rec drv_finger_w_um]
    set l [::alclass::record::get $rec drv_l_um]
    # inv1 to inv3 grow with the switch: the record's fingers are for step_fingers, the width of
    # Steps 0 to 2, and scale with switch_fingers over it, rounded up.
    set grow [expr {double([::alclass::record::count $rec switch_fingers]) \
        / [::alclass::record::count $rec step_fingers]}]
    foreach stage {0 1 2 3} {
        set n($stage) [::alclass::record::count $rec drv_inv${stage}_n_fingers]
        set p($stage) [::alclass::record::count $rec drv_inv${stage}_p_fingers]
        if {$stage > 0} {
            set n($stage) [expr {int(ceil($n($stage) * $grow - 1e-9))}]
            set p($stage) [expr {int(ceil($p($stage) * $grow - 1e-9))}]
        }
    }
    set nmos sg13_lv_nmos
    set pmos sg13_lv_pmos
    set out {}

    # enable
    lappend out [mos Men_n $nmos ENB EN VSS VSS $enable_n $wf $l] \
        [mos Men_p $pmos ENB EN VDD VDD $enable_p $wf $l]

    # input coupling and keeper
    lappend out [part Cin cap_cmim {RFIN IN0} [::alclass::record::get $rec drv_cin_w_um] \
        [::alclass::record::get $rec drv_cin_l_um]]
    set kw [::alclass::record::get $rec drv_keeper_w_um]
    set kl [::alclass::record::get $rec drv_keeper_l_um]
    lappend out [dict create name Mk_n kind mos model $nmos pins {IN0 IN0 VSS VSS} nf 1 w $kw l $kl] \
        [dict create name Mk_p kind mos model $pmos pins {IN0 IN0 VDD VDD} nf 1 w $kw l $kl]

    # inv0 and inv1, each with a header and a footer; inv0's PMOS gate is PG0 (below)
    foreach stage {0 1} in {IN0 IN1} pg {PG0 IN1} x {X0 X1} h {H0 H1} f {F0 F1} {
        lappend out [mos M${stage}h $pmos $h ENB VDD VDD [expr {$gate_ratio * $p($stage)}] $wf $l] \
            [mos M${stage}p $pmos $x $pg $h VDD $p($stage) $wf $l] \
            [mos M${stage}n $nmos $x $in $f VSS $n($stage) $wf $l] \
            [mos M${stage}f $nmos $f EN VSS VSS [expr {$gate_ratio * $n($stage)}] $wf $l]
    }

    # inv0's PMOS current from a mirror: its gate PG0 takes the carrier through Cpg and the bias PB
    # of a diode-connected PMOS through Rpg, so inv0 draws a set current, not its trip-point current,
    # which grows fivefold from ss 85 C, 1.08 V to ff 85 C, 1.32 V. EN low stops the reference, and
    # PB, PG0 and so inv0's PMOS rise to VDD.
    lappend out [mos Mpb $pmos PB PB VDD VDD [::alclass::record::count $rec drv_ref_fingers] $wf $l] \
        [part Rpb rppd {PB PE VSS} [::alclass::record::get $rec drv_rpb_w_um] \
        [::alclass::record::get $rec drv_rpb_l_um]] \
        [mos Mpe $nmos PE EN VSS VSS $enable_p $wf $l] \
        [part Cpg cap_cmim {RFIN PG0} [::alclass::record::get $rec drv_cpg_w_um] \
        [::alclass::record::get $rec drv_cpg_l_um]] \
        [part Rpg rppd {PB PG0 VSS} [::alclass::record::get $rec drv_rpg_w_um] \
        [::alclass::record::get $rec drv_rpg_l_um]]

    # feedback of inv0 through a pass gate that EN opens
    lappend out [part Rfb rppd {X0 FB VSS} [::alclass::record::get $rec drv_rfb_w_um] \
        [::alclass::record::get $rec drv_rfb_l_um]] \
        [mos Mt_n $nmos FB EN IN0 VSS $pass_fingers $wf $l] \
        [mos Mt_p $pmos FB ENB IN0 VDD $pass_fingers $wf $l]

    # inv1 AC-coupled and self-biased, so that inv0's offset from inv1's trip point does not
    # propagate; its output rests low while EN is low, so the last stage rests low too
    lappend out [part C01 cap_cmim {X0 IN1} [::alclass::record::get $rec drv_c01_w_um] \
        [::alclass::record::get $rec drv_c01_l_um]] \
        [part Rfb1 rppd {X1 IN1 VSS} [::alclass::record::get $rec drv_rfb1_w_um] \
        [::alclass::record::get $rec drv_rfb1_l_um]] \
        [mos M1d $nmos X1 ENB VSS VSS $rest_fingers $wf $l]

    # inv2 and the skewed last stage inv3
    foreach stage {2 3} in {X1 X2} x {X2 X3} {
        lappend out [mos M${stage}p $pmos $x $in VDD VDD $p($stage) $wf $l] \
            [mos M${stage}n $nmos $x $in VSS VSS $n($stage) $wf $l]
    }

    # gate coupling and the damping across L_g
    lappend out [part Cc cap_cmim {X3 G} [::alclass::record::get $rec drv_cc_w_um] \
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
    foreach {name w l} {rfb drv_rfb_w_um drv_rfb_l_um rfb1 drv_rfb1_w_um drv_rfb1_l_um rd drv_rd_w_um drv_rd_l_um
                        rr drv_rr_w_um drv_rr_l_um} {
        lappend lines [format "%s_kohm = %.4g" $name \
            [expr {[rppd_r [::alclass::record::get $rec $w] [::alclass::record::get $rec $l]] / 1e3}]]
    }
    return "[join $lines \n]\n"
}

# ---- chain sizing by simulation ---------------------------------------------------------------
# inv1 to inv3 grow with the gate load and a scale. inv0 is held, because its gates load Cin and
# so set the swing that reaches it.
namespace eval ::alclass::driver {
    variable chain_scales   {1 1.5 2 3}
    variable sized_stages   {1 2 3}
    variable wired_nodes    {X0 IN0 X1 IN1 X2}
    variable duty_pins      {-10 0}
}

# The chain's finger counts (driver keys) for a gate load c_gate (F) at a scale: the record's inv1
# to inv3 times scale and c_gate over the record's own gate load at tt, rounded up, and the
# record's inv0.
proc ::alclass::driver::chain {table rec c_gate scale} {
    variable sized_stages
    if {$c_gate <= 0 || $scale <= 0} {
        error "driver: a chain needs a positive gate load and scale"
    }
    set ratio [expr {$c_gate / [gate_load $table $rec tt]}]
    set out [dict create]
    foreach stage {0 1 2 3} {
        foreach side {n p} {
            set key drv_inv${stage}_${side}_fingers
            set nf [::alclass::record::count $rec $key]
            if {$stage in $sized_stages} {
                set nf [expr {int(ceil($nf * $ratio * $scale - 1e-9))}]
            }
            dict set out $key $nf
        }
    }
    return $out
}

# The points of a list of {point duty ...} whose duty lies outside lo to hi, each as {point duty}.
# A duty that is absent (a gate that does not switch) is a miss.
proc ::alclass::driver::duty_misses {results lo hi} {
    set out {}
    foreach {point duty} $results {
        if {$duty eq "absent"} {
            lappend out $point $duty
            continue
        }
        if {![::alclass::record::number $duty]} {
            error "driver: duty '$duty' at $point is not a number"
        }
        if {$duty < $lo || $duty > $hi} {
            lappend out $point $duty
        }
    }
    return $out
}

# The label of the first candidate ({label results} each, smallest first) whose every duty lies
# within lo to hi; an error naming each candidate's misses when none does.
proc ::alclass::driver::pick {candidates lo hi} {
    if {![llength $candidates]} {
        error "driver: no chain to pick from"
    }
    set why {}
    foreach {label results} $candidates {
        set misses [duty_misses $results $lo $hi]
        if {![llength $misses]} {
            return $label
        }
        set first [lindex $misses 1]
        set first [expr {$first eq "absent" ? "no duty (the gate does not switch)" : "$first%"}]
        lappend why "$label: [expr {[llength $misses] / 2}] points outside $lo to $hi%, first [lindex $misses 0] at $first"
    }
    error "driver: no chain holds the duty\n[join $why \n]"
}

# The VDD power budget: the driver may draw at most budget_frac of the output power. Returns the
# budget (mW) and whether pvdd_mw exceeds it.
namespace eval ::alclass::driver {
    variable budget_frac    0.5
}

proc ::alclass::driver::power_budget {pvdd_mw pout_mw} {
    variable budget_frac
    foreach {name value} [list VDD $pvdd_mw output $pout_mw] {
        if {![::alclass::record::number $value] || $value < 0} {
            error "driver: $name power '$value' mW is not a number of at least 0"
        }
    }
    set budget [expr {$budget_frac * $pout_mw}]
    return [list $budget [expr {$pvdd_mw > $budget}]]
}

# A device list with a cap_cmim of wiring_ff (fF) from each of nodes to VSS, as a stand-in for the
# layout's wiring; the list unchanged for no wiring.
proc ::alclass::driver::with_wiring {devices nodes wiring_ff} {
    if {$wiring_ff > 0} {
        set side [cmim_side [expr {$wiring_ff * 1e-15}]]
        foreach node $nodes {
            lappend devices [part Cw$node cap_cmim [list $node VSS] $side $side]
        }
    }
    return $devices
}

# The duty points: every corner, the lowest, nominal and highest VDD, and each drive level.
proc ::alclass::driver::duty_points {spec} {
    variable duty_pins
    set out {}
    foreach corner [::alclass::spec::corners $spec] {
        foreach vdd [list [::alclass::spec::vdd_min $spec] [::alclass::spec::get $spec vdd_v] \
                [::alclass::spec::vdd_max $spec]] {
            foreach pin $duty_pins {
                lappend out [dict merge $corner [dict create vdd [format %.3f $vdd] pin_dbm $pin]]
            }
        }
    }
    return $out
}

# The drive deck (tcl/alclass/drive.sp) of a driver netlist at a point.
proc ::alclass::driver::drive_deck {root params netlist point f0} {
    set f [open [file join $root tcl alclass drive.sp]]
    set text [::read $f]
    close $f
    set amp [expr {sqrt(8.0 * 50 * 1e-3 * pow(10, [dict get $point pin_dbm] / 10.0))}]
    return [string map [list @PROCESS@ [dict get $point process] @CAP@ [dict get $point cap] \
        @RES@ [dict get $point res] @TEMP@ [dict get $point temp] \
        @MODEL@ [file join $root models inductor_q15.spice] @PARAMS@ [file normalize $params] \
        @DRIVER@ [file normalize $netlist] @SWITCH@ [file join $root netlist classe_lv_sw.spice] \
        @VDD@ [dict get $point vdd] @PERIOD@ [expr {1.0 / $f0}] @AMP@ [format %.6g $amp]] $text]
}

# Sizes the chain for the record's switch: each scale in turn, smallest first, runs the drive deck
# at every duty point with wiring_ff on each of the input stages' nodes, until one holds the duty
# row at all of them. Returns a dict: lines (the figures, one a line) and keys (the chosen chain).
proc ::alclass::driver::size_chain {kit root base spec table rec params wiring_ff} {
    variable chain_scales
    variable wired_nodes
    if {![::alclass::record::number $wiring_ff] || $wiring_ff < 0} {
        error "driver: wiring '$wiring_ff' fF is not a number of at least 0"
    }
    set lo [::alclass::spec::limit $spec duty min]
    set hi [::alclass::spec::limit $spec duty max]
    set c_gate [gate_load $table $rec tt]
    set f0 [::alclass::spec::get $spec f0_hz]
    set points [duty_points $spec]
    set lines [list "# driver chain sizing: duty over cycles 31 to 40 at every corner, VDD and drive level," \
        "# with $wiring_ff fF on each of $wired_nodes; the VDD power at the highest VDD and -10 dBm, VPA" \
        "# nominal, against its budget; the budget is printed, not used to pick"]
    set candidates {}
    set chosen_keys {}
    foreach scale $chain_scales {
        set keys [chain $table $rec $c_gate $scale]
        dict set chosen_keys $scale $keys
        set devices [with_wiring [devices [dict merge $rec $keys]] $wired_nodes $wiring_ff]
        set label scale_$scale
        file mkdir [file join $base $label]
        set netlist [file join $base $label classe_lv_drv.spice]
        set f [open $netlist w]
        puts $f [subckt $devices [list "* classe_lv_drv at chain scale $scale"]]
        close $f
        set runs {}
        set k 0
        foreach point $points {
            lappend runs [dict create name p[incr k] deck [drive_deck $root $params $netlist $point $f0] names {}]
        }
        ::alclass::spice::run_all $kit [file join $base $label runs] $runs
        set results {}
        set power {}
        set k 0
        foreach point $points {
            set path [file join $base $label runs p[incr k] drive.dat]
            set corner [dict get $point name]
            set r [::alclass::measure::figures $path [dict create f0 $f0 \
                vth [::alclass::device::only $table $corner vth] figures {duty_pct}]]
            set name "$corner [dict get $point vdd] V [dict get $point pin_dbm] dBm"
            if {[dict exists $r values duty_pct]} {
                lappend results $name [format %.4g [dict get $r values duty_pct]]
            } else {
                lappend results $name absent
            }
            if {[dict get $point vdd] == [format %.3f [::alclass::spec::vdd_max $spec]] &&
                    [dict get $point pin_dbm] == -10} {
                set data [::alclass::measure::read $path]
                lassign [::alclass::measure::window_in $data $f0 31 40] t0 t1
                lappend power $corner [expr {1e3 * [::alclass::measure::supply_power $data \
                    {vdd_v v(vdd) vdd_i i(vdd)} $t0 $t1 vdd_v vdd_i]}] \
                    [expr {1e3 * [::alclass::measure::pout_w $data {out v(out)} $f0 [::alclass::spec::get $spec rl_ohm] 31 40]}]
            }
        }
        set duties [lsearch -all -inline -not -exact [dict values $results] absent]
        set span [expr {[llength $duties] ? [format "%.4g to %.4g%%" [tcl::mathfunc::min {*}$duties] \
            [tcl::mathfunc::max {*}$duties]] : "none read"}]
        set misses [duty_misses $results $lo $hi]
        lappend lines [format "scale %s: %s; duty %s, absent at %d; %d of %d points outside %s to %s%%" $scale \
            [join [lmap {key value} $keys {string cat "$key=$value"}] " "] $span \
            [expr {[llength [dict values $results]] - [llength $duties]}] \
            [expr {[llength $misses] / 2}] [llength $points] $lo $hi]
        foreach {corner mw pout} $power {
            lassign [power_budget $mw $pout] budget over
            lappend lines [format "  VDD power at %s, %.3f V, -10 dBm: %.3f mW, budget %.3f mW (half of Pout %.3f mW)%s" \
                $corner [::alclass::spec::vdd_max $spec] $mw $budget $pout [expr {$over ? " (over)" : ""}]]
        }
        foreach {point duty} $results {
            lappend lines [format "  %-24s duty %s%%%s" $point $duty \
                [expr {$duty < $lo || $duty > $hi ? " (outside)" : ""}]]
        }
        lappend candidates $scale $results
        if {![llength $misses]} {
            break
        }
    }
    if {[catch {pick $candidates $lo $hi} scale]} {
        error "[join $lines \n]\n$scale"
    }
    set keys [dict get $chosen_keys $scale]
    lappend lines "chosen: scale $scale"
    foreach {key value} $keys {
        lappend lines "$key $value"
    }
    return [dict create lines $lines keys $keys]
}

# ---- bench parameters ----------------------------------------------------------------------
# The text of design/classe_lv.params.spice: the drain supply and the network of Step 2 (its final
# figures), and L_g for the record's gate load at tt with the wiring on G, and its bias capacitors.
# The corner parameters (pa_scale, pin_dbm, feed_rdc_frac) are never set here: each corner and each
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
