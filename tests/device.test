# ==========================================================================================
# device.test: Step 0, the device table and its second simulation
# ==========================================================================================
source [file join [file dirname [info script]] common.tcl]
set dir [scratch device]

set spec [::alclass::spec::read [file join $::root design spec.tcl]]
set rec [::alclass::record::read [file join $::root design classe_lv.design]]
set committed [::alclass::device::read [file join $::root design device_lv_nmos.csv]]

# A committed table with one line replaced by another, written to the scratch folder.
proc table_variant {name from to} {
    set text [read_file [file join $::root design device_lv_nmos.csv]]
    if {[string first $from $text] < 0} {
        error "table_variant: '$from' is not in the committed table"
    }
    write_file [file join $::dir $name] [string map [list $from $to] $text]
}

test device-1 {the bias points: VDD min and nominal on the gate, C_ds up to the rating in VPA/4 steps} -body {
    set c [::alclass::device::conditions $spec $rec]
    list [dict get $c fingers] [dict get $c vpa_v] [dict get $c vds_top] [dict get $c vgs_on] \
        [dict get $c vds_sat] [lrange [dict get $c cds_grid] 0 2] [lindex [dict get $c cds_grid] end] \
        [llength [dict get $c cgg_grid]]
} -result {50 0.36 1.5000 {1.080 1.200} 1.200 {0.0000 0.0900 0.1800} 1.5000 13}

test device-2 {charge per volt by the trapezoid rule, against a hand calculation} -body {
    # C = 2 + V fF over 0 to 2 V: charge 4 + 2 = 6 fC, so 3 fF per volt; the grid is uneven
    format %.6f [::alclass::device::charge_per_volt {0 0.5 2.0} {2.0 2.5 4.0}]
} -result 3.000000

test device-3 {every corner of the targets has every figure in the committed table} -body {
    set missing {}
    foreach corner [::alclass::spec::corner_names $spec] {
        foreach {figure vgs vds} {cds_q 0 1.5 imax 1.08 1.2 imax 1.2 1.2 ron 1.08 0.05 ron 1.2 0.05
                                  cgg 1.2 0 vth - 0.36 cds_ac 0 0.36} {
            if {[catch {::alclass::device::get $committed $corner $figure $vgs $vds}]} {
                lappend missing "$corner $figure"
            }
        }
    }
    set missing
} -result {}

test device-4 {the committed table is per finger: the orders of magnitude of one 5 um finger at tt} -body {
    list [expr {[::alclass::device::get $committed tt imax 1.2 1.2] > 1 && [::alclass::device::get $committed tt imax 1.2 1.2] < 5}] \
        [expr {[::alclass::device::get $committed tt cds_q 0 1.5] > 1 && [::alclass::device::get $committed tt cds_q 0 1.5] < 6}] \
        [expr {[::alclass::device::get $committed tt ron 1.08 0.05] > 50 && [::alclass::device::get $committed tt ron 1.08 0.05] < 500}]
} -result {1 1 1}

test device-5 {a missing table fails, naming the path} -body {
    ::alclass::device::read [file join $dir absent.csv]
} -returnCodes error -match glob -result "device table */absent.csv: cannot read the file"

test device-6 {a line with a field too few fails, naming the line} -body {
    ::alclass::device::read [table_variant short.csv "tt,imax,1.080,1.200,1.722,mA" "tt,imax,1.080,1.722,mA"]
} -returnCodes error -match glob -result "device table */short.csv, line *: 5 fields, not 6"

test device-7 {a value that is not a number fails} -body {
    ::alclass::device::read [table_variant word.csv "tt,imax,1.080,1.200,1.722,mA" "tt,imax,1.080,1.200,1.7x,mA"]
} -returnCodes error -match glob -result "device table */word.csv, line *: value '1.7x' is not a number"

test device-7b {a value written as nan or inf fails} -body {
    list [catch {::alclass::device::read [table_variant nan.csv "tt,imax,1.080,1.200,1.722,mA" "tt,imax,1.080,1.200,nan,mA"]} m1] \
        [catch {::alclass::device::read [table_variant inf.csv "tt,imax,1.080,1.200,1.722,mA" "tt,imax,1.080,1.200,Inf,mA"]} m2] \
        [string match "*value 'nan' is not a number" $m1] [string match "*value 'Inf' is not a number" $m2]
} -result {1 1 1 1}

test device-8 {a figure in the wrong unit fails} -body {
    ::alclass::device::read [table_variant unit.csv "tt,imax,1.080,1.200,1.722,mA" "tt,imax,1.080,1.200,1.722,A"]
} -returnCodes error -match glob -result "device table */unit.csv, line *: unknown figure or unit 'imax A'"

test device-9 {a row given twice fails} -body {
    ::alclass::device::read [table_variant twice.csv "tt,imax,1.080,1.200,1.722,mA" \
        "tt,imax,1.080,1.200,1.722,mA\ntt,imax,1.08,1.2,1.8,mA"]
} -returnCodes error -match glob -result "device table */twice.csv, line *: tt imax at 1.08, 1.2 given twice"

test device-10 {a table without its header fails, and an empty one too} -body {
    set a [catch {::alclass::device::read [table_variant header.csv "corner,figure,vgs_v,vds_v,value,unit\n" ""]} m1]
    set b [catch {::alclass::device::read [write_file [file join $dir empty.csv] ""]} m2]
    list $a [string match "*line *: the header is not*" $m1] $b [string match "*no header line, no rows" $m2]
} -result {1 1 1 1}

