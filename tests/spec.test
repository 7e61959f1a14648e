# ==========================================================================================
# spec.test: the design targets and their hold on the locked limits
# ==========================================================================================
source [file join [file dirname [info script]] common.tcl]
set dir [scratch spec]

set targets [file join $::root design spec.tcl]
set limits [file join $::root signoff classe_lv.limits.toml]

# The committed targets with one piece replaced, written to the scratch folder.
proc spec_variant {name from to} {
    set text [read_file $::targets]
    if {[string first $from $text] < 0} {
        error "spec_variant: '$from' is not in design/spec.tcl"
    }
    write_file [file join $::dir $name] [string map [list $from $to] $text]
}

# Runs tests/check/spec_lock.py; returns {exit-status last-line failed-lines}.
proc spec_lock {spec {lim ""}} {
    if {$lim eq ""} {
        set lim $::limits
    }
    set status [catch {exec python3 [file join $::root tests check spec_lock.py] $spec $lim 2>@1} out]
    regsub {\nchild process exited abnormally$} $out {} out
    set fails [lmap line [split $out \n] {
        if {![string match "spec_lock: FAIL*" $line]} continue
        string range $line 16 end
    }]
    return [list [expr {$status ? [lindex $::errorCode 2] : 0}] [lindex [split $out \n] end] $fails]
}

# ---- the reader --------------------------------------------------------------------------
test spec-1 {the committed targets read, with the four corners of the lock} -body {
    set s [::alclass::spec::read $targets]
    list [::alclass::spec::corner_names $s] [format %.3f [::alclass::spec::vdd_min $s]] \
        [::alclass::spec::pa_scale_max $s] [lrange [::alclass::spec::rating $s] 0 1]
} -result {{tt ff_hot ff_cold ss_hot} 1.080 1.1 {vds 1.5}}

test spec-2 {a missing file fails, naming it} -body {
    ::alclass::spec::read [file join $dir absent.tcl]
} -returnCodes error -match glob -result "spec */absent.tcl: cannot read the file"

test spec-3 {an unknown key fails: a misspelt target is never ignored} -body {
    ::alclass::spec::read [spec_variant unknown.tcl "variable rl_ohm " "variable rl_ohms "]
} -returnCodes error -match glob -result "spec */unknown.tcl: unknown key rl_ohms"

test spec-4 {a value that is not a number fails, naming the key} -body {
    ::alclass::spec::read [spec_variant word.tcl "variable f0_hz              2.45e9" "variable f0_hz 2.45GHz"]
} -returnCodes error -match glob -result "spec */word.tcl, key f0_hz: '2.45GHz' is not a number"

test spec-4b {a target written as inf fails} -body {
    ::alclass::spec::read [spec_variant inf.tcl "variable rl_ohm             50" "variable rl_ohm             inf"]
} -returnCodes error -match glob -result "spec */inf.tcl, key rl_ohm: 'inf' is not a number"

test spec-5 {a corner with an unknown process fails} -body {
    ::alclass::spec::read [spec_variant process.tcl "ss_hot  ss " "ss_hot  sx "]
} -returnCodes error -match glob -result "spec */process.tcl, corner ss_hot: unknown process or passive corner in 'sx wcs wcs'"

test spec-5b {the crossings read as written, and one with an unknown passive corner fails} -body {
    set s [::alclass::spec::read $targets]
    list [lmap c [::alclass::spec::crossings $s] {dict get $c name}] \
        [catch {::alclass::spec::read [spec_variant crossing.tcl "ss_hot_bcs   ss   85  bcs bcs" \
            "ss_hot_bcs   ss   85  bcx bcs"]} msg] $msg
} -match glob -result {{ss_cold ff_hot_low ss_hot_bcs ff_cold_wcs} 1 {spec */crossing.tcl, corner ss_hot_bcs: unknown process or passive corner in 'ss bcx bcs'}}

test spec-6 {a file that is no Tcl fails, naming the path} -body {
    ::alclass::spec::read [write_file [file join $dir garbled.tcl] "namespace eval ::alclass::spec \{\n"]
} -returnCodes error -match glob -result "spec */garbled.tcl: *"

test spec-7 {a limit whose bound is neither min nor max fails} -body {
    ::alclass::spec::read [spec_variant bound.tcl "pae                 min  30" "pae                 least  30"]
} -returnCodes error -match glob -result "spec */bound.tcl, limit pae: bound 'least' is neither min nor max"

test spec-6b {a targets file that sets an array fails, naming the file, and leaves no interpreter} -body {
    set r [catch {::alclass::spec::read [case array_target.tcl spec]} msg]
    list $r $msg [llength [interp children]]
} -match glob -result {1 {spec */tests/cases/spec/array_target.tcl: key limits is an array, not a value} 0}

