# ==========================================================================================
# waves.tcl: wrdata files of waveforms worked by hand
# ==========================================================================================

namespace eval ::waves {

    # ---- the pa bench's timeline, in periods ---------------------------------------------
    variable idle        2
    variable cycles      40
    variable after       4

    # ---- carrier, load and sampling ------------------------------------------------------
    variable f0          2.45e9
    variable rl          50.0
    variable per_period  20
    variable vdd         1.2
}

# ---- writing -----------------------------------------------------------------------------
# Every waveform is straight between samples or a sine sampled on whole periods, so the
# trapezoid rule and linear interpolation of measure.tcl read it exactly.
proc ::waves::write {path columns} {
    set names [dict keys $columns]
    set lists [dict values $columns]
    set channel [open $path w]
    puts $channel [join $names " "]
    set n [llength [lindex $lists 0]]
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        foreach values $lists {
            append row [format " %.9e" [lindex $values $i]]
        }
        puts $channel $row
    }
    close $channel
    return $path
}

# sample times
proc ::waves::times {{f0 {}} {periods {}}} {
    variable idle
    variable cycles
    variable after
    variable per_period
    if {$f0 eq ""} {
        set f0 $::waves::f0
    }
    if {$periods eq ""} {
        set periods [expr {$idle + $cycles + $after}]
    }
    set out {}
    for {set sample 0} {$sample <= $periods * $per_period} {incr sample} {
        lappend out [expr {$sample / ($per_period * $f0)}]
    }
    return $out
}

# ---- shapes ------------------------------------------------------------------------------
# piecewise-linear value
proc ::waves::piecewise {points x} {
    set xa [lindex $points 0]
    set ya [lindex $points 1]
    foreach {xb yb} [lrange $points 2 end] {
        if {$x <= $xb} {
            return [expr {$ya + ($yb - $ya) * ($x - $xa) / double($xb - $xa)}]
        }
        set xa $xb
        set ya $yb
    }
    return $ya
}

# one value a sample
# The shape gets the cycle number, below 1 in the idle periods and above 40 after the carrier.
proc ::waves::trace {shape {periods {}}} {
    variable idle
    variable cycles
    variable after
    variable per_period
    if {$periods eq ""} {
        set periods [expr {$idle + $cycles + $after}]
    }
    set out {}
    set last {}
    for {set sample 0} {$sample <= $periods * $per_period} {incr sample} {
        set cycle [expr {$sample / $per_period - $idle + 1}]
        if {$cycle ne $last} {
            set points [{*}$shape $cycle]
            set last $cycle
        }
        lappend out [piecewise $points [expr {$sample % $per_period}]]
    }
    return $out
}

# carrier and second harmonic
proc ::waves::carrier {amplitude {second 0.0} {periods {}}} {
    variable idle
    variable cycles
    variable after
    variable per_period
    if {$periods eq ""} {
        set periods [expr {$idle + $cycles + $after}]
    }
    set pi [expr {acos(-1)}]
    set out {}
    for {set sample 0} {$sample <= $periods * $per_period} {incr sample} {
        set cycle [expr {$sample / $per_period - $idle + 1}]
        set phase [expr {2.0 * $pi * ($sample % $per_period) / $per_period}]
        if {$cycle < 1 || $cycle > $cycles} {
            lappend out 0.0
        } else {
            lappend out [expr {[{*}$amplitude $cycle] * sin($phase) + $second * sin(2.0 * $phase)}]
        }
    }
    return $out
}

proc ::waves::constant {value {periods {}}} {
    lmap t [times {} $periods] {expr {double($value)}}
}

# same every cycle
proc ::waves::steady {value cycle} {
    return $value
}

# flat zero
proc ::waves::quiet {} {
    return [list 0 0 $::waves::per_period 0]
}

# gate pulse
proc ::waves::pulse {height rise_at rise fall_at fall} {
    list 0 0 $rise_at 0 [expr {$rise_at + $rise}] $height \
        $fall_at $height [expr {$fall_at + $fall}] 0 $::waves::per_period 0
}

# drain flat through turn-on
proc ::waves::hump {peak von} {
    list 0 0 4 $peak 8 $von 10 $von 11 0 $::waves::per_period 0
}

