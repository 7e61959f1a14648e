# ==========================================================================================
# size.tcl: Step 3, the transistor-level block on the pa bench
# ==========================================================================================

package require math::optimize
package require alclass::record
package require alclass::spec
package require alclass::spice
package require alclass::measure
package require alclass::device
package require alclass::driver
package require alclass::netlist
package require alclass::supply
package require alclass::step2
package require alclass::step1

namespace eval ::alclass::size {

    # ---- the five tuning points: name, corner, resistors and capacitors, VDD, VPA scale ----------
    # "corner" passives follow the corner; the two crossings pair ss with bcs and ff with wcs.
    variable five_points {
        tt           tt       corner  nominal  1.0
        ss_hot       ss_hot   corner  low      0.9
        ff_cold      ff_cold  corner  high     1.1
        ss_hot_bcs   ss_hot   bcs     low      0.9
        ff_cold_wcs  ff_cold  wcs     high     1.1
    }

    # ---- rows the tuning's objective holds, with the pa bench's figure of each -------------------
    variable objective_rows {
        turn_on    von_pct
        drain_eff  drain_eff_pct
        pout       pout_dbm
    }

    # ---- tuning: the evaluation cap, the first simplex and the constraints -----------------------
    # The variables (apply_x) are Csh in pF, L_s in nH and the length of the replica's feed rppd Rr
    # in um, which sets the gate bias.
    variable evaluation_cap   100
    variable start_step       0.10
    variable ftol             1e-3
    variable duty_window      {47 53}
    variable rating_frac      0.95
    # Each unit of relative excess over a constraint costs this much objective.
    variable penalty          10.0

    # ---- the pa bench's figures ---------------------------------------------------------------
    variable pa_figures {pout_dbm drain_eff_pct pae_pct vpk_v von_pct settle_db settle_von_pct
        vgs_in_v vgox_v duty_pct}

    variable evaluations      0
    variable best             {}

    # ---- margins: row, figure, bound, and the condition it is run at -------------------------
    # eff: 120 ps carrier edges with the lossy feed; full: 25 ps edges with a DC-lossless feed.
    variable margin_rows {
        drain_eff           drain_eff_pct   min  eff
        pae                 pae_pct         min  eff
        pout                pout_dbm        min  eff
        turn_on             von_pct         max  eff
        settled             settle_db       max  eff
        settled_turn_on     settle_von_pct  max  eff
        peak_vds            vpk_v           max  full
        input_vgs           vgs_in_v        max  full
        turn_on_full_drive  von_pct         max  full
        gate_oxide          vgox_v          max  full
    }
    variable first            {}

    # ---- width sweep: the switch's finger counts ----------------------------------------------
    variable sweep_fingers    {40 50 60 70 80}

    # ---- supply rounds -----------------------------------------------------------------------
    variable max_rounds       3
    variable supply_edges     {25 120}
}

# The five points as dicts: name, process, temp, res, cap, vdd, pa_scale.
proc ::alclass::size::points {spec} {
    variable five_points
    set corners [dict create]
    foreach c [::alclass::spec::corners $spec] {
        dict set corners [dict get $c name] $c
    }
    set vdds [dict create low [::alclass::spec::vdd_min $spec] nominal [::alclass::spec::get $spec vdd_v] \
        high [::alclass::spec::vdd_max $spec]]
    set out {}
    foreach {name corner passives vdd scale} $five_points {
        if {![dict exists $corners $corner]} {
            error "size: the specification has no corner $corner"
        }
        set c [dict get $corners $corner]
        if {$passives ne "corner"} {
            dict set c res $passives
            dict set c cap $passives
        }
        dict set c corner $corner
        dict set c name $name
        dict set c vdd [format %.3f [dict get $vdds $vdd]]
        dict set c pa_scale $scale
        lappend out $c
    }
    return $out
}

# The deck of one pa run: the kit's corner sections, the point's parameters, the models, the
# benches' parameters and the netlists, then benches/pa.sp without its title line.
#   point  a dict of process, res, cap, temp, vdd, pa_scale, carrier_edge_ps and feed_rdc_frac
#   files  the benches' parameter file, then the netlists
proc ::alclass::size::pa_deck {root point params netlists} {
    set f [open [file join $root benches pa.sp]]
    set bench [::read $f]
    close $f
    set lines [list "classe_lv pa run at [dict get $point name]" \
        ".lib cornerMOSlv.lib mos_[dict get $point process]" \
        ".lib cornerRES.lib res_[dict get $point res]" \
        ".lib cornerCAP.lib cap_[dict get $point cap]" \
        ".temp [dict get $point temp]"]
    foreach key {vdd pa_scale carrier_edge_ps feed_rdc_frac} {
        lappend lines ".param $key=[dict get $point $key]"
    }
    foreach path [concat [list [file join $root models inductor_q15.spice] $params] $netlists] {
        lappend lines ".include [file normalize $path]"
    }
    return "[join $lines \n]\n[join [lrange [split $bench \n] 1 end] \n]"
}

