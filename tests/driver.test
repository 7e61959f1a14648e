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

test driver-6 {inv0 gated: header and footer twice the stage (2/4 fingers of 0.5 um), on EN and its inverse} -body {
    set lines [device_lines [::alclass::driver::netlist_text $rec]]
    lmap name {XM0h XM0f} {lsearch -inline -index 0 $lines $name}
} -result {{XM0h H0 ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=8} {XM0f F0 EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=4}}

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
    # 30 um, 4 x (1.5 fF x 750 + 0.04 fF x 110) = 4.518 pF; L_g = 1/(omega^2 (323.55 fF of C_gg + 49.6 fF
    # of wiring on G)) = 11.309 nH + 1/(omega^2 11.943 pF) = 0.353 nH, 11.662 nH
    list $status [regexp -line {^l_gate_nh_tt = 11.66$} $out] [regexp -line {^rr_kohm = 8.008$} $out] \
        [regexp -line {^cb_pf = 7.426$} $out] [regexp -line {^cr_pf = 4.518$} $out]
} -result {0 1 1 1 1}

test driver-16 {alclass driver with a device table that is no table fails, naming it} -body {
    set bad [write_file [file join $dir garbled.csv] "corner,figure\ntt,cgg\n"]
    alclass driver --device $bad
} -match glob -result {1 {alclass: device table */garbled.csv, line 1: the header is not corner,figure,vgs_v,vds_v,value,unit}}

# ---- the taper -------------------------------------------------------------------------------
# By hand: inv0 2/4 fingers and the last stage 12/9 give F = 21/6 = 3.5; ln 3.5 / ln 3 = 1.140, so 2
# steps of rho = sqrt(3.5) = 1.8708; inv1 is 2 x 1.8708 = 3.74 -> 4 and 4 x 1.8708 = 7.48 -> 7 fingers.
test driver-17 {the taper by hand: F 3.5, 2 steps of 1.871, stages 2/4, 4/7 and 12/9} -body {
    set t [::alclass::driver::taper $rec]
    list [format %.4g [dict get $t fanout]] [dict get $t steps] [format %.4g [dict get $t rho]] [dict get $t stages]
} -result {3.5 2 1.871 {{2 4} {4 7} {12 9}}}

# With inv0 1/1: F = 32/2 = 16 is exactly 4^2, 2 steps of 4; F = 33/2 = 16.5 needs 3 steps of
# 2.546; F = 8/2 = 4 one step of 4; and F = 16 under a limit of 3 three steps of 2.52.
test driver-18 {the fewest steps whose ratio is at most the limit, on either side of it} -body {
    lmap {n p most} {16 16 4  16 17 4  4 4 4  16 16 3} {
        set t [::alclass::driver::taper [dict merge $rec [list drv_inv0_n_fingers 1 drv_inv0_p_fingers 1 \
            drv_last_n_fingers $n drv_last_p_fingers $p drv_taper_max $most]]]
        list [dict get $t steps] [format %.4g [dict get $t rho]]
    }
} -result {{2 4} {3 2.546} {1 4} {3 2.52}}

test driver-19 {the stage count follows the taper: 2 steps give 3 stages, the last one on Cc; 1 step 2 stages} -body {
    set lines [device_lines [::alclass::driver::netlist_text $rec]]
    set one [dict merge $rec {drv_last_n_fingers 4 drv_last_p_fingers 4}]
    set short [device_lines [::alclass::driver::netlist_text $one]]
    list [lrange [lsearch -inline -index 0 $lines XCc] 1 2] \
        [lmap words [lsearch -all -inline -regexp $lines {^XM[0-9]+[pn] }] {lrange $words 0 2}] \
        [lrange [lsearch -inline -index 0 $short XCc] 1 2] [llength [lsearch -all -regexp $short {^XM[0-9]+[pn] }]]
} -result {{X2 G} {{XM0p X0 RFIN} {XM0n X0 RFIN} {XM1p X1 X0} {XM1n X1 X0} {XM2p X2 X1} {XM2n X2 X1}} {X1 G} 4}

test driver-20 {a taper limit of 1 or less or no number, and a last stage no larger than inv0, fail} -body {
    lmap change {{drv_taper_max 1} {drv_taper_max x} {drv_last_n_fingers 1 drv_last_p_fingers 2}} {
        catch {::alclass::driver::taper [dict merge $rec $change]} msg
        set msg
    }
} -result {{driver: drv_taper_max '1' is not a number over 1} {driver: drv_taper_max 'x' is not a number over 1} {driver: the last stage (1/2 fingers) is not larger than inv0 (2/4)}}

test driver-21 {alclass driver prints the taper} -body {
    lassign [alclass driver] status out
    list $status [regexp -line {^taper_steps = 2$} $out] [regexp -line {^taper_rho = 1.871$} $out] \
        [regexp -line {^inv1_fingers = 4/7$} $out] [regexp -line {^inv2_fingers = 12/9$} $out]
} -result {0 1 1 1 1}

test driver-22 {inv0's output is held low while EN is low} -body {
    lrange [lsearch -inline -index 0 [device_lines [::alclass::driver::netlist_text $rec]] XM0d] 1 5
} -result {X0 ENB VSS VSS sg13_lv_nmos}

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

# ---- G's swing after extraction ----------------------------------------------------------------
test driver-33 {G's swing 10.1% over and under the schematic's misses in both orders, 9.9% and on the bound hold} -body {
    ::alclass::driver::vg_pp_misses {a 1.0 1.101 b 1.101 1.0 c 1.0 0.899 d 1.0 1.099 e 1.0 1.1 f 1.0 0.901} 0.10
} -match glob -result {a 0.10* c -0.10*}

test driver-34 {an absent swing is a miss; a garbled one fails, naming its point} -body {
    list [::alclass::driver::vg_pp_misses {a 1.2 absent b absent 1.2 c 1.2 1.2} 0.10] \
        [catch {::alclass::driver::vg_pp_misses {p 1.2 x} 0.10} msg] $msg
} -result {{a absent b absent} 1 {driver: vg_pp_v 'x' at p is not a number}}

test driver-35 {alclass vgpp: a missing folder, a point on one side only, and no folder given fail} -body {
    set one [file join $dir vgpp_one]
    set two [file join $dir vgpp_two]
    file mkdir [file join $one tt_vdd_1.2] [file join $two tt_vdd_1.08]
    list [alclass vgpp --schematic [file join $dir none] --extracted $two] \
        [alclass vgpp --schematic $one --extracted $two] [alclass vgpp --schematic $one]
} -match glob -result {{1 {alclass: driver: no folder */none}} {1 {alclass: driver: the points differ: * has tt_vdd_1.2; * has tt_vdd_1.08}} {1 {alclass: vgpp: give --extracted, a folder of drive runs*}}}

test driver-36 {alclass vgpp: a run without drive.dat fails, naming the file} -body {
    set one [file join $dir vgpp_empty]
    file mkdir [file join $one tt_vdd_1.2]
    alclass vgpp --schematic $one --extracted $one
} -match glob -result {1 {alclass: measure: */vgpp_empty/tt_vdd_1.2/drive.dat: cannot read the file}}

cleanupTests
