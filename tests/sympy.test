# ==========================================================================================
# sympy.test: Step 1 acceptance check, tests/check/step1_sympy.py
# ==========================================================================================
source [file join [file dirname [info script]] common.tcl]
set dir [scratch sympy]
set design [file join $::root design]

# ---- helpers -----------------------------------------------------------------------------
# check run, exit code and output
# The check runs in python3 on PATH, the one with sympy; PYTHON_EXE is KLayout's, without it.
proc step1_sympy {args} {
    set inputs [dict create \
        --spec [file join $::design spec.tcl] \
        --device [file join $::design device_lv_nmos.csv] \
        --record [file join $::design classe_lv.design] \
        --step1 [file join $::design step1.txt]]
    foreach {option path} $args {
        dict set inputs $option $path
    }
    set status [catch {exec python3 [file join $::root tests check step1_sympy.py] {*}$inputs 2>@1} out opts]
    regsub {\nchild process exited abnormally$} $out {} out
    if {!$status} {
        return [list 0 $out]
    }
    set code [dict get $opts -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        return [list "no run: $code" $out]
    }
    return [list [lindex $code 2] $out]
}

# committed file, one line changed
# The variants are rewritten from the committed files, so they never drift from them.
proc variant {src dst old new} {
    set lines [split [read_file $src] \n]
    set at [lsearch -all -exact $lines $old]
    if {[llength $at] != 1} {
        error "variant: [llength $at] lines of $src read '$old', not one"
    }
    if {$new eq ""} {
        set lines [lreplace $lines $at $at]
    } else {
        set lines [lreplace $lines $at $at $new]
    }
    set f [open $dst w]
    puts -nonewline $f [join $lines \n]
    close $f
    return $dst
}

# one step1.txt value
proc figure {path name} {
    if {![regexp -line "^$name = (\\S+)$" [read_file $path] -> value]} {
        error "figure: no $name in $path"
    }
    return $value
}

# step1.txt, one figure scaled
proc scaled {name factor dst} {
    set src [file join $::design step1.txt]
    set value [figure $src $name]
    return [variant $src $dst "$name = $value" "$name = [format %.6g [expr {$value * $factor}]]"]
}

# figures marked FAIL
proc failed {out} {
    return [lmap {line name} [regexp -all -inline -line {^step1_sympy: FAIL (\S+)} $out] {set name}]
}

# one figure's line: verdict, step1 value, sympy value, difference in %
proc line_of {out name} {
    if {![regexp -line "^step1_sympy: (ok|FAIL) $name step1 (\\S+) sympy (\\S+)(?: \\((\\S+)%\\))?$" \
            $out -> verdict written value pct]} {
        error "line_of: no line of $name"
    }
    return [list $verdict $written $value $pct]
}

# one sympy value
proc sympy_value {out name} {
    return [lindex [line_of $out $name] 2]
}

# ---- the committed design ----------------------------------------------------------------
test sympy-1 {the committed step1.txt agrees with sympy, and the L-section proof holds} -body {
    lassign [step1_sympy] code out
    puts $out
    list $code [regexp -line {^step1_sympy: \d+ agree within 1%, 0 do not$} $out] \
        [regexp -line {^step1_sympy: symbolic L-section .* = 0 for } $out]
} -result {0 1 1}

test sympy-2 {on the committed table the least f_max is ss_hot's} -body {
    lassign [step1_sympy] code out
    expr {[sympy_value $out fmax_least_ghz] == [sympy_value $out fmax_ghz_ss_hot]
        && [sympy_value $out fmax_least_ghz] < [sympy_value $out fmax_ghz_tt]}
} -result 1

# ---- figures off, missing and garbled ----------------------------------------------------
test sympy-3 {R_opt 1.05% off fails on that figure alone} -body {
    set step1 [scaled r_opt_ohm 1.0105 $dir/ropt_105.txt]
    lassign [step1_sympy --step1 $step1] code out
    lassign [line_of $out r_opt_ohm] verdict written value pct
    list $code [failed $out] $verdict [expr {$written == [figure $step1 r_opt_ohm]}] \
        [expr {$pct > 1.0 && $pct < 1.1}] [regexp -line {^step1_sympy: \d+ agree within 1%, 1 do not$} $out]
} -result {1 r_opt_ohm FAIL 1 1 1}

test sympy-4 {R_opt 0.95% off passes} -body {
    set step1 [scaled r_opt_ohm 1.0095 $dir/ropt_095.txt]
    lassign [step1_sympy --step1 $step1] code out
    lassign [line_of $out r_opt_ohm] verdict written value pct
    list $code [failed $out] $verdict [expr {$written == [figure $step1 r_opt_ohm]}] \
        [expr {$pct > 0.9 && $pct < 1.0}]
} -result {0 {} ok 1 1}

test sympy-5 {a figure missing from step1.txt fails} -body {
    set src [file join $design step1.txt]
    set step1 [variant $src $dir/no_ropt.txt "r_opt_ohm = [figure $src r_opt_ohm]" ""]
    lassign [step1_sympy --step1 $step1] code out
    list $code [failed $out] [lrange [line_of $out r_opt_ohm] 0 1]
} -result {1 r_opt_ohm {FAIL missing}}

test sympy-6 {a garbled line of step1.txt cannot be read} -body {
    set src [file join $design step1.txt]
    set value [figure $src r_opt_ohm]
    lassign [step1_sympy --step1 [variant $src $dir/garbled.txt "r_opt_ohm = $value" "r_opt_ohm = $value ohm"]] code out
    list $code $out
} -match glob -result "2 {step1_sympy: cannot run: step1 */garbled.txt, line *: not a `name = number` line: r_opt_ohm = * ohm}"

test sympy-10 {a figure of step1.txt that the check does not recompute fails} -body {
    set src [file join $design step1.txt]
    set step1 [variant $src $dir/extra.txt "width_pass = 0" "width_pass = 0\nrogue_figure = 1"]
    lassign [step1_sympy --step1 $step1] code out
    list $code [regexp -line {^step1_sympy: FAIL rogue_figure step1 1: not recomputed here$} $out]
} -result {1 1}

# ---- device table ------------------------------------------------------------------------
test sympy-7 {a missing device table cannot be read} -body {
    step1_sympy --device $dir/absent.csv
} -match glob -result "2 {step1_sympy: cannot run: device table */absent.csv: cannot read the file*}"

test sympy-8 {a garbled line of the device table cannot be read} -body {
    set table [variant [file join $design device_lv_nmos.csv] $dir/garbled.csv \
        tt,imax,1.080,1.200,1.722,mA {tt,imax,1.080,1.200;1.722,mA}]
    step1_sympy --device $table
} -match glob -result "2 {step1_sympy: cannot run: device table */garbled.csv, line *: 5 fields, not 6}"

test sympy-9 {with tt's f_max the least, the committed fmax_least_ghz (ss_hot's) fails} -body {
    set table [variant [file join $design device_lv_nmos.csv] $dir/tt_least.csv \
        tt,cds_q,0,1.5000,2.7,fF tt,cds_q,0,1.5000,3.8,fF]
    lassign [step1_sympy --device $table] code out
    list $code [expr {"fmax_least_ghz" in [failed $out]}] \
        [expr {[sympy_value $out fmax_least_ghz] == [sympy_value $out fmax_ghz_tt]
            && [sympy_value $out fmax_least_ghz] < [sympy_value $out fmax_ghz_ss_hot]}]
} -result {1 1 1}

cleanupTests