# Writes the netlists and the benches' parameters of a record into dir and returns {params
# netlists}. overrides: parameter lines that replace the file's own (name value, SI units).
proc ::alclass::size::design_files {dir rec params_text overrides} {
    file mkdir $dir
    set netlists {}
    foreach {cell text} [list classe_lv_sw [::alclass::netlist::switch_text $rec] \
            classe_lv_drv [::alclass::driver::netlist_text $rec] \
            classe_lv [::alclass::netlist::block_text $rec]] {
        set path [file join $dir $cell.spice]
        set f [open $path w]
        puts -nonewline $f $text
        close $f
        lappend netlists $path
    }
    foreach {name value} $overrides {
        set params_text [with_param $params_text $name $value]
    }
    set params [file join $dir classe_lv.params.spice]
    set f [open $params w]
    puts -nonewline $f $params_text
    close $f
    return [list $params $netlists]
}

# Runs the pa bench at each point (dicts as from points, with carrier_edge_ps and feed_rdc_frac) and
# returns point name -> the figures' values; a figure left out is an error with its notes.
proc ::alclass::size::run_pa {kit root base spec table files points figures} {
    lassign $files params netlists
    set runs {}
    foreach point $points {
        lappend runs [dict create name [dict get $point name] \
            deck [pa_deck $root $point $params $netlists] names {}]
    }
    ::alclass::spice::run_all $kit $base $runs
    set out [dict create]
    foreach point $points {
        set path [file join $base [dict get $point name] pa.dat]
        set r [::alclass::measure::figures $path [dict create f0 [::alclass::spec::get $spec f0_hz] \
            rl [::alclass::spec::get $spec rl_ohm] \
            vth [::alclass::device::only $table [dict get $point corner] vth] \
            columns {inv0_x v(xpa.xdrv.x0) inv0_h v(xpa.xdrv.h0) inv0_f v(xpa.xdrv.f0)} figures $figures]]
        set values [dict get $r values]
        foreach figure $figures {
            if {[dict exists $values $figure]} {
                continue
            }
            # A gate that does not switch gives no duty; the constraint scores it and the search goes on.
            if {$figure eq "duty_pct"} {
                dict set values $figure absent
                continue
            }
            error "size: $path: no $figure ([join [dict get $r notes] {; }])"
        }
        dict set out [dict get $point name] $values
    }
    return $out
}

# ---- margins ------------------------------------------------------------------------------------
# A row's margin relative to its limit: (value - limit)/|limit| for a min, (limit - value)/|limit|
# for a max. A power in dBm is taken in mW, so that -3 dBm against -3 dBm is 0 and 0 dBm 1.
proc ::alclass::size::margin {spec row bound value} {
    if {![::alclass::record::number $value]} {
        error "size: $row: value '$value' is not a number"
    }
    set limit [::alclass::spec::limit $spec $row $bound]
    if {$row eq "pout"} {
        set value [expr {pow(10, $value / 10.0)}]
        set limit [expr {pow(10, $limit / 10.0)}]
    }
    if {$limit == 0} {
        error "size: $row: a relative margin needs a limit other than 0"
    }
    set m [expr {(double($value) - $limit) / abs(double($limit))}]
    return [expr {$bound eq "min" ? $m : -$m}]
}

# The least of a list of {label margin ...} as {label margin}; the first of equal ones.
proc ::alclass::size::least {margins} {
    if {![llength $margins] || [llength $margins] % 2} {
        error "size: no margins to pick the least from"
    }
    set best {}
    foreach {label m} $margins {
        if {![::alclass::record::number $m]} {
            error "size: margin '$m' of $label is not a number"
        }
        if {![llength $best] || $m < [lindex $best 1]} {
            set best [list $label $m]
        }
    }
    return $best
}

# The objective's margins over the points: {point/row margin ...} for the rows of the objective.
proc ::alclass::size::objective_margins {spec results} {
    variable objective_rows
    set out {}
    dict for {point values} $results {
        foreach {row figure} $objective_rows {
            set bound [expr {$row eq "turn_on" ? "max" : "min"}]
            lappend out $point/$row [margin $spec $row $bound [dict get $values $figure]]
        }
    }
    return $out
}

