package ifneeded elan 0.1 [list apply {{dir} {
    foreach file {elan mos mirror diode polyres active_inductor starved_inverter guard_ring wrap} {
        source [file join $dir $file.tcl]
    }
    package provide elan 0.1
}} $dir]
