# ==========================================================================================
# step2.test: Step 2, its cap, the supply from k_pk and its second checks
# ==========================================================================================
source [file join [file dirname [info script]] common.tcl]
package require alclass::measure
package require alclass::step2
set dir [scratch step2]

set spec   [::alclass::spec::read [file join $::root design spec.tcl]]
set rec    [::alclass::record::read [file join $::root design classe_lv.design]]
set table  [::alclass::device::read [file join $::root design device_lv_nmos.csv]]
set s1path [file join $::root design step1.txt]
set step1  [dict create path $s1path figures [::alclass::step2::read_figures $s1path]]
set s2path [file join $::root design step2.txt]
set s2     [::alclass::step2::read_figures $s2path]

# The committed final network at tt and the chosen supply, as run parameters.
proc final_params {} {
    set p [::alclass::step2::base_params ihp-sg13g2 $::spec $::table $::rec $::step1]
    set p [::alclass::step2::apply_x $p [lmap key {final_l_series_nh final_c_shunt_pf} {
        dict get $::s2 $key
    }]]
    dict set p c_par [expr {[dict get $::s2 final_c_par_pf] * 1e-12}]
    dict set p vpa [dict get $::s2 vpa_v]
    return $p
}

# One run of a Step 2 deck with its text changed by map; returns the run's log and folder.
proc check_run {name p map} {
    set deck [string map $map [::alclass::step2::deck $::root $p]]
    ::alclass::spice::run_all ihp-sg13g2 $::dir [list [dict create name $name deck $deck names {}]]
    list [read_file [file join $::dir $name ngspice.out]] [file join $::dir $name]
}

# The value of a `name = value` line that ngspice printed.
proc printed {log name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $log -> value]} {
        error "no line '$name = ...' in the log"
    }
    return $value
}

proc within {value target tolerance} {
    expr {abs($value - $target) <= $tolerance * abs($target)}
}

# A device table of cds_ac points v -> c at corner tt, as ::alclass::device::read gives it.
proc cds_table {points} {
    set t [dict create _path cases]
    foreach {v c} $points {
        dict set t [list tt cds_ac [::alclass::device::norm 0] [::alclass::device::norm $v]] $c
    }
    return $t
}

# ---- the evaluation cap ------------------------------------------------------------------
# What a command writes on stderr, taken by a channel transform while it runs.
namespace eval capture {
    variable text ""
}
proc capture::handler {cmd chan args} {
    switch -- $cmd {
        initialize {return {initialize finalize write}}
        write {
            append ::capture::text [lindex $args 0]
            return ""
        }
    }
}
proc stderr_of {script} {
    set ::capture::text ""
    chan push stderr ::capture::handler
    try {
        uplevel 1 $script
    } finally {
        chan pop stderr
    }
    return $::capture::text
}

test step2-0 {a progress line every 50 evaluations of the whole Step 2, with the cap and the best objective} -body {
    set ::alclass::step2::best [dict create score 0.00123]
    lmap {label before count} {tune 0 49 tune 0 50 retune 20 30 retune 20 31} {
        set ::alclass::step2::progress [dict create label $label offset $before cap 1000]
        set ::alclass::step2::evaluations $count
        string trim [stderr_of ::alclass::step2::report_progress]
    }
} -result {{} {step2: tune: 50 of 1000 evaluations, best objective 0.00123} {step2: retune: 50 of 1000 evaluations, best objective 0.00123} {}}

