# ==========================================================================================
# crossings.test: the crossings report against the limits
# ==========================================================================================
source [file join [file dirname [info script]] common.tcl]

# Runs signoff/crossings.py on tests/cases/crossings with a simulation output; returns
# {exit-status output}.
proc report {output} {
    set folder [file join $::root tests cases crossings]
    set status [catch {exec python3 [file join $::root signoff crossings.py] [file join $folder config.toml] \
        [file join $folder limits.toml] [file join $folder $output] "test run" 2>@1} text]
    regsub {\nchild process exited abnormally$} $text {} text
    return [list $status $text]
}

# The cells of a row's line in the report's table.
proc cells {text row} {
    foreach line [split $text \n] {
        if {[string match "| $row |*" $line]} {
            return [lmap cell [lrange [split $line |] 3 end-1] {string trim $cell}]
        }
    }
    return missing
}

test crossings-1 {PAE 29.9 % at tt and the gate oxide 1.66 V at ff_cold_wcs, each just past its limit, fail; the rows whose conditions differ are printed only} -body {
    lassign [report past_limits.txt] status text
    list $status [cells $text pae] [cells $text gate_oxide] [regexp {\| pae \| tt \| 29.9 % \|} $text] \
        [regexp {\| gate_oxide \| ff_cold_wcs \| 1.66 V \|} $text]
} -result {0 {{29.9 FAIL} (12)} {(1.2) {1.66 FAIL}} 1 1}

test crossings-2 {PAE 30.1 % and the gate oxide 1.64 V hold; the stretch and mismatch rows are left out} -body {
    lassign [report within_limits.txt] status text
    list $status [cells $text pae] [cells $text gate_oxide] [cells $text h2] [cells $text pae_mismatch] \
        [string match "*Every row that applies holds at every crossing.*" $text]
} -result {0 {30.1 (12)} {(1.2) 1.64} missing missing 1}

test crossings-3 {a run that printed an ngspice error, a missing figure and a missing corner each fail} -body {
    lmap output {ngspice_error.txt missing_figure.txt missing_corner.txt} {
        lassign [report $output] status text
        list $status $text
    }
} -match glob -result {{1 {crossings: */ngspice_error.txt: line 2: 'ngspice: Error: no such vector' is not name=number: *}} {1 {crossings: corner tt: no figure vgox_v}} {1 {crossings: the simulation printed no line for corner ff_cold_wcs}}}

test crossings-4 {a missing simulation output fails, naming it} -body {
    report absent.txt
} -match glob -result {1 {crossings: */absent.txt: *}}

cleanupTests
