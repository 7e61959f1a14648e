# ==========================================================================================
# standin.test: the extracted driver's VDD split by group
# ==========================================================================================
source [file join [file dirname [info script]] common.tcl]
source [file join $::root tests cases standin_drv split_vdd.tcl]

set inv2  "X1 x2__a_1t0 x1__a_2t27 VDD__label4xt1 VDD__label4xt0 sg13_lv_pmos w=0.5u l=0.13u"
set inv0  "X2 VDD__label4xt47 enb__a_3t42 h0__a_4t8 VDD__label4xt0 sg13_lv_pmos w=0.5u l=0.13u"
set fol   "X3 VDD__label4xn0 rb2__a_5t1 GL__label3xt16 VSS sg13_lv_nmos w=5u l=0.13u"
set plain "X4 x2__a_2t3 x1__a_6t1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u"

# ---- splitting ---------------------------------------------------------------------------
test standin-1 {VDD on the source pin: the pin goes to a new node behind a 0 V source from VDD's subnode} -body {
    lassign [split_vdd $inv2 $group_rules] text sources
    list [split $text \n] $sources
} -result [list [list "X1 x2__a_1t0 x1__a_2t27 vsp_inv2_1 VDD__label4xt0 sg13_lv_pmos w=0.5u l=0.13u" \
    "Vsp_inv2_1 VDD__label4xt1 vsp_inv2_1 0"] {inv2 vsp_inv2_1}]

test standin-2 {VDD on the drain pin, and an NMOS follower from VDD, each to its group} -body {
    lassign [split_vdd [join [list $inv0 $fol] \n] $group_rules] text sources
    list [lindex [split $text \n] 0] $sources
} -result [list "X2 vsp_inv0_1 enb__a_3t42 h0__a_4t8 VDD__label4xt0 sg13_lv_pmos w=0.5u l=0.13u" \
    {inv0 vsp_inv0_1 bias vsp_bias_2}]

test standin-3 {two unequal groups in both orders give the same groups} -body {
    lassign [split_vdd [join [list $inv0 $inv2] \n] $group_rules] - a
    lassign [split_vdd [join [list $inv2 $inv0] \n] $group_rules] - b
    list [lsort [dict keys $a]] [lsort [dict keys $b]]
} -result {{inv0 inv2} {inv0 inv2}}

test standin-4 {a transistor off VDD and a parasitic capacitor are left as they are} -body {
    set text [join [list $plain "C7 x2__a_2t3 VSS 0.5f"] \n]
    lassign [split_vdd $text $group_rules] out sources
    list [expr {$out eq $text}] $sources
} -result {1 {}}

# ---- failures ----------------------------------------------------------------------------
test standin-5 {a transistor on VDD that no rule names fails, naming it} -body {
    split_vdd "X9 VDD__label4xt2 x0__a_7t1 x9__a_8t1 VDD sg13_lv_pmos w=0.5u l=0.13u" $group_rules
} -returnCodes error -result {standin: no group for the extracted transistor: X9 VDD__label4xt2 x0__a_7t1 x9__a_8t1 VDD sg13_lv_pmos w=0.5u l=0.13u}

test standin-6 {a garbled device line on VDD fails} -body {
    split_vdd "X9 VDD__label4xt2 x0__a_7t1 sg13_lv_pmos w=0.5u" $group_rules
} -returnCodes error -match glob -result {standin: a device on VDD that is no transistor of four terminals: X9 *}

test standin-7 {an extraction without one group's transistor fails, naming the group} -body {
    lassign [split_vdd $inv2 $group_rules] - sources
    check_groups $sources {inv2 inv0}
} -returnCodes error -result {standin: the extraction holds no transistor of group inv0}

cleanupTests
