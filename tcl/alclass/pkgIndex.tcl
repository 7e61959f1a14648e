# ==========================================================================================
# pkgIndex.tcl: the alclass package, one file a part
# ==========================================================================================
foreach {name file} {
    alclass::record   record.tcl
    alclass::kit      kit.tcl
    alclass::netlist  netlist.tcl
    alclass::spec     spec.tcl
    alclass::spice    spice.tcl
    alclass::supply   supply.tcl
    alclass::device   device.tcl
    alclass::step1    step1.tcl
    alclass::measure  measure.tcl
    alclass::step2    step2.tcl
    alclass::driver   driver.tcl
    alclass::size     size.tcl
} {
    package ifneeded $name 0.1 [list source [file join $dir $file]]
}
unset -nocomplain name file
