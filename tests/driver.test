# ==========================================================================================
# driver.test: the driver cell's netlist and sizing figures
# ==========================================================================================
source [file join [file dirname [info script]] common.tcl]
package require alclass::driver
set dir [scratch driver]

set rec   [::alclass::record::read [file join $::root design classe_lv.design]]
set table [::alclass::device::read [file join $::root design device_lv_nmos.csv]]

# The device lines of a netlist as lists of words.
proc device_lines {text} {
    lmap line [split $text \n] {
        if {![string match X* $line]} continue
        set line
    }
}

# ---- netlist ---------------------------------------------------------------------------------
test driver-1 {ports RFIN EN VDD VSS GL G in that order} -body {
    regexp -line {^\.subckt (\S+) (.*)$} [::alclass::driver::netlist_text $rec] -> name ports
    list $name $ports
} -result {classe_lv_drv {RFIN EN VDD VSS GL G}}

test driver-2 {only sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd, each name once} -body {
    set lines [device_lines [::alclass::driver::netlist_text $rec]]
    set models {}
    set names {}
    foreach words $lines {
        lappend names [lindex $words 0]
        set model [lsearch -inline -regexp $words {^(sg13_lv_nmos|sg13_lv_pmos|cap_cmim|rppd)$}]
        if {$model eq ""} {
            error "no allowed model in: $words"
        }
        lappend models $model
    }
    list [lsort -unique $models] [expr {[llength $names] == [llength [lsort -unique $names]]}]
} -result {{cap_cmim rppd sg13_lv_nmos sg13_lv_pmos} 1}

test driver-3 {the committed netlist is the one the committed record gives} -body {
    set here [pwd]
    cd $::root
    set r [::alclass::record::read [file join design classe_lv.design]]
    cd $here
    string equal [read_file [file join $::root netlist classe_lv_drv.spice]] [::alclass::driver::netlist_text $r]
} -result 1

test driver-4 {a record without driver keys fails, naming the first key, and nothing is written} -body {
    set r [alclass netlist --cell classe_lv_drv --record [case unequal.design] --out $dir/none.spice]
    list {*}$r [file exists $dir/none.spice]
} -match glob -result {1 {alclass: record */unequal.design: key drv_finger_w_um is missing} 0}

test driver-5 {an unknown kit and an unknown cell are refused} -body {
    list [alclass netlist --kit nokit --cell classe_lv_drv --out $dir/nokit.spice] \
        [alclass netlist --cell classe_lv_amp --out $dir/amp.spice] [file exists $dir/nokit.spice]
} -match glob -result {{1 {alclass: kit 'nokit' is not supported*}} {1 {alclass: netlist: no netlist of a cell named classe_lv_amp*}} 0}

test driver-6 {the gated stages: header and footer twice the stage (inv0 16/32 fingers of 0.5 um), on EN and its inverse} -body {
    set lines [device_lines [::alclass::driver::netlist_text $rec]]
    lmap name {XM0h XM0f} {lsearch -inline -index 0 $lines $name}
} -result {{XM0h H0 ENB VDD VDD sg13_lv_pmos w=32u l=0.13u ng=64} {XM0f F0 EN VSS VSS sg13_lv_nmos w=16u l=0.13u ng=32}}

# ---- sizing figures --------------------------------------------------------------------------
# By hand: omega = 2 pi 2.45e9 = 1.539380e10 rad/s, omega^2 = 2.369692e20; the committed tt gate load
# is 50 x 6.471 fF = 0.32355 pF, so 1/(omega^2 C_gg) = 1/(2.369692e20 x 3.2355e-13) = 13.043 nH.
test driver-7 {L_g against a hand calculation of 1/(omega^2 C_gg), with a bias capacitor too large to count} -body {
    set cg [::alclass::driver::gate_load $table $rec tt]
    list [format %.5g $cg] [format %.3f [expr {[::alclass::driver::l_gate $cg 1.0 2.45e9] * 1e9}]]
} -result {3.2355e-13 13.043}

test driver-8 {the bias capacitor adds 1/(omega^2 C_b): 1 pF adds 4.22 nH} -body {
    format %.3f [expr {([::alclass::driver::l_gate 3.2355e-13 1e-12 2.45e9] \
        - [::alclass::driver::l_gate 3.2355e-13 1.0 2.45e9]) * 1e9}]
} -result 4.220