# ---- tuning -----------------------------------------------------------------------------------
# The constraint points: the peak and the gate oxide under their rows' conditions, from idle at
# 25 ps carrier edges with a DC-lossless feed at the highest VDD and VPA, at ff_hot and ff_cold.
proc ::alclass::size::constraint_points {spec} {
    set out {}
    foreach c [::alclass::spec::corners $spec] {
        if {[dict get $c name] ni {ff_hot ff_cold}} continue
        dict set c corner [dict get $c name]
        dict set c name peak_[dict get $c name]
        dict set c vdd [format %.3f [::alclass::spec::vdd_max $spec]]
        dict set c pa_scale [::alclass::spec::pa_scale_max $spec]
        dict set c carrier_edge_ps 25
        dict set c feed_rdc_frac 0
        lappend out $c
    }
    return $out
}

# A duty as the record prints it: four digits, or absent.
proc ::alclass::size::duty_text {duty} {
    if {$duty eq "absent"} {
        return absent
    }
    return [format %.4g $duty]
}

# The constraints' relative excesses, {label excess ...} with every excess above 0: duty outside
# the window at the tuning points, and the peak and gate oxide over 0.95 of their ratings at the
# constraint points.
proc ::alclass::size::violations {spec results} {
    variable duty_window
    variable rating_frac
    lassign $duty_window lo hi
    # to 0.1 uV, so that 0.95 x 1.5 reads 1.425 and not 1.4249999999999998
    set vpk_max [expr {round(1e7 * $rating_frac * [::alclass::spec::limit $spec peak_vds max]) / 1e7}]
    set vgox_max [expr {round(1e7 * $rating_frac * [::alclass::spec::limit $spec gate_oxide max]) / 1e7}]
    set out {}
    dict for {point values} $results {
        if {[string match peak_* $point]} {
            foreach {figure bound} [list vpk_v $vpk_max vgox_v $vgox_max] {
                set v [dict get $values $figure]
                if {$v > $bound} {
                    lappend out $point/$figure [expr {($v - $bound) / $bound}]
                }
            }
            continue
        }
        set duty [dict get $values duty_pct]
        if {$duty eq "absent"} {
            # a gate that does not switch: the largest excess any duty can have, that of 0%
            lappend out $point/duty_pct [expr {max(double($lo) / $lo, (100.0 - $hi) / $hi)}]
        } elseif {$duty < $lo} {
            lappend out $point/duty_pct [expr {(double($lo) - $duty) / $lo}]
        } elseif {$duty > $hi} {
            lappend out $point/duty_pct [expr {(double($duty) - $hi) / $hi}]
        }
    }
    return $out
}

# A record and parameter overrides for a point x of the variables.
proc ::alclass::size::apply_x {rec x} {
    lassign $x csh_pf l_series_nh rr_l_um
    set side [::alclass::driver::cmim_side [expr {$csh_pf * 1e-12}]]
    set rec [dict merge $rec [dict create csh_w_um $side csh_l_um $side \
        drv_rr_l_um [format %.3f [expr {round($rr_l_um * 200.0) / 200.0}]]]]
    return [list $rec [list l_series [format %.6g [expr {$l_series_nh * 1e-9}]]]]
}

# One evaluation: the five points and the constraint points for x. Returns a dict: score (to be
# made small), least ({label margin}), violations and results.
proc ::alclass::size::evaluate {ctx x} {
    variable pa_figures
    variable penalty
    variable evaluations
    variable evaluation_cap
    variable best
    if {$evaluations >= $evaluation_cap} {
        return -code error -errorcode {ALCLASS SIZE CAP} "evaluation cap"
    }
    foreach value $x {
        if {$value <= 0} {
            return 1e3
        }
    }
    incr evaluations
    dict with ctx {
        lassign [apply_x $rec $x] r overrides
        set folder [file join $base e$evaluations]
        set files [design_files [file join $folder files] $r $params_text $overrides]
        set results [run_pa $kit $root [file join $folder runs] $spec $table $files $points $pa_figures]
    }
    set least [least [objective_margins $spec [dict filter $results script {k v} {expr {![string match peak_* $k]}}]]]
    set excess [violations $spec $results]
    set total 0.0
    foreach {label e} $excess {
        set total [expr {$total + $e}]
    }
    set score [expr {-[lindex $least 1] + $penalty * $total}]
    if {$evaluations == 1} {
        variable first [dict create score $score x $x least $least violations $excess results $results]
    }
    if {![llength $best] || $score < [dict get $best score]} {
        set best [dict create score $score x $x least $least violations $excess results $results \
            evaluation $evaluations]
    }
    return $score
}

