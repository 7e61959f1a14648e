# ==========================================================================================
# measure.test: the figures of measure.tcl on waveforms worked by hand
# ==========================================================================================
source [file join [file dirname [info script]] common.tcl]
package require alclass::measure
source [case waves.tcl measure]
set dir [scratch measure]

# ---- options -----------------------------------------------------------------------------
set f0    2.45e9
set rl    50
set vth   0.4774

# figures and values of a file
proc figures {path names args} {
    ::alclass::measure::figures $path [dict merge \
        [dict create f0 $::f0 rl $::rl vth $::vth figures $names] $args]
}

proc values {path names args} {
    set result [figures $path $names {*}$args]
    lmap name $names {
        expr {[dict exists $result values $name] ? [dict get $result values $name] : "none"}
    }
}

# Numbers within 1e-6 relative, words equal. The floor of 1e-6 absolute covers the times'
# ten digits in the file, which leave about 1e-8 on a figure that should be 0.
proc tight {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {[string is double -strict $want] && [string is double -strict $got]} {
            if {abs($got - $want) > max(1e-6 * abs($want), 1e-6)} {
                return 0
            }
        } elseif {$want ne $got} {
            return 0
        }
    }
    return 1
}
customMatch tight tight

# ---- output power ------------------------------------------------------------------------
test measure-1 {a 1 V sine into 50 ohm: 1/(2 x 50) = 10 mW, 10 dBm} -body {
    values [::waves::sine $dir sine.dat 1.0] {pout_dbm}
} -match tight -result {10.0}

test measure-2 {1 V at f0 plus 0.5 V at 2 f0: pout still 10 dBm where mean(v^2)/R_L reads 10.9691 dBm; h2 20 log10(0.5) = -6.0206 dBc} -body {
    set path [::waves::sine $dir harmonic.dat 1.0 0.5]
    set data [::alclass::measure::read $path]
    lassign [::alclass::measure::window $f0 31 40] t0 t1
    set t [dict get $data column time]
    set square [lmap volts [dict get $data column v(out)] {expr {$volts * $volts}}]
    set rms_dbm [expr {10 * log10([::alclass::measure::mean $t $square $t0 $t1] / $rl / 1e-3)}]
    concat [values $path {pout_dbm h2_dbc}] $rms_dbm
} -match tight -result {10.0 -6.02059991 10.9691001}

# ---- supplies ----------------------------------------------------------------------------
test measure-3 {10 mW out, VPA 1.25 V x 16 mA = 20 mW, VDD 1.2 V x 5 mA = 6 mW, 1 mW into RFIN: efficiency 50 %, PAE 9/26 = 34.6154 %} -body {
    values [::waves::supplies $dir supplies.dat 1.0 1.25 -0.016 1.2 -0.005] {drain_eff_pct pae_pct}
} -match tight -result {50.0 34.6153846}

# Pin counts the charge into RFIN only. The same file with twice that charge coming back out reads
# 1 mW still; the return counted instead would read 2 mW (PAE 8/26), both ways 3 mW (7/26).
test measure-3b {1 mW into RFIN and 2 mW worth back out of it: Pin 1 mW, PAE 9/26 = 34.6154 %, not 30.7692 or 26.9231 %} -body {
    values [::waves::supplies $dir supplies_back.dat 1.0 1.25 -0.016 1.2 -0.005 1e-3 2.0] {pae_pct}
} -match tight -result {34.6153846}

# cin = Pin / (VDD^2 f0) = 1e-3 / (1.44 x 2.45e9) = 283.4467 fF, and twice the charge 566.8934 fF.
test measure-3c {1 mW into RFIN at VDD 1.2 V: cin 283.4467 fF; 2 mW: 566.8934 fF} -body {
    concat [values [file join $dir supplies.dat] {cin_ff}] \
        [values [::waves::supplies $dir supplies_2mw.dat 1.0 1.25 -0.016 1.2 -0.005 2e-3] {cin_ff}]
} -match tight -result {283.446712 566.893424}

test measure-3d {PAE and cin from a file without the carrier's current fail, naming i(vrf)} -body {
    ::waves::write [file join $dir no_carrier.dat] [dict create time [::waves::times] \
        v(out) [::waves::carrier {::waves::steady 1.0}] v(vpa) [::waves::constant 1.25] \
        i(vpa) [::waves::constant -0.016] v(vdd) [::waves::constant 1.2] i(vdd) [::waves::constant -0.005]]
    list [catch {figures [file join $dir no_carrier.dat] {pae_pct}} a] $a \
        [catch {figures [file join $dir no_carrier.dat] {cin_ff}} b] $b
} -match glob -result {1 {measure: */no_carrier.dat: no column i(vrf) *} 1 {measure: */no_carrier.dat: no column i(vrf) *}}

