# ==========================================================================================
# bench_lib.tcl: the pa bench for variants of the driver
# ==========================================================================================

set root [file normalize [file join [file dirname [file normalize [info script]]] .. .. ..]]
lappend auto_path [file join $root tcl alclass]
foreach package {record spec device driver size measure spice step2 netlist} {
    package require alclass::$package
}

set f0      2.45e9
set base    [file join $root build driver_inv0_ref]
set spec    [::alclass::spec::read [file join $root design spec.tcl]]
set table   [::alclass::device::read [file join $root design device_lv_nmos.csv]]
set record  [::alclass::record::read [file join $root design classe_lv.design]]
set step2   [::alclass::step2::read_figures [file join $root design step2.txt]]
set jobs    0
if {[info exists ::env(JOBS)] && $::env(JOBS) ne ""} {
    set jobs $::env(JOBS)
}

# ---- points: name, corner, VDD, VPA scale, RFIN dBm, feed DC resistance ------------------------
set corners {
    tt       {tt typ typ 27}
    ff_hot   {ff bcs bcs 85}
    ff_cold  {ff bcs bcs -40}
    ss_hot   {ss wcs wcs 85}
}
set points {
    t108    tt       1.08  0.9  -10  1
    t120    tt       1.2   0.9  -10  1
    t132    tt       1.32  0.9  -10  1
    fh108   ff_hot   1.08  0.9  -10  1
    fh120   ff_hot   1.2   0.9  -10  1
    fh132   ff_hot   1.32  0.9  -10  1
    fc108   ff_cold  1.08  0.9  -10  1
    fc120   ff_cold  1.2   0.9  -10  1
    fc132   ff_cold  1.32  0.9  -10  1
    sh108   ss_hot   1.08  0.9  -10  1
    sh120   ss_hot   1.2   0.9  -10  1
    sh132   ss_hot   1.32  0.9  -10  1
}
set sweep [lmap {name corner vdd scale pin rdc} $points {set name}]

# ---- patches: devices removed, and device lines added before .ends classe_lv_drv ---------------
proc patch {text remove add} {
    set out {}
    foreach line [split $text \n] {
        if {[string range [lindex [split $line " "] 0] 1 end] in $remove} {
            continue
        }
        if {$line eq ".ends classe_lv_drv"} {
            lappend out {*}$add
        }
        lappend out $line
    }
    return [join $out \n]
}

# ---- driver supply groups: devices whose VDD terminal gets a 0 V source of its own -------------
set groups {
    enable  {Men_p}
    keeper  {Mk_p}
    inv0    {M0h Mpb}
    inv1    {M1h}
    inv2    {M2p}
    inv3    {M3p}
    bias    {Mrs Mfol}
    kick    {Mrp}
    ref     {Mq1 Mq2 Mq3 Mq4 Mq5 Mq6 Mq7}
}

# The driver's netlist with each group's VDD drain or source behind a 0 V source Vsp_GROUP.
proc split_supply {text groups} {
    set out {}
    foreach line [split $text \n] {
        set words [split $line " "]
        foreach {group names} $groups {
            if {[string range [lindex $words 0] 1 end] in $names} {
                foreach k {1 3} {
                    if {[lindex $words $k] eq "VDD"} {
                        lset words $k VDD_$group
                    }
                }
            }
        }
        lappend out [join $words " "]
    }
    set sources [join [lmap {group names} $groups {string cat "Vsp_$group VDD VDD_$group 0"}] \n]
    return [string map [list ".ends classe_lv_drv" "$sources\n.ends classe_lv_drv"] [join $out \n]]
}

# A column's mean in each carrier cycle 1 to 40, times scale, formatted.
proc by_cycle {data column scale format} {
    global f0
    lassign [::alclass::measure::window_in $data $f0 1 40] c0 c1
    set t [::alclass::measure::times $data]
    set y [::alclass::measure::column $data $column]
    set means {}
    for {set k 0} {$k < 40} {incr k} {
        set a [expr {$c0 + $k / $f0}]
        set b [expr {$a + 1 / $f0}]
        lassign [::alclass::measure::slice $t $y $a $b] ts ys
        lappend means [format $format [expr {$scale * [::alclass::measure::mean $ts $ys $a $b]}]]
    }
    return $means
}

