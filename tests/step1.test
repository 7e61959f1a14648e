# ==========================================================================================
# step1.test: Step 1, the width checks and the first drain supply
# ==========================================================================================
source [file join [file dirname [info script]] common.tcl]
set dir [scratch step1]

set spec [::alclass::spec::read [file join $::root design spec.tcl]]
set rec [::alclass::record::read [file join $::root design classe_lv.design]]
set table [::alclass::device::read [file join $::root design device_lv_nmos.csv]]

proc width_case {name} {
    ::alclass::device::read [case $name width]
}

# The committed targets with one line replaced, written to the scratch folder.
proc spec_variant {name from to} {
    set text [read_file [file join $::root design spec.tcl]]
    if {[string first $from $text] < 0} {
        error "spec_variant: '$from' is not in design/spec.tcl"
    }
    write_file [file join $::dir $name] [string map [list $from $to] $text]
}

# ---- the network -------------------------------------------------------------------------
test step1-1 {the network at the committed point, against the hand calculation of doc/checks.md} -body {
    set s [::alclass::step1::compute $spec $table $rec]
    list [format %.4g [dict get $s r_opt_ohm]] [format %.4g [expr {[dict get $s cs_f] * 1e12}]] \
        [format %.4g [expr {[dict get $s l_series_h] * 1e9}]] [format %.4g [expr {[dict get $s c_shunt_f] * 1e12}]] \
        [format %.4g [expr {[dict get $s ipk_nom_a] * 1e3}]]
} -result {30.35 0.393 3.857 1.046 19.58}

test step1-2 {the L-section turns R_L into Z_opt: series L then shunt C across 50 ohm, in complex numbers} -body {
    set s [::alclass::step1::compute $spec $table $rec]
    set w [dict get $s omega]
    set r [dict get $s rl_ohm]
    set b [expr {$w * [dict get $s c_shunt_f] * $r}]
    # R/(1 + jb) = R (1 - jb)/(1 + b^2), then + j omega L
    set re [expr {$r / (1.0 + $b * $b)}]
    set im [expr {-$r * $b / (1.0 + $b * $b) + $w * [dict get $s l_series_h]}]
    list [format %.4f [expr {$re / [dict get $s zopt_re_ohm]}]] [format %.4f [expr {$im / [dict get $s zopt_im_ohm]}]]
} -result {1.0000 1.0000}

test step1-3 {R_opt just at or above R_L is refused, just below it passes} -body {
    # 0.5768 (0.9 x 0.36 V)^2 / 50 ohm is 1.2109 mW, 0.8311 dBm
    set above [spec_variant above.tcl "loss_allowance_db  3" "loss_allowance_db  0.83"]
    set below [spec_variant below.tcl "loss_allowance_db  3" "loss_allowance_db  0.84"]
    set a [catch {::alclass::step1::compute [::alclass::spec::read $above] $table $rec} m1]
    set s [::alclass::step1::compute [::alclass::spec::read $below] $table $rec]
    list $a $m1 [format %.2f [dict get $s r_opt_ohm]]
} -result {1 {step1: R_opt 50.02 ohm is not below R_L 50 ohm, so the L-section cannot turn R_L into Z_opt (a lower power target or a higher drain supply moves R_opt down)} 49.90}

