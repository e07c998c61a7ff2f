package ifneeded prims 0.1 [list apply {{dir} {
    foreach file {util.tcl unit.tcl tapring.tcl enclosure.tcl row.tcl pair.tcl mirror.tcl bank.tcl switch.tcl mim.tcl resistor.tcl info.tcl} {
        source [file join $dir $file]
    }
    package provide prims 0.1
}} $dir]