# drain falling through turn-on
proc ::waves::ramp {peak v8 {end 10}} {
    list 0 0 4 $peak 8 $v8 $end 0 $::waves::per_period 0
}

# standard gate
proc ::waves::gate {height cycle} {
    if {$cycle < 1 || $cycle > $::waves::cycles} {
        return [quiet]
    }
    pulse $height 8 2 18 2
}

# ---- output and supplies -----------------------------------------------------------------
proc ::waves::sine {dir name amplitude {second 0.0}} {
    write [file join $dir $name] [dict create \
        time    [times] \
        v(out)  [carrier [list steady $amplitude] $second]]
}

# one band file
proc ::waves::band {dir ghz dbm} {
    variable rl
    set amplitude [expr {sqrt(2.0 * $rl * 1e-3 * pow(10.0, $dbm / 10.0))}]
    write [file join $dir band_$ghz.dat] [dict create \
        time    [times [expr {$ghz * 1e9}]] \
        v(out)  [carrier [list steady $amplitude]]]
}

# The carrier source's current, by ngspice's sense (into its + node, so negative while it charges
# RFIN): in every period a triangle of charge pin / (VDD f0) into RFIN over samples 1 to 3, and one
# of back times that charge out of RFIN over samples 11 to 13. A triangle two samples wide holds its
# height times T/20.
proc ::waves::rfin_current {pin back cycle} {
    variable per_period
    set height [expr {$per_period * $pin / $::waves::vdd}]
    list 0 0 1 0 2 [expr {-$height}] 3 0 11 0 12 [expr {$back * $height}] 13 0 $per_period 0
}

# DC supplies beside sine, and the carrier's current for Pin
proc ::waves::supplies {dir name amplitude vpa_v vpa_i vdd_v vdd_i {pin 1e-3} {back 0.5}} {
    write [file join $dir $name] [dict create \
        time    [times] \
        v(out)  [carrier [list steady $amplitude]] \
        v(vpa)  [constant $vpa_v] \
        i(vpa)  [constant $vpa_i] \
        v(vdd)  [constant $vdd_v] \
        i(vdd)  [constant $vdd_i] \
        i(vrf)  [trace [list ::waves::rfin_current $pin $back]]]
}

# operating point
proc ::waves::idle {dir name vdd_i vpa_i {earlier {}}} {
    set vdd_list {}
    set vpa_list {}
    if {[llength $earlier]} {
        lassign $earlier vdd_list vpa_list
    }
    set rows [expr {[llength $earlier] ? 2 : 1}]
    write [file join $dir $name] [dict create \
        v(vdd)  [lrepeat $rows $::waves::vdd] \
        i(vdd)  [concat $vdd_list $vdd_i] \
        v(vpa)  [lrepeat $rows 1.2] \
        i(vpa)  [concat $vpa_list $vpa_i]]
}

# thirty-cycle carrier
proc ::waves::short {dir name} {
    set periods [expr {$::waves::idle + 30}]
    write [file join $dir $name] [dict create \
        time    [times {} $periods] \
        v(out)  [carrier [list steady 1.0] 0.0 $periods]]
}

# ---- drain and gate ----------------------------------------------------------------------
proc ::waves::switch_file {dir name drain gate} {
    write [file join $dir $name] [dict create \
        time      [times] \
        v(drain)  [trace $drain] \
        v(g)      [trace $gate]]
}

# start-up peak
proc ::waves::peak_before {dir name} {
    switch_file $dir $name {apply {{cycle} {
        if {$cycle < 1 || $cycle > 40} { return [::waves::quiet] }
        ::waves::hump [expr {$cycle == 5 ? 1.4 : 1.0}] 0.05
    }}} {::waves::gate 1.2}
}

# peaks outside the carrier
proc ::waves::peak_outside {dir name} {
    switch_file $dir $name {apply {{cycle} {
        if {$cycle == 0} { return {0 0 10 1.6 20 0} }
        if {$cycle == 42} { return {0 0 10 1.8 20 0} }
        if {$cycle < 1 || $cycle > 40} { return [::waves::quiet] }
        ::waves::hump 1.0 0.05
    }}} {::waves::gate 1.2}
}

