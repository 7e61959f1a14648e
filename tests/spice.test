# ==========================================================================================
# spice.test: ngspice runs through tcl/alclass/spice.tcl
# ==========================================================================================
source [file join [file dirname [info script]] common.tcl]
set dir [scratch spice]

# A run of a deck from tests/cases/spice, with @KEY@ words replaced.
proc spice_run {name deck names {map {}}} {
    dict create name $name deck [string map $map [read_file [case $deck spice]]] names $names
}

test spice-1 {a deck runs in its folder with the kit's .spiceinit beside it, and its figures are read} -body {
    set out [::alclass::spice::run_all ihp-sg13g2 $dir [list [spice_run one divider.sp {vb} {@RATIO@ 0.25}]]]
    list [dict get $out one vb] [file exists $dir/one/.spiceinit] [file exists $dir/one/deck.sp] \
        [string equal [read_file $dir/one/.spiceinit] \
            [read_file $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit]]
} -result {0.25 1 1 1}

test spice-2 {runs in parallel keep their folders apart: each folder holds its own deck's output} -body {
    set runs {}
    foreach r {0.1 0.2 0.3 0.4 0.5 0.6} {
        lappend runs [spice_run par_$r divider.sp {vb ratio} [list @RATIO@ $r]]
    }
    set out [::alclass::spice::run_all ihp-sg13g2 $dir $runs 3]
    lmap r {0.1 0.2 0.3 0.4 0.5 0.6} {
        list [dict get $out par_$r vb] [format %.3g [lindex [read_file $dir/par_$r/divider_out] 1]]
    }
} -result {{0.1 0.1} {0.2 0.2} {0.3 0.3} {0.4 0.4} {0.5 0.5} {0.6 0.6}}

test spice-3 {two runs of one batch may not share a folder} -body {
    ::alclass::spice::run_all ihp-sg13g2 $dir [list [spice_run same divider.sp {vb} {@RATIO@ 0.5}] \
        [spice_run same divider.sp {vb} {@RATIO@ 0.6}]]
} -returnCodes error -match glob -result "spice: two runs share the folder */same"

test spice-4 {a kit named nokit fails clearly, before any folder is made} -body {
    set r [catch {::alclass::spice::run_all nokit $dir [list [spice_run nokit divider.sp {vb} {@RATIO@ 0.5}]]} msg]
    list $r $msg [file exists $dir/nokit]
} -result {1 {kit 'nokit' is not supported: alclass draws and simulates on ihp-sg13g2 only} 0}

test spice-5 {a figure line whose value is no number fails, naming the deck} -body {
    ::alclass::spice::run_all ihp-sg13g2 $dir [list [spice_run garbled garbled.sp {good}]]
} -returnCodes error -match glob -result "spice: */garbled/deck.sp: output line * is not `name = number`: bad = 1.5x"

test spice-6 {a deck that ngspice cannot run fails, naming the deck} -body {
    ::alclass::spice::run_all ihp-sg13g2 $dir [list [spice_run unknown unknown_device.sp {good}]]
} -returnCodes error -match glob -result "spice: */unknown/deck.sp: ngspice failed*"

test spice-7 {a failed measure fails the run although ngspice exits 0} -body {
    ::alclass::spice::run_all ihp-sg13g2 $dir [list [spice_run late failed_measure.sp {good}]]
} -returnCodes error -match glob -result "spice: */late/deck.sp: ngspice reports an error*"

test spice-8 {a figure asked for and not printed fails, naming it and the deck} -body {
    ::alclass::spice::run_all ihp-sg13g2 $dir [list [spice_run missing divider.sp {vb vc} {@RATIO@ 0.5}]]
} -returnCodes error -match glob -result "spice: */missing/deck.sp: ngspice printed no figure vc"

test spice-9 {a deck that does not set one thread is refused} -body {
    ::alclass::spice::run_all ihp-sg13g2 $dir [list [spice_run threads no_thread_setting.sp {good}]]
} -returnCodes error -result "spice: the deck of run threads does not set num_threads=1"

test spice-10 {PDK is ihp-sg13g2 for the run whatever the environment says, and is restored after} -body {
    set save [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]
    set ::env(PDK) sky130A
    set deck [string map {@RATIO@ 0.5} [read_file [case divider.sp spice]]]
    set deck [string map {".param ratio" ".lib cornerMOSlv.lib mos_tt\n.param ratio"} $deck]
    set out [::alclass::spice::run_all ihp-sg13g2 $dir [list [dict create name kitlib deck $deck names {vb}]]]
    set after $::env(PDK)
    set ::env(PDK) $save
    list [dict get $out kitlib vb] $after
} -result {0.5 sky130A}

test spice-11 {a count of runs at once that is no whole number is refused} -body {
    ::alclass::spice::run_all ihp-sg13g2 $dir [list [spice_run jobs divider.sp {vb} {@RATIO@ 0.5}]] two
} -returnCodes error -result "spice: 'two' is not a count of runs at once (0 for the core count)"

test spice-12 {a figure printed as nan fails: only digits count as a number} -body {
    ::alclass::spice::run_all ihp-sg13g2 $dir [list [spice_run nan nan_figure.sp {good}]]
} -returnCodes error -match glob -result "spice: */nan/deck.sp: output line * is not `name = number`: bad = nan"

test spice-13 {a figure printed twice fails rather than keeping one of its values} -body {
    ::alclass::spice::run_all ihp-sg13g2 $dir [list [spice_run twice twice.sp {good}]]
} -returnCodes error -match glob -result "spice: */twice/deck.sp: figure good printed twice (output line *)"

cleanupTests