# Nelder-Mead from start with at most evaluation_cap evaluations; ctx holds kit, root, base, spec,
# table, rec, params_text and points. Returns the best evaluation with its status (converged,
# iterations or cap) and the count made.
proc ::alclass::size::tune {ctx start} {
    variable evaluations
    variable evaluation_cap
    variable best
    variable start_step
    variable ftol
    set evaluations 0
    set best {}
    set scale [lmap v $start {expr {$start_step * $v}}]
    if {![catch {
        ::math::optimize::nelderMead [list ::alclass::size::evaluate_score $ctx] $start \
            -scale $scale -ftol $ftol -maxiter [expr {10 * $evaluation_cap}]
    } msg opts]} {
        set status [expr {[dict get $msg status] eq "ok" ? "converged" : "iterations"}]
    } elseif {[dict get $opts -errorcode] eq {ALCLASS SIZE CAP}} {
        set status cap
    } else {
        return -options $opts $msg
    }
    if {![llength $best]} {
        error "size: the tuning made no evaluation (cap $evaluation_cap)"
    }
    return [dict merge $best [dict create status $status evaluations $evaluations]]
}

proc ::alclass::size::evaluate_score {ctx args} {
    return [evaluate $ctx $args]
}

# ---- supply ------------------------------------------------------------------------------------
# The peak row's points: every corner and VDD point at the highest VPA scale, 25 and 120 ps carrier
# edges, with a DC-lossless feed.
proc ::alclass::size::supply_points {spec} {
    variable supply_edges
    set out {}
    foreach c [::alclass::spec::corners $spec] {
        foreach vdd [list [::alclass::spec::vdd_min $spec] [::alclass::spec::get $spec vdd_v] \
                [::alclass::spec::vdd_max $spec]] {
            foreach edge $supply_edges {
                set p $c
                dict set p corner [dict get $c name]
                dict set p name [format "pk_%s_%s_%s" [dict get $c name] [format %.0f [expr {$vdd * 100}]] \
                    $edge]
                dict set p vdd [format %.3f $vdd]
                dict set p pa_scale [::alclass::spec::pa_scale_max $spec]
                dict set p carrier_edge_ps $edge
                dict set p feed_rdc_frac 0
                lappend out $p
            }
        }
    }
    return $out
}

# VPA again from the transistor-level runs at vpa (V): k_pk, the largest vpk over VPA x the
# highest scale, gives VPA by the rule of the first choice (::alclass::supply::choose), and the
# gate oxide's ratio k_ox, taken the same way, gives floor_10mV(0.95 x 1.65 V / (scale x k_ox)).
# The lower one is chosen. Returns a dict with each figure and the points that set them.
proc ::alclass::size::choose_supply {spec results vpa} {
    variable rating_frac
    set pa_max [::alclass::spec::pa_scale_max $spec]
    if {![::alclass::record::number $vpa] || $vpa <= 0} {
        error "size: drain supply '$vpa' V is not a positive number"
    }
    set k_pk {}
    set k_ox {}
    dict for {point values} $results {
        foreach {figure var} {vpk_v k_pk vgox_v k_ox} {
            set v [dict get $values $figure]
            if {![::alclass::record::number $v]} {
                error "size: $figure '$v' at $point is not a number"
            }
            set k [expr {$v / ($vpa * $pa_max)}]
            if {![llength [set $var]] || $k > [lindex [set $var] 1]} {
                set $var [list $point $k]
            }
        }
    }
    if {![llength $k_pk]} {
        error "size: no run to choose the drain supply from"
    }
    set peak [::alclass::supply::choose $spec [format %.4f [expr {ceil([lindex $k_pk 1] * 1e4 - 1e-6) / 1e4}]]]
    set vgox_max [expr {round(1e7 * $rating_frac * [::alclass::spec::limit $spec gate_oxide max]) / 1e7}]
    set vpa_ox [::alclass::supply::floor_10mv [expr {$vgox_max / ($pa_max * [lindex $k_ox 1])}]]
    set vpa_pk [dict get $peak vpa_v]
    return [dict create vpa_v [expr {$vpa_ox < $vpa_pk ? $vpa_ox : $vpa_pk}] \
        binds [expr {$vpa_ox < $vpa_pk ? "gate_oxide" : "peak_vds"}] \
        k_pk [dict get $peak k_pk] k_pk_at [lindex $k_pk 0] vpa_peak_v $vpa_pk \
        k_ox [format %.4f [lindex $k_ox 1]] k_ox_at [lindex $k_ox 0] vpa_oxide_v $vpa_ox]
}