test measure-4 {VPA absorbing 20 mW (i(vpa) +16 mA): no efficiency and no PAE, a note each} -body {
    set result [figures [::waves::supplies $dir vpa_absorbs.dat 1.0 1.25 0.016 1.2 -0.005] {drain_eff_pct pae_pct}]
    list [dict get $result values] [llength [dict get $result notes]] \
        [string match "drain_eff_pct: *no power*" [lindex [dict get $result notes] 0]]
} -result {{} 2 1}

test measure-5 {VDD absorbing 6 mW (i(vdd) +5 mA): efficiency 50 %, and PAE a note, not 9/14 = 64.3 %} -body {
    set result [figures [::waves::supplies $dir vdd_absorbs.dat 1.0 1.25 -0.016 1.2 0.005] {drain_eff_pct pae_pct}]
    list [dict keys [dict get $result values]] [format %.6f [dict get $result values drain_eff_pct]] \
        [llength [dict get $result notes]]
} -result {drain_eff_pct 50.000000 1}

# ---- drain peak --------------------------------------------------------------------------
test measure-6 {peak 1.4 V in cycle 5 of the start-up, 1.0 V after: vpk 1.4 V} -body {
    values [::waves::peak_before $dir peak_before.dat] {vpk_v}
} -match tight -result {1.4}

test measure-7 {peak 1.0 V on the carrier, 1.6 V before its start and 1.8 V after its stop: vpk 1.0 V} -body {
    values [::waves::peak_outside $dir peak_outside.dat] {vpk_v}
} -match tight -result {1.0}

# ---- turn-on -----------------------------------------------------------------------------
# turn-on through a falling drain
test measure-8 {vth 0.3 V, below VDD/2: drain 0.4 x (1 - 0.3/1.2) = 0.3 V, von 30 %; at VDD/2 it would be 20 %} -body {
    set path [::waves::turn_on_edge $dir turn_on_edge.dat]
    concat [values $path {von_pct} vth 0.3] [values $path {von_pct} vth 0.6]
} -match tight -result {30.0 20.0}

test measure-9 {vth 0.9 V, above VDD/2: drain 0.4 x (1 - 0.9/1.2) = 0.1 V, von 10 %; at VDD/2 it would be 20 %} -body {
    set path [file join $dir turn_on_edge.dat]
    concat [values $path {von_pct} vth 0.9] [values $path {von_pct} vth 0.6]
} -match tight -result {10.0 20.0}

test measure-10 {drain falling 0.2 V a sample (T/20) before the turn-on at 0.9 V: 4 f0 V/s over 2 pi f0 x 1 V, 63.662 %} -body {
    values [file join $dir turn_on_edge.dat] {slope_pct} vth 0.9
} -match tight -result {63.6619772}

test measure-11 {turn-ons 0.02 to 0.065 V, 0.12 V in cycle 31, 0.3 V in cycle 30: von 12 %} -body {
    values [::waves::turn_on_worst $dir worst_31.dat 31] {von_pct}
} -match tight -result {12.0}

test measure-12 {turn-ons 0.02 to 0.06 V, 0.12 V in cycle 40, 0.3 V in cycle 30: von 12 %} -body {
    values [::waves::turn_on_worst $dir worst_40.dat 40] {von_pct}
} -match tight -result {12.0}

test measure-13 {turn-ons at +0.1 V and once at -0.15 V: von counts the size, 15 %} -body {
    values [::waves::turn_on_below $dir below.dat] {von_pct}
} -match tight -result {15.0}

# ---- gate edges and duty -----------------------------------------------------------------
test measure-14b {the carrier's edge: the same rise over 4 samples read on RFIN, 65.3061 ps} -body {
    values [::waves::edge_rise $dir edge_rise_rfin.dat] {rfin_edge_ps} columns {input v(g)}
} -match tight -result {65.3061224}