# drain falling while gate rises
proc ::waves::turn_on_edge {dir name} {
    switch_file $dir $name {apply {{cycle} {
        if {$cycle < 1 || $cycle > 40} { return [::waves::quiet] }
        ::waves::ramp 1.0 0.4
    }}} {::waves::gate 1.2}
}

# worst turn-on in one cycle
# Cycle 30 turns on at 0.3 V, just outside the window.
proc ::waves::turn_on_worst {dir name worst} {
    switch_file $dir $name [list apply {{worst cycle} {
        if {$cycle < 1 || $cycle > 40} { return [::waves::quiet] }
        if {$cycle == $worst} { return [::waves::hump 1.0 0.12] }
        if {$cycle == 30} { return [::waves::hump 1.0 0.3] }
        if {$cycle < 31} { return [::waves::hump 1.0 0.02] }
        ::waves::hump 1.0 [expr {0.02 + 0.005 * ($cycle - 31)}]
    }} $worst] {::waves::gate 1.2}
}

# one negative turn-on
proc ::waves::turn_on_below {dir name} {
    switch_file $dir $name {apply {{cycle} {
        if {$cycle < 1 || $cycle > 40} { return [::waves::quiet] }
        ::waves::hump 1.0 [expr {$cycle == 35 ? -0.15 : 0.1}]
    }}} {::waves::gate 1.2}
}

# drifting turn-on
proc ::waves::turn_on_drift {dir name} {
    write [file join $dir $name] [dict create \
        time      [times] \
        v(out)    [carrier {::waves::steady 1.0}] \
        v(drain)  [trace {apply {{cycle} {
            if {$cycle < 1 || $cycle > 40} { return [::waves::quiet] }
            ::waves::hump 1.0 [expr {0.03 + 0.002 * ($cycle - 1)}]
        }}}] \
        v(g)      [trace {::waves::gate 1.2}]]
}

# growing output
proc ::waves::growing {dir name} {
    write [file join $dir $name] [dict create \
        time    [times] \
        v(out)  [carrier {apply {{cycle} { expr {1.0 + 0.01 * ($cycle - 1)} }}}]]
}

# slowest rise in cycle 40
# Cycle 30 rises over 8 samples, just outside the window.
proc ::waves::edge_rise {dir name} {
    write [file join $dir $name] [dict create \
        time  [times] \
        v(g)  [trace {apply {{cycle} {
            if {$cycle < 1 || $cycle > 40} { return [::waves::quiet] }
            if {$cycle == 40} { return [::waves::pulse 1.2 6 4 16 3] }
            if {$cycle == 30} { return [::waves::pulse 1.2 1 8 16 3] }
            ::waves::pulse 1.2 8 2 16 3
        }}}]]
}

# slowest fall in cycle 31
# Cycle 30 falls over 8 samples, just outside the window.
proc ::waves::edge_fall {dir name} {
    write [file join $dir $name] [dict create \
        time  [times] \
        v(g)  [trace {apply {{cycle} {
            if {$cycle < 1 || $cycle > 40} { return [::waves::quiet] }
            if {$cycle == 31} { return [::waves::pulse 1.2 8 3 14 5] }
            if {$cycle == 30} { return [::waves::pulse 1.2 2 3 10 8] }
            ::waves::pulse 1.2 8 3 16 2
        }}}]]
}

# standard drive, with inv0's drain and gated rails probed in the driver and a steady drain
proc ::waves::drive {dir name} {
    write [file join $dir $name] [dict create \
        time         [times] \
        v(g)         [trace {::waves::gate 1.2}] \
        v(rfin)      [trace {::waves::gate 1.2}] \
        v(xdrv.x0)   [constant 0.0] \
        v(xdrv.h0)   [constant $::waves::vdd] \
        v(xdrv.f0)   [constant 0.0] \
        v(vdd)       [constant $::waves::vdd] \
        v(drain)     [constant 0.3]]
}

