# The layout of classe_lv_sw: layout/switch.tcl through `alclass layout` (Magic), read back with KLayout.
source [file join [file dirname [info script]] common.tcl]
set dir [scratch layout]

# Channels, widths and labels of a GDS, from tests/check/gates.py.
proc gates {gds} {
    set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set out [exec $py [file join $::root tests check gates.py] $gds]
    set n {}
    set widths {}
    set labels {}
    foreach line [split $out \n] {
        switch -- [lindex $line 0] {
            channels {set n [lindex $line 1]}
            width_um {lappend widths [lindex $line 1]}
            label {lappend labels [lrange $line 1 2]}
        }
    }
    return [list $n [lsort -unique $widths] [lsort $labels]]
}

set six [case six_fingers.design]

test layout-1 {the layout follows the record: 6 channels of 2.2 um, ports D G VSS labelled on metal} -body {
    set r [alclass layout --record $six --out $dir/six.gds]
    lassign [gates $dir/six.gds] n widths labels
    list [lindex $r 0] $n $widths [lsearch -all -inline -regexp $labels {^(D|G|VSS) }]
} -result {0 6 2.200 {{D 30/25} {G 10/25} {VSS 30/25}}}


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

# The count that Magic's own DRC gave for a layout, from its log beside the GDS.
proc magic_drc {gds} {
    set log [file join [file rootname $gds].magic magic.out]
    if {![regexp {alclass layout: Magic DRC count (\d+)} [read_file $log] -> n]} {
        error "no Magic DRC count in $log"
    }
    return $n
}

# Records of other shapes: an unequal one, a wide one at L 0.15 um with a 40 mA peak, and the smallest.
# Each must give its finger count and width with no error in Magic's DRC (a probe of this issue found
# the drain's via island drawn over Csh for a small peak current; signoff's drc and lvs judged these
# records in that probe, not in CI).
foreach {n name fingers width} {6 unequal 12 2.500 7 wide 100 3.000 8 smallest 2 1.000} {
    test layout-$n "the $name record: $fingers channels of $width um, Magic DRC count 0" -body {
        set r [alclass layout --record [case $name.design] --out $dir/$name.gds]
        lassign [gates $dir/$name.gds] count widths
        list [lindex $r 0] $count $widths [magic_drc $dir/$name.gds]
    } -result [list 0 $fingers $width 0]
}

test layout-9 {a Csh 2.03 um wide (just under 2.04, rule TM1.a for its lead) is refused, naming the key} -body {
    set r [alclass layout --record [case narrow_csh.design] --out $dir/narrow.gds]
    list [lindex $r 0] [regexp {csh_w_um 2.03 is under 2.04} [lindex $r 1]] [file exists $dir/narrow.gds]
} -result {1 1 0}

test layout-2 {the committed record's switch: 50 channels of 5 um, Magic DRC count 0} -body {
    set r [alclass layout --out $dir/classe_lv_sw.gds]
    lassign [gates $dir/classe_lv_sw.gds] count widths
    list [lindex $r 0] $count $widths [magic_drc $dir/classe_lv_sw.gds]
} -result {0 50 5.000 0}

test layout-10 {gates.py fails on a missing file and on a file that is no GDS} -body {
    set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set gates [file join $::root tests check gates.py]
    list [catch {exec $py $gates $dir/absent.gds 2>@1}] \
        [catch {exec $py $gates [file join $::root tests cases gds not_a_layout.txt] 2>@1}]
} -result {1 1}

cleanupTests