test measure-14c {G from 0 to 1.2 V, then 1.3 V in cycle 31 and -0.1 V in cycle 40, and 1.6 V in cycle 30 outside: vg_pp 1.2 V, then 1.4 V} -body {
    ::waves::switch_file $dir vg_pp.dat {apply {{cycle} { ::waves::quiet }}} {apply {{cycle} {
        if {$cycle == 30} { return [::waves::pulse 1.6 8 2 18 2] }
        if {$cycle == 31} { return [::waves::pulse 1.3 8 2 18 2] }
        if {$cycle == 40} { return {0 0 4 -0.1 8 0 10 1.2 18 1.2 20 0} }
        ::waves::gate 1.2 $cycle
    }}}
    concat [values [::waves::drive $dir drive_pp.dat] {vg_pp_v}] [values [file join $dir vg_pp.dat] {vg_pp_v}]
} -match tight -result {1.2 1.4}

test measure-14d {vg_pp from a file without G's column fails, naming v(g)} -body {
    ::waves::write [file join $dir gate_missing.dat] [dict create time [::waves::times] v(drain) [::waves::constant 0.3]]
    figures [file join $dir gate_missing.dat] {vg_pp_v}
} -returnCodes error -match glob -result {measure: */gate_missing.dat: no column v(g) *}

test measure-14 {rise over 4 samples in cycle 40, falls over 3: rise 0.8 x 4 T/20 = 65.3061 ps} -body {
    values [::waves::edge_rise $dir edge_rise.dat] {edge_ps}
} -match tight -result {65.3061224}

test measure-15 {fall over 5 samples in cycle 31, rises over 3: fall 0.8 x 5 T/20 = 81.6327 ps} -body {
    values [::waves::edge_fall $dir edge_fall.dat] {edge_ps}
} -match tight -result {81.6326531}

test measure-16 {gate above 0.3 V from sample 8.5 to 19.5 of 20: 55 %; above 0.9 V from 9.5 to 18.5: 45 %} -body {
    set path [::waves::drive $dir drive.dat]
    concat [values $path {duty_pct} vth 0.3] [values $path {duty_pct} vth 0.9]
} -match tight -result {55.0 45.0}

# ---- gate and input stress ---------------------------------------------------------------
test measure-17 {RFIN 0 to 1.2 V, X0 opposite, H0 at 1.2 V and F0 at 0 V: vgs_in 1.2 V} -body {
    values [::waves::input_rails $dir rails_none.dat none 0] {vgs_in_v}
} -match tight -result {1.2}

test measure-18 {in the idle state H0 falls 1.45 V under RFIN, then F0 rises 1.45 V over it: vgs_in 1.45 V both} -body {
    concat [values [::waves::input_rails $dir rails_h0.dat h0 1.45] {vgs_in_v}] \
        [values [::waves::input_rails $dir rails_f0.dat f0 1.45] {vgs_in_v}]
} -match tight -result {1.45 1.45}

test measure-18b {gated rails apart by 1.35 and 1.45 V in both orders: vgs_in reads the larger, 1.45 V} -body {
    concat [values [::waves::input_rails $dir rails_a.dat h0 1.35] {vgs_in_v}] \
        [values [::waves::input_rails $dir rails_b.dat f0 1.45] {vgs_in_v}] \
        [values [::waves::input_rails $dir rails_c.dat h0 1.45] {vgs_in_v}] \
        [values [::waves::input_rails $dir rails_d.dat f0 1.35] {vgs_in_v}]
} -match tight -result {1.35 1.45 1.45 1.35}

test measure-18c {vgs_in from a file without H0's column fails, naming v(h0)} -body {
    ::waves::write [file join $dir rails_no_h0.dat] [dict create time [::waves::times] \
        v(rfin) [::waves::constant 1.2] v(x0) [::waves::constant 0.0] v(f0) [::waves::constant 0.0]]
    figures [file join $dir rails_no_h0.dat] {vgs_in_v}
} -returnCodes error -match glob -result {measure: */rails_no_h0.dat: no column v(h0) *}

test measure-19 {gate up to 1.45 V once, drain - gate at most 1.2 V: vgox 1.45 V} -body {
    values [::waves::oxide $dir oxide_gate.dat gate] {vgox_v}
} -match tight -result {1.45}

test measure-20 {drain 1.5 V while the gate is at -0.1 V: vgox 1.6 V, not the drain's 1.5 V} -body {
    values [::waves::oxide $dir oxide_drain.dat drain] {vgox_v}
} -match tight -result {1.6}