test driver-9 {unequal gate loads in both orders: the larger load gets the smaller L_g} -body {
    lmap pair {{3.0e-13 4.0e-13} {4.0e-13 3.0e-13}} {
        lassign $pair a b
        expr {[::alclass::driver::l_gate $a 1e-12 2.45e9] > [::alclass::driver::l_gate $b 1e-12 2.45e9] ? "first" : "second"}
    }
} -result {first second}

test driver-10 {a cap_cmim side for 1 pF gives 1 pF back within the 5 nm grid, and 26 um by hand: 1.5 x 676 + 0.04 x 104 fF} -body {
    set side [::alclass::driver::cmim_side 1e-12]
    list $side [expr {abs([::alclass::driver::cmim_c $side] - 1e-12) < 1e-15}] \
        [format %.3f [expr {[::alclass::driver::cmim_c 26] * 1e15}]]
} -result {25.765 1 1018.160}

test driver-11 {an rppd's length by hand: 20 kohm at 0.5 um is 20000 x 0.506 / 260 um} -body {
    ::alclass::driver::rppd_length 20000 0.5
} -result 38.925

test driver-12 {the replica's current is 1% of I_max per finger times its fingers, by hand at tt} -body {
    lassign [::alclass::driver::replica_feed $table tt 4 1.2] i r
    # I_max 2.272 mA per finger at V_gs 1.2 V: 4 x 22.72 uA; (1.2 - 0.4774 V) over it
    list [format %.3f [expr {$i * 1e6}]] [format %.0f $r]
} -result {90.880 7951}

test driver-13 {zero or negative sizes are refused} -body {
    lmap script {
        {::alclass::driver::l_gate 0 1e-12 2.45e9}
        {::alclass::driver::l_gate 3e-13 -1e-12 2.45e9}
        {::alclass::driver::cmim_side 0}
        {::alclass::driver::rppd_length 1000 0}
    } {catch $script}
} -result {1 1 1 1}

test driver-14 {a device table without the corner's C_gg, or without the supply's I_max, fails naming the table} -body {
    set short [dict remove $table {tt cgg 1.2000 0.0000}]
    list [catch {::alclass::driver::gate_load $short $rec tt} m1] $m1 \
        [catch {::alclass::driver::replica_feed $table tt 4 1.32} m2] $m2
} -match glob -result {1 {device table */device_lv_nmos.csv: 0 rows of cgg at corner tt, not one} 1 {device table */device_lv_nmos.csv: no imax at corner tt, V_gs 1.32, V_ds 1.32}}

test driver-15 {alclass driver prints L_g at tt as the params file has it, and the rppd values by hand} -body {
    lassign [alclass driver] status out
    # Rr: 260 ohm/sq x 15.585 um / 0.506 um = 8.008 kohm
    # Cb: 9 plates of 23.4 um, 9 x (1.5 fF x 547.56 + 0.04 fF x 93.6) = 7.426 pF; Cr: 4 plates of 25 by
    # 30 um, 4 x (1.5 fF x 750 + 0.04 fF x 110) = 4.518 pF; L_g = 1/(omega^2 (323.55 fF of C_gg + 49.5 fF
    # of wiring on G)) = 11.312 nH + 1/(omega^2 11.943 pF) = 0.353 nH, 11.665 nH
    list $status [regexp -line {^l_gate_nh_tt = 11.67$} $out] [regexp -line {^rr_kohm = 8.008$} $out] \
        [regexp -line {^cb_pf = 7.426$} $out] [regexp -line {^cr_pf = 4.518$} $out]
} -result {0 1 1 1 1}

test driver-16 {alclass driver with a device table that is no table fails, naming it} -body {
    set bad [write_file [file join $dir garbled.csv] "corner,figure\ntt,cgg\n"]
    alclass driver --device $bad
} -match glob -result {1 {alclass: device table */garbled.csv, line 1: the header is not corner,figure,vgs_v,vds_v,value,unit}}

# ---- chain sizing ----------------------------------------------------------------------------
test driver-17 {unequal gate loads in both orders: the larger load gets the larger chain, inv0 held} -body {
    set cg [::alclass::driver::gate_load $table $rec tt]
    lmap pair [list [list $cg [expr {2 * $cg}]] [list [expr {2 * $cg}] $cg]] {
        lassign $pair a b
        set ca [::alclass::driver::chain $table $rec $a 1]
        set cb [::alclass::driver::chain $table $rec $b 1]
        list [expr {[dict get $ca drv_inv3_n_fingers] > [dict get $cb drv_inv3_n_fingers] ? "first" : "second"}] \
            [expr {[dict get $ca drv_inv0_n_fingers] == [dict get $cb drv_inv0_n_fingers]}]
    }
} -result {{second 1} {first 1}}

