# ==========================================================================================
# spec.tcl: reads the design targets of design/spec.tcl
# ==========================================================================================

package require alclass::record

namespace eval ::alclass::spec {

    # ---- keys of the targets file and their kinds ------------------------------------------
    variable keys {
        f0_hz              number
        rl_ohm             number
        inductor_q         number
        vdd_v              number
        vdd_tol            number
        pa_scale           numbers
        ratings            ratings
        rating_margin      number
        k_pk_ideal         number
        feed_l_nh          number
        dc_block_pf        number
        pout_goal_dbm      number
        loss_allowance_db  number
        ron_max_of_ropt    number
        isat_margin        number
        corners            corners
        crossings          crossings
        corner_params      params
        limits             limits
    }
    variable processes {tt ff ss}
    variable passives  {typ bcs wcs}
    variable corner_param_names {pa_scale carrier_edge_ps feed_rdc_frac}
}

# The targets of a spec file as a dict, read in an interpreter of its own so that nothing of an
# earlier file stays. A Tcl error in the file, an array, a missing or unknown key and a value of the
# wrong kind are errors that name the file.
proc ::alclass::spec::read {path} {
    variable keys
    if {![file readable $path]} {
        error "spec $path: cannot read the file"
    }
    set child [interp create]
    try {
        if {[catch {$child eval [list source $path]} msg]} {
            error "spec $path: $msg"
        }
        set spec [dict create _path $path]
        foreach var [$child eval {info vars ::alclass::spec::*}] {
            set key [namespace tail $var]
            if {![dict exists $keys $key]} {
                error "spec $path: unknown key $key"
            }
            if {[$child eval [list array exists $var]]} {
                error "spec $path: key $key is an array, not a value"
            }
            dict set spec $key [$child eval [list set $var]]
        }
    } finally {
        interp delete $child
    }
    dict for {key kind} $keys {
        if {![dict exists $spec $key]} {
            error "spec $path: key $key is missing"
        }
        check_$kind $path $key [dict get $spec $key]
    }
    return $spec
}

proc ::alclass::spec::get {spec key} {
    if {![dict exists $spec $key]} {
        error "spec [dict get $spec _path]: key $key is missing"
    }
    return [dict get $spec $key]
}

# ---- value checks --------------------------------------------------------------------------
proc ::alclass::spec::check_number {path key value} {
    if {![::alclass::record::number $value]} {
        error "spec $path, key $key: '$value' is not a number"
    }
}

proc ::alclass::spec::check_numbers {path key value} {
    if {![string is list $value] || ![llength $value]} {
        error "spec $path, key $key: not a list of numbers"
    }
    foreach v $value {
        check_number $path $key $v
    }
}

proc ::alclass::spec::check_ratings {path key value} {
    if {![string is list $value] || ![llength $value] || [llength $value] % 3} {
        error "spec $path, key $key: not a list of rating, volts and source"
    }
    foreach {name volts source} $value {
        check_number $path "$key $name" $volts
        if {$volts <= 0 || [string trim $source] eq ""} {
            error "spec $path, key $key $name: a rating needs a positive value and its source"
        }
    }
}

proc ::alclass::spec::check_corners {path key value} {
    variable processes
    variable passives
    if {![string is list $value] || ![llength $value] || [llength $value] % 5} {
        error "spec $path, key $key: not a list of name, process, temperature, res and cap"
    }
    set names {}
    foreach {name process temp res cap} $value {
        if {$name in $names} {
            error "spec $path, corner $name: given twice"
        }
        lappend names $name
        if {$process ni $processes || $res ni $passives || $cap ni $passives} {
            error "spec $path, corner $name: unknown process or passive corner in '$process $res $cap'"
        }
        check_number $path "corner $name" $temp
    }
}

# Crossings are written as corners are.
proc ::alclass::spec::check_crossings {path key value} {
    check_corners $path $key $value
}

proc ::alclass::spec::check_params {path key value} {
    variable corner_param_names
    if {![string is list $value] || [llength $value] != 2 * [llength $corner_param_names]} {
        error "spec $path, key $key: not a list of [join $corner_param_names {, }] and their values"
    }
    set seen {}
    foreach {name v} $value {
        if {$name ni $corner_param_names || $name in $seen} {
            error "spec $path, key $key: '$name' is unknown or given twice"
        }
        lappend seen $name
        check_number $path "$key $name" $v
    }
}

proc ::alclass::spec::check_limits {path key value} {
    if {![string is list $value] || ![llength $value] || [llength $value] % 3} {
        error "spec $path, key $key: not a list of row, bound and value"
    }
    foreach {row bound v} $value {
        if {$bound ni {min max}} {
            error "spec $path, limit $row: bound '$bound' is neither min nor max"
        }
        check_number $path "limit $row" $v
    }
}

# ---- derived targets -----------------------------------------------------------------------
# The binding rating of the drain swing: the least of the ratings, with its name and source.
proc ::alclass::spec::rating {spec} {
    set best {}
    foreach {name volts source} [get $spec ratings] {
        if {![llength $best] || $volts < [lindex $best 1]} {
            set best [list $name $volts $source]
        }
    }
    if {![llength $best]} {
        error "spec [dict get $spec _path]: no rating of the drain swing"
    }
    return $best
}

# The value of a row's limit (bound min or max) from the spec's limits.
proc ::alclass::spec::limit {spec row bound} {
    foreach {name b value} [get $spec limits] {
        if {$name eq $row && $b eq $bound} {
            return $value
        }
    }
    error "spec [dict get $spec _path]: no $bound limit of row $row"
}

# The corners as a list of dicts.
proc ::alclass::spec::corners {spec} {
    set out {}
    foreach {name process temp res cap} [get $spec corners] {
        lappend out [dict create name $name process $process temp $temp res $res cap $cap]
    }
    return $out
}

# The crossings of the corners' ranges, run outside sign-off, as a list of dicts like corners.
proc ::alclass::spec::crossings {spec} {
    set out {}
    foreach {name process temp res cap} [get $spec crossings] {
        lappend out [dict create name $name process $process temp $temp res $res cap $cap]
    }
    return $out
}

proc ::alclass::spec::corner_names {spec} {
    return [lmap c [corners $spec] {dict get $c name}]
}

# The lowest and the highest supply points: VDD +- tolerance, and the drain supply scales.
proc ::alclass::spec::vdd_min {spec} {
    return [expr {[get $spec vdd_v] * (1.0 - [get $spec vdd_tol])}]
}

proc ::alclass::spec::vdd_max {spec} {
    return [expr {[get $spec vdd_v] * (1.0 + [get $spec vdd_tol])}]
}

proc ::alclass::spec::pa_scale_min {spec} {
    return [tcl::mathfunc::min {*}[get $spec pa_scale]]
}

proc ::alclass::spec::pa_scale_max {spec} {
    return [tcl::mathfunc::max {*}[get $spec pa_scale]]
}

package provide alclass::spec 0.1