# start_excess_v: the gate oxide before cycle 31 less its largest in cycles 31 to 40. The steady
# cycles read 1.2 V, so a 1.45 V gate or a 1.6 V drain-gate in one cycle moves it by 0.25 or 0.4 V,
# with the sign of the window it falls in.
test measure-20a {gate 1.45 V in cycle 12, 1.2 V in cycles 31 to 40: the start's excess 0.25 V} -body {
    values [::waves::oxide $dir oxide_gate.dat gate] {start_excess_v}
} -match tight -result {0.25}

test measure-20b {gate 1.45 V in cycle 31 instead: -0.25 V, the same swing in the other order} -body {
    values [::waves::oxide $dir oxide_gate_31.dat gate 31] {start_excess_v}
} -match tight -result {-0.25}

test measure-20c {drain - gate 1.6 V in cycle 30, the last before the window: 0.4 V} -body {
    values [::waves::oxide $dir oxide_drain_30.dat drain 30] {start_excess_v}
} -match tight -result {0.4}

test measure-20d {drain - gate 1.6 V in cycle 35: -0.4 V} -body {
    values [::waves::oxide $dir oxide_drain_35.dat drain 35] {start_excess_v}
} -match tight -result {-0.4}

test measure-20e {no gate column: start_excess_v fails and names the column} -body {
    ::waves::write [file join $dir oxide_nogate.dat] [dict create time [::waves::times] \
        v(drain) [::waves::constant 0.3]]
    values [file join $dir oxide_nogate.dat] {start_excess_v}
} -returnCodes error -match glob -result {*no column v(g)*}

test measure-20f {a run that stops in cycle 35: start_excess_v fails, never reads a part window} -body {
    ::waves::write [file join $dir oxide_short.dat] [dict create time [::waves::times {} 36] \
        v(drain) [::waves::constant 0.3 36] v(g) [::waves::constant 0.0 36]]
    values [file join $dir oxide_short.dat] {start_excess_v}
} -returnCodes error -match glob -result {*not cycles 31 to 40*}

# ---- the switch's peak current -----------------------------------------------------------------
# The drain rises to 1 V at sample 4 and rests at 0 from sample 8; the feed carries 16 mA. L_s
# draws -4 mA at sample 14 (switch on: 20 mA in the switch), -30 mA at sample 3 (drain high: the
# shunt capacitance's, left out) and -10 mA at sample 14 of cycle 30 (outside the window).
proc isw_file {path} {
    ::waves::write $path [dict create time [::waves::times] \
        v(drain) [::waves::trace {apply {{cycle} { ::waves::hump 1.0 0.0 }}}] \
        i(vpa)   [::waves::constant -0.016] \
        i(vls)   [::waves::trace {apply {{cycle} {
            if {$cycle == 30} { return {0 0 13 0 14 -0.010 15 0 20 0} }
            list 0 0 2 0 3 -0.030 4 0 13 0 14 -0.004 15 0 20 0
        }}}]]
    return $path
}

test measure-28a {isw_pk_ma by hand: 16 mA of feed less -4 mA of L_s while the drain rests, 20 mA; the off and early samples left out} -body {
    values [isw_file [file join $dir isw.dat]] {isw_pk_ma}
} -match tight -result {20.0}

test measure-28b {no L_s current column: isw_pk_ma fails and names it} -body {
    ::waves::write [file join $dir isw_nols.dat] [dict create time [::waves::times] \
        v(drain) [::waves::constant 0.3] i(vpa) [::waves::constant -0.016]]
    values [file join $dir isw_nols.dat] {isw_pk_ma}
} -returnCodes error -match glob -result {*no column i(vls)*}

test measure-28c {a drain that never falls under 10% of its peak fails, never reads 0} -body {
    ::waves::write [file join $dir isw_high.dat] [dict create time [::waves::times] \
        v(drain) [::waves::constant 0.3] i(vpa) [::waves::constant -0.016] i(vls) [::waves::constant 0.0]]
    values [file join $dir isw_high.dat] {isw_pk_ma}
} -returnCodes error -match glob -result {*never falls under 10% of its peak*}

# ---- band --------------------------------------------------------------------------------
test measure-21 {span of 1.0, 3.5 and 2.0 dBm, largest last and first: 2.5 dB both} -body {
    list [::alclass::measure::span_db {1.0 2.0 3.5}] [::alclass::measure::span_db {3.5 2.0 1.0}]
} -match tight -result {2.5 2.5}