test spec-6c {a targets file that raises a Tcl error fails, naming the file, and leaves no interpreter} -body {
    set r [catch {::alclass::spec::read [case tcl_error.tcl spec]} msg]
    list $r $msg [llength [interp children]]
} -match glob -result {1 {spec */tests/cases/spec/tcl_error.tcl: divide by zero} 0}

test spec-6d {corner parameters with an unknown name, a name twice or a word for a value fail} -body {
    lmap {name from to} {
        unknown.tcl "carrier_edge_ps 120" "carrier_edge_PS 120"
        twice.tcl   "carrier_edge_ps 120" "pa_scale        120"
        word.tcl    "carrier_edge_ps 120" "carrier_edge_ps low"
    } {
        catch {::alclass::spec::read [spec_variant params_$name $from $to]} msg
        string range $msg [string first , $msg] end
    }
} -result {{, key corner_params: 'carrier_edge_PS' is unknown or given twice} {, key corner_params: 'pa_scale' is unknown or given twice} {, key corner_params carrier_edge_ps: 'low' is not a number}}

# ---- against the lock (tests/check/spec_lock.py) ----------------------------------------
test spec-8 {the committed targets hold the lock's corners and limits} -body {
    set r [spec_lock $targets]
    puts "spec-8: [lindex $r 1]"
    set r
} -result {0 {spec_lock: 38 held, 0 failed} {}}

test spec-9 {a min just looser than the lock fails, and one just stricter holds} -body {
    list [spec_lock [spec_variant pae_low.tcl "pae                 min  30" "pae                 min  29.99"]] \
        [lindex [spec_lock [spec_variant pae_high.tcl "pae                 min  30" "pae                 min  30.01"]] 0]
} -result {{1 {spec_lock: 37 held, 1 failed} {{limit pae min: target 29.99, lock 30}}} 0}

test spec-10 {a max just looser than the lock fails, and one just stricter holds} -body {
    list [spec_lock [spec_variant vds_high.tcl "peak_vds            max  1.5" "peak_vds            max  1.51"]] \
        [lindex [spec_lock [spec_variant vds_low.tcl "peak_vds            max  1.5" "peak_vds            max  1.49"]] 0]
} -result {{1 {spec_lock: 37 held, 1 failed} {{limit peak_vds max: target 1.51, lock 1.5}}} 0}

test spec-11 {a binding row of the lock missing from the targets fails} -body {
    lindex [spec_lock [spec_variant no_settled.tcl "        settled             max  0.1\n" ""]] 2
} -result {{limit settled max: in the lock, not in the targets}}

test spec-12 {a corner missing, or at another temperature, fails} -body {
    list [lindex [spec_lock [spec_variant no_cold.tcl "        ff_cold ff  -40  bcs bcs\n" ""]] 2] \
        [lindex [spec_lock [spec_variant warm.tcl "ff_hot  ff   85" "ff_hot  ff   80"]] 2]
} -result {{{corner ff_cold: in the lock, not in the targets}} {{corner ff_hot: ff 80 C bcs/bcs 1.2 V against ff 85 C bcs/bcs 1.2 V}}}

test spec-13 {a narrower VDD range than the lock's points fails} -body {
    lindex [spec_lock [spec_variant narrow.tcl "variable vdd_tol            0.10" "variable vdd_tol            0.05"]] 2
} -match glob -result {{row drain_eff: VDD 1.08 outside the targets' 1.14 to 1.26 V} *}

test spec-13b {a corner parameter just past the lock's value in either direction fails} -body {
    lmap {name to} {above.tcl 1.001 below.tcl 0.999} {
        set r [spec_lock [spec_variant pa_$name "pa_scale       1.0" "pa_scale       $to"]]
        list [lindex $r 0] [lindex $r 2 0] [llength [lindex $r 2]]
    }
} -result {{1 {corner ff_cold param pa_scale: target 1.001, lock 1} 4} {1 {corner ff_cold param pa_scale: target 0.999, lock 1} 4}}

test spec-13c {a corner parameter missing from the lock's corner fails} -body {
    set text [string map {"carrier_edge_ps = 120, " ""} [read_file $::limits]]
    lindex [spec_lock $targets [write_file [file join $dir no_edge.toml] $text]] 2
} -result {{corner ff_cold param carrier_edge_ps: only in the targets} {corner ff_hot param carrier_edge_ps: only in the targets} {corner ss_hot param carrier_edge_ps: only in the targets} {corner tt param carrier_edge_ps: only in the targets}}

test spec-14 {a garbled limits file or garbled targets fail to compare (exit 2)} -body {
    set bad [write_file [file join $dir bad.toml] "kind = \n"]
    list [lrange [spec_lock $targets $bad] 0 0] \
        [lrange [spec_lock [write_file [file join $dir empty.tcl] ""]] 0 0]
} -result {2 2}

cleanupTests
