# ==========================================================================================
# measure.tcl: the specification's figures from ngspice wrdata files
# ==========================================================================================

package require alclass::record

namespace eval ::alclass::measure {

    # ---- pa bench timeline, in carrier periods ---------------------------------------------
    variable idle_periods     2
    variable carrier_cycles   40
    variable after_periods    4

    # ---- quiet bench: carrier cycles before it stops with EN high ------------------------------
    variable quiet_cycles     5

    # ---- measured windows, in carrier cycles -------------------------------------------------
    variable window_last      {31 40}
    variable window_before    {21 30}
    # periods after the quiet bench's carrier stops
    variable window_quiet     {31 40}

    # A per-cycle figure needs this many samples in every cycle of its window.
    variable min_samples      8

    # A duty is read only where the gate passes the threshold by this much both ways in every cycle.
    variable duty_swing       0.1

    # ---- roles of the columns and their default names ------------------------------------------
    variable default_columns {
        drain   v(drain)
        gate    v(g)
        out     v(out)
        input   v(rfin)
        input_i i(vrf)
        inv0_x  v(x0)
        inv0_h  v(h0)
        inv0_f  v(f0)
        vpa_v   v(vpa)
        vpa_i   i(vpa)
        vdd_v   v(vdd)
        vdd_i   i(vdd)
        ls_i    i(vls)
    }

    # ---- columns each figure reads ---------------------------------------------------------
    variable needs {
        pout_dbm        {out}
        drain_eff_pct   {out vpa_v vpa_i}
        pae_pct         {out vpa_v vpa_i vdd_v vdd_i input_i}
        cin_ff          {vdd_v input_i}
        rfin_edge_ps    {input}
        vpk_v           {drain}
        von_pct         {drain gate}
        slope_pct       {drain gate}
        settle_db       {out}
        settle_von_pct  {drain gate}
        vgs_in_v        {input inv0_x inv0_h inv0_f}
        vgox_v          {drain gate}
        start_excess_v  {drain gate}
        h2_dbc          {out}
        lock_pct        {drain}
        vd_pp_mv        {drain}
        ivpa_ma         {vpa_i}
        edge_ps         {gate}
        vg_pp_v         {gate}
        duty_pct        {gate}
        i_ua            {vdd_i vpa_i}
        isw_pk_ma       {drain vpa_i ls_i}
    }
}