# ---- a variant on the pa bench ------------------------------------------------------------------
# Returns name -> figures at the named points: the bench's figures, pvdd_mw, gl_pp_mv (GL's largest
# swing in a cycle of 31 to 40), ua_GROUP and uw_GROUP (each group's current and power over cycles
# 31 to 40), gl_by_cycle in V and ua_inv0_by_cycle, ua_ref_by_cycle in uA for cycles 1 to 40. A
# point whose name starts with q runs the quiet bench instead and gives vd_pp_mv only.
proc variant {label overrides wanted {remove {}} {add {}}} {
    global root base table record step2 corners points groups f0 jobs
    set rec [dict merge $record $overrides]
    set text [::alclass::driver::params_text $step2 [file join $root design step2.txt] $table $rec $f0]
    set text [::alclass::size::sized_params $text [file join $root design size.txt]]
    set folder [file join $base $label]
    lassign [::alclass::size::design_files [file join $folder files] $rec $text {}] params netlists
    set drv [lindex $netlists 1]
    set f [open $drv]
    set split [split_supply [patch [read $f] $remove $add] $groups]
    close $f
    set f [open $drv w]
    puts -nonewline $f $split
    close $f

    # decks with GL and every group's source saved
    set probes [concat v(gl) [lmap {group devices} $groups {string cat "i(v.xpa.xdrv.vsp_$group)"}]]
    set runs {}
    set chosen {}
    foreach {name corner vdd scale pin rdc} $points {
        if {$name ni $wanted} {
            continue
        }
        lassign [dict get $corners $corner] process res cap temp
        set point [dict create name $name corner $corner process $process res $res cap $cap temp $temp \
            vdd $vdd pa_scale $scale pin_dbm $pin feed_rdc_frac $rdc]
        set deck [::alclass::size::pa_deck $root $point $params $netlists]
        if {[string match q* $name]} {
            # the quiet bench after the pa deck's header
            set f [open [file join $root benches quiet.sp]]
            set bench [read $f]
            close $f
            set lines [split $deck \n]
            set last [lindex [lsearch -all -glob $lines {.include *}] end]
            set deck "[join [lrange $lines 0 $last] \n]\n[join [lrange [split $bench \n] 1 end] \n]"
            lappend runs [dict create name $name deck $deck names {}]
            lappend chosen $point
            continue
        }
        regsub {linearize ([^\n]*)} $deck "linearize \\1 $probes" deck
        regsub {wrdata pa.dat ([^\n]*)} $deck "wrdata pa.dat \\1 $probes" deck
        lappend runs [dict create name $name deck $deck names {}]
        lappend chosen $point
    }
    ::alclass::spice::run_all ihp-sg13g2 [file join $folder runs] $runs $jobs

    # figures
    set out {}
    foreach point $chosen {
        set name [dict get $point name]
        if {[string match q* $name]} {
            set r [::alclass::measure::figures [file join $folder runs $name quiet.dat] \
                [dict create f0 $f0 figures {vd_pp_mv}]]
            dict set out $name [dict get $r values]
            continue
        }
        set path [file join $folder runs $name pa.dat]
        set r [::alclass::measure::figures $path [dict create f0 $f0 rl 50 pin_dbm [dict get $point pin_dbm] \
            vth [::alclass::device::only $table [dict get $point corner] vth] columns {input v(xpa.xdrv.in0)} \
            figures {pout_dbm pae_pct von_pct vgox_v settle_db settle_von_pct duty_pct}]]
        set data [::alclass::measure::read $path]
        lassign [::alclass::measure::window_in $data $f0 31 40] t0 t1
        set values [dict get $r values]
        dict set values pvdd_mw [expr {1e3 * [::alclass::measure::supply_power $data \
            {vdd_v v(vdd) vdd_i i(vdd)} $t0 $t1 vdd_v vdd_i]}]
        set swings [lmap e [::alclass::measure::cycle_extremes $data v(gl) $f0 $t0 10] {
            expr {[lindex $e 1] - [lindex $e 0]}
        }]
        dict set values gl_pp_mv [expr {1e3 * [tcl::mathfunc::max {*}$swings]}]
        dict set values gl_by_cycle [by_cycle $data v(gl) 1 %.3f]
        foreach group {inv0 ref} {
            dict set values ua_${group}_by_cycle [by_cycle $data "i(v.xpa.xdrv.vsp_$group)" 1e6 %.1f]
        }
        set t [::alclass::measure::times $data]
        foreach {group devices} $groups {
            lassign [::alclass::measure::slice $t [::alclass::measure::column $data "i(v.xpa.xdrv.vsp_$group)"] \
                $t0 $t1] ts is
            set current [::alclass::measure::mean $ts $is $t0 $t1]
            dict set values ua_$group [expr {1e6 * $current}]
            dict set values uw_$group [expr {1e6 * [dict get $point vdd] * $current}]
        }
        dict set out $name $values
    }
    return $out
}

# One line of a run's figures.
proc line {label name v} {
    if {[string match q* $name]} {
        return [format "%-7s %-7s vd_pp_mv=%.4g" $label $name [dict get $v vd_pp_mv]]
    }
    set text [format "%-7s %-7s pvdd=%.3f gl_pp=%.0f" $label $name [dict get $v pvdd_mw] [dict get $v gl_pp_mv]]
    foreach key {pout_dbm pae_pct von_pct vgox_v settle_db settle_von_pct duty_pct} {
        append text [expr {[dict exists $v $key] ? [format " %s=%.4g" $key [dict get $v $key]] : " $key=none"}]
    }
    return $text
}
