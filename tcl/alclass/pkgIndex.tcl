# The alclass package: one file a part.
foreach {name file} {alclass::record record.tcl alclass::kit kit.tcl alclass::netlist netlist.tcl} {
    package ifneeded $name 0.1 [list source [file join $dir $file]]
}
unset -nocomplain name file