test measure-22 {five band files of 1, 2.5, 3, 2 and 0.5 dBm at their own f0: span 2.5 dB} -body {
    file mkdir [file join $dir band]
    set pouts [lmap ghz {2.30 2.375 2.45 2.525 2.60} dbm {1.0 2.5 3.0 2.0 0.5} {
        lindex [values [::waves::band [file join $dir band] $ghz $dbm] {pout_dbm} f0 [expr {$ghz * 1e9}]] 0
    }]
    concat $pouts [::alclass::measure::span_db $pouts]
} -match tight -result {1.0 2.5 3.0 2.0 0.5 2.5}

# ---- settling ----------------------------------------------------------------------------
test measure-23 {amplitude 1 V growing 10 mV a cycle: mean 1.245 V over 21-30, 1.345 V over 31-40, 0.67106 dB} -body {
    values [::waves::growing $dir growing.dat] {settle_db}
} -match tight -result {0.671058658}

test measure-24 {steady 1 V out, turn-on drifting 2 mV a cycle: 8.8 % over 21-30, 10.8 % over 31-40, 2 points; 0 dB} -body {
    values [::waves::turn_on_drift $dir drift.dat] {settle_von_pct settle_db von_pct}
} -match tight -result {2.0 0.0 10.8}

# ---- operating point ---------------------------------------------------------------------
test measure-25 {VDD 2 uA and VPA 1.5 uA in the last row: 3.5 uA} -body {
    values [::waves::idle $dir idle.dat -2e-6 -1.5e-6] {i_ua}
} -match tight -result {3.5}

test measure-25b {a row of 40 and 30 uA, then 2 and 1.5 uA: the last row, 3.5 uA} -body {
    values [::waves::idle $dir idle_two.dat -2e-6 -1.5e-6 {-40e-6 -30e-6}] {i_ua}
} -match tight -result {3.5}

# ---- just past each limit ----------------------------------------------------------------
set limits [::alclass::spec::get [::alclass::spec::read [file join $::root design spec.tcl]] limits]
set measured {
    drain_eff        drain_eff_pct
    pae              pae_pct
    pout             pout_dbm
    flatness         span_db
    turn_on          von_pct
    peak_vds         vpk_v
    idle_current     i_ua
    input_vgs        vgs_in_v
    input_cap        cin_ff
    settled          settle_db
    settled_turn_on  settle_von_pct
    duty             duty_pct
    gate_oxide       vgox_v
    locked           lock_pct
    quiet            vd_pp_mv
}

# One percent past the limit, or 0.01 of its unit where one percent is less.
proc past {bound value} {
    set step [expr {max(0.01 * abs($value), 0.01)}]
    expr {$bound eq "min" ? $value - $step : $value + $step}
}

test measure-26 {the limits hold the sixteen rows that measure computes} -body {
    set rows {}
    foreach {row bound value} $limits {
        if {[dict exists $measured $row]} {
            lappend rows $row/$bound
        }
    }
    set rows
} -result {drain_eff/min pae/min pout/min flatness/max turn_on/max peak_vds/max idle_current/max input_vgs/max settled/max settled_turn_on/max input_cap/max duty/min duty/max gate_oxide/max locked/max quiet/max}

foreach {row bound value} $limits {
    if {![dict exists $measured $row]} {
        continue
    }
    set figure [dict get $measured $row]
    set x [past $bound $value]
    test measure-limit-$row-$bound "$row $bound $value: $figure designed at $x reads $x and fails" -body {
        set folder [file join $dir limit_$row\_$bound]
        file mkdir $folder
        lassign [::waves::limit_$figure $folder $x] path options
        if {$figure eq "span_db"} {
            set measured_value [::alclass::measure::span_db [lmap p $path ghz {2.30 2.375 2.45 2.525 2.60} {
                lindex [values $p {pout_dbm} f0 [expr {$ghz * 1e9}]] 0
            }]]
        } else {
            set measured_value [lindex [values $path [list $figure] {*}$options] 0]
        }
        list $measured_value [expr {$bound eq "min" ? $measured_value < $value : $measured_value > $value}]
    } -match tight -result [list $x 1]
}

# ---- a gate that does not switch ------------------------------------------------------------
# The threshold is 0.48 V, and a duty needs the gate 0.1 V past it both ways in every cycle.
test measure-56 {a gate resting at 0.42 to 0.55 V against a 0.48 V threshold: no duty, with its reason} -body {
    set r [figures [::waves::gate_band $dir resting.dat 0.42 0.55] {duty_pct} vth 0.48]
    list [dict keys [dict get $r values]] [dict get $r notes]
} -match glob -result {{} {{duty_pct: the gate does not pass the threshold 0.48 V by 0.1 V both ways in cycle 31 (0.42 to 0.55 V)*}}}