# ---- reading a wrdata file ------------------------------------------------------------------
# A file of `wrdata` with wr_singlescale and wr_vecnames: a header of column names, then rows of
# numbers. The result is a dict: path, names (lower case) and one list of values a column.
proc ::alclass::measure::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "measure: $path: cannot read the file"
    }
    set f [open $path]
    set text [::read $f]
    close $f
    set lines [split [string trim $text] \n]
    if {[string trim $text] eq ""} {
        error "measure: $path: the file is empty"
    }
    set names [string tolower [string trim [lindex $lines 0]]]
    if {[catch {llength $names}] || ![llength $names]} {
        error "measure: $path: line 1 is not a header of column names"
    }
    foreach name $names {
        if {[::alclass::record::number $name]} {
            error "measure: $path: line 1 is not a header of column names (the file was written without wr_vecnames)"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "measure: $path: a column name is given twice in the header"
    }
    set count [llength $names]
    set number {[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?}
    set row_pattern "^\\s*${number}(?:\\s+${number}){[expr {$count - 1}]}\\s*\$"
    set rows {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        if {![regexp $row_pattern $line]} {
            error "measure: $path: line $n is not a row of $count numbers: [string trim $line]"
        }
        lappend rows [string trim $line]
    }
    if {![llength $rows]} {
        error "measure: $path: the file holds a header and no rows"
    }
    set data [dict create path $path names $names]
    set i 0
    foreach name $names {
        dict set data column $name [lmap row $rows {expr {double([lindex $row $i])}}]
        incr i
    }

    # A time scale must rise strictly, or no window or crossing can be found on it.
    if {[lindex $names 0] eq "time"} {
        set last -Inf
        set n 1
        foreach t [dict get $data column time] {
            incr n
            if {$t <= $last} {
                error "measure: $path: time does not rise at line $n"
            }
            set last $t
        }
    }
    return $data
}

# The values of a column; a missing one is an error that names the file.
proc ::alclass::measure::column {data name} {
    set name [string tolower $name]
    if {![dict exists $data column $name]} {
        error "measure: [dict get $data path]: no column $name (columns: [dict get $data names])"
    }
    return [dict get $data column $name]
}

proc ::alclass::measure::times {data} {
    if {[lindex [dict get $data names] 0] ne "time"} {
        error "measure: [dict get $data path]: the first column is not time (write with wr_singlescale)"
    }
    return [dict get $data column time]
}

# ---- timeline -----------------------------------------------------------------------------------
# Start and end time of carrier cycles first to last, counted from the carrier start.
proc ::alclass::measure::window {f0 first last} {
    variable idle_periods
    set period [expr {1.0 / $f0}]
    return [list [expr {($idle_periods + $first - 1) * $period}] [expr {($idle_periods + $last) * $period}]]
}

# The same, checked against the time the run covers.
proc ::alclass::measure::window_in {data f0 first last} {
    lassign [window $f0 $first $last] t0 t1
    set t [times $data]
    if {$t0 < [lindex $t 0] || $t1 > [lindex $t end] * (1.0 + 1e-9)} {
        error [format "measure: %s: the run covers %.4g to %.4g ns, not cycles %d to %d (%.4g to %.4g ns)" \
            [dict get $data path] [expr {[lindex $t 0] * 1e9}] [expr {[lindex $t end] * 1e9}] \
            $first $last [expr {$t0 * 1e9}] [expr {$t1 * 1e9}]]
    }
    return [list $t0 $t1]
}

# Periods first to last after the quiet bench's carrier stops, checked against the run.
proc ::alclass::measure::quiet_window_in {data f0 first last} {
    variable quiet_cycles
    set data_path [dict get $data path]
    if {[catch {window_in $data $f0 [expr {$quiet_cycles + $first}] [expr {$quiet_cycles + $last}]} window]} {
        error [format "measure: %s: the run does not cover periods %d to %d after the carrier stops\
(the carrier runs %d cycles)" $data_path $first $last $quiet_cycles]
    }
    return $window
}

# ---- integrals over a window --------------------------------------------------------------------
# The mean of y over t0..t1 by the trapezoid rule, with y interpolated at the window's edges.
proc ::alclass::measure::mean {t y t0 t1} {
    set n [llength $t]
    set sum 0.0
    for {set i 0} {$i < $n - 1} {incr i} {
        set ta [lindex $t $i]
        set tb [lindex $t $i+1]
        if {$tb <= $t0} continue
        if {$ta >= $t1} break
        set ya [lindex $y $i]
        set yb [lindex $y $i+1]
        set a [expr {max($ta, $t0)}]
        set b [expr {min($tb, $t1)}]
        set slope [expr {($yb - $ya) / ($tb - $ta)}]
        set sum [expr {$sum + 0.5 * ($ya + $slope * ($a - $ta) + $ya + $slope * ($b - $ta)) * ($b - $a)}]
    }
    return [expr {$sum / ($t1 - $t0)}]
}

# The samples that cover t0..t1: the last at or before t0 to the first at or after t1.
proc ::alclass::measure::slice {t y t0 t1} {
    set n [llength $t]
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $t0} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    set first $lo
    set last $first
    while {$last < $n - 1 && [lindex $t $last] < $t1} {
        incr last
    }
    return [list [lrange $t $first $last] [lrange $y $first $last]]
}

# One-bin DFT of y at frequency f over t0..t1 as {real imaginary}, with peak amplitude.
proc ::alclass::measure::dft {t y f t0 t1} {
    lassign [slice $t $y $t0 $t1] t y
    set w [expr {2.0 * acos(-1) * $f}]
    set c {}
    set s {}
    foreach ti $t yi $y {
        lappend c [expr {$yi * cos($w * $ti)}]
        lappend s [expr {-$yi * sin($w * $ti)}]
    }
    return [list [expr {2.0 * [mean $t $c $t0 $t1]}] [expr {2.0 * [mean $t $s $t0 $t1]}]]
}

proc ::alclass::measure::amplitude {t y f t0 t1} {
    lassign [dft $t $y $f $t0 $t1] re im
    return [expr {hypot($re, $im)}]
}

# The power a supply delivers: -mean(v i), with ngspice's branch current into the source's + node.
proc ::alclass::measure::supply_power {data columns t0 t1 vrole irole} {
    lassign [slice [times $data] [column $data [dict get $columns $vrole]] $t0 $t1] t v
    lassign [slice [times $data] [column $data [dict get $columns $irole]] $t0 $t1] t i
    set p [lmap vi $v ii $i {expr {-$vi * $ii}}]
    return [mean $t $p $t0 $t1]
}