# RFIN against inv0's drain and gated rails
# The carrier swings 0 to 1.2 V, X0 opposite it, H0 at 1.2 V and F0 at 0 V, so every pair reads at
# most 1.2 V. In the second idle period the named rail strays by step: H0 falls to 1.2 - step V
# while RFIN is 1.2 V, or F0 rises to step V while RFIN is 0 V.
proc ::waves::input_rails {dir name rail step} {
    set off [list apply {{cycle} { list 0 1.2 8 1.2 10 0 18 0 20 1.2 }}]
    write [file join $dir $name] [dict create \
        time    [times] \
        v(rfin) [trace {apply {{cycle} { list 0 0 8 0 10 1.2 18 1.2 20 0 }}}] \
        v(x0)   [trace $off] \
        v(h0)   [trace [list apply {{rail step cycle} {
            if {$rail eq "h0" && $cycle == 0} { return [list 0 1.2 12 1.2 13 [expr {1.2 - $step}] 14 1.2 20 1.2] }
            list 0 1.2 20 1.2
        }} $rail $step]] \
        v(f0)   [trace [list apply {{rail step cycle} {
            if {$rail eq "f0" && $cycle == 0} { return [list 0 0 3 0 4 $step 5 0 20 0] }
            list 0 0 20 0
        }} $rail $step]]]
}

# gate or drain-gate stress
# The gate dips to -0.1 V under the 1.5 V drain peak, so drain - gate exceeds the drain.
proc ::waves::oxide {dir name side {at 12}} {
    switch_file $dir $name [list apply {{side at cycle} {
        if {$cycle < 1 || $cycle > 40} { return [::waves::quiet] }
        if {$side eq "drain" && $cycle == $at} { return [::waves::hump 1.5 0.05] }
        ::waves::hump 1.2 0.05
    }} $side $at] [list apply {{side at cycle} {
        if {$cycle == $at && $side eq "gate"} { return {0 0 8 0 10 1.45 12 1.2 18 1.2 20 0} }
        if {$cycle == $at} { return {0 0 2 0 4 -0.1 6 0 8 0 10 1.2 18 1.2 20 0} }
        ::waves::gate 1.2 $cycle
    }} $side $at]
}

# whole pa file
proc ::waves::pa {dir name gate_height} {
    write [file join $dir $name] [dict create \
        time      [times] \
        v(drain)  [trace {apply {{cycle} {
            if {$cycle < 1 || $cycle > 40} { return [::waves::quiet] }
            ::waves::ramp 1.0 0.8 9
        }}}] \
        v(g)      [trace [list ::waves::gate $gate_height]] \
        v(out)    [carrier {::waves::steady 1.0} 0.1] \
        v(rfin)   [trace {apply {{cycle} { list 0 0 8 0 10 1.2 18 1.2 20 0 }}}] \
        i(vrf)    [trace {::waves::rfin_current 1e-3 0.5}] \
        v(x0)     [trace {apply {{cycle} { list 0 1.2 8 1.2 10 0 18 0 20 1.2 }}}] \
        v(h0)     [constant $::waves::vdd] \
        v(f0)     [constant 0.0] \
        v(xpa.xdrv.x0) [trace {apply {{cycle} { list 0 1.2 8 1.2 10 0 18 0 20 1.2 }}}] \
        v(xpa.xdrv.h0) [constant $::waves::vdd] \
        v(xpa.xdrv.f0) [constant 0.0] \
        v(vpa)    [constant 1.25] \
        i(vpa)    [constant -0.016] \
        v(vdd)    [constant $::waves::vdd] \
        i(vdd)    [constant -0.005]]
}

# ---- just past a limit: {path options} ---------------------------------------------------
# drain efficiency
proc ::waves::limit_drain_eff_pct {dir target} {
    set current [expr {-1e-2 / ($target / 100.0) / 1.2}]
    list [supplies $dir drain_eff.dat 1.0 1.2 $current 1.2 0.0] {}
}

# power-added efficiency
proc ::waves::limit_pae_pct {dir target} {
    set total [expr {9e-3 / ($target / 100.0)}]
    set current [expr {-($total - 1.2e-3) / 1.2}]
    list [supplies $dir pae.dat 1.0 1.2 $current 1.2 -1e-3] {}
}

# RFIN's effective capacitance: the carrier's charge per cycle, target fF at VDD
proc ::waves::limit_cin_ff {dir target} {
    set pin [expr {$target * 1e-15 * $::waves::vdd * $::waves::vdd * $::waves::f0}]
    list [supplies $dir cin.dat 1.0 1.2 -0.016 1.2 -1e-3 $pin] {}
}

