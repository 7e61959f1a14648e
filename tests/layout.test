# ==========================================================================================
# layout.test: the switch layout generator
# ==========================================================================================
source [file join [file dirname [info script]] common.tcl]
set dir [scratch layout]

# Builds the netlist and the layout of tests/cases/records/NAME.design into build/case/NAME and runs
#   signoff run signoff/classe_lv_sw_case.toml -D case=NAME --only drc,lvs
# Returns {exit drc lvs verdict}: signoff's exit status, the word on its drc and lvs lines (PASS, FAIL,
# ...) and its last line's verdict; 'missing' where signoff printed no such line.
proc signoff_case {name} {
    set out [file join $::root build case $name]
    file delete -force $out
    foreach {cmd view} {netlist netlist/classe_lv_sw.spice layout gds/classe_lv_sw.gds} {
        set r [alclass $cmd --record [case $name.design] --out [file join $out $view]]
        if {[lindex $r 0]} {
            return [list $cmd [lindex $r 1]]
        }
    }
    set here [pwd]
    cd $::root
    set status [catch {
        exec signoff run signoff/classe_lv_sw_case.toml -D case=$name --only drc,lvs 2>@1
    } text]
    cd $here
    set result [list $status]
    foreach check {drc lvs} {
        if {![regexp -line "^(\\w+)\\s+$check\\s" $text -> word]} {
            set word missing
        }
        lappend result $word
    }
    if {![regexp -line {^SIGNOFF (\w+)} [lindex [split [string trim $text] \n] end] -> verdict]} {
        set verdict missing
    }
    lappend result $verdict
    return $result
}

# ---- records that draw -----------------------------------------------------------------------
# Four shapes: a small switch (6 fingers of 2.2 um), an unequal one, a wide one at L 0.15 um with a
# 40 mA peak, and the smallest the layout draws (2 fingers of 1 um, Csh 2.04 um wide). An earlier probe
# found the drain's via island drawn over Csh for a small peak current.
foreach {n name} {1 six_fingers 6 unequal 7 wide 8 smallest} {
    test layout-$n "the $name record: signoff's drc and lvs pass on its switch" -body {
        signoff_case $name
    } -result {0 PASS PASS PARTIAL}
}

# ---- refusals --------------------------------------------------------------------------------
set six [case six_fingers.design]

test layout-3 {an unknown kit is refused before Magic starts, and no GDS is written} -body {
    set r [alclass layout --kit nokit --record $six --out $dir/nokit.gds]
    list {*}$r [file exists $dir/nokit.gds]
} -result {1 {alclass: kit 'nokit' is not supported: alclass draws and simulates on ihp-sg13g2 only} 0}

test layout-4 {an odd finger count (just past the even counts that put sources outside) fails in Magic} -body {
    set r [alclass layout --record [case odd_fingers.design] --out $dir/odd.gds]
    list [lindex $r 0] [regexp {switch_fingers 7 is odd} [lindex $r 1]] [file exists $dir/odd.gds]
} -result {1 1 0}

test layout-5 {a record without the peak current fails, naming the key, and no GDS is written} -body {
    set r [alclass layout --record [case no_ipk.design] --out $dir/noipk.gds]
    list [lindex $r 0] [regexp {key switch_ipk_ma is missing} [lindex $r 1]] [file exists $dir/noipk.gds]
} -result {1 1 0}

test layout-9 {a Csh 2.03 um wide (just under 2.04, rule TM1.a for its lead) is refused, naming the key} -body {
    set r [alclass layout --record [case narrow_csh.design] --out $dir/narrow.gds]
    list [lindex $r 0] [regexp {csh_w_um 2.03 is under 2.04} [lindex $r 1]] [file exists $dir/narrow.gds]
} -result {1 1 0}

# ---- the driver --------------------------------------------------------------------------------
# The record with one key changed, written into the scratch folder.
proc driver_record {key value} {
    set f [open [file join $::root design classe_lv.design]]
    set text [read $f]
    close $f
    if {![regsub -line "^$key\\s+\\S+\$" $text "$key $value" text]} {
        error "the record holds no key $key"
    }
    return [write_file [file join $::dir drv_$key.design] $text]
}

test layout-10 {the driver with an Rr longer than the room left of the chain's bar is refused, naming it} -body {
    set r [alclass layout --record [driver_record drv_rr_l_um 400] --cell classe_lv_drv --out $dir/long_rr.gds]
    list [lindex $r 0] [regexp {Rr \(400\.\d+ um\) is longer than the room left of the bar \(\d+\.\d+ um\)} [lindex $r 1]] \
        [file exists $dir/long_rr.gds]
} -result {1 1 0}

test layout-11 {the driver follows its device list: at drv_taper_max 2 (four stages) it draws} -body {
    set r [alclass layout --record [driver_record drv_taper_max 2] --cell classe_lv_drv --out $dir/four.gds]
    list [lindex $r 0] [expr {[file size $dir/four.gds] > 0}]
} -result {0 1}

cleanupTests