# The power that the carrier source spends on RFIN, in W, and the supply voltage it switches: VDD
# f0 times the mean charge per cycle that it delivers into RFIN while its current flows into RFIN
# (its own supply's C V^2 f). ngspice counts a source's current into its + node, so the current
# into RFIN is -i(VRF); the charge that RFIN returns on falling edges is not counted.
proc ::alclass::measure::carrier_power {data columns f0 t0 t1} {
    lassign [slice [times $data] [column $data [dict get $columns input_i]] $t0 $t1] t i
    set into [lmap ii $i {expr {max(0.0, -$ii)}}]
    set charge [expr {[mean $t $into $t0 $t1] / $f0}]
    lassign [slice [times $data] [column $data [dict get $columns vdd_v]] $t0 $t1] t v
    set vdd [mean $t $v $t0 $t1]
    return [list [expr {$vdd * $f0 * $charge}] $vdd]
}

# ---- crossings ----------------------------------------------------------------------------------
# Times in t0..t1 where y rises (sense 1) or falls (sense -1) through level, interpolated.
proc ::alclass::measure::crossings {t y level sense t0 t1} {
    set found {}
    set n [llength $t]
    for {set i 0} {$i < $n - 1} {incr i} {
        set ta [lindex $t $i]
        if {$ta >= $t1} break
        set ya [lindex $y $i]
        set yb [lindex $y $i+1]
        if {$sense > 0 ? ($ya < $level && $yb >= $level) : ($ya > $level && $yb <= $level)} {
            set tb [lindex $t $i+1]
            set tc [expr {$ta + ($level - $ya) / ($yb - $ya) * ($tb - $ta)}]
            if {$tc >= $t0 && $tc < $t1} {
                lappend found [list $tc $i]
            }
        }
    }
    return $found
}

# y at time tc inside sample interval i.
proc ::alclass::measure::at {t y i tc} {
    set ta [lindex $t $i]
    set tb [lindex $t $i+1]
    set ya [lindex $y $i]
    return [expr {$ya + ([lindex $y $i+1] - $ya) * ($tc - $ta) / ($tb - $ta)}]
}

# ---- figures ------------------------------------------------------------------------------------
# Pout at frequency f in W over cycles first to last.
proc ::alclass::measure::pout_w {data columns f0 rl first last {f {}}} {
    if {$f eq ""} {
        set f $f0
    }
    lassign [window_in $data $f0 $first $last] t0 t1
    set a [amplitude [times $data] [column $data [dict get $columns out]] $f $t0 $t1]
    return [expr {$a * $a / (2.0 * $rl)}]
}

# The largest drain voltage from carrier start to carrier stop.
proc ::alclass::measure::vpk {data columns f0} {
    variable carrier_cycles
    lassign [window_in $data $f0 1 $carrier_cycles] t0 t1
    set best -Inf
    foreach ti [times $data] vi [column $data [dict get $columns drain]] {
        if {$ti >= $t0 && $ti <= $t1 && $vi > $best} {
            set best $vi
        }
    }
    return $best
}

# The turn-ons of cycles first to last: {time drain_voltage slope} each, where the gate rises
# through vth. The slope is the drain's, over the sample interval before the turn-on, because
# the drain is pulled down once the switch conducts.
proc ::alclass::measure::turn_ons {data columns f0 vth first last} {
    lassign [window_in $data $f0 $first $last] t0 t1
    set t [times $data]
    set g [column $data [dict get $columns gate]]
    set d [column $data [dict get $columns drain]]
    set out {}
    foreach c [crossings $t $g $vth 1 $t0 $t1] {
        lassign $c tc i
        set vd [at $t $d $i $tc]
        set h [expr {[lindex $t $i+1] - [lindex $t $i]}]
        set tp [expr {$tc - $h}]
        set j $i
        while {$j > 0 && [lindex $t $j] > $tp} {
            incr j -1
        }
        if {[lindex $t $j] > $tp} {
            set slope [expr {($vd - [lindex $d 0]) / ($tc - [lindex $t 0])}]
        } else {
            set slope [expr {($vd - [at $t $d $j $tp]) / $h}]
        }
        lappend out [list $tc $vd $slope]
    }
    return $out
}