test step2-1 {a cap of 6 evaluations stops the optimiser after 6; Step 2 then stops, untuned, and says so} -body {
    set p [::alclass::step2::base_params ihp-sg13g2 $spec $table $rec $step1]
    set r [::alclass::step2::optimise ihp-sg13g2 $::root [file join $dir capped] $p \
        [::alclass::step2::x_of $p] 6]
    set status [catch {::alclass::step2::compute ihp-sg13g2 $::root [file join $dir capped2] \
        $spec $table $rec $step1 6} msg]
    list [dict get $r status] [dict get $r evaluations] $status $msg
} -match glob -result {cap 6 1 {step2: the tuning at Step 1's supply did not reach zero-voltage switching: best objective * over 0.0002 after 6 evaluations and 0 restarts (von *}}

# A stand-in for the simulations: figures from a formula of L_s and Csh, so that the search's
# restarts and its acceptance are tested without ngspice. The formula is read from ::surface.
proc fake_simulate {kit root base runs} {
    set out [dict create]
    dict for {name p} $runs {
        set x [expr {[dict get $p l_series] * 1e9}]
        set y [expr {[dict get $p c_shunt] * 1e12}]
        lassign [apply $::surface $x $y] von slope
        dict set out $name [dict create values [dict create von_pct $von slope_pct $slope vpk_v 1.0 \
            pout_dbm 0 drain_eff_pct 50]]
    }
    return $out
}

proc with_fake_simulate {script} {
    rename ::alclass::step2::simulate ::alclass::step2::real_simulate
    rename fake_simulate ::alclass::step2::simulate
    try {
        uplevel 1 $script
    } finally {
        rename ::alclass::step2::simulate fake_simulate
        rename ::alclass::step2::real_simulate ::alclass::step2::simulate
    }
}

test step2-1b {a search that stalls above the bound starts again from its best point, at most 4 times, then Step 2 stops} -body {
    # no zero: the least objective is (5%)^2 = 2.5e-3, over the bound of 2e-4
    set ::surface {{x y} {list [expr {5.0 + 10.0 * ($x - 5.0) ** 2}] [expr {10.0 * ($y - 0.6) ** 2}]}}
    with_fake_simulate {
        set r [::alclass::step2::optimise nokit $::root $dir {l_series 5e-9 c_shunt 0.5e-12} {4.0 0.5} 1000]
    }
    list [dict get $r restarts] [dict get $r status] [catch {::alclass::step2::accept $r "the test"} msg] \
        [string range $msg 0 [string first " after" $msg]-1]
} -result {4 converged 1 {step2: the test did not reach zero-voltage switching: best objective 0.0025 over 0.0002}}

test step2-1c {a search that reaches the goal neither starts again nor stops Step 2} -body {
    set ::surface {{x y} {list [expr {10.0 * abs($x - 5.0)}] [expr {10.0 * abs($y - 0.6)}]}}
    with_fake_simulate {
        set r [::alclass::step2::optimise nokit $::root $dir {l_series 5e-9 c_shunt 0.5e-12} {4.0 0.5} 1000]
    }
    list [dict get $r restarts] [dict get $r status] [::alclass::step2::accept $r "the test"]
} -result {0 goal {}}

test step2-1d {the acceptance bound: an objective just over 2e-4 stops Step 2, one just under passes} -body {
    lmap score {2.01e-4 1.99e-4} {
        catch {::alclass::step2::accept [dict create score $score evaluations 9 restarts 1 x {5 0.6} \
            figures {von_pct 1.0 slope_pct 1.0}] "the test"}
    }
} -result {1 0}

test step2-2 {the committed run stays under the cap of 1,000 evaluations, both tunings counted} -body {
    list [expr {[dict get $s2 total_evaluations] <= 1000}] [dict get $s2 max_evaluations] \
        [expr {[dict get $s2 total_evaluations] == [dict get $s2 evaluations] + [dict get $s2 final_evaluations]}]
} -result {1 1000 1}

# ---- the committed record ---------------------------------------------------------------
test step2-3 {design/step2.txt: turn-on voltage and slope under 1% of the peak, k_pk and VPA recorded} -body {
    list [expr {[dict get $s2 final_von_pct] <= 1.0}] [expr {[dict get $s2 final_slope_pct] <= 1.0}] \
        [expr {[dict get $s2 von_pct] <= 1.0}] [dict exists $s2 k_pk] [dict exists $s2 vpa_v] \
        [expr {[dict get $s2 final_peak_at_pa_scale_max_v] <= [dict get $s2 final_peak_limit_v]}]
} -result {1 1 1 1 1 1}

test step2-4 {VPA of the record is floor_10mV(1.425 / (1.1 k_pk)) by hand} -body {
    set k [dict get $s2 k_pk]
    set v [expr {floor(1.425 / (1.1 * $k) * 100.0 + 1e-9) / 100.0}]
    list [format %.2f $v] [format %.2f [dict get $s2 vpa_v]]
} -match glob -result {0.* 0.*} -cleanup {
    if {[format %.2f $v] ne [format %.2f [dict get $s2 vpa_v]]} {
        error "VPA $v by hand against [dict get $s2 vpa_v] in the record"
    }
}

# ---- the drain capacitance ---------------------------------------------------------------
test step2-5 {device and wiring over C_s: refused, naming the current rule of the straps} -body {
    set heavy [::alclass::record::read [case heavy_wiring.design]]
    ::alclass::step2::base_params ihp-sg13g2 $spec $table $heavy $step1
} -returnCodes error -match glob -result {step2: the switch's C_ds * pF and the drain wiring 0.4 pF exceed C_s 0.393 pF of R_opt: narrow the drain straps as far as SG13G2 Process Specification, Rev. 1.2, section 2.15, Maximum Current Densities: JMAXM3, 2 mA/um * allows for the peak current 21.54 mA (11 um)}

test step2-6 {the quadratic C_ds of the committed table misses no point by more than 0.5%} -body {
    lmap corner {tt ff_hot ff_cold ss_hot} {
        expr {[lindex [::alclass::step2::cds_fit $table $corner 50] 1] < 0.005}
    }
} -result {1 1 1 1}

# A quadratic with one point raised: the largest miss is linear in the rise, so the rise that
# misses by exactly 1% is found from a rise of 1% and then set just past and just short of it.
test step2-7 {a C_ds table that a quadratic misses by just over 1% is refused, just under 1% passes} -body {
    set base {}
    foreach v {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0} {
        lappend base $v [expr {3.0 - 0.7 * $v + 0.1 * $v * $v}]
    }
    proc raised {base rise} {
        set out {}
        foreach {v c} $base {
            lappend out $v [expr {$v == 0.5 ? $c * (1.0 + $rise) : $c}]
        }
        cds_table $out
    }
    set unit [lindex [::alclass::step2::cds_fit [raised $base 0.01] tt 1] 1]
    set under [lindex [::alclass::step2::cds_fit [raised $base [expr {0.01 * 0.0099 / $unit}]] tt 1] 1]
    set over [catch {::alclass::step2::cds_fit [raised $base [expr {0.01 * 0.0101 / $unit}]] tt 1} msg]
    list [expr {$under < 0.01}] $over [string match "*misses cds_ac at corner tt by 1.0*%, over 1%" $msg]
} -result {1 1 1}

test step2-8 {a corner with fewer than four C_ds points is refused} -body {
    ::alclass::step2::cds_fit [cds_table {0 3.0 0.5 2.8 1.0 2.6}] tt 1
} -returnCodes error -result {step2: device table cases: fewer than four cds_ac points at corner tt}

# ---- the kit's capacitor corners ---------------------------------------------------------
test step2-9 {the capacitor factors come from the kit: typ 1.0, bcs 0.9, wcs 1.1} -body {
    lmap cap {typ bcs wcs} {::alclass::step2::cap_factor ihp-sg13g2 $cap}
} -result {1.0 0.9 1.1}

test step2-10 {an unknown capacitor corner and the kit nokit are refused} -body {
    list [catch {::alclass::step2::cap_factor ihp-sg13g2 fast} m1] $m1 \
        [catch {::alclass::step2::cap_factor nokit typ} m2] $m2
} -match glob -result {1 {step2: */cornerCAP.lib: no cap_cpara in section cap_fast} 1 {kit 'nokit' is not supported*}}

# ---- k_pk and the supply -----------------------------------------------------------------
test step2-11 {the largest k_pk is found with the largest first and with it last} -body {
    list [::alclass::step2::largest {tt {3.5 1.2} ff_cold {3.7 1.3} ss_hot {3.6 1.25}}] \
        [::alclass::step2::largest {ff_cold {3.7 1.3} tt {3.5 1.2} ss_hot {3.6 1.25}}] \
        [::alclass::step2::largest {tt {3.5 1.2} ss_hot {3.6 1.25} ff_cold {3.7 1.3}}]
} -result {{ff_cold 3.7000} {ff_cold 3.7000} {ff_cold 3.7000}}

test step2-12 {k_pk is rounded up, never down, to four decimals} -body {
    list [::alclass::step2::largest {tt {3.70121 1}}] [::alclass::step2::largest {tt {3.7012 1}}]
} -result {{tt 3.7013} {tt 3.7012}}

# 1.425 / (1.1 x 3.70130) = 0.350000 V: k_pk 3.7012 keeps 0.35 V, 3.70131 is rounded up to 3.7014 and
# gives 0.34 V.
test step2-13 {a k_pk just past the 10 mV boundary of 0.35 V lowers VPA to 0.34 V} -body {
    lmap raw {3.7012 3.70131} {
        dict get [::alclass::supply::choose $spec [lindex [::alclass::step2::largest [list tt [list $raw 1]]] 1]] vpa_v
    }
} -result {0.35 0.34}

test step2-14 {a k_pk that is no number is refused} -body {
    ::alclass::step2::largest {tt {nan 1}}
} -returnCodes error -result {step2: k_pk 'nan' of corner tt is not a number}

# ---- the Step 1 record ------------------------------------------------------------------
test step2-15 {a missing, garbled or repeated Step 1 record fails, naming the file} -body {
    set garbled [write_file [file join $dir garbled.txt] "vpa_v = 0.36\nr_opt_ohm = 30.3 ohm\n"]
    set twice [write_file [file join $dir twice.txt] "vpa_v = 0.36\nvpa_v = 0.37\n"]
    list [catch {::alclass::step2::read_figures [file join $dir none.txt]} m1] $m1 \
        [catch {::alclass::step2::read_figures $garbled} m2] $m2 \
        [catch {::alclass::step2::read_figures $twice} m3] $m3
} -match glob -result {1 {step2: */none.txt: cannot read the file} 1 {step2: */garbled.txt, line 2: not a `name = number` line: r_opt_ohm = 30.3 ohm} 1 {step2: */twice.txt, line 2: vpa_v given twice}}

test step2-16 {a Step 1 record without C_s fails, naming the figure} -body {
    set short [write_file [file join $dir short.txt] "vpa_v = 0.36\n"]
    ::alclass::step2::base_params ihp-sg13g2 $spec $table $rec \
        [dict create path $short figures [::alclass::step2::read_figures $short]]
} -returnCodes error -match glob -result {step2: */short.txt: no figure cs_pf}

# ---- second checks --------------------------------------------------------------------------
# ngspice's fourier analyses the last period of the run, so this run stops at the end of cycle
# 40 and the one-bin DFT is taken over the last period of the file.
test step2-17 {pout by the one-bin DFT against ngspice's fourier, cycle 40 of the final network} -body {
    set p [final_params]
    set period [dict get $p period]
    set stop [format %.6g [expr {42 * $period}]]
    set deck [::alclass::step2::deck $::root $p]
    regexp -line {^tran (\S+) (\S+) 0 (\S+)$} $deck -> step full tmax
    lassign [check_run fourier $p [list "tran $step $full 0 $tmax" "tran $step $stop 0 $tmax" \
        "set wr_singlescale" "fourier [format %.6g [expr {1.0 / $period}]] v(out)\nset wr_singlescale"]] log folder
    if {![regexp -line {^\s*1\s+\S+\s+(\S+)\s+\S+} $log -> magnitude]} {
        error "no first harmonic in ngspice's fourier table"
    }
    set data [::alclass::measure::read [file join $folder step2.dat]]
    set t [::alclass::measure::times $data]
    set amplitude [::alclass::measure::amplitude $t [::alclass::measure::column $data v(out)] \
        [expr {1.0 / $period}] [expr {[lindex $t end] - $period}] [lindex $t end]]
    set pw [expr {$amplitude * $amplitude / 100.0}]
    set pf [expr {$magnitude * $magnitude / 100.0}]
    puts "step2-17: DFT [format %.5g [expr {$pw * 1e3}]] mW, fourier [format %.5g [expr {$pf * 1e3}]] mW"
    within $pw $pf 0.01
} -result 1

test step2-18 {drain efficiency against an energy balance of the load, the switch and the inductor resistances} -body {
    set p [final_params]
    set period [dict get $p period]
    set t0 [format %.6g [expr {32 * $period}]]
    set t1 [format %.6g [expr {42 * $period}]]
    set omega [expr {2.0 * acos(-1) / $period}]
    set r_series [expr {$omega * [dict get $p l_series] / 15.0}]
    set r_feed [expr {$omega * [dict get $p l_feed] / 15.0}]
    set lets [join [list \
        "let p_load = v(out) * v(out) / [dict get $p r_load]" \
        "let p_switch = v(drain) * i(vsense)" \
        "let p_series = i(l.xls.lmain) * i(l.xls.lmain) * $r_series" \
        "let p_feed = i(l.xfeed.lmain) * i(l.xfeed.lmain) * $r_feed" \
        "let p_supply = -v(vpa) * i(vpa)"] \n]
    foreach name {p_load p_switch p_series p_feed p_supply} {
        append lets "\nmeas tran m_$name avg $name from=$t0 to=$t1\nprint m_$name"
    }
    lassign [check_run balance $p [list "sw drain 0 g 0 switch_1ohm" "vsense drain sw_in 0\nsw sw_in 0 g 0 switch_1ohm" \
        "set wr_singlescale" "$lets\nset wr_singlescale"]] log folder
    set losses 0.0
    foreach name {p_load p_switch p_series p_feed} {
        set losses [expr {$losses + [printed $log m_$name]}]
    }
    set supply [printed $log m_p_supply]
    set r [::alclass::measure::figures [file join $folder step2.dat] [dict create f0 [expr {1.0 / $period}] \
        rl 50 vth 0.5 figures {pout_dbm drain_eff_pct}]]
    set pout [expr {1e-3 * pow(10.0, [dict get $r values pout_dbm] / 10.0)}]
    set balance [expr {100.0 * $pout / $losses}]
    puts "step2-18: supply [format %.5g [expr {$supply * 1e3}]] mW, load + switch + inductors\
[format %.5g [expr {$losses * 1e3}]] mW; drain efficiency [format %.4g [dict get $r values drain_eff_pct]]%,\
by the balance [format %.4g $balance]%"
    list [within $losses $supply 0.01] [within [dict get $r values drain_eff_pct] $balance 0.01]
} -result {1 1}

test step2-19 {vpk from the linearised file against ngspice's maximum of the raw waveform} -body {
    set p [final_params]
    set period [dict get $p period]
    set meas "meas tran raw_max max v(drain) from=[format %.6g [expr {2 * $period}]] to=[format %.6g [expr {42 * $period}]]\nprint raw_max"
    lassign [check_run peak $p [list "set wr_singlescale" "$meas\nset wr_singlescale"]] log folder
    set r [::alclass::measure::figures [file join $folder step2.dat] [dict create f0 [expr {1.0 / $period}] \
        rl 50 vth 0.5 figures {vpk_v}]]
    set raw [printed $log raw_max]
    puts "step2-19: vpk [dict get $r values vpk_v] V, raw maximum $raw V"
    within [dict get $r values vpk_v] $raw 0.005
} -result 1

# The time step of the Step 2 deck (3 ps) against a run at 1 ps: the rule of doc/ci-budget.md.
test step2-20 {the final network at the 3 ps step agrees with a 1 ps run} -body {
    set p [final_params]
    set out {}
    foreach step {3e-12 1e-12} {
        set deck [::alclass::step2::deck $::root $p]
        regexp -line {^tran (\S+) (\S+) 0 (\S+)$} $deck -> old full tmax
        lassign [check_run step_$step $p [list "tran $old $full 0 $tmax" "tran $step $full 0 $step"]] log folder
        set r [::alclass::measure::figures [file join $folder step2.dat] [dict create f0 [expr {1.0 / [dict get $p period]}] \
            rl 50 vth 0.5 figures {von_pct vpk_v pout_dbm drain_eff_pct}]]
        lappend out [dict get $r values]
    }
    lassign $out coarse fine
    puts "step2-20: 3 ps $coarse\n          1 ps $fine"
    list [expr {abs([dict get $coarse von_pct] - [dict get $fine von_pct]) <= 1.0}] \
        [within [dict get $coarse vpk_v] [dict get $fine vpk_v] 0.01] \
        [expr {abs([dict get $coarse pout_dbm] - [dict get $fine pout_dbm]) <= 0.043}] \
        [within [dict get $coarse drain_eff_pct] [dict get $fine drain_eff_pct] 0.01]
} -result {1 1 1 1}

cleanupTests