# ---- Step 3's rounds ------------------------------------------------------------------------------
# Tuning and supply in turn from start and vpa until VPA stops changing, at most max_rounds.
# Returns a dict: x, vpa_v, status (converged or rounds), rounds (one dict each: vpa_v, tuned, supply
# and first, the round's first evaluation). When the rounds stop unsettled, vpa_v is the supply that
# the last round chose, which no tuning has run at.
proc ::alclass::size::rounds {ctx start vpa} {
    variable max_rounds
    set x $start
    set out {}
    set status rounds
    for {set round 1} {$round <= $max_rounds} {incr round} {
        set run [dict merge $ctx [dict create base [file join [dict get $ctx base] round$round tune] \
            params_text [with_param [dict get $ctx params_text] vpa_nom $vpa]]]
        set tuned [tune $run $x]
        set x [dict get $tuned x]
        lassign [apply_x [dict get $ctx rec] $x] rec overrides
        set folder [file join [dict get $ctx base] round$round supply]
        set files [design_files [file join $folder files] $rec [dict get $run params_text] $overrides]
        set results [run_pa [dict get $ctx kit] [dict get $ctx root] [file join $folder runs] \
            [dict get $ctx spec] [dict get $ctx table] $files [supply_points [dict get $ctx spec]] {vpk_v vgox_v}]
        set supply [choose_supply [dict get $ctx spec] $results $vpa]
        variable first
        lappend out [dict create vpa_v $vpa tuned $tuned supply $supply first $first]
        if {[dict get $supply vpa_v] == $vpa} {
            set status converged
            break
        }
        set vpa [dict get $supply vpa_v]
    }
    return [dict create x $x vpa_v $vpa status $status rounds $out]
}

# ---- margins -----------------------------------------------------------------------------------
# The points of both conditions: each of the five at 120 ps carrier edges with the lossy feed (NAME)
# and at 25 ps with a DC-lossless feed (NAME_full).
proc ::alclass::size::margin_points {spec} {
    set out {}
    foreach p [points $spec] {
        lappend out [dict merge $p {carrier_edge_ps 120 feed_rdc_frac 1}]
        lappend out [dict merge $p [dict create name [dict get $p name]_full carrier_edge_ps 25 feed_rdc_frac 0]]
    }
    return $out
}

# Each binding row at its worst of the five points: {row figure point value limit margin} a row.
proc ::alclass::size::margins {spec results} {
    variable margin_rows
    set out {}
    foreach {row figure bound condition} $margin_rows {
        set found {}
        set values [dict create]
        dict for {point v} $results {
            if {[string match *_full $point] != ($condition eq "full")} continue
            lappend found $point [margin $spec $row $bound [dict get $v $figure]]
            dict set values $point [dict get $v $figure]
        }
        lassign [least $found] point m
        lappend out [list $row $figure $point [dict get $values $point] \
            [::alclass::spec::limit $spec $row $bound] $m]
    }
    return $out
}

# ---- records ------------------------------------------------------------------------------------
# A record's text with the values of keys replaced, its comments kept; a key not in it fails.
proc ::alclass::size::record_text {text keys} {
    foreach {key value} $keys {
        if {![regsub -line "^$key\\s+\\S+\$" $text "$key $value" text]} {
            error "size: the record holds no key $key"
        }
    }
    return $text
}

# ---- width --------------------------------------------------------------------------------------
# The record and the benches' L_g for a switch of fingers: L_g for its gate load with Cb, and Csh
# less the device's drain charge (cds_q at tt) of the fingers over step_fingers, the width that Step 2
# tuned Csh for, so that the shunt capacitance stays Step 2's. The driver's chain follows the width
# in the netlist (::alclass::driver::devices). Returns {rec overrides}.
proc ::alclass::size::width_design {table rec fingers f0} {
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "size: finger count '$fingers' is not a whole number of at least 1"
    }
    set wide [dict merge $rec [dict create switch_fingers $fingers]]
    set c_gate [::alclass::driver::gate_load $table $wide tt]
    set csh [::alclass::driver::cmim_c [::alclass::record::get $rec csh_w_um] [::alclass::record::get $rec csh_l_um]]
    set cds [expr {[::alclass::device::only $table tt cds_q] * 1e-15}]
    set csh [expr {$csh - ($fingers - [::alclass::record::count $rec step_fingers]) * $cds}]
    if {$csh <= 0} {
        error "size: $fingers fingers leave no shunt capacitance for Csh"
    }
    set side [::alclass::driver::cmim_side $csh]
    set wide [dict merge $wide [dict create csh_w_um $side csh_l_um $side]]
    set c_bias [::alclass::driver::bias_c $rec]
    set l_gate [::alclass::driver::l_gate $c_gate $c_bias $f0]
    return [list $wide [list l_gate [format %.6g $l_gate]]]
}

# The last stage's NMOS fingers in the netlist of a record.
proc ::alclass::size::last_n {rec} {
    set name M[::alclass::driver::last_stage $rec]n
    foreach d [::alclass::driver::devices $rec] {
        if {[dict get $d name] eq $name} {
            return [dict get $d nf]
        }
    }
    error "size: the driver has no $name"
}