proc ::waves::limit_pout_dbm {dir target} {
    set amplitude [expr {sqrt(2.0 * $::waves::rl * 1e-3 * pow(10.0, $target / 10.0))}]
    list [sine $dir pout.dat $amplitude] {}
}

# five band files
proc ::waves::limit_span_db {dir target} {
    file mkdir [file join $dir flatness]
    set paths {}
    foreach ghz {2.30 2.375 2.45 2.525 2.60} dbm [list 0.0 -0.4 [expr {-$target}] -0.9 -0.2] {
        lappend paths [band [file join $dir flatness] $ghz $dbm]
    }
    list $paths {}
}

# turn-on voltage
proc ::waves::limit_von_pct {dir target} {
    list [switch_file $dir von.dat [list apply {{target cycle} {
        if {$cycle < 1 || $cycle > 40} { return [::waves::quiet] }
        ::waves::hump 1.0 [expr {$target / 100.0}]
    }} $target] {::waves::gate 1.2}] {}
}

proc ::waves::limit_vpk_v {dir target} {
    list [switch_file $dir vpk.dat [list apply {{target cycle} {
        if {$cycle < 1 || $cycle > 40} { return [::waves::quiet] }
        ::waves::hump $target 0.05
    }} $target] {::waves::gate 1.2}] {}
}

# idle current
proc ::waves::limit_i_ua {dir target} {
    list [idle $dir idle.dat -3e-6 [expr {-($target - 3.0) * 1e-6}]] {}
}

proc ::waves::limit_vgs_in_v {dir target} {
    list [input_rails $dir vgs_in.dat h0 $target] {}
}

# output step after cycle 30
proc ::waves::limit_settle_db {dir target} {
    list [write [file join $dir settle.dat] [dict create \
        time    [times] \
        v(out)  [carrier [list apply {{target cycle} {
            expr {$cycle <= 30 ? 1.0 : pow(10.0, $target / 20.0)}
        }} $target]]]] {}
}

# turn-on step after cycle 30
proc ::waves::limit_settle_von_pct {dir target} {
    list [write [file join $dir settle_von.dat] [dict create \
        time      [times] \
        v(out)    [carrier {::waves::steady 1.0}] \
        v(drain)  [trace [list apply {{target cycle} {
            if {$cycle < 1 || $cycle > 40} { return [::waves::quiet] }
            ::waves::hump 1.0 [expr {$cycle <= 30 ? 0.05 : 0.05 + $target / 100.0}]
        }} $target]] \
        v(g)      [trace {::waves::gate 1.2}]]] {}
}

# duty cycle
# The pulse stays on whole samples, so vth is chosen to give the duty: the gate is above it
# for width + 2 - vth / 0.3 samples of 20.
proc ::waves::limit_duty_pct {dir target} {
    set width [expr {$target < 50 ? 8 : 10}]
    set vth [expr {0.3 * ($width + 2 - $target / 5.0)}]
    write [file join $dir duty_[string map {. p} $target].dat] [dict create \
        time  [times] \
        v(g)  [trace [list apply {{width cycle} {
            if {$cycle < 1 || $cycle > 40} { return [::waves::quiet] }
            ::waves::pulse 1.2 8 2 [expr {8 + $width}] 2
        }} $width]]]
    list [file join $dir duty_[string map {. p} $target].dat] [list vth $vth]
}

# drain-gate stress
proc ::waves::limit_vgox_v {dir target} {
    list [switch_file $dir vgox.dat [list apply {{target cycle} {
        if {$cycle < 1 || $cycle > 40} { return [::waves::quiet] }
        ::waves::hump $target 0.05
    }} $target] {::waves::gate 1.2}] {}
}

# ---- per-cycle peaks and ringing -----------------------------------------------------------
# The drain's offset plus a sine whose amplitude is amplitude(cycle) through each period. The sine
# is zero at every period's ends and peaks on a sample, so a period's peak is offset + amplitude.
proc ::waves::rings {amplitude offset {periods {}}} {
    variable idle
    variable cycles
    variable after
    variable per_period
    if {$periods eq ""} {
        set periods [expr {$idle + $cycles + $after}]
    }
    set pi [expr {acos(-1)}]
    set out {}
    for {set sample 0} {$sample <= $periods * $per_period} {incr sample} {
        set cycle [expr {$sample / $per_period - $idle + 1}]
        set phase [expr {2.0 * $pi * ($sample % $per_period) / $per_period}]
        lappend out [expr {$offset + [{*}$amplitude $cycle] * sin($phase)}]
    }
    return $out
}