# von over one window in percent of vpk: the largest abs(v(DRAIN)) at a turn-on, 100 with none.
proc ::alclass::measure::von_window {data columns f0 vth first last vpk} {
    set ons [turn_ons $data $columns $f0 $vth $first $last]
    if {![llength $ons]} {
        return [list 100.0 "no turn-on in cycles $first to $last: the gate never rose through $vth V, so von_pct is 100"]
    }
    set best 0.0
    set slope 0.0
    set omega [expr {2.0 * acos(-1) * $f0}]
    foreach on $ons {
        lassign $on tc vd s
        set best [expr {max($best, abs($vd))}]
        set slope [expr {max($slope, abs($s))}]
    }
    return [list [expr {100.0 * $best / $vpk}] {} [expr {100.0 * $slope / ($omega * $vpk)}]]
}

# Largest of an expression over every sample of the run, or over the samples from t0 to t1.
proc ::alclass::measure::run_max {data columns roles body {t0 -Inf} {t1 Inf}} {
    set lists [lmap role $roles {column $data [dict get $columns $role]}]
    set t [times $data]
    set best -Inf
    set n [llength [lindex $lists 0]]
    for {set i 0} {$i < $n} {incr i} {
        set ti [lindex $t $i]
        if {$ti < $t0 || $ti > $t1} continue
        set v [apply [list $roles [list expr $body]] {*}[lmap l $lists {lindex $l $i}]]
        set best [expr {max($best, $v)}]
    }
    if {$best == -Inf} {
        error "measure: [dict get $data path]: no sample from $t0 to $t1 s"
    }
    return $best
}

# The switch's peak current over cycles first to last, in A: the feed's current into the drain,
# -i(VPA), less L_s's current out of it, at the samples where the drain is under on_frac of its
# peak in the window, so that the shunt capacitance carries almost none of it.
proc ::alclass::measure::switch_peak {data columns f0 first last {on_frac 0.1}} {
    lassign [window_in $data $f0 $first $last] t0 t1
    set t [times $data]
    set vd [column $data [dict get $columns drain]]
    set ifeed [column $data [dict get $columns vpa_i]]
    set ils [column $data [dict get $columns ls_i]]
    set peak -Inf
    foreach ti $t v $vd {
        if {$ti >= $t0 && $ti <= $t1 && $v > $peak} {
            set peak $v
        }
    }
    set best -Inf
    foreach ti $t v $vd a $ifeed b $ils {
        if {$ti >= $t0 && $ti <= $t1 && $v <= $on_frac * $peak} {
            set best [expr {max($best, -$a - $b)}]
        }
    }
    if {$best == -Inf} {
        error [format "measure: %s: the drain never falls under %g%% of its peak in cycles %d to %d" \
            [dict get $data path] [expr {100 * $on_frac}] $first $last]
    }
    return $best
}

# The least and the largest value of y in each of the count periods from t0, as {low high} a
# period, with y interpolated at each period's ends. Every period must lie inside the run and hold
# min_samples samples.
proc ::alclass::measure::cycle_extremes {data column f0 t0 count} {
    variable min_samples
    set t [times $data]
    set y [column $data $column]
    set period [expr {1.0 / $f0}]
    set end [expr {$t0 + $count * $period}]
    if {$t0 < [lindex $t 0] || $end > [lindex $t end] * (1.0 + 1e-9)} {
        error [format "measure: %s: the run covers %.4g to %.4g ns, not %d whole periods from %.4g ns" \
            [dict get $data path] [expr {[lindex $t 0] * 1e9}] [expr {[lindex $t end] * 1e9}] $count \
            [expr {$t0 * 1e9}]]
    }
    set out {}
    for {set k 0} {$k < $count} {incr k} {
        set a [expr {$t0 + $k * $period}]
        set b [expr {$a + $period}]
        lassign [slice $t $y $a $b] ts ys
        set n [llength $ts]
        set inside 0
        set low Inf
        set high -Inf
        for {set i 0} {$i < $n} {incr i} {
            set ti [lindex $ts $i]
            if {$ti >= $a && $ti <= $b} {
                incr inside
                set low [expr {min($low, [lindex $ys $i])}]
                set high [expr {max($high, [lindex $ys $i])}]
            }
        }
        if {$inside < $min_samples} {
            error [format "measure: %s: period %d from %.4g ns holds %d samples, fewer than %d" \
                [dict get $data path] [expr {$k + 1}] [expr {$a * 1e9}] $inside $min_samples]
        }
        # the period's ends, between samples
        foreach edge [list $a $b] {
            for {set i 0} {$i < $n - 1} {incr i} {
                if {[lindex $ts $i] <= $edge && [lindex $ts $i+1] >= $edge} {
                    set v [at $ts $ys $i $edge]
                    set low [expr {min($low, $v)}]
                    set high [expr {max($high, $v)}]
                    break
                }
            }
        }
        lappend out [list $low $high]
    }
    return $out
}

