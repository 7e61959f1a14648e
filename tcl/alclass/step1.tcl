# ==========================================================================================
# step1.tcl: Step 1, the closed-form class-E network
# ==========================================================================================

package require alclass::spec
package require alclass::device
package require alclass::supply
package require alclass::record

namespace eval ::alclass::step1 {

    # ---- ideal class-E relations -------------------------------------------------------------
    variable k0           0.28
    variable theta0_deg   49.05
    variable p_coef       0.5768
    variable cs_coef      0.1836
    variable ipk_coef     2.862
    variable rdc_coef     1.734
    variable fmax_coef    56.5

    # ---- the readings printed with the record --------------------------------------------------
    variable readings {
        {f_max: the printed I_max/(56.5 C_ds) is short of a voltage; from the ideal relations}
        {(peak switch current 2.862 I_DC, P = 0.5768 V_DD^2/R, C_s = 0.1836/(omega R)) it is}
        {I_max/(56.5 C_ds V_DD), because 2 pi 2.862 0.5768/0.1836 = 56.5. Both forms are printed;}
        {with C_ds and I_max per finger it does not depend on the width, so it is the feasibility}
        {check f0 <= f_max, not a sizing rule. V_DD is the drain supply at its highest scale.}
        {theta: the unsubscripted theta in the L expression is read as theta0 = 49.05 degrees.}
        {C_ds: in the L and C expressions C_ds is read as the whole shunt capacitance C_s, the}
        {device's C_ds plus Csh.}
        {omega: omega is read as 2 pi f0, the carrier, not 2 pi f_max.}
        {L-section: the two expressions turn R = R_L into Z = (k0/(omega C_s)) e^(j theta0); they}
        {need R_opt = k0 cos(theta0)/(omega C_s) < R_L.}
    }
}

# The L-section of the paper's L and C expressions, for shunt capacitance cs at omega into r.
proc ::alclass::step1::lsection {omega cs r} {
    variable k0
    variable theta0_deg
    set th [expr {$theta0_deg * acos(-1) / 180.0}]
    set arg [expr {$omega * $cs * $r / ($k0 * cos($th)) - 1.0}]
    if {$arg <= 0} {
        error "step1: R_opt [format %.4g [expr {$k0 * cos($th) / ($omega * $cs)}]] ohm is not below\
R_L [format %.4g $r] ohm, so the L-section cannot turn R_L into Z_opt"
    }
    set q [expr {sqrt($arg)}]
    set l [expr {$k0 / ($omega * $omega * $cs) * (sin($th) + cos($th) * $q)}]
    set c [expr {$q / ($omega * $r)}]
    return [list $l $c]
}

# f_max in both forms at every corner, and the corner of the least, as {dict corner}.
#   whole   I_max / (56.5 C_ds V_DD)    printed   I_max / (56.5 C_ds), the paper's form
proc ::alclass::step1::fmax {spec table vdd_drain} {
    variable fmax_coef
    set b [::alclass::device::bias $spec]
    set vgs [dict get $b vgs_low]
    set vds [dict get $b vds_sat]
    set out {}
    set least {}
    foreach corner [::alclass::spec::corner_names $spec] {
        set imax [expr {[::alclass::device::get $table $corner imax $vgs $vds] * 1e-3}]
        set cds [expr {[::alclass::device::only $table $corner cds_q] * 1e-15}]
        set whole [expr {$imax / ($fmax_coef * $cds * $vdd_drain)}]
        set printed [expr {$imax / ($fmax_coef * $cds)}]
        dict set out $corner [dict create whole_hz $whole printed $printed imax_a $imax cds_f $cds]
        if {$least eq "" || $whole < [dict get $out $least whole_hz]} {
            set least $corner
        }
    }
    return [list $out $least]
}

# ---- the switch width checks -------------------------------------------------------------------
# A switch of fingers is held to R_on <= ron_max_of_ropt R_opt and to a saturation current at
# V_gs = VDD min of at least isat_margin times the class-E peak current 1.65 VPA/R_opt at the
# highest drain supply, each at its worst corner. Returns a dict; pass is 1 when both hold.
proc ::alclass::step1::width_check {spec table fingers vpa r_opt} {
    variable ipk_coef
    variable rdc_coef
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "step1: finger count '$fingers' is not a whole number of at least 1"
    }
    set b [::alclass::device::bias $spec]
    set vgs [dict get $b vgs_low]
    set vds [dict get $b vds_sat]
    set ron_vds $::alclass::device::ron_vds
    set ron {}
    set isat {}
    foreach corner [::alclass::spec::corner_names $spec] {
        set r [expr {[::alclass::device::get $table $corner ron $vgs $ron_vds] / $fingers}]
        set i [expr {[::alclass::device::get $table $corner imax $vgs $vds] * 1e-3 * $fingers}]
        if {$ron eq "" || $r > [lindex $ron 1]} {
            set ron [list $corner $r]
        }
        if {$isat eq "" || $i < [lindex $isat 1]} {
            set isat [list $corner $i]
        }
    }
    set ron_limit [expr {[::alclass::spec::get $spec ron_max_of_ropt] * $r_opt}]
    set ipk [expr {$ipk_coef / $rdc_coef * $vpa * [::alclass::spec::pa_scale_max $spec] / $r_opt}]
    set isat_limit [expr {[::alclass::spec::get $spec isat_margin] * $ipk}]
    set ron_ok [expr {[lindex $ron 1] <= $ron_limit}]
    set isat_ok [expr {[lindex $isat 1] >= $isat_limit}]
    return [dict create fingers $fingers vgs $vgs \
        ron_corner [lindex $ron 0] ron_ohm [lindex $ron 1] ron_limit_ohm $ron_limit ron_ok $ron_ok \
        isat_corner [lindex $isat 0] isat_a [lindex $isat 1] ipk_a $ipk isat_limit_a $isat_limit \
        isat_ok $isat_ok pass [expr {$ron_ok && $isat_ok}]]
}