# drain peaks, one amplitude a cycle on the pa timeline
proc ::waves::drain_peaks {dir name amplitude {periods {}}} {
    write [file join $dir $name] [dict create \
        time      [times {} $periods] \
        v(drain)  [rings $amplitude 0.0 $periods]]
}

# two tones beating
# ratio is the second tone's frequency over f0; both start at the carrier's start.
proc ::waves::beat {dir name first second ratio} {
    variable idle
    set pi [expr {acos(-1)}]
    set t [times]
    set start [expr {$idle / $::waves::f0}]
    set omega [expr {2.0 * $pi * $::waves::f0}]
    write [file join $dir $name] [dict create \
        time      $t \
        v(drain)  [lmap ti $t {
            set s [expr {$ti - $start}]
            expr {$first * sin($omega * $s) + $second * sin($ratio * $omega * $s)}
        }]]
}

# quiet bench: 5 carrier cycles of 0.7 V at the drain, then ringing
# ring(n) is the amplitude in period n after the carrier stops; the drain rests at 0.45 V.
proc ::waves::quiet_ring {dir name ring {periods 47}} {
    write [file join $dir $name] [dict create \
        time      [times {} $periods] \
        v(drain)  [rings [list apply {{ring cycle} {
            if {$cycle < 1} { return 0.0 }
            if {$cycle <= 5} { return 0.7 }
            {*}$ring [expr {$cycle - 5}]
        }} $ring] 0.45 $periods]]
}

# per-cycle peaks 1 +- target / 200 in cycles 33 and 36
proc ::waves::limit_lock_pct {dir target} {
    list [drain_peaks $dir lock.dat [list apply {{target cycle} {
        if {$cycle < 1 || $cycle > 40} { return 0.0 }
        if {$cycle == 33} { return [expr {1.0 + $target / 200.0}] }
        if {$cycle == 36} { return [expr {1.0 - $target / 200.0}] }
        return 1.0
    }} $target]] {}
}

# ringing of target mV peak to peak after the carrier stops
proc ::waves::limit_vd_pp_mv {dir target} {
    list [quiet_ring $dir quiet.dat [list apply {{target n} { expr {$target / 2000.0} }} $target]] {}
}

# ---- ac sweeps ------------------------------------------------------------------------------
# abs(Z) of parallel RLC tanks in series, each {f_hz q r}: Z = r / (1 + j q (f / f_hz - f_hz / f)),
# whose half-power width is f_hz / q exactly. 1 to 6 GHz in 1 MHz steps, as the modes bench sweeps.
proc ::waves::tanks {dir name column tanks {start 1e9} {stop 6e9} {step 1e6}} {
    set freq {}
    set mag {}
    set count [expr {int(round(($stop - $start) / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set f [expr {$start + $i * $step}]
        set re 0.0
        set im 0.0
        foreach tank $tanks {
            lassign $tank fr q r
            set x [expr {$q * ($f / $fr - $fr / $f)}]
            set re [expr {$re + $r / (1.0 + $x * $x)}]
            set im [expr {$im - $r * $x / (1.0 + $x * $x)}]
        }
        lappend freq $f
        lappend mag [expr {hypot($re, $im)}]
    }
    write [file join $dir $name] [dict create frequency $freq $column $mag]
}

# ---- a gate between two levels ----------------------------------------------------------------
# Low until sample 8, high from 10 to 18, straight between; from cycle 1 to 40. In cycle `odd` the
# levels are odd_low and odd_high instead.
proc ::waves::gate_band {dir name low high {odd 0} {odd_low {}} {odd_high {}}} {
    write [file join $dir $name] [dict create \
        time  [times] \
        v(g)  [trace [list apply {{low high odd odd_low odd_high cycle} {
            if {$cycle < 1 || $cycle > 40} { return [list 0 $low 20 $low] }
            if {$cycle == $odd} {
                set low $odd_low
                set high $odd_high
            }
            list 0 $low 8 $low 10 $high 18 $high 20 $low
        }} $low $high $odd $odd_low $odd_high]]]
}
