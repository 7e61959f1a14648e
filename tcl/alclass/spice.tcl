# ==========================================================================================
# spice.tcl: runs ngspice decks in run folders, in parallel
# ==========================================================================================

package require alclass::kit
package require alclass::record

namespace eval ::alclass::spice {
    variable kit_pdk   ihp-sg13g2
    variable pending   {}
    variable running   0
    variable results   {}
}

# The number of cores, which bounds how many runs go at once.
proc ::alclass::spice::cores {} {
    if {![catch {exec nproc} n] && [string is integer -strict $n] && $n > 0} {
        return $n
    }
    return 1
}

# The kit's .spiceinit, which must lie beside every deck.
proc ::alclass::spice::spiceinit {kit} {
    set root [::alclass::kit::check $kit]
    set init [file join $root libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "kit $kit: no ngspice .spiceinit at $init"
    }
    return $init
}

# Runs every deck of runs and returns a dict: run name -> dict of its figures.
#   runs  a list of {name NAME deck TEXT names {FIGURE ...}}; each run gets base/NAME
#   jobs  how many runs go at once (default: the core count)
# A deck must set one ngspice thread. A run fails when ngspice exits non-zero or prints an
# error, when a `name = value` line has no number, or when a name asked for is not printed;
# the error names the deck.
proc ::alclass::spice::run_all {kit base runs {jobs 0}} {
    variable pending
    variable running
    variable results
    set init [spiceinit $kit]
    if {![string is integer -strict $jobs] || $jobs < 0} {
        error "spice: '$jobs' is not a count of runs at once (0 for the core count)"
    }
    if {$jobs < 1} {
        set jobs [cores]
    }
    set names {}
    foreach run $runs {
        set name [dict get $run name]
        if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {
            error "spice: run name '$name' is not a plain folder name"
        }
        if {$name in $names} {
            error "spice: two runs share the folder $base/$name"
        }
        lappend names $name
        if {![regexp -line {^\s*set\s+num_threads\s*=\s*1\s*$} [dict get $run deck]]} {
            error "spice: the deck of run $name does not set num_threads=1"
        }
    }

    # run folders, each with its deck and the kit's .spiceinit
    set pending {}
    foreach run $runs {
        set folder [file normalize [file join $base [dict get $run name]]]
        file delete -force $folder
        file mkdir $folder
        file copy $init [file join $folder .spiceinit]
        set f [open [file join $folder deck.sp] w]
        puts -nonewline $f [dict get $run deck]
        close $f
        dict set run folder $folder
        lappend pending $run
    }

    set results {}
    set running 0
    set saved {}
    foreach var {PDK OMP_NUM_THREADS} {
        if {[info exists ::env($var)]} {
            dict set saved $var $::env($var)
        }
    }
    variable kit_pdk
    set ::env(PDK) $kit_pdk
    set ::env(OMP_NUM_THREADS) 1
    set status [catch {
        while {[llength $pending] || $running} {
            while {[llength $pending] && $running < $jobs} {
                start [lindex $pending 0]
                set pending [lrange $pending 1 end]
            }
            vwait ::alclass::spice::running
        }
    } msg]

    # A run that could not start leaves the others running: they end before the error is raised.
    while {$running} {
        vwait ::alclass::spice::running
    }
    foreach var {PDK OMP_NUM_THREADS} {
        if {[dict exists $saved $var]} {
            set ::env($var) [dict get $saved $var]
        } else {
            unset -nocomplain ::env($var)
        }
    }
    if {$status} {
        error $msg
    }

    # figures, checked after every run has ended
    set out {}
    foreach run $runs {
        set name [dict get $run name]
        set res [dict get $results $name]
        set deck [file join [dict get $res folder] deck.sp]
        if {[dict get $res error] ne ""} {
            error "spice: $deck: [dict get $res error]"
        }
        dict set out $name [figures $deck [dict get $res log] [dict get $run names]]
    }
    return $out
}

# Starts one ngspice run in its folder; its log is read as it comes.
proc ::alclass::spice::start {run} {
    variable running
    set here [pwd]
    cd [dict get $run folder]
    set status [catch {open |[list ngspice -b deck.sp 2>@1] r} chan]
    cd $here
    if {$status} {
        error "spice: [file join [dict get $run folder] deck.sp]: cannot start ngspice: $chan"
    }
    fconfigure $chan -blocking 0
    incr running
    fileevent $chan readable [list ::alclass::spice::collect $chan $run ""]
}

proc ::alclass::spice::collect {chan run text} {
    variable running
    variable results
    append text [read $chan]
    if {![eof $chan]} {
        fileevent $chan readable [list ::alclass::spice::collect $chan $run $text]
        return
    }
    fconfigure $chan -blocking 1
    set err ""
    if {[catch {close $chan} msg]} {
        set err "ngspice failed ([lindex [split $msg \n] end])"
        set quote [first_error $text]
        if {$quote ne ""} {
            append err ": $quote"
        }
    }
    set folder [dict get $run folder]
    set f [open [file join $folder ngspice.out] w]
    puts -nonewline $f $text
    close $f
    dict set results [dict get $run name] [dict create folder $folder log $text error $err]
    incr running -1
}

# The first error line of a log with the two lines after it, joined, or nothing.
proc ::alclass::spice::first_error {log} {
    set lines [lmap line [split $log \n] {string trim $line}]
    set lines [lsearch -all -inline -not -exact $lines {}]
    set i [lsearch -regexp $lines {(?i)\merror\M}]
    if {$i < 0} {
        return ""
    }
    return [join [lrange $lines $i [expr {$i + 2}]] " / "]
}

# The figures of one run's log: `name = value` lines, every one with a number, and each name
# asked for present.
proc ::alclass::spice::figures {deck log names} {
    set found [dict create]
    set n 0
    foreach line [split $log \n] {
        incr n
        if {[regexp {^\s*Error\M|^\s*ERROR\M|failed!\s*$|Simulation interrupted} $line]} {
            error "spice: $deck: ngspice reports an error (output line $n): [string trim $line]"
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_.]*) = ?(.*)$} $line -> name value]} {
            continue
        }
        set value [string trim $value]
        if {![::alclass::record::number $value]} {
            error "spice: $deck: output line $n is not `name = number`: $line"
        }
        if {[dict exists $found $name]} {
            error "spice: $deck: figure $name printed twice (output line $n)"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "spice: $deck: ngspice printed no figure $name"
        }
    }
    return $found
}

package provide alclass::spice 0.1
