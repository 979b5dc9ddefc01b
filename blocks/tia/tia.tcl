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
        bias      mirror          {IN nb OUT IN VDD VDD}
        reference polyres         {A nb B VSS VSS VSS}
    }
}

# Every instance of the block in placement order, as {instance primitive
# params nets}. A part with copies N is placed N times, because ngspice can
# drop m= on a subcircuit.
proc tia::placement {sizes} {
    variable parts
    if {[catch {dict size $sizes}]} {
        error "tia: sizes must be a dict of part and parameters, got '$sizes'"
    }
    set known [lmap {part primitive nets} $parts {set part}]
    dict for {part params} $sizes {
        if {$part ni $known} {
            error "tia: unknown part '$part', the parts are [join $known {, }]"
        }
    }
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

# The resistor strips of the block, as {instance ends model w l segments
# fraction}. Ends are the bench's names of the resistor's two nets, and
# fraction is the share of a strip's nominal value that lies in its body.
proc tia::strips {schematic dut} {
    set strips {}
    dict for {instance cell} [dict get $schematic cells] {
        set params [dict get $cell params]
        switch -glob -- [dict get $cell name] {
            polyres_* {
                set part [string trimright $instance 0123456789]
                set ends [expr {$part eq "feedback" ? {out in} : [list $dut.nb 0]}]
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