# The width check as a refusal: an error that names each failed bound.
proc ::alclass::step1::require_width {spec table fingers vpa r_opt} {
    set w [width_check $spec $table $fingers $vpa $r_opt]
    if {![dict get $w pass]} {
        error "step1: a switch of $fingers fingers is refused: [width_words $w]"
    }
    return $w
}

proc ::alclass::step1::width_words {w} {
    set words {}
    if {![dict get $w ron_ok]} {
        lappend words [format "R_on %.4g ohm at %s is over %.4g ohm" [dict get $w ron_ohm] \
            [dict get $w ron_corner] [dict get $w ron_limit_ohm]]
    }
    if {![dict get $w isat_ok]} {
        lappend words [format "saturation current %.4g mA at %s is under %.4g mA" \
            [expr {[dict get $w isat_a] * 1e3}] [dict get $w isat_corner] \
            [expr {[dict get $w isat_limit_a] * 1e3}]]
    }
    return [join $words "; "]
}

# ---- Step 1 ------------------------------------------------------------------------------------
# Every figure of Step 1 as a dict, from the targets, the device table and the size record.
proc ::alclass::step1::compute {spec table rec} {
    variable p_coef
    variable cs_coef
    variable ipk_coef
    variable rdc_coef
    variable k0
    variable theta0_deg
    set f0 [::alclass::spec::get $spec f0_hz]
    set rl [::alclass::spec::get $spec rl_ohm]
    set omega [expr {2.0 * acos(-1) * $f0}]
    set supply [::alclass::supply::choose $spec [::alclass::spec::get $spec k_pk_ideal]]
    set vpa [dict get $supply vpa_v]
    set vpa_min [expr {$vpa * [::alclass::spec::pa_scale_min $spec]}]
    set vpa_max [expr {$vpa * [::alclass::spec::pa_scale_max $spec]}]

    # R_opt from the power target at the lowest drain supply
    set p_target [expr {1e-3 * pow(10.0, ([::alclass::spec::get $spec pout_goal_dbm] \
        + [::alclass::spec::get $spec loss_allowance_db]) / 10.0)}]
    set r_opt [expr {$p_coef * $vpa_min * $vpa_min / $p_target}]
    if {$r_opt >= $rl} {
        error [format "step1: R_opt %.4g ohm is not below R_L %.4g ohm, so the L-section cannot\
turn R_L into Z_opt (a lower power target or a higher drain supply moves R_opt down)" $r_opt $rl]
    }
    set cs [expr {$cs_coef / ($omega * $r_opt)}]
    lassign [lsection $omega $cs $rl] l_s c_p
    set th [expr {$theta0_deg * acos(-1) / 180.0}]
    set zmag [expr {$k0 / ($omega * $cs)}]

    # feasibility and the shunt capacitance left for Csh
    lassign [fmax $spec $table $vpa_max] fm least
    set f_least [dict get $fm $least whole_hz]
    if {$f0 > $f_least} {
        error [format "step1: f0 %.4g GHz is above f_max %.4g GHz at %s: the device cannot switch\
in class E at this drain supply" [expr {$f0 / 1e9}] [expr {$f_least / 1e9}] $least]
    }
    set fingers [::alclass::record::count $rec step_fingers]
    set cds_tt [expr {[::alclass::device::only $table tt cds_q] * 1e-15 * $fingers}]
    set width [width_check $spec $table $fingers $vpa $r_opt]

    return [dict create supply $supply f0_hz $f0 rl_ohm $rl omega $omega \
        vpa_v $vpa vpa_min_v $vpa_min vpa_max_v $vpa_max p_target_w $p_target \
        r_opt_ohm $r_opt cs_f $cs zopt_mag_ohm $zmag \
        zopt_re_ohm [expr {$zmag * cos($th)}] zopt_im_ohm [expr {$zmag * sin($th)}] \
        l_series_h $l_s c_shunt_f $c_p \
        p_ideal_nom_w [expr {$p_coef * $vpa * $vpa / $r_opt}] \
        i_dc_nom_a [expr {$vpa / ($rdc_coef * $r_opt)}] \
        ipk_nom_a [expr {$ipk_coef / $rdc_coef * $vpa / $r_opt}] \
        ipk_max_a [expr {$ipk_coef / $rdc_coef * $vpa_max / $r_opt}] \
        fmax $fm fmax_least $least fingers $fingers cds_device_f $cds_tt \
        csh_f [expr {$cs - $cds_tt}] width $width]
}

