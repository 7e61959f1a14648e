# ==========================================================================================
# step2.tcl: Step 2, the load network tuned in the time domain
# ==========================================================================================

package require math::optimize
package require alclass::spec
package require alclass::device
package require alclass::record
package require alclass::spice
package require alclass::supply
package require alclass::measure

namespace eval ::alclass::step2 {

    # ---- the switch and its drive --------------------------------------------------------------
    variable switch_ron       1.0
    variable switch_vt        0.5
    variable edge_s           5e-12
    variable fit_tolerance    0.01

    # ---- simulation ------------------------------------------------------------------------------
    # The time step comes from the convergence check against a 1 ps run (doc/ci-budget.md).
    variable step_s           3e-12

    # ---- optimiser ---------------------------------------------------------------------------------
    variable max_evaluations  1000
    variable start_step       0.10
    variable restart_step     0.30
    variable max_restarts     4
    variable ftol             1e-4
    # A tuning is accepted under this objective, turn-on voltage and slope each about 1% of the
    # peak; above it Step 2 stops with an error.
    variable accept_objective 2e-4
    # Good enough: the objective of a turn-on voltage and a slope of 0.1% of the peak each.
    variable objective_goal   2e-6
    # Name in the deck and unit. Two conditions bind two variables. The feed inductor stays at the
    # targets' value and Cp at Step 1's: with either free, a one-parameter family of networks meets
    # both conditions and the search ends anywhere on it (doc/method.md, section 6.3).
    variable variables {
        l_series  1e-9
        c_shunt   1e-12
    }

    # ---- the current rule of the drain straps --------------------------------------------------
    variable strap_rule {SG13G2 Process Specification, Rev. 1.2, section 2.15, Maximum Current Densities: JMAXM3, 2 mA/um of Metal3 width (11 years at 105 C)}
    variable strap_jmax_ma_um 2.0

    # ---- the reading printed with the record -----------------------------------------------------
    variable readings {
        {Step 2 tunes the load network in the time domain for zero switch voltage and zero slope}
        {at turn-on, with a one-ohm internal resistance in the switch. Here the switch is ngspice's}
        {voltage-controlled switch (1 ohm on), driven by an ideal 50% pulse; the inductors are the}
        {Q = 15 models of models/inductor_q15.spice; the shunt capacitance is the device's C_ds(V_ds)}
        {from the device table, the drain wiring of the record and Csh. The objective is}
        {(von/vpk)^2 + (slope/(omega vpk))^2, each the largest at a turn-on of cycles 31 to 40 and}
        {taken at the drain as the switch closes. tcllib math::optimize Nelder-Mead varies L_s and}
        {Csh from Step 1's values and starts again, wider, from its best point when it stalls above}
        {the acceptance bound; Cp stays at Step 1's value and the feed inductor at the targets'.}
    }

    variable evaluations      0
    variable evaluation_cap   0
    variable best             {}

    # ---- progress on stderr --------------------------------------------------------------------
    variable progress_every   50
    variable progress         {label tune offset 0 cap 0}
}

# ---- inputs ------------------------------------------------------------------------------------
# The figures of a `name = value` record (design/step1.txt) as a dict; each must be a number.
proc ::alclass::step2::read_figures {path} {
    set out [dict create]
    foreach {n line} [::alclass::record::lines $path "step2: $path: cannot read the file"] {
        if {![regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> name value] \
                || ![::alclass::record::number $value]} {
            error "step2: $path, line $n: not a `name = number` line: $line"
        }
        if {[dict exists $out $name]} {
            error "step2: $path, line $n: $name given twice"
        }
        dict set out $name $value
    }
    return $out
}

proc ::alclass::step2::figure {figures path name} {
    if {![dict exists $figures $name]} {
        error "step2: $path: no figure $name"
    }
    return [dict get $figures $name]
}

# The capacitor factor of a passive corner (typ, bcs, wcs), read from the kit's cornerCAP.lib.
proc ::alclass::step2::cap_factor {kit cap} {
    set root [::alclass::kit::check $kit]
    set path [file join $root libs.tech ngspice models cornerCAP.lib]
    if {![file readable $path]} {
        error "step2: kit $kit: cannot read $path"
    }
    set f [open $path]
    set text [::read $f]
    close $f
    set section ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.lib\s+(\S+)} $line -> name]} {
            set section $name
        } elseif {[regexp -nocase {^\.endl} $line]} {
            set section ""
        } elseif {$section eq "cap_$cap" \
                && [regexp {^\.param\s+cap_cpara\s*=\s*(\S+)\s*$} $line -> factor]} {
            if {![::alclass::record::number $factor]} {
                error "step2: $path: cap_cpara '$factor' of section cap_$cap is not a number"
            }
            return $factor
        }
    }
    error "step2: $path: no cap_cpara in section cap_$cap"
}