test measure-57 {0.11 V past the threshold both ways reads a duty: above 0.48 V from sample 9 to 19 of 20, 50 %} -body {
    values [::waves::gate_band $dir pass_011.dat 0.37 0.59] {duty_pct} vth 0.48
} -match tight -result {50}

test measure-58 {0.09 V under the threshold at the low side, then at the high side: no duty either way} -body {
    list [values [::waves::gate_band $dir low_009.dat 0.39 0.59] {duty_pct} vth 0.48] \
        [values [::waves::gate_band $dir high_009.dat 0.37 0.57] {duty_pct} vth 0.48]
} -result {none none}

test measure-59 {cycle 35 of ten swings 0.37 to 0.57 V, the others 0.37 to 0.59 V: no duty, naming cycle 35} -body {
    set r [figures [::waves::gate_band $dir one_short.dat 0.37 0.59 35 0.37 0.57] {duty_pct} vth 0.48]
    list [dict keys [dict get $r values]] [regexp {in cycle 35 \(0.37 to 0.57 V\)} [dict get $r notes]]
} -result {{} 1}

test measure-60 {duty from a file without a gate column, and from a missing file, fails} -body {
    list [catch {figures [file join $dir sine.dat] {duty_pct}} one] $one \
        [catch {figures [file join $dir no_gate.dat] {duty_pct}} two] $two
} -match glob -result {1 {measure: */sine.dat: no column v(g) *} 1 {measure: */no_gate.dat: cannot read the file}}

# ---- stability of the tuned gate and drain -------------------------------------------------
test measure-40 {a steady 1 V sine at the drain: lock 0 %, under 0.1 %} -body {
    set path [::waves::drain_peaks $dir steady_drain.dat {::waves::steady 1.0}]
    set lock [values $path {lock_pct}]
    list $lock [expr {$lock < 0.1}]
} -match tight -result {0 1}

test measure-41 {1 V at f0 and 5 mV at 0.9 f0: peaks 1 + 0.005 sin(2 pi (0.025 + 0.1 j)), lock 200 x 0.005 sin(81 deg) = 0.987688 %} -body {
    values [::waves::beat $dir beat.dat 1.0 0.005 0.9] {lock_pct}
} -match tight -result {0.9876883}

test measure-42 {peaks 1.02 V in cycle 33 and 0.99 V in cycle 38, the rest 1 V: 0.03 / 1.001 = 2.997003 %, then the other order} -body {
    set one [::waves::drain_peaks $dir peaks_up.dat {apply {{cycle} {
        expr {$cycle == 33 ? 1.02 : $cycle == 38 ? 0.99 : $cycle == 30 ? 1.3 : 1.0}
    }}}]
    set other [::waves::drain_peaks $dir peaks_down.dat {apply {{cycle} {
        expr {$cycle == 33 ? 0.99 : $cycle == 38 ? 1.02 : $cycle == 41 ? 1.3 : 1.0}
    }}}]
    concat [values $one {lock_pct}] [values $other {lock_pct}]
} -match tight -result {2.997003 2.997003}

test measure-43 {ringing that falls to 0.85 of itself each period from 0.7 V: 2 x 0.7 x 0.85^31 = 9.080604 mV} -body {
    values [::waves::quiet_ring $dir decaying.dat {apply {{n} { expr {0.7 * pow(0.85, $n)} }}}] {vd_pp_mv}
} -match tight -result {9.080604}

test measure-44 {ringing that grows 1 % a period from 0.7 V: 2 x 0.7 x 1.01^40 = 2084.409 mV} -body {
    values [::waves::quiet_ring $dir growing_ring.dat {apply {{n} { expr {0.7 * pow(1.01, $n)} }}}] {vd_pp_mv}
} -match tight -result {2084.409}

test measure-45 {a run that stops in cycle 39: lock_pct fails, never reads 9 cycles} -body {
    figures [::waves::drain_peaks $dir short_lock.dat {::waves::steady 1.0} 41] {lock_pct}
} -returnCodes error -match glob -result "measure: */short_lock.dat: the run covers * not cycles 31 to 40 *"