# The text of design/step1.txt: `name = value` lines under comment headings.
proc ::alclass::step1::report {s sources} {
    variable readings
    set sup [dict get $s supply]
    set lines [list \
        "# step1.txt: GENERATED by `alclass step1` (tcl/alclass/step1.tcl); do not edit." \
        "# From [join [lmap p $sources {file tail $p}] {, }]." \
        "#" \
        "# Readings of \"A Monolithic X-band Class-E Power Amplifier\" (Tayrani), section II, Step 1:"]
    foreach r $readings {
        lappend lines "#   $r"
    }
    lappend lines "" "# ---- drain supply, first choice: VPA = floor_10mV((1 - margin) rating / (pa_scale_max k_pk))" \
        "# rating: [dict get $sup rating], [dict get $sup source]" \
        [kv rating_v [dict get $sup rating_v]] \
        [kv rating_margin [dict get $sup margin]] \
        [kv k_pk [dict get $sup k_pk]] \
        [kv pa_scale_max [dict get $sup pa_scale_max]] \
        [kv vpa_v [dict get $sup vpa_v]] \
        [kv peak_at_pa_scale_max_v [dict get $sup peak_v]] \
        "" "# ---- targets" \
        [kv f0_ghz [expr {[dict get $s f0_hz] / 1e9}]] \
        [kv rl_ohm [dict get $s rl_ohm]] \
        [kv vpa_min_v [dict get $s vpa_min_v]] \
        [kv p_ideal_at_vpa_min_mw [expr {[dict get $s p_target_w] * 1e3}]] \
        "" "# ---- class-E network at f0: R_opt = 0.5768 VPA_min^2 / P, C_s = 0.1836 / (omega R_opt)" \
        [kv r_opt_ohm [dict get $s r_opt_ohm]] \
        [kv cs_pf [expr {[dict get $s cs_f] * 1e12}]] \
        [kv zopt_re_ohm [dict get $s zopt_re_ohm]] \
        [kv zopt_im_ohm [dict get $s zopt_im_ohm]] \
        [kv l_series_nh [expr {[dict get $s l_series_h] * 1e9}]] \
        [kv c_shunt_pf [expr {[dict get $s c_shunt_f] * 1e12}]] \
        [kv p_ideal_nom_mw [expr {[dict get $s p_ideal_nom_w] * 1e3}]] \
        [kv i_dc_nom_ma [expr {[dict get $s i_dc_nom_a] * 1e3}]] \
        [kv ipk_nom_ma [expr {[dict get $s ipk_nom_a] * 1e3}]] \
        [kv ipk_at_pa_scale_max_ma [expr {[dict get $s ipk_max_a] * 1e3}]] \
        "" "# ---- f_max per finger at V_gs = VDD min: I_max / (56.5 C_ds V_DD), V_DD = VPA at pa_scale_max;" \
        "#      the printed form I_max / (56.5 C_ds) in GHz V"
    dict for {corner f} [dict get $s fmax] {
        lappend lines [kv fmax_ghz_$corner [expr {[dict get $f whole_hz] / 1e9}]] \
            [kv fmax_printed_ghz_v_$corner [expr {[dict get $f printed] / 1e9}]]
    }
    set least [dict get $s fmax_least]
    lappend lines "# least f_max at $least; f0 <= f_max holds" \
        [kv fmax_least_ghz [expr {[dict get $s fmax $least whole_hz] / 1e9}]] \
        "" "# ---- shunt capacitance left for Csh at tt, the record's switch (drain wiring not counted)" \
        [kv fingers [dict get $s fingers]] \
        [kv cds_device_pf [expr {[dict get $s cds_device_f] * 1e12}]] \
        [kv csh_pf [expr {[dict get $s csh_f] * 1e12}]]
    set w [dict get $s width]
    lappend lines "" "# ---- width checks of the record's switch: R_on <= 0.1 R_opt, I_sat at V_gs [dict get $w vgs] V >= 1.5 I_pk" \
        "# R_on at [dict get $w ron_corner], I_sat at [dict get $w isat_corner] (each at its worst corner)" \
        [kv ron_ohm [dict get $w ron_ohm]] \
        [kv ron_limit_ohm [dict get $w ron_limit_ohm]] \
        [kv isat_ma [expr {[dict get $w isat_a] * 1e3}]] \
        [kv isat_limit_ma [expr {[dict get $w isat_limit_a] * 1e3}]] \
        [kv width_pass [dict get $w pass]]
    if {![dict get $w pass]} {
        lappend lines "# not met: [width_words $w]; Step 3 sizes the switch"
    }
    return "[join $lines \n]\n"
}

proc ::alclass::step1::kv {name value} {
    if {[string is integer -strict $value]} {
        return "$name = $value"
    }
    return "$name = [format %.6g $value]"
}

package provide alclass::step1 0.1