# The larger of the largest 10-90% rise and fall times of a column's role (the gate by default)
# over cycles first to last.
proc ::alclass::measure::edge {data columns f0 first last {role gate}} {
    lassign [window_in $data $f0 $first $last] t0 t1
    set t [times $data]
    set g [column $data [dict get $columns $role]]
    set low Inf
    set high -Inf
    foreach ti $t gi $g {
        if {$ti >= $t0 && $ti <= $t1} {
            set low [expr {min($low, $gi)}]
            set high [expr {max($high, $gi)}]
        }
    }
    if {$high <= $low} {
        return {}
    }
    set l10 [expr {$low + 0.1 * ($high - $low)}]
    set l90 [expr {$low + 0.9 * ($high - $low)}]
    set tend [lindex $t end]
    set worst {}
    foreach {sense from to} [list 1 $l10 $l90 -1 $l90 $l10] {
        set ends [lmap c [crossings $t $g $to $sense $t0 $tend] {lindex $c 0}]
        foreach c [crossings $t $g $from $sense $t0 $t1] {
            set ts [lindex $c 0]
            foreach te $ends {
                if {$te >= $ts} {
                    set dt [expr {$te - $ts}]
                    if {$worst eq "" || $dt > $worst} {
                        set worst $dt
                    }
                    break
                }
            }
        }
    }
    return $worst
}

# The share of cycles first to last with the gate above vth, in percent.
proc ::alclass::measure::duty {data columns f0 vth first last} {
    lassign [window_in $data $f0 $first $last] t0 t1
    set t [times $data]
    set g [column $data [dict get $columns gate]]
    set above [lmap gi $g {expr {$gi - $vth}}]
    set high 0.0
    set n [llength $t]
    for {set i 0} {$i < $n - 1} {incr i} {
        set ta [lindex $t $i]
        set tb [lindex $t $i+1]
        if {$tb <= $t0} continue
        if {$ta >= $t1} break
        set ya [lindex $above $i]
        set yb [lindex $above $i+1]
        set a [expr {max($ta, $t0)}]
        set b [expr {min($tb, $t1)}]
        set slope [expr {($yb - $ya) / ($tb - $ta)}]
        set ua [expr {$ya + $slope * ($a - $ta)}]
        set ub [expr {$ya + $slope * ($b - $ta)}]
        if {$ua >= 0 && $ub >= 0} {
            set high [expr {$high + $b - $a}]
        } elseif {$ua > 0 || $ub > 0} {
            set tc [expr {$a + $ua / ($ua - $ub) * ($b - $a)}]
            set high [expr {$high + ($ua > 0 ? $tc - $a : $b - $tc)}]
        }
    }
    return [expr {100.0 * $high / ($t1 - $t0)}]
}

# Why no duty can be read over cycles first to last: the first cycle in which the gate does not
# pass vth by duty_swing both ways, or {} where every cycle does. A gate resting near its threshold
# would otherwise read as a duty.
proc ::alclass::measure::duty_short {data columns f0 vth first last} {
    variable duty_swing
    lassign [window_in $data $f0 $first $last] t0 t1
    set extremes [cycle_extremes $data [dict get $columns gate] $f0 $t0 [expr {$last - $first + 1}]]
    set cycle $first
    foreach pair $extremes {
        lassign $pair low high
        if {$low > $vth - $duty_swing || $high < $vth + $duty_swing} {
            return [format "the gate does not pass the threshold %.4g V by %g V both ways in cycle %d\
(%.4g to %.4g V), so it does not switch and no duty is read" $vth $duty_swing $cycle $low $high]
        }
        incr cycle
    }
    return {}
}