# The widest PAE: {fingers pae ...} with each PAE the lower of its two VDD points; the first of
# equal ones.
proc ::alclass::size::pick_width {paes} {
    if {![llength $paes] || [llength $paes] % 2} {
        error "size: no widths to pick from"
    }
    set best {}
    foreach {fingers pae} $paes {
        if {![::alclass::record::number $pae]} {
            error "size: PAE '$pae' of $fingers fingers is not a number"
        }
        if {![llength $best] || $pae > [lindex $best 1]} {
            set best [list $fingers $pae]
        }
    }
    return $best
}

# The width checks of a switch against a simulated peak switch current ipk (A): R_on at its worst
# corner under ron_max_of_ropt R_opt, and the saturation current at VDD min at least isat_margin
# times ipk (::alclass::step1::width_check, with the peak current replaced).
proc ::alclass::size::width_checks {spec table fingers r_opt ipk} {
    if {![::alclass::record::number $ipk] || $ipk <= 0} {
        error "size: peak switch current '$ipk' A is not a positive number"
    }
    set w [::alclass::step1::width_check $spec $table $fingers 1.0 $r_opt]
    set limit [expr {[::alclass::spec::get $spec isat_margin] * $ipk}]
    set isat_ok [expr {[dict get $w isat_a] >= $limit}]
    return [dict merge $w [dict create ipk_a $ipk isat_limit_a $limit isat_ok $isat_ok \
        pass [expr {[dict get $w ron_ok] && $isat_ok}]]]
}

# The sweep: each finger count at ss_hot, VPA x 0.9, 120 ps carrier edges, VDD 1.08 and 1.32 V, with Step 2's
# network. Returns a dict: paes ({fingers pae ...}), rows (the figures of each width) and pick
# ({fingers pae}).
proc ::alclass::size::sweep {ctx} {
    variable sweep_fingers
    set spec [dict get $ctx spec]
    set table [dict get $ctx table]
    set f0 [::alclass::spec::get $spec f0_hz]
    set corner [lindex [points $spec] 1]
    set paes {}
    set lines {}
    foreach fingers $sweep_fingers {
        lassign [width_design $table [dict get $ctx rec] $fingers $f0] rec overrides
        set folder [file join [dict get $ctx base] width w$fingers]
        set files [design_files [file join $folder files] $rec [dict get $ctx params_text] $overrides]
        set pts {}
        foreach vdd [list [::alclass::spec::vdd_min $spec] [::alclass::spec::vdd_max $spec]] {
            lappend pts [dict merge $corner [dict create name v[format %.0f [expr {$vdd * 100}]] \
                vdd [format %.3f $vdd] carrier_edge_ps 120 feed_rdc_frac 1]]
        }
        set r [run_pa [dict get $ctx kit] [dict get $ctx root] [file join $folder runs] $spec $table $files \
            $pts {pae_pct von_pct isw_pk_ma}]
        set low [dict get $r v108 pae_pct]
        set high [dict get $r v132 pae_pct]
        set pae [expr {min($low, $high)}]
        lappend paes $fingers $pae
        lappend lines [list $fingers $low $high [dict get $r v108 von_pct] [dict get $r v132 von_pct] \
            [expr {max([dict get $r v108 isw_pk_ma], [dict get $r v132 isw_pk_ma])}] \
            [last_n $rec] [dict get $rec csh_w_um] [dict get $overrides l_gate]]
    }
    return [dict create paes $paes rows $lines pick [pick_width $paes]]
}

