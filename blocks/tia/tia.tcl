# Three-mirror transimpedance amplifier: placement list and schematic netlist

namespace eval tia {
    variable ports {IN OUT VDD VSS}

    # part, primitive, and the block net on each of the primitive's ports
    variable parts {
        input     mirror          {IN IN OUT n2 VSS VSS}
        middle    mirror          {IN n2 OUT n4 VDD VDD}
        output    mirror          {IN n4 OUT OUT VSS VSS}
        load      active_inductor {D OUT VDD VDD}
        feedback  polyres         {A OUT B IN VSS VSS}
    }

    # The input bias, one of two references, each feeding IN through the
    # PMOS source Mb of the bias mirror, whose diode Mr sits at nb.
    # mirror_rb: Mr with the strip Rb to VSS, Ib = (VDD - Vsg)/Rb.
    # vgs_r: the strip R from nx to VSS holds the gate-source voltage of
    # the sense inverter's NMOS, so Ib follows Vgs/R. The sense inverter
    # (its PMOS side held off) drives ny against the start-up strip from
    # VDD, the drive inverter (PMOS side off) pulls the diodes at nb, and
    # the loop mirror returns the current into R. The start-up strip lifts
    # ny out of the state with no current.
    variable references {
        mirror_rb {
            bias      mirror           {IN nb OUT IN VDD VDD}
            reference polyres          {A nb B VSS VSS VSS}
        }
        vgs_r {
            bias      mirror           {IN nb OUT IN VDD VDD}
            loop      mirror           {IN nb OUT nx VDD VDD}
            sense     starved_inverter {IN nx OUT ny VBN VDD VBP VDD VDD VDD VSS VSS}
            drive     starved_inverter {IN ny OUT nb VBN VDD VBP VDD VDD VDD VSS VSS}
            reference polyres          {A nx B VSS VSS VSS}
            startup   polyres          {A VDD B ny VSS VSS}
        }
    }
}

# The reference that a set of sizes carries, named by its parts: every
# part of the amplifier and of exactly one reference, and no other
proc tia::reference_of {sizes} {
    variable parts
    variable references
    if {[catch {dict size $sizes}]} {
        error "tia: sizes must be a dict of part and parameters, got '$sizes'"
    }
    set core [lmap {part primitive nets} $parts {set part}]
    set known $core
    dict for {kind list} $references {
        foreach {part primitive nets} $list {
            if {$part ni $known} {
                lappend known $part
            }
        }
    }
    dict for {part params} $sizes {
        if {$part ni $known} {
            error "tia: unknown part '$part', the parts are [join $known {, }]"
        }
    }
    foreach part $core {
        if {![dict exists $sizes $part]} {
            error "tia: sizes have no part '$part'"
        }
    }
    set given [lsort [lmap part [dict keys $sizes] {expr {$part in $core ? [continue] : $part}}]]
    dict for {kind list} $references {
        if {$given eq [lsort [lmap {part primitive nets} $list {set part}]]} {
            return $kind
        }
    }
    error "tia: the parts [join $given {, }] make no reference; a reference has the parts [join [lmap {kind list} $references {
        format "%s (%s)" $kind [join [lmap {part primitive nets} $list {set part}] {, }]}] { or }]"
}

# The parts list of a set of sizes: the amplifier and its reference
proc tia::parts_of {sizes} {
    variable parts
    variable references
    return [concat $parts [dict get $references [reference_of $sizes]]]
}

# Every instance of the block in placement order, as {instance primitive
# params nets}. A part with copies N is placed N times, because ngspice can
# drop m= on a subcircuit.
proc tia::placement {sizes} {
    set parts [parts_of $sizes]
    set placed {}
    foreach {part primitive nets} $parts {
        if {![dict exists $sizes $part]} {
            error "tia: sizes have no part '$part'"
        }
        set params [dict get $sizes $part]
        if {[catch {dict size $params}]} {
            error "tia: the sizes of $part must be a dict, got '$params'"
        }
        set copies 1
        if {[dict exists $params copies]} {
            set copies [dict get $params copies]
            dict unset params copies
            if {![string is entier -strict $copies] || $copies < 1 || $copies > 8} {
                error "tia: copies of $part must be a whole number from 1 to 8, got '$copies'"
            }
        }
        for {set index 1} {$index <= $copies} {incr index} {
            lappend placed [list $part$index $primitive $params $nets]
        }
    }
    return $placed
}

# Draw the primitives of the placement list and write the schematic. Returns
# a dict: spice (every subcircuit and the block's own), cells (instance to
# the primitive's returned dict) and placement.
proc tia::schematic {sizes {name tia}} {
    variable ports
    set placement [placement $sizes]
    set spice {}
    set written {}
    set lines {}
    set cells {}
    foreach entry $placement {
        lassign $entry instance primitive params nets
        if {[catch {elan::$primitive $params} cell]} {
            error "tia: $instance: $cell"
        }
        dict set cells $instance $cell
        if {[dict get $cell name] ni $written} {
            lappend written [dict get $cell name]
            append spice [dict get $cell spice]
        }
        set connections [lmap port [dict get $cell ports] {
            if {![dict exists $nets $port]} {
                error "tia: $instance has a port $port that the block does not connect"
            }
            dict get $nets $port
        }]
        lappend lines "X$instance [join $connections] [dict get $cell name]"
    }
    append spice [join [list ".subckt $name [join $ports]" {*}$lines ".ends $name"] \n]\n
    return [dict create spice $spice cells $cells placement $placement]
}

# The bench's name of a block net, seen from outside the block instance dut
proc tia::bench_net {net dut} {
    set outside {IN in OUT out VDD vdd VSS 0}
    if {[dict exists $outside $net]} {
        return [dict get $outside $net]
    }
    return $dut.[string tolower $net]
}

# The inner nets of a schematic: every block net that is no port
proc tia::inner_nets {schematic} {
    variable ports
    set nets {}
    foreach entry [dict get $schematic placement] {
        foreach {port net} [lindex $entry 3] {
            if {$net ni $ports && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# The resistor strips of the block, as {instance ends model w l segments
# fraction}. Ends are the bench's names of the resistor's two nets, and
# fraction is the share of a strip's nominal value that lies in its body.
proc tia::strips {schematic dut} {
    set nets {}
    foreach entry [dict get $schematic placement] {
        dict set nets [lindex $entry 0] [lindex $entry 3]
    }
    set strips {}
    dict for {instance cell} [dict get $schematic cells] {
        set params [dict get $cell params]
        switch -glob -- [dict get $cell name] {
            polyres_* {
                if {![dict exists $nets $instance]} {
                    error "tia: $instance is not in the placement"
                }
                set ends [lmap port {A B} {bench_net [dict get $nets $instance $port] $dut}]
            }
            inductor_* {
                set ends [list $dut.x$instance.g out]
                set params [dict create w [dict get $params rg_w] body [dict get $params rg_body] \
                    segments [dict get $params rg_segments]]
            }
            default {
                continue
            }
        }
        dict with params {}
        set whole [elan::strip_value $w $body]
        set head [expr [string map [list @w $w] [elan::resistor head]]]
        lappend strips [list $instance $ends [elan::strip_model $w] $w [format %g [elan::strip_length $body]] $segments \
            [expr {1 - $head / $whole}]]
    }
    return $strips
}