test device-11 {a value asked for at a bias the table lacks fails, naming the corner and the bias} -body {
    ::alclass::device::get $committed ss_hot imax 0.9 1.2
} -returnCodes error -match glob -result "device table *: no imax at corner ss_hot, V_gs 0.9, V_ds 1.2"

test device-12 {characterise refuses a kit named nokit and writes nothing} -body {
    set r [alclass characterise --kit nokit --out $dir/nokit.csv]
    list {*}$r [file exists $dir/nokit.csv]
} -result {1 {alclass: kit 'nokit' is not supported: alclass draws and simulates on ihp-sg13g2 only} 0}

test device-13 {characterise of a record with a missing key fails before any run} -body {
    set r [alclass characterise --record [case one_key.design] --out $dir/no_table.csv]
    list {*}$r [file exists $dir/no_table.csv]
} -match glob -result {1 {alclass: record */one_key.design: key step_fingers is missing} 0}

# ---- second simulation ---------------------------------------------------------------------
# The table's tt figures by other analyses (tests/cases/device/second_simulation.sp): drain and
# gate charge from a transient ramp, small-signal C_ds from a 20 mV transient step, I_max from a
# DC transfer sweep, R_on from a DC output sweep's slope, and the current at the threshold.
set cond [::alclass::device::conditions $spec $rec]
set ng [dict get $cond fingers]
set vpa [dict get $cond vpa_v]
set vth [::alclass::device::get $committed tt vth - $vpa]
set map [list @PROCESS@ tt @TEMP@ 27 @VPK@ [dict get $cond vds_top] \
    @W@ [expr {$ng * [dict get $cond finger_w_um]}] @L@ [dict get $cond l_um] @NG@ $ng \
    @VDD@ [dict get $cond vdd_v] @VSAT@ [dict get $cond vds_sat] \
    @VGSLOW@ [lindex [dict get $cond vgs_on] 0] @VLOW@ [expr {$vpa - 0.01}] @VHIGH@ [expr {$vpa + 0.01}] \
    @VTH@ $vth @VPA@ $vpa]
set second [dict get [::alclass::spice::run_all ihp-sg13g2 $dir [list [dict create name second_tt \
    deck [string map $map [read_file [case second_simulation.sp device]]] \
    names {cds_q cgg cds_ac_vpa imax_low imax_high ron_low i_at_vth}]]] second_tt]

# The relative difference of the table's value from the second simulation's, in percent.
proc differs {table_value second_value} {
    return [expr {100.0 * ($table_value - $second_value) / $second_value}]
}

foreach {n what table_value second_value tol} [list \
    14 {C_ds charge per volt, AC integral against a transient ramp (2%)} \
        [::alclass::device::get $committed tt cds_q 0 [dict get $cond vds_top]] [expr {[dict get $second cds_q] * 1e15}] 2 \
    15 {C_ds at VPA, AC against a 20 mV transient step (2%)} \
        [::alclass::device::get $committed tt cds_ac 0 $vpa] [expr {[dict get $second cds_ac_vpa] * 1e15}] 2 \
    16 {C_gg, AC integral against a transient gate ramp (2%)} \
        [::alclass::device::get $committed tt cgg 1.2 0] [expr {[dict get $second cgg] * 1e15}] 2 \
    17 {I_max at V_gs 1.08 V, operating point against a DC transfer sweep (0.5%)} \
        [::alclass::device::get $committed tt imax 1.08 1.2] [expr {[dict get $second imax_low] * 1e3}] 0.5 \
    18 {I_max at V_gs 1.2 V, operating point against a DC transfer sweep (0.5%)} \
        [::alclass::device::get $committed tt imax 1.2 1.2] [expr {[dict get $second imax_high] * 1e3}] 0.5 \
    19 {R_on at V_gs 1.08 V, 50 mV chord against the slope from 40 to 60 mV (10%: the slope runs about 7% higher in triode)} \
        [::alclass::device::get $committed tt ron 1.08 0.05] [dict get $second ron_low] 10 \
    20 {drain current at the threshold, against 1% of I_max at V_gs 1.2 V (5%)} \
        [expr {0.01 * [dict get $second imax_high]}] [dict get $second i_at_vth] 5 \
] {
    test device-$n $what -body {
        set d [differs $table_value $second_value]
        puts [format "device-%s: table %.5g, second simulation %.5g, %+.2f%%" $n $table_value $second_value $d]
        expr {abs($d) <= $tol}
    } -result 1
}

# ---- the finger that Step 0 simulates ----------------------------------------------------
test device-21 {a lone finger reads far more drain capacitance than a finger of the switch, so Step 0 simulates the switch whole} -body {
    set f [dict get [::alclass::spice::run_all ihp-sg13g2 $dir [list [dict create name finger_count \
        deck [read_file [case finger_count.sp device]] names {cds_ng1 cds_ng2 cds_ng20 cds_ng50 cds_ng100}]]] finger_count]
    dict for {name c} $f {
        puts [format "device-21: %s %.4g fF" $name [expr {$c * 1e15}]]
    }
    set spread [expr {([dict get $f cds_ng20] - [dict get $f cds_ng100]) / [dict get $f cds_ng50]}]
    list [expr {[dict get $f cds_ng1] / [dict get $f cds_ng50] > 1.5}] \
        [expr {abs([dict get $f cds_ng50] * 1e15 - [::alclass::device::get $committed tt cds_ac 0 0.36]) < 0.01}] \
        [expr {$spread < 0.02}]
} -result {1 1 1}

cleanupTests