test measure-46 {a quiet run that stops 38 periods after the carrier: vd_pp_mv fails} -body {
    figures [::waves::quiet_ring $dir short_quiet.dat {::waves::steady 0.001} 45] {vd_pp_mv}
} -returnCodes error -match glob -result "measure: */short_quiet.dat: the run does not cover periods 31 to 40 after the carrier stops *"

test measure-47 {4 samples a period, under the 8 a per-cycle peak needs: lock_pct fails} -body {
    set saved $::waves::per_period
    set ::waves::per_period 4
    try {
        set path [::waves::drain_peaks $dir coarse.dat {::waves::steady 1.0}]
    } finally {
        set ::waves::per_period $saved
    }
    figures $path {lock_pct}
} -returnCodes error -match glob -result "measure: */coarse.dat: period 1 from * ns holds * samples, fewer than 8"

test measure-48 {lock_pct and vd_pp_mv from a file of time and v(out) fail, naming v(drain)} -body {
    list [catch {figures [file join $dir sine.dat] {lock_pct}} one] $one \
        [catch {figures [file join $dir sine.dat] {vd_pp_mv}} other] $other
} -match glob -result {1 {measure: */sine.dat: no column v(drain) *} 1 {measure: */sine.dat: no column v(drain) *}}

test measure-49 {VPA's current -16 mA by ngspice's sense: ivpa 16 mA} -body {
    values [::waves::supplies $dir ivpa.dat 1.0 1.2 -0.016 1.2 -0.005] {ivpa_ma}
} -match tight -result {16}

# ---- modes of an impedance sweep -------------------------------------------------------------
# Rounded to 4 significant digits for comparison: 1 MHz steps and a straight line between them
# read a lone tank's width to about 1e-5.
proc rounded_modes {result} {
    list [lmap mode [dict get $result modes] {
        lmap v [lrange $mode 0 1] {format %.4g $v}
    }] [dict get $result notes]
}

test measure-50 {one tank at 2.45 GHz of Q 20: its half-power width f/Q = 122.5 MHz reads Q 20} -body {
    rounded_modes [::alclass::measure::modes [::waves::tanks $dir tank.dat z_drain {{2.45e9 20 500}}] z_drain]
} -result {{{2.45e+09 20}} {}}

test measure-51 {tanks at 2 GHz Q 10 and 3 GHz Q 40, then with the Qs swapped: each found within 2.5 %} -body {
    set out {}
    foreach {name tanks} {one {{2.0e9 10 500} {3.0e9 40 500}} other {{2.0e9 40 500} {3.0e9 10 500}}} {
        set r [::alclass::measure::modes [::waves::tanks $dir tanks_$name.dat z_drain $tanks] z_drain]
        foreach mode [dict get $r modes] tank $tanks {
            lassign $mode f q
            lassign $tank fr qr
            lappend out [expr {abs($f / $fr - 1) < 0.025 && abs($q / $qr - 1) < 0.025}]
        }
    }
    set out
} -result {1 1 1 1}

test measure-52 {a tank at 5.99 GHz, whose upper half-power point lies past the 6 GHz sweep: a note, no mode} -body {
    rounded_modes [::alclass::measure::modes [::waves::tanks $dir edge.dat z_gate {{5.99e9 20 500}}] z_gate]
} -result {{} {{z_gate: the peak at 5.99 GHz has no half-power point above it in the sweep}}}

test measure-53 {a 20 ohm tank at 2.2 GHz on the flank of a 500 ohm one is no mode: it rises above its own peak first} -body {
    rounded_modes [::alclass::measure::modes [::waves::tanks $dir bump.dat z_drain {{2.45e9 10 500} {2.2e9 50 20}}] z_drain]
} -result {{{2.45e+09 10.03}} {}}

test measure-54 {a mode at f0 of Q 30 pi decays e^-1 in 30 periods: -8.685890 dB} -body {
    ::alclass::measure::mode_decay_db 2.45e9 [expr {30 * acos(-1)}] 2.45e9 30
} -match tight -result {-8.685890}