test step1-4 {the record's switch: its width checks are printed, and a failed one says so} -body {
    set s [::alclass::step1::compute $spec $table $rec]
    set text [::alclass::step1::report $s {spec.tcl device_lv_nmos.csv classe_lv.design}]
    list [regexp -line {^ron_ohm = 3\.644$} $text] [regexp -line {^ron_limit_ohm = 3\.0347$} $text] \
        [regexp -line {^isat_ma = 65\.2$} $text] [regexp -line {^width_pass = 0$} $text] \
        [regexp -line {^# not met: R_on 3.644 ohm at ss_hot is over 3.035 ohm; Step 3 sizes the switch$} $text]
} -result {1 1 1 1 1}

test step1-5 {f0 just above the least f_max is refused, just below it passes} -body {
    # the least f_max of the committed table is 21.318 GHz, at ss_hot
    set above [spec_variant fast.tcl "f0_hz              2.45e9" "f0_hz              21.35e9"]
    set below [spec_variant slow.tcl "f0_hz              2.45e9" "f0_hz              21.29e9"]
    set a [catch {::alclass::step1::compute [::alclass::spec::read $above] $table $rec} m1]
    set b [catch {::alclass::step1::compute [::alclass::spec::read $below] $table $rec}]
    list $a $m1 $b
} -result {1 {step1: f0 21.35 GHz is above f_max 21.32 GHz at ss_hot: the device cannot switch in class E at this drain supply} 0}

test step1-6 {the least f_max is found in both orders of the corners} -body {
    lmap name {inside.csv worst_tt.csv} {
        lindex [::alclass::step1::fmax $spec [width_case $name] 0.396] 1
    }
} -result {ss_hot tt}

# ---- the width checks --------------------------------------------------------------------
test step1-7 {the review's case (VPA 0.36 V, R_opt 35 ohm, 7 fingers of 5 um) is refused on both checks} -body {
    ::alclass::step1::require_width $spec $table 7 0.36 35
} -returnCodes error -result {step1: a switch of 7 fingers is refused: R_on 26.03 ohm at ss_hot is over 3.5 ohm; saturation current 9.128 mA at ss_hot is under 28.01 mA}

test step1-8 {R_on just past 0.1 R_opt is refused, just inside it passes} -body {
    set a [catch {::alclass::step1::require_width $spec [width_case ron_past.csv] 10 0.36 35} m1]
    set w [::alclass::step1::require_width $spec [width_case inside.csv] 10 0.36 35]
    list $a $m1 [format %.4f [dict get $w ron_ohm]]
} -result {1 {step1: a switch of 10 fingers is refused: R_on 3.504 ohm at ss_hot is over 3.5 ohm} 3.4960}

test step1-9 {a saturation current just under 1.5 x the peak is refused, just over it passes} -body {
    set a [catch {::alclass::step1::require_width $spec [width_case isat_past.csv] 10 0.36 35} m1]
    set w [::alclass::step1::require_width $spec [width_case inside.csv] 10 0.36 35]
    list $a $m1 [format %.3f [expr {[dict get $w isat_a] * 1e3}]] [format %.3f [expr {[dict get $w isat_limit_a] * 1e3}]]
} -result {1 {step1: a switch of 10 fingers is refused: saturation current 27.97 mA at ss_hot is under 28.01 mA} 28.050 28.012}

test step1-10 {the worst corner of each check is found in both orders of the corners} -body {
    lmap name {inside.csv worst_tt.csv} {
        set w [::alclass::step1::width_check $spec [width_case $name] 10 0.36 35]
        list [dict get $w ron_corner] [dict get $w isat_corner] [dict get $w pass]
    }
} -result {{ss_hot ss_hot 1} {tt tt 1}}

test step1-11 {a finger count that is no whole number is refused} -body {
    ::alclass::step1::width_check $spec $table 7.5 0.36 35
} -returnCodes error -result {step1: finger count '7.5' is not a whole number of at least 1}

# ---- the first drain supply --------------------------------------------------------------
test step1-12 {VPA from the ideal k_pk 3.56: floor(1.425 V / (1.1 x 3.56)) = 0.36 V, with the rating's source} -body {
    set s [::alclass::supply::choose $spec 3.56]
    list [dict get $s vpa_v] [dict get $s rating_v] [format %.4g [dict get $s limit_v]] [string match "SG13G2_dev Spice model library*" [dict get $s source]]
} -result {0.36 1.5 1.425 1}

test step1-13 {just past a 10 mV boundary: 1.425 V / (1.1 k_pk) = 0.37 V at k_pk 3.501228} -body {
    set k [expr {1.425 / (1.1 * 0.37)}]
    lmap kpk [list [expr {$k * 0.99999}] $k [expr {$k * 1.00001}]] {
        dict get [::alclass::supply::choose $spec $kpk] vpa_v
    }
} -result {0.37 0.37 0.36}

test step1-14 {the lower rating binds in both orders of the ratings} -body {
    set a [::alclass::spec::rating [dict replace $spec ratings {vds 1.5 {source A} vgs 1.65 {source B}}]]
    set b [::alclass::spec::rating [dict replace $spec ratings {vgs 1.4 {source B} vds 1.5 {source A}}]]
    list [lrange $a 0 1] [lrange $b 0 1]
} -result {{vds 1.5} {vgs 1.4}}

test step1-15 {targets without a rating fail, and so does a rating without its source} -body {
    set text [read_file [file join $::root design spec.tcl]]
    set from [string first "variable ratings \{" $text]
    set to [string first "\n    \}\n" $text $from]
    set text [string replace $text $from [expr {$to + 6}] ""]
    set a [catch {::alclass::spec::read [write_file [file join $dir no_rating.tcl] $text]} m1]
    set b [catch {::alclass::spec::read [spec_variant no_source.tcl \
        {vgs 1.65 {SG13G2 Process Specification, Rev. 1.2, section 2.1 (NMOS: VGS at most 1.65 V at 125 C)}} \
        {vgs 1.65 {}}]} m2]
    list $a [string match "*key ratings is missing" $m1] $b [string match "*a rating needs a positive value and its source" $m2]
} -result {1 1 1 1}

test step1-16 {a k_pk that is no ratio above 1 is refused} -body {
    list [catch {::alclass::supply::choose $spec 0.9} m1] $m1 [catch {::alclass::supply::choose $spec x}] \
        [catch {::alclass::supply::choose $spec inf}]
} -result {1 {supply: k_pk '0.9' is not a peak-to-supply ratio above 1} 1 1}

# ---- the command ---------------------------------------------------------------------------
test step1-17 {alclass step1 prints the record it writes, and names its inputs by file} -body {
    set r [alclass step1 --out $dir/step1.txt]
    list [lindex $r 0] [string equal "[lindex $r 1]\n" [read_file $dir/step1.txt]] \
        [lindex [split [read_file $dir/step1.txt] \n] 1]
} -result {0 1 {# From spec.tcl, device_lv_nmos.csv, classe_lv.design.}}

test step1-18 {alclass step1 with a missing device table fails, naming it, and writes nothing} -body {
    set r [alclass step1 --device $dir/absent.csv --out $dir/none.txt]
    list {*}$r [file exists $dir/none.txt]
} -match glob -result {1 {alclass: device table */absent.csv: cannot read the file} 0}

cleanupTests