# ---- Step 3 -------------------------------------------------------------------------------------
# The start: Step 2's Csh and L_s, the record's starting length of Rr and Step 2's VPA. The width
# sweep runs from there and picks the switch's fingers; the rounds then tune that width. ctx as for
# tune, without points. Returns a dict: start, vpa_start, width (the sweep), checks (the chosen
# width's), rounds (as from rounds), x, vpa_v, record (the keys Step 3 sets) and margins.
proc ::alclass::size::compute {ctx step1 step2} {
    set spec [dict get $ctx spec]
    set table [dict get $ctx table]
    set f0 [::alclass::spec::get $spec f0_hz]
    set l_series [dict get $step2 final_l_series_nh]
    set rr [::alclass::record::get [dict get $ctx rec] drv_rr_start_l_um]
    lassign [apply_x [dict get $ctx rec] [list [dict get $step2 final_c_shunt_pf] $l_series $rr]] rec -
    dict set ctx rec $rec
    set width [sweep $ctx]
    lassign [dict get $width pick] fingers
    lassign [width_design $table $rec $fingers $f0] rec overrides
    set ipk {}
    foreach row [dict get $width rows] {
        if {[lindex $row 0] == $fingers} {
            set ipk [expr {[lindex $row 5] * 1e-3}]
        }
    }
    set checks [width_checks $spec $table $fingers [dict get $step1 r_opt_ohm] $ipk]
    dict set ctx rec $rec
    dict set ctx params_text [with_param [dict get $ctx params_text] l_gate [dict get $overrides l_gate]]
    set start [list [format %.6g [expr {[::alclass::driver::cmim_c [dict get $rec csh_w_um]] * 1e12}]] $l_series $rr]
    set vpa [dict get $step2 vpa_v]
    set with {}
    foreach p [concat [points $spec] [constraint_points $spec]] {
        if {[dict get $p name] ni {peak_ff_hot peak_ff_cold}} {
            set p [dict merge $p {carrier_edge_ps 120 feed_rdc_frac 1}]
        }
        lappend with $p
    }
    dict set ctx points $with
    set r [rounds $ctx $start $vpa]
    set x [dict get $r x]
    lassign [apply_x $rec $x] final tuned
    set params_text [with_param [dict get $ctx params_text] vpa_nom [dict get $r vpa_v]]
    set base [file join [dict get $ctx base] margins]
    set files [design_files [file join $base files] $final $params_text $tuned]
    set results [run_pa [dict get $ctx kit] [dict get $ctx root] [file join $base runs] $spec $table $files \
        [margin_points $spec] $::alclass::size::pa_figures]
    set keys [dict create switch_fingers $fingers]
    dict set keys csh_w_um [dict get $final csh_w_um]
    dict set keys csh_l_um [dict get $final csh_l_um]
    dict set keys drv_rr_l_um [dict get $final drv_rr_l_um]
    return [dict merge $r [dict create start $start vpa_start $vpa width $width checks $checks \
        record $keys margins [margins $spec $results] margin_results $results]]
}