test measure-55 {a sweep without its column, one whose first column is not frequency, and a Q of 0 fail} -body {
    set tank [file join $dir tank.dat]
    list [catch {::alclass::measure::modes $tank z_gate} one] $one \
        [catch {::alclass::measure::modes [file join $dir sine.dat] v(out)} two] $two \
        [catch {::alclass::measure::mode_decay_db 2.45e9 0 2.45e9 30} three] $three
} -match glob -result {1 {measure: */tank.dat: no column z_gate *} 1 {measure: */sine.dat: the first column is not frequency *} 1 {measure: a mode's Q must be positive, not 0}}

# ---- a switch that never turns on --------------------------------------------------------
test measure-27 {gate up to 0.3 V under vth 0.4774 V: von 100 % with a note, no slope, no settle_von_pct and no duty, the other figures as by hand} -body {
    set result [figures [::waves::pa $dir dead.dat 0.3] \
        {pout_dbm drain_eff_pct pae_pct vpk_v von_pct slope_pct settle_db settle_von_pct vgs_in_v vgox_v h2_dbc duty_pct}]
    set found [dict get $result values]
    list [dict keys $found] [lmap name {von_pct pout_dbm drain_eff_pct pae_pct vpk_v vgs_in_v vgox_v h2_dbc} {
        format %.6g [dict get $found $name]
    }] [lsort -unique [lmap note [dict get $result notes] {lindex [split $note :] 0}]] \
        [string match "*no turn-on in cycles 31 to 40*" [dict get $result notes]]
} -result {{pout_dbm drain_eff_pct pae_pct vpk_v von_pct settle_db vgs_in_v vgox_v h2_dbc} {100 10 50 34.6154 1 1.2 1 -20} {duty_pct settle_von_pct slope_pct von_pct} 1}

test measure-27b {turn-ons only from cycle 31: settle_von_pct is left out with a note, not read as 100 points} -body {
    ::waves::switch_file $dir late_gate.dat {apply {{cycle} {
        if {$cycle < 1 || $cycle > 40} { return [::waves::quiet] }
        ::waves::hump 1.0 0.05
    }}} {apply {{cycle} {
        if {$cycle < 31} { return [::waves::quiet] }
        ::waves::gate 1.2 $cycle
    }}}
    set result [figures [file join $dir late_gate.dat] {von_pct settle_von_pct}]
    list [dict keys [dict get $result values]] [format %.6g [dict get $result values von_pct]] \
        [string match "*settle_von_pct: no turn-on in cycles 21 to 30*" [dict get $result notes]]
} -result {von_pct 5 1}

test measure-28 {lines: name = value lines, then the notes} -body {
    set out [::alclass::measure::lines [figures [file join $dir dead.dat] {vpk_v von_pct}]]
    list [lrange $out 0 1] [string match "note: von_pct: no turn-on in cycles 31 to 40*" [lindex $out 2]] [llength $out]
} -result {{{vpk_v = 1} {von_pct = 100}} 1 3}

# ---- errors ------------------------------------------------------------------------------
test measure-29 {an empty file fails, naming it} -body {
    figures [case empty.dat measure] {pout_dbm}
} -returnCodes error -match glob -result "measure: */empty.dat: the file is empty"

test measure-30 {a header and no rows fails} -body {
    figures [case header_only.dat measure] {pout_dbm}
} -returnCodes error -match glob -result "measure: */header_only.dat: the file holds a header and no rows"

test measure-31 {a row with nan fails, naming its line} -body {
    figures [case garbled.dat measure] {pout_dbm}
} -returnCodes error -match glob -result "measure: */garbled.dat: line 4 is not a row of 2 numbers: *nan"

test measure-32 {a row one number short fails, naming its line} -body {
    figures [case short_row.dat measure] {von_pct}
} -returnCodes error -match glob -result "measure: */short_row.dat: line 3 is not a row of 3 numbers: *"

test measure-33 {time falling at line 5 fails} -body {
    figures [case falling_time.dat measure] {pout_dbm}
} -returnCodes error -match glob -result "measure: */falling_time.dat: time does not rise at line 5"

test measure-34 {von from a file of time and v(out) fails, naming v(drain) and the file} -body {
    figures [file join $dir sine.dat] {von_pct}
} -returnCodes error -match glob -result "measure: */sine.dat: no column v(drain) (columns: time v(out))"

test measure-35 {a missing file fails, naming it} -body {
    figures [file join $dir absent.dat] {pout_dbm}
} -returnCodes error -match glob -result "measure: */absent.dat: cannot read the file"

test measure-36 {a carrier of 30 cycles fails for cycles 31 to 40} -body {
    figures [::waves::short $dir short.dat] {pout_dbm}
} -returnCodes error -match glob -result "measure: */short.dat: the run covers * not cycles 31 to 40 *"

test measure-37 {an unknown figure fails} -body {
    figures [file join $dir sine.dat] {pout_dbm gain_db}
} -returnCodes error -match glob -result "measure: no figure named gain_db *"

cleanupTests
