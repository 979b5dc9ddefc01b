# Draw every primitive test cell of one kit: GDS, schematic and benches
# Run as: KIT=sky130 magic -dnull -noconsole -norcfile scripts/build.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require elan
source [file join $root cells primitives.tcl]
source [file join $root scripts delay_bench.tcl]

proc build {kit} {
    global root
    elan::use_kit $kit
    set out [file join $root build $kit]
    foreach folder {gds lef spice benches} {
        file mkdir [file join $out $folder]
    }

    set measured {}
    foreach {name primitive params} [primitive_cells] {
        if {$primitive eq "guard_ring"} {
            set type [expr {[dict get $params kind] eq "substrate" ? "n" : "p"}]
            lassign [elan::size_range $type w] w_min
            lassign [elan::size_range $type l] l_min
            set inner [elan::diode [list type $type w $w_min l $l_min fingers 1]]
            set cell [elan::wrap $name $inner [dict get $params box]]
        } else {
            set inner [elan::$primitive $params]
            set cell [elan::wrap $name $inner]
            dict lappend measured $primitive $name [dict get $inner params]
        }
        load $name
        gds write [file join $out gds $name.gds]
        lef write [file join $out lef $name.lef]
        write_file [file join $out spice $name.spice] "* $name, written by scripts/build.tcl\n[dict get $cell spice]"
    }
    if {[dict exists $elan::kit gds_post]} {
        if {![info exists ::env(PYTHON_EXE)]} {
            error "build: PYTHON_EXE must name the Python with the klayout module"
        }
        set script [file join $root scripts [dict get $elan::kit gds_post].py]
        exec $::env(PYTHON_EXE) $script {*}[glob [file join $out gds *.gds]]
    }
    foreach primitive {mirror polyres active_inductor} {
        write_file [file join $out benches $primitive.sp] [${primitive}_bench $kit [dict get $measured $primitive]]
    }
    set inverters [concat [dict get $measured starved_inverter] [dict get $measured inverter_row]]
    write_file [file join $out benches starved_inverter.sp] [inverter_bench $kit $inverters]
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# One deck for all mirror test cells. Each reference takes a current set by
# its finger count and W/L, and each output is held at its own diode voltage.
proc mirror_bench {kit mirrors} {
    set lines [list "* mirror ratio bench for $kit, written by scripts/build.tcl" \
        "Vdd vdd 0 {vdd}"]
    set control {}
    set index 0
    foreach {cell params} $mirrors {
        incr index
        dict with params {}
        lassign $ratio a b
        set density [expr {$type eq "n" ? 4e-6 : 1.5e-6}]
        set current [format %.4g [expr {$a * $w / $l * $density}]]
        if {$type eq "n"} {
            lappend lines "Iin$index vdd in$index $current" \
                "Eout$index hold$index 0 in$index 0 1" \
                "Vout$index hold$index out$index 0" \
                "X$index in$index out$index 0 $cell"
        } else {
            lappend lines "Iin$index in$index 0 $current" \
                "Eout$index hold$index 0 in$index 0 1" \
                "Vout$index out$index hold$index 0" \
                "X$index in$index out$index vdd 0 $cell"
        }
        lappend control "let error$index = 100 * (i(Vout$index) / ($current * $b / $a) - 1)" \
            "echo ratio_error_pct = \$&error$index"
    }
    lappend lines ".control" "op" {*}$control ".endc" ".end"
    return "[join $lines \n]\n"
}

# One deck for all resistor test cells: 0.1 V across each, the value from
# the current, against the value it was drawn for
proc polyres_bench {kit resistors} {
    set lines [list "* resistor value bench for $kit, written by scripts/build.tcl"]
    set control {}
    set index 0
    foreach {cell params} $resistors {
        incr index
        lappend lines "Va$index a$index 0 0.1" "X$index a$index 0 0 $cell"
        lappend control "let error$index = 100 * (0.1 / (-i(Va$index)) / [format %.6g [dict get $params value]] - 1)" \
            "echo error_pct = \$&error$index"
    }
    lappend lines ".control" "op" {*}$control ".endc" ".end"
    return "[join $lines \n]\n"
}

# One deck for all active inductor test cells. Each takes a bias current set
# by its finger count and W/L, and 1 A of AC into its drain, so that the drain
# voltage is its impedance.
proc active_inductor_bench {kit inductors} {
    set band [dict get $elan::kit band]
    set lines [list "* active inductor bench for $kit, written by scripts/build.tcl" \
        "Vdd vdd 0 {vdd}"]
    set control {}
    set index 0
    foreach {cell params} $inductors {
        incr index
        dict with params {}
        set density [expr {$type eq "n" ? 10e-6 : 4e-6}]
        set current [format %.4g [expr {$fingers * $w / $l * $density}]]
        if {$type eq "n"} {
            lappend lines "Ib$index vdd d$index $current" "X$index d$index 0 $cell"
        } else {
            lappend lines "Ib$index d$index 0 $current" "X$index d$index vdd 0 $cell"
        }
        lappend lines "Iac$index 0 d$index dc 0 ac 1"
        lappend control "meas ac low$index find vm(d$index) at=10e6" \
            "meas ac high$index find vm(d$index) at=$band" \
            "let rise$index = 20 * log10(high$index / low$index)" \
            "echo rise_db = \$&rise$index"
    }
    lappend lines ".control" "ac dec 100 1e6 1e11" {*}$control ".endc" ".end"
    return "[join $lines \n]\n"
}

build $env(KIT)
quit -noprompt