# ---- all figures of one file ------------------------------------------------------------------
# Figures asked for, from one wrdata file, as a dict: values (name -> value) and notes (lines).
#   opts: f0 (Hz), rl (ohm), vth (V), figures (names), columns (role -> column name)
# A file that cannot be read, or a column that a figure needs and the file lacks, is an error.
# A figure that the waveform cannot give gets a note instead of a value, and the others go on.
proc ::alclass::measure::figures {path opts} {
    variable default_columns
    variable needs
    variable window_last
    variable window_before
    set columns [dict merge $default_columns [expr {[dict exists $opts columns] ? [dict get $opts columns] : {}}]]
    set wanted [dict get $opts figures]
    foreach name $wanted {
        if {![dict exists $needs $name]} {
            error "measure: no figure named $name (figures: [dict keys $needs])"
        }
    }
    foreach key {f0 rl vth} {
        if {[dict exists $opts $key] && ![::alclass::record::number [dict get $opts $key]]} {
            error "measure: $key '[dict get $opts $key]' is not a number"
        }
    }
    set data [read $path]
    foreach name $wanted {
        foreach role [dict get $needs $name] {
            column $data [dict get $columns $role]
        }
    }
    set get [list apply {{opts key} {
        if {![dict exists $opts $key]} {
            error "measure: figure needs the option $key"
        }
        return [dict get $opts $key]
    }} $opts]

    set values [dict create]
    set notes {}
    lassign $window_last l0 l1
    lassign $window_before b0 b1
    foreach name $wanted {
        switch -- $name {
            pout_dbm - h2_dbc - settle_db - drain_eff_pct - pae_pct {
                set f0 [{*}$get f0]
                set pout [pout_w $data $columns $f0 [{*}$get rl] $l0 $l1]
                if {$pout <= 0} {
                    lappend notes "$name: no output power at f0 in cycles $l0 to $l1"
                    continue
                }
                switch -- $name {
                    pout_dbm {
                        dict set values $name [expr {10.0 * log10($pout / 1e-3)}]
                    }
                    h2_dbc {
                        set p2 [pout_w $data $columns $f0 [{*}$get rl] $l0 $l1 [expr {2.0 * $f0}]]
                        if {$p2 <= 0} {
                            lappend notes "$name: no output at 2 f0 in cycles $l0 to $l1"
                            continue
                        }
                        dict set values $name [expr {10.0 * log10($p2 / $pout)}]
                    }
                    settle_db {
                        set before [pout_w $data $columns $f0 [{*}$get rl] $b0 $b1]
                        if {$before <= 0} {
                            lappend notes "$name: no output power at f0 in cycles $b0 to $b1"
                            continue
                        }
                        dict set values $name [expr {abs(10.0 * log10($before / $pout))}]
                    }
                    drain_eff_pct {
                        lassign [window_in $data $f0 $l0 $l1] t0 t1
                        set pdc [supply_power $data $columns $t0 $t1 vpa_v vpa_i]
                        if {$pdc <= 0} {
                            lappend notes "$name: the drain supply delivers no power in cycles $l0 to $l1"
                            continue
                        }
                        dict set values $name [expr {100.0 * $pout / $pdc}]
                    }
                    pae_pct {
                        lassign [window_in $data $f0 $l0 $l1] t0 t1
                        set p_vpa [supply_power $data $columns $t0 $t1 vpa_v vpa_i]
                        set p_vdd [supply_power $data $columns $t0 $t1 vdd_v vdd_i]
                        if {$p_vpa <= 0 || $p_vdd < 0} {
                            lappend notes "$name: a supply absorbs power or VPA delivers none in cycles $l0 to $l1"
                            continue
                        }
                        set pdc [expr {$p_vpa + $p_vdd}]
                        set pin [lindex [carrier_power $data $columns $f0 $t0 $t1] 0]
                        dict set values $name [expr {100.0 * ($pout - $pin) / $pdc}]
                    }
                }
            }
            vpk_v {
                dict set values $name [vpk $data $columns [{*}$get f0]]
            }
            von_pct - slope_pct - settle_von_pct {
                set f0 [{*}$get f0]
                set peak [vpk $data $columns $f0]
                if {$peak <= 0} {
                    lappend notes "$name: the drain never rises above 0 V from carrier start to stop"
                    continue
                }
                lassign [von_window $data $columns $f0 [{*}$get vth] $l0 $l1 $peak] von note slope
                switch -- $name {
                    von_pct {
                        dict set values $name $von
                        if {$note ne ""} {
                            lappend notes "von_pct: $note"
                        }
                    }
                    slope_pct {
                        if {$note ne ""} {
                            lappend notes "slope_pct: $note"
                            continue
                        }
                        dict set values $name $slope
                    }
                    settle_von_pct {
                        # Two windows without a turn-on would read 100 - 100 = 0 and pass, so a
                        # window without one leaves the figure out.
                        lassign [von_window $data $columns $f0 [{*}$get vth] $b0 $b1 $peak] early early_note
                        if {$early_note ne "" || $note ne ""} {
                            foreach n [list $early_note $note] {
                                if {$n ne ""} {
                                    lappend notes "settle_von_pct: $n"
                                }
                            }
                            continue
                        }
                        dict set values $name [expr {abs($early - $von)}]
                    }
                }
            }
            cin_ff {
                set f0 [{*}$get f0]
                lassign [window_in $data $f0 $l0 $l1] t0 t1
                lassign [carrier_power $data $columns $f0 $t0 $t1] pin vdd
                if {$vdd <= 0} {
                    lappend notes "cin_ff: VDD is [format %.4g $vdd] V in cycles $l0 to $l1"
                    continue
                }
                dict set values $name [expr {1e15 * $pin / ($vdd * $vdd * $f0)}]
            }
            rfin_edge_ps {
                set e [edge $data $columns [{*}$get f0] $l0 $l1 input]
                if {$e eq ""} {
                    lappend notes "rfin_edge_ps: no whole carrier edge in cycles $l0 to $l1"
                    continue
                }
                dict set values $name [expr {$e * 1e12}]
            }
            vgs_in_v {
                # RFIN against inv0's drain and its gated rails, either sign
                dict set values $name [run_max $data $columns {input inv0_x inv0_h inv0_f} \
                    {max(abs($input - $inv0_x), abs($input - $inv0_h), abs($input - $inv0_f))}]
            }
            vgox_v {
                dict set values $name [run_max $data $columns {drain gate} {max($gate, $drain - $gate)}]
            }
            start_excess_v {
                # The gate oxide before the last window less its largest in that window, above 0
                # when the start sets the peak.
                lassign [window_in $data [{*}$get f0] $l0 $l1] t0 t1
                set start [run_max $data $columns {drain gate} {max($gate, $drain - $gate)} -Inf $t0]
                set steady [run_max $data $columns {drain gate} {max($gate, $drain - $gate)} $t0 $t1]
                dict set values $name [expr {$start - $steady}]
            }
            edge_ps {
                set e [edge $data $columns [{*}$get f0] $l0 $l1]
                if {$e eq ""} {
                    lappend notes "edge_ps: no whole gate edge in cycles $l0 to $l1"
                    continue
                }
                dict set values $name [expr {$e * 1e12}]
            }
            vg_pp_v {
                lassign [window_in $data [{*}$get f0] $l0 $l1] t0 t1
                set low [expr {-[run_max $data $columns {gate} {-$gate} $t0 $t1]}]
                set high [run_max $data $columns {gate} {$gate} $t0 $t1]
                dict set values $name [expr {$high - $low}]
            }
            duty_pct {
                set f0 [{*}$get f0]
                set vth [{*}$get vth]
                set short [duty_short $data $columns $f0 $vth $l0 $l1]
                if {$short ne ""} {
                    lappend notes "duty_pct: $short"
                    continue
                }
                dict set values $name [duty $data $columns $f0 $vth $l0 $l1]
            }
            lock_pct {
                # the spread of the drain's per-cycle peaks in percent of their mean
                set f0 [{*}$get f0]
                lassign [window_in $data $f0 $l0 $l1] t0 t1
                set extremes [cycle_extremes $data [dict get $columns drain] $f0 $t0 [expr {$l1 - $l0 + 1}]]
                set peaks [lmap pair $extremes {lindex $pair 1}]
                set average [expr {[tcl::mathop::+ {*}$peaks] / double([llength $peaks])}]
                if {$average <= 0} {
                    lappend notes "lock_pct: the drain's per-cycle peaks average [format %.4g $average] V in cycles $l0 to $l1"
                    continue
                }
                set spread [expr {[tcl::mathfunc::max {*}$peaks] - [tcl::mathfunc::min {*}$peaks]}]
                dict set values $name [expr {100.0 * $spread / $average}]
            }
            vd_pp_mv {
                variable window_quiet
                set f0 [{*}$get f0]
                lassign $window_quiet q0 q1
                lassign [quiet_window_in $data $f0 $q0 $q1] t0 t1
                set extremes [cycle_extremes $data [dict get $columns drain] $f0 $t0 [expr {$q1 - $q0 + 1}]]
                set low [tcl::mathfunc::min {*}[lmap pair $extremes {lindex $pair 0}]]
                set high [tcl::mathfunc::max {*}[lmap pair $extremes {lindex $pair 1}]]
                dict set values $name [expr {1e3 * ($high - $low)}]
            }
            ivpa_ma {
                # the drain supply's mean current, -i(VPA) by ngspice's sense
                lassign [window_in $data [{*}$get f0] $l0 $l1] t0 t1
                lassign [slice [times $data] [column $data [dict get $columns vpa_i]] $t0 $t1] t i
                dict set values $name [expr {-1e3 * [mean $t $i $t0 $t1]}]
            }
            isw_pk_ma {
                dict set values $name [expr {1e3 * [switch_peak $data $columns [{*}$get f0] $l0 $l1]}]
            }
            i_ua {
                set vdd [lindex [column $data [dict get $columns vdd_i]] end]
                set vpa [lindex [column $data [dict get $columns vpa_i]] end]
                dict set values $name [expr {1e6 * (abs($vdd) + abs($vpa))}]
            }
        }
    }
    return [dict create values $values notes $notes]
}