test driver-18 {the record's own gate load at scale 1 gives the record's chain; scale 1.5 rounds up by hand} -body {
    set small [dict merge $rec {drv_inv1_n_fingers 2 drv_inv1_p_fingers 4 drv_inv2_n_fingers 3
        drv_inv2_p_fingers 6 drv_inv3_n_fingers 8 drv_inv3_p_fingers 4}]
    set cg [::alclass::driver::gate_load $table $small tt]
    set one [::alclass::driver::chain $table $small $cg 1]
    set big [::alclass::driver::chain $table $small $cg 1.5]
    # inv2: 3 x 1.5 = 4.5 -> 5 and 6 x 1.5 = 9 fingers; inv3: 8 x 1.5 = 12 and 4 x 1.5 = 6
    list [expr {[dict get $one drv_inv1_n_fingers] == 2}] \
        [dict get $big drv_inv2_n_fingers] [dict get $big drv_inv2_p_fingers] \
        [dict get $big drv_inv3_n_fingers] [dict get $big drv_inv3_p_fingers]
} -result {1 5 9 12 6}

test driver-19 {a duty just past either limit is a miss, one on the limit is not} -body {
    ::alclass::driver::duty_misses {a 44.9 b 45 c 55 d 55.1 e 50} 45 55
} -result {a 44.9 d 55.1}

test driver-20 {a duty that is no number fails, naming its point} -body {
    ::alclass::driver::duty_misses {a 50 b nan} 45 55
} -returnCodes error -result {driver: duty 'nan' at b is not a number}

test driver-20b {an absent duty (a gate that does not switch) is a miss, and a chain with one is not picked} -body {
    list [::alclass::driver::duty_misses {a 50 b absent} 45 55] \
        [catch {::alclass::driver::pick {small {p1 absent p2 50}} 45 55} msg] $msg
} -result {{b absent} 1 {driver: no chain holds the duty
small: 1 points outside 45 to 55%, first p1 at no duty (the gate does not switch)}}

test driver-21 {candidates in both orders: the first that holds every point is picked} -body {
    set good {p1 50 p2 52}
    set bad {p1 50 p2 44.9}
    list [::alclass::driver::pick [list small $bad large $good] 45 55] \
        [::alclass::driver::pick [list small $good large $bad] 45 55]
} -result {large small}

test driver-22 {no candidate that holds fails, naming each one's misses} -body {
    ::alclass::driver::pick {small {p1 0 p2 50} large {p1 55.1 p2 50}} 45 55
} -returnCodes error -result "driver: no chain holds the duty\nsmall: 1 points outside 45 to 55%, first p1 at 0%\nlarge: 1 points outside 45 to 55%, first p1 at 55.1%"

test driver-23 {the duty points: four corners, three supplies and two drive levels} -body {
    set spec [::alclass::spec::read [file join $::root design spec.tcl]]
    set points [::alclass::driver::duty_points $spec]
    list [llength $points] [dict get [lindex $points 0] vdd] [dict get [lindex $points end] vdd] \
        [lsort -unique [lmap p $points {dict get $p pin_dbm}]]
} -result {24 1.080 1.320 {-10 0}}

