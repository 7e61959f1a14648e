# ==========================================================================================
# split_vdd.tcl: an extracted driver's VDD split by group
# ==========================================================================================

# ---- groups: each extracted transistor's VDD terminal behind a 0 V source of its own --------------
# A transistor is named by its model, its gate's net and its other terminal's net (subnode suffixes
# after __ dropped), as the schematic's groups hold them.
set group_rules {
    pmos enb  h0   inv0
    pmos x0   x1   inv1
    pmos x1   x2   inv2
    pmos enb  rt   bias
    nmos rb2  gl   bias
    pmos en   rk   kick
    pmos en   enb  enable
}
set group_names {enable inv0 inv1 inv2 bias kick}

# The subcircuit with each VDD terminal split off; returns the text and group -> source names.
proc split_vdd {text rules} {
    set out {}
    set sources {}
    set k 0
    foreach line [split $text \n] {
        set words [split $line " "]
        set model [lsearch -inline -regexp $words {^sg13_lv_(n|p)mos$}]
        set on_vdd [lsearch -regexp [lrange $words 1 end] {(?i)^vdd(__|$)}]
        if {![string match X* $line] || ($model eq "" && $on_vdd < 0)} {
            lappend out $line
            continue
        }
        if {$model eq "" || [lsearch -exact $words $model] != 5} {
            error "standin: a device on VDD that is no transistor of four terminals: $line"
        }
        set nets [lmap w [lrange $words 1 4] {string tolower [regsub {__.*$} $w ""]}]
        set pins {}
        foreach pin {0 2} other {2 0} {
            if {[lindex $nets $pin] eq "vdd"} {
                lappend pins $pin $other
            }
        }
        if {![llength $pins]} {
            lappend out $line
            continue
        }
        lassign $pins pin other
        set kind [string range $model 8 end]
        set group ""
        foreach {m g o name} $rules {
            if {$m eq $kind && $g eq [lindex $nets 1] && $o eq [lindex $nets $other]} {
                set group $name
                break
            }
        }
        if {$group eq ""} {
            error "standin: no group for the extracted transistor: $line"
        }
        incr k
        set node vsp_${group}_$k
        set vdd [lindex $words [expr {$pin + 1}]]
        lset words [expr {$pin + 1}] $node
        lappend out [join $words " "] "Vsp_${group}_$k $vdd $node 0"
        dict lappend sources $group vsp_${group}_$k
    }
    return [list [join $out \n] $sources]
}
# Fails unless every group holds a transistor of the split.
proc check_groups {sources names} {
    foreach group $names {
        if {![dict exists $sources $group]} {
            error "standin: the extraction holds no transistor of group $group"
        }
    }
}