# The switch's drain charge at one corner: C_ds(V_ds) is a least-squares quadratic in V_ds through
# the device table's cds_ac at V_gs 0, times the finger count, and its integral is the charge. A
# table interpolated piecewise has kinks at its points, and ngspice's time step stalled on them and
# on a capacitance given as C(V). Returns {charge_expression largest_relative_deviation}.
proc ::alclass::step2::cds_fit {table corner fingers} {
    variable fit_tolerance
    set points {}
    dict for {key value} $table {
        if {$key eq "_path"} continue
        lassign $key c figure vgs vds
        if {$c eq $corner && $figure eq "cds_ac" && $vgs == 0} {
            lappend points $vds $value
        }
    }
    if {[llength $points] < 8} {
        error "step2: device table [dict get $table _path]: fewer than four cds_ac points at corner $corner"
    }

    # normal equations of the quadratic
    set m [lrepeat 3 [lrepeat 4 0.0]]
    foreach {v c} $points {
        set basis [list 1.0 $v [expr {$v * $v}]]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lset m $i $j [expr {[lindex $m $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
            lset m $i 3 [expr {[lindex $m $i 3] + [lindex $basis $i] * $c}]
        }
    }
    for {set i 0} {$i < 3} {incr i} {
        set pivot [lindex $m $i $i]
        for {set k 0} {$k < 3} {incr k} {
            if {$k == $i} continue
            set f [expr {[lindex $m $k $i] / $pivot}]
            for {set j 0} {$j < 4} {incr j} {
                lset m $k $j [expr {[lindex $m $k $j] - $f * [lindex $m $i $j]}]
            }
        }
    }
    set a [lmap i {0 1 2} {expr {[lindex $m $i 3] / [lindex $m $i $i]}}]
    lassign $a a0 a1 a2

    set worst 0.0
    foreach {v c} $points {
        set worst [expr {max($worst, abs($a0 + $a1 * $v + $a2 * $v * $v - $c) / $c)}]
    }
    if {$worst > $fit_tolerance} {
        error [format "step2: device table %s: a quadratic misses cds_ac at corner %s by %.3g%%, over %.3g%%" \
            [dict get $table _path] $corner [expr {100.0 * $worst}] [expr {100.0 * $fit_tolerance}]]
    }
    set expression [format "%de-15*v(drain)*(%.6g + %.6g*v(drain) + %.6g*v(drain)*v(drain))" \
        $fingers $a0 [expr {$a1 / 2.0}] [expr {$a2 / 3.0}]]
    return [list $expression $worst]
}

# ---- one simulation --------------------------------------------------------------------------
# The deck of one run. p: vpa, period, l_feed, rdc_frac, l_series, c_shunt, c_wire, c_block,
# c_par, r_load (SI units), cds (expression), cycles.
proc ::alclass::step2::deck {root p} {
    variable edge_s
    variable step_s
    variable switch_ron
    variable switch_vt
    set f [open [file join $root tcl alclass step2.sp]]
    set text [::read $f]
    close $f
    set period [dict get $p period]
    set stop [expr {($::alclass::measure::idle_periods + [dict get $p cycles] \
        + $::alclass::measure::after_periods) * $period}]
    set map [list @MODEL@ [file join $root models inductor_q15.spice] \
        @EDGE@ [format %.6g $edge_s] @STEP@ [format %.6g $step_s] @STOP@ [format %.6g $stop] \
        @CYCLES@ [dict get $p cycles] @CDS@ [dict get $p cds] \
        @RON@ [format %.6g $switch_ron] @VT@ [format %.6g $switch_vt]]
    foreach key {vpa period l_feed rdc_frac l_series c_shunt c_wire c_block c_par r_load} {
        lappend map @[string toupper $key]@ [format %.9g [dict get $p $key]]
    }
    return [string map $map $text]
}

# Runs decks (name -> parameters) in parallel and returns name -> figures of the run.
proc ::alclass::step2::simulate {kit root base runs} {
    variable switch_vt
    set list {}
    dict for {name p} $runs {
        lappend list [dict create name $name deck [deck $root $p] names {}]
    }
    ::alclass::spice::run_all $kit $base $list
    set out [dict create]
    dict for {name p} $runs {
        set path [file join $base $name step2.dat]
        set r [::alclass::measure::figures $path [dict create f0 [expr {1.0 / [dict get $p period]}] \
            rl [dict get $p r_load] vth $switch_vt \
            figures {von_pct slope_pct vpk_v pout_dbm drain_eff_pct}]]
        dict set out $name $r
    }
    return $out
}

# ---- the objective ---------------------------------------------------------------------------
# (von/vpk)^2 + (slope/(omega vpk))^2 for one point of the variables; a point with a value of
# zero or less is not simulated and scores high.
proc ::alclass::step2::objective {kit root base p args} {
    variable evaluations
    variable evaluation_cap
    variable variables
    variable best
    variable objective_goal
    if {$evaluations >= $evaluation_cap} {
        return -code error -errorcode {ALCLASS STEP2 CAP} "evaluation cap"
    }
    foreach value $args {
        if {$value <= 0} {
            return 1e3
        }
    }
    incr evaluations
    set p [apply_x $p $args]
    set r [dict get [simulate $kit $root $base [dict create eval $p]] eval]
    set v [dict get $r values]
    if {![dict exists $v slope_pct]} {
        set score [expr {1.0 + [dict get $v von_pct] / 100.0}]
    } else {
        set score [expr {pow([dict get $v von_pct] / 100.0, 2) + pow([dict get $v slope_pct] / 100.0, 2)}]
    }
    if {![llength $best] || $score < [dict get $best score]} {
        set best [dict create score $score x $args figures $v]
    }
    report_progress
    if {$score < $objective_goal} {
        return -code error -errorcode {ALCLASS STEP2 GOAL} "goal reached"
    }
    return $score
}

# A line on stderr every progress_every evaluations: the count of the whole Step 2 so far
# against its cap, and the best objective of the tuning under way.
proc ::alclass::step2::report_progress {} {
    variable evaluations
    variable best
    variable progress_every
    variable progress
    set done [expr {$evaluations + [dict get $progress offset]}]
    if {$done % $progress_every == 0} {
        puts stderr [format "step2: %s: %d of %d evaluations, best objective %.3g" \
            [dict get $progress label] $done [dict get $progress cap] [dict get $best score]]
    }
}

# Nelder-Mead from start (values of the variables) with at most cap evaluations. Returns a dict:
# x, score, figures, evaluations, status (goal, converged, cap or iterations). The label, the
# evaluations made before and the whole cap serve the progress lines.
proc ::alclass::step2::optimise {kit root base p start cap {label tune} {before 0} {total {}}} {
    variable evaluations
    variable evaluation_cap
    variable best
    variable start_step
    variable restart_step
    variable max_restarts
    variable accept_objective
    variable ftol
    variable progress
    if {$total eq ""} {
        set total $cap
    }
    set progress [dict create label $label offset $before cap $total]
    set evaluations 0
    set evaluation_cap $cap
    set best {}
    set x $start
    set step $start_step
    set restarts -1
    while 1 {
        incr restarts
        set scale [lmap v $x {expr {$step * $v}}]
        if {![catch {
            ::math::optimize::nelderMead [list ::alclass::step2::objective $kit $root $base $p] $x \
                -scale $scale -ftol $ftol -maxiter [expr {10 * $cap}]
        } msg opts]} {
            set status [expr {[dict get $msg status] eq "ok" ? "converged" : "iterations"}]
        } else {
            switch -- [dict get $opts -errorcode] {
                {ALCLASS STEP2 CAP}  {set status cap}
                {ALCLASS STEP2 GOAL} {set status goal}
                default              {return -options $opts $msg}
            }
        }
        if {![llength $best]} {
            error "step2: the optimiser made no evaluation (cap $cap)"
        }
        # A simplex that shrank in a basin away from zero-voltage switching starts again, wider,
        # from the best point so far.
        if {$status in {goal cap} || [dict get $best score] <= $accept_objective
                || $restarts >= $max_restarts} {
            break
        }
        set x [dict get $best x]
        set step $restart_step
    }
    return [dict merge $best [dict create evaluations $evaluations status $status restarts $restarts]]
}

# A tuning whose best objective is over the acceptance bound has not found zero-voltage
# switching, and no supply may be chosen from it.
proc ::alclass::step2::accept {r what} {
    variable accept_objective
    if {[dict get $r score] > $accept_objective} {
        set v [dict get $r figures]
        error [format "step2: %s did not reach zero-voltage switching: best objective %.3g over %.3g\
after %d evaluations and %d restarts (von %.3g%%, slope %s%% at L_s, Csh %s)" \
            $what [dict get $r score] $accept_objective [dict get $r evaluations] [dict get $r restarts] \
            [dict get $v von_pct] [expr {[dict exists $v slope_pct] ? [format %.3g [dict get $v slope_pct]] : "-"}] \
            [lmap x [dict get $r x] {format %.4g $x}]]
    }
}

# ---- Step 2 ------------------------------------------------------------------------------------
# The run parameters of a corner from the typical ones: its device C_ds and its capacitor factor
# on the MIM capacitors.
proc ::alclass::step2::corner_params {kit table corner fingers base_params} {
    set factor [cap_factor $kit [dict get $corner cap]]
    set p $base_params
    foreach key {c_shunt c_par c_block} {
        dict set p $key [expr {[dict get $p $key] * $factor}]
    }
    lassign [cds_fit $table [dict get $corner name] $fingers] expression deviation
    dict set p cds $expression
    dict set p cds_fit_deviation $deviation
    dict set p cap_factor $factor
    return $p
}

# k_pk of each corner: the peak drain voltage from carrier start to stop over the supply at
# pa_scale_max, with the feed DC-lossless. Returns corner -> {k_pk vpk_v}.
proc ::alclass::step2::peaks {kit root base spec table fingers p} {
    set pa_max [::alclass::spec::pa_scale_max $spec]
    set runs [dict create]
    foreach corner [::alclass::spec::corners $spec] {
        set q [corner_params $kit $table $corner $fingers $p]
        dict set q vpa [expr {[dict get $p vpa] * $pa_max}]
        dict set q rdc_frac 0
        dict set runs kpk_[dict get $corner name] $q
    }
    set out [dict create]
    dict for {name r} [simulate $kit $root $base $runs] {
        set vpk [dict get $r values vpk_v]
        dict set out [string range $name 4 end] [list [expr {$vpk / [dict get $runs $name vpa]}] $vpk]
    }
    return $out
}

# The largest k_pk of corner -> {k_pk vpk_v}, with its corner; ties keep the first. It is rounded
# up to four decimals, so the record reproduces the supply by hand and never rounds it up.
proc ::alclass::step2::largest {peaks} {
    set worst {}
    dict for {corner kv} $peaks {
        set k [lindex $kv 0]
        if {![::alclass::record::number $k]} {
            error "step2: k_pk '$k' of corner $corner is not a number"
        }
        if {![llength $worst] || $k > [lindex $worst 1]} {
            set worst [list $corner $k]
        }
    }
    if {![llength $worst]} {
        error "step2: no corner gave a k_pk"
    }
    return [list [lindex $worst 0] [format %.4f [expr {ceil([lindex $worst 1] * 1e4 - 1e-6) / 1e4}]]]
}

# The run parameters at tt before tuning: Step 1's network, Csh less the device and the wiring.
proc ::alclass::step2::base_params {kit spec table rec step1} {
    variable strap_rule
    variable strap_jmax_ma_um
    set s1 [dict get $step1 figures]
    set s1path [dict get $step1 path]
    set fingers [::alclass::record::count $rec step_fingers]
    set wire [expr {[::alclass::record::get $rec drain_wiring_ff] * 1e-15}]
    set cs [expr {[figure $s1 $s1path cs_pf] * 1e-12}]
    set cds [expr {[::alclass::device::only $table tt cds_q] * 1e-15 * $fingers}]
    set csh [expr {$cs - $cds - $wire}]
    if {$csh <= 0} {
        set ipk [figure $s1 $s1path ipk_at_pa_scale_max_ma]
        error [format "step2: the switch's C_ds %.4g pF and the drain wiring %.4g pF exceed C_s %.4g pF\
of R_opt: narrow the drain straps as far as %s allows for the peak current %.4g mA (%.2g um)" \
            [expr {$cds * 1e12}] [expr {$wire * 1e12}] [expr {$cs * 1e12}] $strap_rule $ipk \
            [expr {$ipk / $strap_jmax_ma_um}]]
    }
    set f0 [::alclass::spec::get $spec f0_hz]
    set p [dict create vpa [figure $s1 $s1path vpa_v] period [expr {1.0 / $f0}] \
        l_feed [expr {[::alclass::spec::get $spec feed_l_nh] * 1e-9}] rdc_frac 1 \
        l_series [expr {[figure $s1 $s1path l_series_nh] * 1e-9}] c_shunt $csh c_wire $wire \
        c_block [expr {[::alclass::spec::get $spec dc_block_pf] * 1e-12}] \
        c_par [expr {[figure $s1 $s1path c_shunt_pf] * 1e-12}] \
        r_load [::alclass::spec::get $spec rl_ohm] cycles $::alclass::measure::carrier_cycles]
    set tt [lindex [::alclass::spec::corners $spec] 0]
    if {[dict get $tt name] ne "tt" || [dict get $tt cap] ne "typ"} {
        error "step2: spec [dict get $spec _path]: the first corner is not tt with typical capacitors"
    }
    lassign [cds_fit $table tt $fingers] expression deviation
    dict set p cds $expression
    dict set p cds_fit_deviation $deviation
    return [dict merge $p [dict create fingers $fingers cds_f $cds wire_f $wire cs_f $cs]]
}

# Every figure of Step 2 as a dict.
proc ::alclass::step2::compute {kit root base spec table rec step1 {cap {}}} {
    variable max_evaluations
    if {$cap eq ""} {
        set cap $max_evaluations
    }
    set p [base_params $kit $spec $table $rec $step1]
    set fingers [dict get $p fingers]
    set start [x_of $p]

    # tuning at Step 1's drain supply
    set first [optimise $kit $root [file join $base tune] $p $start $cap]
    accept $first "the tuning at Step 1's supply"
    set p1 [apply_x $p [dict get $first x]]

    # drain supply from the largest k_pk over the corners
    set peaks [peaks $kit $root [file join $base peak] $spec $table $fingers $p1]
    lassign [largest $peaks] worst k_pk
    set supply [::alclass::supply::choose $spec $k_pk]

    # tuning again at the chosen supply, from the first result, with the evaluations left
    set p2 [dict replace $p1 vpa [dict get $supply vpa_v]]
    set left [expr {$cap - [dict get $first evaluations]}]
    if {$left > 0} {
        set second [optimise $kit $root [file join $base retune] $p2 [dict get $first x] $left \
            retune [dict get $first evaluations] $cap]
    } else {
        set second [dict replace $first figures {} evaluations 0 status cap restarts 0]
    }
    accept $second "the tuning at the chosen supply"
    set p3 [apply_x $p2 [dict get $second x]]
    set peaks2 [peaks $kit $root [file join $base peak2] $spec $table $fingers $p3]
    lassign [largest $peaks2] worst2 k_pk2

    return [dict create start $start p $p first $first peaks $peaks worst $worst k_pk $k_pk \
        supply $supply second $second peaks2 $peaks2 worst2 $worst2 k_pk2 $k_pk2 \
        fingers $fingers cds_f [dict get $p cds_f] wire_f [dict get $p wire_f] cs_f [dict get $p cs_f] \
        cap $cap]
}

# The run parameters with the variables set to x (in nH and pF).
proc ::alclass::step2::apply_x {p x} {
    variable variables
    foreach {name unit} $variables value $x {
        dict set p $name [expr {$value * $unit}]
    }
    return $p
}

# The variables of run parameters p, in nH and pF.
proc ::alclass::step2::x_of {p} {
    variable variables
    return [lmap {name unit} $variables {expr {[dict get $p $name] / $unit}}]
}

# ---- the record -------------------------------------------------------------------------------
proc ::alclass::step2::kv {name value} {
    if {[string is integer -strict $value]} {
        return "$name = $value"
    }
    return "$name = [format %.4g $value]"
}

proc ::alclass::step2::result_lines {prefix r p} {
    set q [apply_x $p [dict get $r x]]
    set lines [list [kv ${prefix}l_series_nh [expr {[dict get $q l_series] * 1e9}]] \
        [kv ${prefix}c_par_pf [expr {[dict get $q c_par] * 1e12}]] \
        [kv ${prefix}c_shunt_pf [expr {[dict get $q c_shunt] * 1e12}]]]
    set v [dict get $r figures]
    foreach name {von_pct slope_pct vpk_v pout_dbm drain_eff_pct} {
        if {[dict exists $v $name]} {
            lappend lines [kv $prefix$name [dict get $v $name]]
        }
    }
    set words [dict get {goal "the goal (an objective under 2e-6)" \
        converged "Nelder-Mead's own tolerance" cap "the evaluation cap" \
        iterations "Nelder-Mead's iteration limit"} [dict get $r status]]
    lappend lines [kv ${prefix}evaluations [dict get $r evaluations]] \
        [kv ${prefix}restarts [dict get $r restarts]] "# stopped by $words"
    return $lines
}

# The text of design/step2.txt.
proc ::alclass::step2::report {s sources} {
    variable readings
    set sup [dict get $s supply]
    set p [dict get $s p]
    set lines [list \
        "# step2.txt: GENERATED by `alclass step2` (tcl/alclass/step2.tcl); do not edit." \
        "# From [join [lmap x $sources {file tail $x}] {, }]." \
        "#" \
        "# \"A Monolithic X-band Class-E Power Amplifier\" (Tayrani), section II, Step 2:"]
    foreach r $readings {
        lappend lines "#   $r"
    }
    set ls [expr {[dict get $p l_series] * 1e9}]
    set cpar [expr {[dict get $p c_par] * 1e12}]
    set csh [expr {[dict get $p c_shunt] * 1e12}]
    lappend lines "" "# ---- shunt capacitance at tt: C_s of Step 1 = device C_ds + drain wiring + Csh" \
        [kv cs_pf [expr {[dict get $s cs_f] * 1e12}]] \
        [kv cds_device_pf [expr {[dict get $s cds_f] * 1e12}]] \
        [kv drain_wiring_pf [expr {[dict get $s wire_f] * 1e12}]] \
        "# the device and the wiring stay under C_s, so the drain straps keep their width" \
        [kv cds_fit_deviation_pct [expr {100.0 * [dict get $p cds_fit_deviation]}]] \
        "" "# ---- fixed parts and start: Step 1's network, Csh less the wiring" \
        [kv l_feed_nh [expr {[dict get $p l_feed] * 1e9}]] \
        [kv c_block_pf [expr {[dict get $p c_block] * 1e12}]] \
        [kv switch_ron_ohm $::alclass::step2::switch_ron] \
        [kv start_l_series_nh $ls] [kv start_c_par_pf $cpar] [kv start_c_shunt_pf $csh] \
        [kv max_evaluations [dict get $s cap]] \
        "" "# ---- tuned at tt, VPA [dict get $p vpa] V of Step 1, feed_rdc_frac 1" \
        {*}[result_lines "" [dict get $s first] $p]
    lappend lines "" "# ---- drain supply: k_pk = vpk / (VPA pa_scale_max) from carrier start to stop," \
        "#      idle first, feed_rdc_frac 0, each corner's C_ds and capacitor factor" \
        "# VPA = floor_10mV((1 - margin) rating / (pa_scale_max k_pk))" \
        "# rating: [dict get $sup rating], [dict get $sup source]"
    dict for {corner kv} [dict get $s peaks] {
        lappend lines [kv k_pk_$corner [lindex $kv 0]]
    }
    lappend lines "# largest at [dict get $s worst]" \
        "k_pk = [dict get $s k_pk]" \
        [kv rating_v [dict get $sup rating_v]] \
        [kv rating_margin [dict get $sup margin]] \
        [kv pa_scale_max [dict get $sup pa_scale_max]] \
        [kv vpa_v [dict get $sup vpa_v]] \
        "" "# ---- tuned again at VPA [dict get $sup vpa_v] V, from the first result" \
        {*}[result_lines "final_" [dict get $s second] $p]
    lappend lines "" "# ---- k_pk of the final network at VPA [dict get $sup vpa_v] V"
    dict for {corner kv} [dict get $s peaks2] {
        lappend lines [kv final_k_pk_$corner [lindex $kv 0]]
    }
    set peak [expr {[dict get $s k_pk2] * [dict get $sup vpa_v] * [dict get $sup pa_scale_max]}]
    lappend lines "# largest at [dict get $s worst2]" \
        "final_k_pk = [dict get $s k_pk2]" \
        [kv final_peak_at_pa_scale_max_v $peak] \
        [kv final_peak_limit_v [dict get $sup limit_v]]
    if {$peak > [dict get $sup limit_v]} {
        lappend lines "# not met: the final network's peak is over the limit"
    }
    set total [expr {[dict get $s first evaluations] + [dict get $s second evaluations]}]
    lappend lines "" [kv total_evaluations $total]
    return "[join $lines \n]\n"
}

package provide alclass::step2 0.1