test driver-24 {alclass chain refuses garbled wiring and a missing parameters file before it runs} -body {
    list [alclass chain --wiring -1] [alclass chain --wiring 0 --params [file join $dir none.spice]]
} -match glob -result {{1 {alclass: driver: wiring '-1' fF is not a number of at least 0}} {1 {alclass: chain: cannot read the benches' parameters */none.spice}}}

test driver-25 {the wiring stand-in: one cap_cmim of the given fF (within the 5 nm grid) on each node, none for no wiring} -body {
    set base [::alclass::driver::devices $rec]
    set wired [::alclass::driver::with_wiring $base {X0 IN1} 10]
    set added [lrange $wired [llength $base] end]
    list [llength [::alclass::driver::with_wiring $base {X0 IN1} 0]] [expr {[llength $wired] - [llength $base]}] \
        [lmap d $added {dict get $d pins}] \
        [expr {abs([::alclass::driver::cmim_c [dict get [lindex $added 0] w]] * 1e15 - 10.0) < 0.05}]
} -result [list [llength [::alclass::driver::devices $rec]] 2 {{X0 VSS} {IN1 VSS}} 1]

test driver-26 {the power budget: half of Pout; just over it is over, on it is not, in both orders of size} -body {
    list [::alclass::driver::power_budget 0.5 1.0] [::alclass::driver::power_budget 0.501 1.0] \
        [::alclass::driver::power_budget 1.04 1.147] [::alclass::driver::power_budget 0.2 1.147]
} -result {{0.5 0} {0.5 1} {0.5735 1} {0.5735 0}}

test driver-27 {a power that is no number or negative fails, naming it} -body {
    list [catch {::alclass::driver::power_budget abc 1.0} a] $a \
        [catch {::alclass::driver::power_budget 0.5 -1} b] $b
} -result {1 {driver: VDD power 'abc' mW is not a number of at least 0} 1 {driver: output power '-1' mW is not a number of at least 0}}

# ---- cap_cmim arrays and GL's start charge -------------------------------------------------------
test driver-28 {an array of 3 by 3 plates gives nine cap_cmim on GL and VSS; 1 by 1 gives one} -body {
    set lines [device_lines [::alclass::driver::netlist_text $rec]]
    set cb [lsearch -all -inline -regexp $lines {^XCb(_\d+)? }]
    set one [dict merge $rec {drv_cb_nx 1 drv_cb_ny 1}]
    set single [lsearch -all -inline -regexp [device_lines [::alclass::driver::netlist_text $one]] {^XCb(_\d+)? }]
    list [llength $cb] [lsort -unique [lmap words $cb {lrange $words 1 end}]] [llength $single]
} -result {9 {{GL VSS cap_cmim w=23.4u l=23.4u}} 1}

test driver-29 {Cr is precharged from VDD on EN low and joined to GL on EN high} -body {
    set lines [device_lines [::alclass::driver::netlist_text $rec]]
    list [lrange [lsearch -inline -glob $lines {XMrp *}] 1 5] [lrange [lsearch -inline -glob $lines {XMrn *}] 1 5] \
        [llength [lsearch -all -glob $lines {XCr* RK VSS cap_cmim *}]]
} -result {{RK EN VDD VDD sg13_lv_pmos} {RK EN GL VSS sg13_lv_nmos} 4}

test driver-30a {a record without Cb's plate count fails, naming the key} -body {
    set bad [dict remove $rec drv_cb_nx]
    list [catch {::alclass::driver::netlist_text $bad} msg] $msg
} -match glob -result {1 {record *: key drv_cb_nx is missing}}

test driver-30 {a plate count that is no whole number fails, naming its key} -body {
    set bad [dict merge $rec {drv_cr_nx two}]
    list [catch {::alclass::driver::netlist_text $bad} msg] $msg
} -match glob -result {1 {record *, key drv_cr_nx: 'two' is not a whole number of at least 1}}

test driver-31 {the wiring on G lowers L_g by its share of the gate load; none gives the gate's alone} -body {
    # by hand, 1/(omega^2 C) + 0.353 nH of the bias caps: C = 323.55 fF gives 13.043 nH, 373.05 fF
    # 11.312 nH, 423.55 fF 9.964 nH
    set f0 2.45e9
    set cg [::alclass::driver::gate_load $table $rec tt]
    set cb [::alclass::driver::bias_c $rec]
    lmap ff {0 49.5 100} {
        set r [dict merge $rec [list gate_wiring_ff $ff]]
        format %.3f [expr {[::alclass::driver::l_gate [expr {$cg + [::alclass::driver::gate_wiring $r]}] $cb $f0] * 1e9}]
    }
} -result {13.396 11.665 10.317}

test driver-32 {a wiring on G that is missing, no number or negative fails, naming the key} -body {
    set none [dict remove $rec gate_wiring_ff]
    list [catch {::alclass::driver::gate_wiring $none} m1] $m1 \
        [catch {::alclass::driver::gate_wiring [dict merge $rec {gate_wiring_ff lots}]} m2] $m2 \
        [catch {::alclass::driver::gate_wiring [dict merge $rec {gate_wiring_ff -1}]} m3] $m3
} -match glob -result {1 {*gate_wiring_ff*} 1 {*gate_wiring_ff 'lots'*} 1 {driver: gate_wiring_ff '-1' is not a number of at least 0}}

cleanupTests
