# ==========================================================================================
# inductor.test: the Q = 15 inductor models by AC and DC runs
# ==========================================================================================
source [file join [file dirname [info script]] common.tcl]
set dir   [scratch inductor]
set model [file join $::root models inductor_q15.spice]
set omega [expr {2 * acos(-1) * 2.45e9}]

# one run of a deck
proc inductor_run {name deck names {map {}}} {
    lappend map @MODEL@ $::model
    dict create name $name deck [string map $map [read_file [case $deck inductor]]] names $names
}

# two runs at most
proc inductor_runs {runs} {
    ::alclass::spice::run_all ihp-sg13g2 $::dir $runs 2
}

# relative tolerance
proc within {value target tolerance} {
    expr {abs($value - $target) <= $tolerance * abs($target)}
}

# A refused run: run_all's error and the run's log both name the rule.
proc refusal {name rdc_frac} {
    set run [inductor_run $name q_feed.sp {q} [list @L@ 10n @RDC_FRAC@ $rdc_frac]]
    set code [catch {inductor_runs [list $run]} message]
    set log [read_file [file join $::dir $name ngspice.out]]
    list $code [string match "spice: */$name/deck.sp: ngspice failed*feed_rdc_frac_must_lie_from_0_to_1*" $message] \
        [regexp -line {^\s*unknown parameter \(feed_rdc_frac_must_lie_from_0_to_1\)\s*$} $log]
}

test inductor-1 {the series inductor has Q = 15 and imag(Z) = 2 pi f L at 2.45 GHz within 0.5%} -body {
    set out [inductor_runs [list [inductor_run series_3.86n q_series.sp {q reactance} {@L@ 3.86n}] \
        [inductor_run series_1n q_series.sp {q reactance} {@L@ 1n}]]]
    lmap {name inductance} {series_3.86n 3.86e-9 series_1n 1e-9} {
        set q [dict get $out $name q]
        set reactance [dict get $out $name reactance]
        puts "$name: Q = $q, imag(Z) = $reactance ohm, 2 pi f L = [expr {$::omega * $inductance}] ohm"
        list [within $q 15 0.005] [within $reactance [expr {$::omega * $inductance}] 0.005]
    }
} -result {{1 1} {1 1}}

test inductor-2 {the 10 nH feed inductor has Q = 15 at 2.45 GHz within 0.5% at rdc_frac 0, 0.1 and 1} -body {
    set out [inductor_runs [lmap rdc_frac {0 0.1 1} {
        inductor_run feed_q_$rdc_frac q_feed.sp {q} [list @L@ 10n @RDC_FRAC@ $rdc_frac]
    }]]
    lmap rdc_frac {0 0.1 1} {
        set q [dict get $out feed_q_$rdc_frac q]
        puts "feed rdc_frac $rdc_frac: Q = $q"
        within $q 15 0.005
    }
} -result {1 1 1}

test inductor-3 {the feed DC resistance is rdc_frac 2 pi f L / 15 within 0.1%, and under 1 microohm at 0} -body {
    set out [inductor_runs [lmap rdc_frac {0 0.1 1} {
        inductor_run feed_dc_$rdc_frac dc_feed.sp {resistance} [list @L@ 10n @RDC_FRAC@ $rdc_frac]
    }]]
    lmap rdc_frac {0 0.1 1} {
        set resistance [dict get $out feed_dc_$rdc_frac resistance]
        set target [expr {$rdc_frac * $::omega * 10e-9 / 15}]
        puts "feed rdc_frac $rdc_frac: R_dc = $resistance ohm, target $target ohm"
        expr {$rdc_frac == 0 ? abs($resistance) < 1e-6 : [within $resistance $target 0.001]}
    }
} -result {1 1 1}

test inductor-4 {rdc_frac 1.001 is refused: ngspice fails and names the rule} -body {
    refusal feed_refuse_high 1.001
} -result {1 1 1}

test inductor-5 {rdc_frac -0.001 is refused: ngspice fails and names the rule} -body {
    refusal feed_refuse_low -0.001
} -result {1 1 1}

test inductor-6 {a plain L and R 0.6% under Q = 15 fails the 0.5% check and one 0.4% under passes} -body {
    set inductance 3.86e-9
    set runs {}
    foreach {name shortfall} {plain_0.6 0.006 plain_0.4 0.004} {
        set resistance [expr {$::omega * $inductance / (15 * (1 - $shortfall))}]
        lappend runs [inductor_run $name plain_lr.sp {q} [list @L@ $inductance @R@ $resistance]]
    }
    set out [inductor_runs $runs]
    lmap name {plain_0.6 plain_0.4} {
        set q [dict get $out $name q]
        puts "$name: Q = $q"
        within $q 15 0.005
    }
} -result {0 1}

test inductor-7 {a figure the deck does not print fails the run} -body {
    inductor_runs [list [inductor_run missing q_series.sp {q resistance} {@L@ 3.86n}]]
} -returnCodes error -match glob -result "spice: */missing/deck.sp: ngspice printed no figure resistance"

test inductor-8 {a deck that ngspice cannot read fails the run} -body {
    inductor_runs [list [inductor_run garbled garbled.sp {q}]]
} -returnCodes error -match glob -result "spice: */garbled/deck.sp: ngspice failed*"

cleanupTests