# The text of design/size.txt: `name = value` lines, with the tables as comments.
proc ::alclass::size::report {s sources} {
    set lines [list "# size: GENERATED by `alclass size` (tcl/alclass/size.tcl); do not edit." \
        "# Step 3 from [join [lmap p $sources {file tail $p}] {, }]: the switch's width swept, then Csh, L_s" \
        "# and the gate bias (Rr's length) tuned by Nelder-Mead on the pa bench at the five points and VPA" \
        "# chosen again, in rounds."]
    lassign [dict get $s start] c l rr
    lappend lines [format "start_csh_pf = %.6g" $c] [format "start_l_series_nh = %.6g" $l] \
        [format "start_rr_l_um = %.6g" $rr] [format "start_vpa_v = %.2f" [dict get $s vpa_start]]
    lappend lines "# ---- width: ss_hot, VPA x 0.9, 120 ps edges, Step 2's network, the chain and L_g for each width;" \
        "# PAE the lower of VDD 1.08 and 1.32 V; the switch's peak current the larger of the two" \
        "# fingers  pae_108   pae_132   von_108   von_132   isw_pk_ma  last_n  csh_side_um  l_gate_nh"
    foreach row [dict get $s width rows] {
        lassign $row fingers low high von_low von_high ipk inv3 side l_gate
        lappend lines [format "# %-8s %-9.4g %-9.4g %-9.4g %-9.4g %-10.4g %-7s %-12s %.4g" $fingers $low $high \
            $von_low $von_high $ipk $inv3 $side [expr {$l_gate * 1e9}]]
    }
    foreach row [dict get $s width rows] {
        lappend lines [format "width_%s_pae_pct = %.4f" [lindex $row 0] [expr {min([lindex $row 1], [lindex $row 2])}]]
    }
    set w [dict get $s checks]
    lappend lines [format "switch_fingers = %d" [dict get $w fingers]] \
        "# the chosen width's checks: R_on at [dict get $w ron_corner] against 0.1 R_opt, the saturation current at\
[dict get $w isat_corner] (V_gs [dict get $w vgs] V) against 1.5 times the simulated peak switch current" \
        [format "ron_ohm = %.4f" [dict get $w ron_ohm]] [format "ron_limit_ohm = %.4f" [dict get $w ron_limit_ohm]] \
        [format "isw_pk_ma = %.4f" [expr {[dict get $w ipk_a] * 1e3}]] \
        [format "isat_ma = %.4f" [expr {[dict get $w isat_a] * 1e3}]] \
        [format "isat_limit_ma = %.4f" [expr {[dict get $w isat_limit_a] * 1e3}]] \
        "width_pass = [dict get $w pass]"
    set k 0
    foreach round [dict get $s rounds] {
        incr k
        set tuned [dict get $round tuned]
        set supply [dict get $round supply]
        lassign [dict get $tuned x] c l rr
        lassign [dict get $tuned least] at m
        lappend lines "# ---- round $k at VPA [dict get $round vpa_v] V: [dict get $tuned status] after\
[dict get $tuned evaluations] evaluations; the least margin of turn_on, drain_eff and pout at $at" \
            [format "round%d_vpa_v = %.2f" $k [dict get $round vpa_v]] \
            [format "round%d_evaluations = %d" $k [dict get $tuned evaluations]] \
            [format "round%d_csh_pf = %.6g" $k $c] [format "round%d_l_series_nh = %.6g" $k $l] \
            [format "round%d_rr_l_um = %.6g" $k $rr] [format "round%d_least_margin = %.4f" $k $m] \
            [format "round%d_violations = %d" $k [expr {[llength [dict get $tuned violations]] / 2}]]
        lappend lines "# the five points' turn-on (%) before and after the round's tuning, and duty (%)"
        set before [dict get $round first results]
        dict for {point v} [dict get $tuned results] {
            if {[string match peak_* $point]} {
                lappend lines [format "round%d_%s_vpk_v = %.4f" $k $point [dict get $v vpk_v]] \
                    [format "round%d_%s_vgox_v = %.4f" $k $point [dict get $v vgox_v]]
                continue
            }
            lappend lines [format "round%d_%s_von_before_pct = %.4g" $k $point [dict get $before $point von_pct]] \
                [format "round%d_%s_von_after_pct = %.4g" $k $point [dict get $v von_pct]] \
                [format "round%d_%s_duty_pct = %s" $k $point [duty_text [dict get $v duty_pct]]]
        }
        lappend lines "# the drain supply from the peak points: k_pk at [dict get $supply k_pk_at], k_ox at\
[dict get $supply k_ox_at]; [dict get $supply binds] binds" \
            [format "round%d_k_pk = %s" $k [dict get $supply k_pk]] \
            [format "round%d_vpa_peak_v = %.2f" $k [dict get $supply vpa_peak_v]] \
            [format "round%d_k_ox = %s" $k [dict get $supply k_ox]] \
            [format "round%d_vpa_oxide_v = %.2f" $k [dict get $supply vpa_oxide_v]] \
            [format "round%d_vpa_next_v = %.2f" $k [dict get $supply vpa_v]]
    }
    if {[dict get $s status] eq "converged"} {
        lappend lines "# VPA stopped changing after [llength [dict get $s rounds]] rounds"
    } else {
        lappend lines "# VPA still changed after $::alclass::size::max_rounds rounds: the rounds stopped there"
    }
    lappend lines "rounds_converged = [expr {[dict get $s status] eq {converged}}]"
    lassign [dict get $s x] c l rr
    lappend lines "# ---- chosen" [format "csh_pf = %.6g" $c] \
        [format "csh_side_um = %s" [dict get $s record csh_w_um]] [format "l_series_nh = %.6g" $l] \
        [format "rr_l_um = %s" [dict get $s record drv_rr_l_um]] [format "vpa_v = %.2f" [dict get $s vpa_v]]
    lappend lines "# ---- margins: each binding row at its worst of the five points (eff: 120 ps edges, lossy feed;" \
        "# full: 25 ps edges, DC-lossless feed); margin relative to the limit, negative where the row fails" \
        "# row                 figure          point              value      limit    margin"
    foreach m [dict get $s margins] {
        lassign $m row figure point value limit margin
        lappend lines [format "# %-19s %-15s %-18s %-10.4g %-8s %.4f" $row $figure $point $value $limit $margin]
    }
    foreach m [dict get $s margins] {
        lassign $m row figure point value limit margin
        lappend lines [format "margin_%s = %.4f" $row $margin]
    }
    return "[join $lines \n]\n"
}

# The benches' parameters with Step 3's VPA and L_s from its record (design/size.txt), and a
# line that names it at the end of the header.
proc ::alclass::size::sized_params {text path} {
    set figures [::alclass::step2::read_figures $path]
    foreach name {vpa_v l_series_nh rounds_converged} {
        if {![dict exists $figures $name]} {
            error "size: $path: no figure $name"
        }
    }
    set text [with_param $text vpa_nom [dict get $figures vpa_v]]
    set text [with_param $text l_series [expr {[dict get $figures l_series_nh] * 1e-9}]]
    set lines [split $text \n]
    set header [lsearch -not -glob $lines {\**}]
    return [join [linsert $lines $header "* VPA and L_s from [file tail $path] (Step 3, `alclass size`)."] \n]
}

# The benches' parameter text with one .param replaced (value in SI units).
proc ::alclass::size::with_param {text name value} {
    set n [regsub -line "^\\.param $name\\s*=.*\$" $text [format ".param %-9s = %.6g" $name $value] text]
    if {!$n} {
        error "size: the benches' parameters hold no $name"
    }
    return $text
}

package provide alclass::size 0.1
