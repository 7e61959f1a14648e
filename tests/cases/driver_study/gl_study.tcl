#!/usr/bin/env tclsh
# ==========================================================================================
# gl_study.tcl: the gate bias node's decoupling, damping and start
# ==========================================================================================

set root [file normalize [file join [file dirname [file normalize [info script]]] .. .. ..]]
lappend auto_path [file join $root tcl alclass]
foreach package {record spec device driver size measure spice step2 netlist} {
    package require alclass::$package
}

set f0      2.45e9
set base    [file join $root build driver_gl]
set spec    [::alclass::spec::read [file join $root design spec.tcl]]
set table   [::alclass::device::read [file join $root design device_lv_nmos.csv]]
set record  [::alclass::record::read [file join $root design classe_lv.design]]
set step2   [::alclass::step2::read_figures [file join $root design step2.txt]]

# The study's labels describe the driver of commit 6ec87d4; a later record holds Cr, Mrp and Mrn
# itself, which the kick below would add twice.
if {[dict exists $record drv_cr_w_um]} {
    error "gl_study: [dict get $record _path] holds GL's start charge (drv_cr_w_um); this study runs on a checkout of commit 6ec87d4"
}

# ---- points: name, corner, VDD, VPA scale, RFIN dBm, feed DC resistance ------------------------
set corners {
    tt       {tt typ typ 27}
    ff_hot   {ff bcs bcs 85}
    ff_cold  {ff bcs bcs -40}
    ss_hot   {ss wcs wcs 85}
}
set points {
    ff132   ff_hot   1.32  0.9  -10  1
    ff132f  ff_hot   1.32  1.1    0  0
    fc132f  ff_cold  1.32  1.1    0  0
    ss108   ss_hot   1.08  0.9  -10  1
    ss132   ss_hot   1.32  0.9  -10  1
    tt120   tt       1.2   1.0  -10  1
    qtt     tt       1.32  1.1    0  0
    qff     ff_hot   1.32  1.1    0  0
    qfc     ff_cold  1.32  1.1    0  0
    qss     ss_hot   1.32  1.1    0  0
}

# ---- a candidate: GL's start from a charge-shared kick --------------------------------------------
# Not in the driver: the study adds Cr, precharged to VDD by Mrp while EN is low and shared onto GL
# by Mrn when EN rises, so that GL starts near its bias and the follower only trims it. Cr's side and
# Mrn's fingers are the label's; Mrp has two.
proc kick {text side fingers} {
    set devices [join [list \
        "XMrp RK EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2" \
        "XMrn RK EN GL VSS sg13_lv_nmos w=[expr {0.5 * $fingers}]u l=0.13u ng=$fingers" \
        "XCr RK VSS cap_cmim w=${side}u l=${side}u"] \n]
    return [string map [list ".ends classe_lv_drv" "$devices\n.ends classe_lv_drv"] $text]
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

# Runs the pa bench for a variant of the record at the named points; returns name -> figures,
# with the VDD power, GL's largest swing in a cycle of 31 to 40, GL's mean in every carrier cycle
# and the VDD power of each group.
proc variant {label overrides wanted {kick {}}} {
    global root base spec table record step2 corners points groups f0
    set rec [dict merge $record $overrides]
    set text [::alclass::driver::params_text $step2 [file join $root design step2.txt] $table $rec $f0]
    set text [::alclass::size::sized_params $text [file join $root design size.txt]]
    set folder [file join $base $label]
    lassign [::alclass::size::design_files [file join $folder files] $rec $text {}] params netlists
    set drv [lindex $netlists 1]
    set f [open $drv]
    set split [split_supply [read $f] $groups]
    close $f
    if {[llength $kick]} {
        set split [kick $split {*}$kick]
    }
    set f [open $drv w]
    puts -nonewline $f $split
    close $f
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
            # the quiet bench after the same header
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
    ::alclass::spice::run_all ihp-sg13g2 [file join $folder runs] $runs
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
        lassign [::alclass::measure::window_in $data $f0 1 40] c0 c1
        set t [::alclass::measure::times $data]
        set gl [::alclass::measure::column $data v(gl)]
        set means {}
        for {set k 0} {$k < 40} {incr k} {
            set a [expr {$c0 + $k / $f0}]
            lassign [::alclass::measure::slice $t $gl $a [expr {$a + 1 / $f0}]] ts ys
            lappend means [format %.3f [::alclass::measure::mean $ts $ys $a [expr {$a + 1 / $f0}]]]
        }
        dict set values gl_by_cycle $means
        foreach {group devices} $groups {
            lassign [::alclass::measure::slice $t [::alclass::measure::column $data "i(v.xpa.xdrv.vsp_$group)"] \
                $t0 $t1] ts is
            dict set values uw_$group [expr {1e6 * [dict get $point vdd] * [::alclass::measure::mean $ts $is $t0 $t1]}]
        }
        dict set out $name $values
    }
    return $out
}