# ---- resonances of an impedance sweep --------------------------------------------------------
# The modes of an ac sweep of abs(Z) in the named column, from a wrdata file whose first column is
# frequency. A local peak counts as a mode where abs(Z) falls under peak / sqrt(2) on both sides
# before it rises above the peak again; its Q is the peak's frequency over the width between those
# half-power points, interpolated. A ripple that rises above the peak first is no mode, and a peak
# whose half-power point lies outside the sweep gets a note instead of a Q.
# Result: a dict of modes ({f_hz q peak} each, by frequency) and notes.
proc ::alclass::measure::modes {path column} {
    set data [read $path]
    if {[lindex [dict get $data names] 0] ne "frequency"} {
        error "measure: $path: the first column is not frequency (write an ac sweep with wr_singlescale)"
    }
    set f [dict get $data column frequency]
    set z [column $data $column]
    set n [llength $f]
    if {$n < 3} {
        error "measure: $path: an ac sweep of $n points has no peak to find"
    }
    set previous -Inf
    foreach fi $f {
        if {$fi <= $previous} {
            error "measure: $path: frequency does not rise at [format %.6g $fi] Hz"
        }
        set previous $fi
    }
    set found {}
    set notes {}
    for {set i 1} {$i < $n - 1} {incr i} {
        set peak [lindex $z $i]
        if {!($peak > [lindex $z $i-1] && $peak >= [lindex $z $i+1])} {
            continue
        }
        set half [expr {$peak / sqrt(2.0)}]
        set edges {}
        foreach step {-1 1} {
            set j $i
            set edge {}
            while {$j + $step >= 0 && $j + $step < $n} {
                set k [expr {$j + $step}]
                set zk [lindex $z $k]
                if {$zk > $peak} {
                    set edge ripple
                    break
                }
                if {$zk < $half} {
                    set zj [lindex $z $j]
                    set fj [lindex $f $j]
                    set edge [expr {$fj + ($half - $zj) / ($zk - $zj) * ([lindex $f $k] - $fj)}]
                    break
                }
                set j $k
            }
            lappend edges $edge
        }
        if {"ripple" in $edges} {
            continue
        }
        set fi [lindex $f $i]
        lassign $edges low high
        if {$low eq "" || $high eq ""} {
            lappend notes [format "%s: the peak at %.4g GHz has no half-power point %s it in the sweep" \
                $column [expr {$fi * 1e-9}] [expr {$low eq "" ? "below" : "above"}]]
            continue
        }
        lappend found [list $fi [expr {$fi / ($high - $low)}] $peak]
    }
    return [dict create modes $found notes $notes]
}

# The decay in dB of a mode at f_hz of quality q over periods of the carrier f0: its envelope
# falls as exp(-pi f t / q).
proc ::alclass::measure::mode_decay_db {f_hz q f0 periods} {
    if {$q <= 0} {
        error "measure: a mode's Q must be positive, not $q"
    }
    return [expr {-20.0 / log(10.0) * acos(-1) * $f_hz * $periods / ($f0 * $q)}]
}

# Largest minus least of several pout_dbm values (the band bench), in dB.
proc ::alclass::measure::span_db {values} {
    if {[llength $values] < 2} {
        error "measure: a span needs at least two values, not [llength $values]"
    }
    foreach v $values {
        if {![::alclass::record::number $v]} {
            error "measure: '$v' is not a number"
        }
    }
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# The lines a bench's post script prints: `name = value`, then `note: ...` lines.
proc ::alclass::measure::lines {result} {
    set out {}
    dict for {name value} [dict get $result values] {
        lappend out [format "%s = %.6g" $name $value]
    }
    foreach note [dict get $result notes] {
        lappend out "note: $note"
    }
    return $out
}

package provide alclass::measure 0.1