# One line of figures of a run.
proc line {label name v} {
    if {[string match q* $name]} {
        return [format "%-14s %-7s vd_pp_mv=%.4g" $label $name [dict get $v vd_pp_mv]]
    }
    set text [format "%-14s %-7s pvdd=%.3f gl_pp=%.0f" $label $name [dict get $v pvdd_mw] [dict get $v gl_pp_mv]]
    foreach key {pout_dbm pae_pct von_pct vgox_v settle_db settle_von_pct duty_pct} {
        append text [expr {[dict exists $v $key] ? [format " %s=%.4g" $key [dict get $v $key]] : " $key=none"}]
    }
    return $text
}

puts "# driver_gl: GENERATED by tests/cases/driver_study/gl_study.tcl; do not edit."
puts "# The pa bench on the schematic with the driver's record changed as each label says (Cb side in um,"
puts "# Rd length in um, the follower's ratio); L_g is recomputed by driver.tcl for each Cb. pvdd: VDD power"
puts "# in mW and gl_pp: GL's largest swing in one of cycles 31 to 40 in mV. Points: ff132 ff_hot 1.32 V"
puts "# VPA x 0.9 -10 dBm; ff132f and fc132f ff_hot and ff_cold 1.32 V VPA x 1.1 0 dBm, feed DC-lossless"
puts "# (gate_oxide's conditions); ss108, ss132, tt120 at VPA x 0.9 (tt x 1.0), -10 dBm."

# ---- 1. the bias capacitor ---------------------------------------------------------------------
set all {ff132 ff132f fc132f ss108 ss132 tt120}
set results {}
foreach side {26 45 60 80} {
    set label cb$side
    dict set results $label [variant $label [list drv_cb_w_um $side drv_cb_l_um $side] $all]
    dict for {name v} [dict get $results $label] {
        puts [line $label $name $v]
    }
}

# ---- 2. damping and the follower at the largest Cb ------------------------------------------------
foreach {label overrides} {
    cb80_rd40   {drv_cb_w_um 80 drv_cb_l_um 80 drv_rd_l_um 40}
    cb80_rd10   {drv_cb_w_um 80 drv_cb_l_um 80 drv_rd_l_um 10}
    cb80_ratio4 {drv_cb_w_um 80 drv_cb_l_um 80 drv_buffer_ratio 4}
    cb80_ratio8 {drv_cb_w_um 80 drv_cb_l_um 80 drv_buffer_ratio 8}
} {
    dict set results $label [variant $label $overrides {ff132 ff132f fc132f ss108}]
    dict for {name v} [dict get $results $label] {
        puts [line $label $name $v]
    }
}

# ---- 3. VDD power by group, uW over cycles 31 to 40 ----------------------------------------------
puts "# VDD power by group in uW (bias: the replica feed and the follower)"
foreach label {cb26 cb80} {
    foreach name {ff132 ss132 ss108 tt120} {
        set v [dict get $results $label $name]
        puts [format "%-14s %-7s %s" $label $name [join [lmap {group names} $groups {
            format "%s=%.0f" $group [dict get $v uw_$group]
        }] " "]]
    }
}

# ---- 4. GL's mean in each carrier cycle 1 to 40, V -----------------------------------------------
puts "# GL's mean in each carrier cycle 1 to 40 in V"
foreach label {cb26 cb80 cb80_ratio8} {
    foreach name {ss108 ff132f} {
        puts [format "%-14s %-7s %s" $label $name [dict get $results $label $name gl_by_cycle]]
    }
}

# ---- 5. the kick, with Rd to damp the better grounded tank --------------------------------------
puts "# candidate: Cr precharged to VDD and shared onto GL (kick side fingers), quiet points qtt, qff,"
puts "# qfc and qss at 1.32 V, VPA x 1.1, 0 dBm for 5 cycles, feed DC-lossless"
set quiet {qtt qff qfc qss}
foreach {label overrides kick} {
    cb26_quiet      {}                                             {}
    cb80_quiet      {drv_cb_w_um 80 drv_cb_l_um 80}                {}
    kick72_rd86     {drv_cb_w_um 72 drv_cb_l_um 72}                {50 80}
    kick72_rd30     {drv_cb_w_um 72 drv_cb_l_um 72 drv_rd_l_um 30} {50 80}
    kick72_rd15     {drv_cb_w_um 72 drv_cb_l_um 72 drv_rd_l_um 15} {50 80}
    kick72_rd8      {drv_cb_w_um 72 drv_cb_l_um 72 drv_rd_l_um 8}  {50 80}
} {
    set names [expr {[string match *_quiet $label] ? $quiet : [concat $all $quiet]}]
    dict set results $label [variant $label $overrides $names $kick]
    dict for {name v} [dict get $results $label] {
        puts [line $label $name $v]
    }
}
puts "# VDD power by group in uW, the kick with Rd of 8 um"
foreach name {ff132 ss132 ss108 tt120} {
    set v [dict get $results kick72_rd8 $name]
    puts [format "%-14s %-7s %s" kick72_rd8 $name [join [lmap {group devices} $groups {
        format "%s=%.0f" $group [dict get $v uw_$group]
    }] " "]]
}
puts "# GL's mean in each carrier cycle 1 to 40 in V, the kick with Rd of 8 um"
foreach name {ss108 ff132f} {
    puts [format "%-14s %-7s %s" kick72_rd8 $name [dict get $results kick72_rd8 $name gl_by_cycle]]
}

