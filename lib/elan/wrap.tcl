# Test cells: a primitive inside its rings, with the rail joined to them

# inner is the dict that a primitive returned. It is centred in box, the
# innermost ring's inner edge, or else the rings are drawn as close as the
# rules let them. Returns the test cell's dict, whose spice holds every
# subcircuit it uses.
proc elan::wrap {name inner {box ""}} {
    set spice [dict get $inner spice]
    # A primitive without a type holds any n-well it has inside its bbox and
    # taps it itself, so it gets the substrate ring alone at the p spacing
    set typed [dict exists $inner params type]
    set type [expr {$typed ? [dict get $inner params type] : "n"}]
    set space [expr {$typed ? "ring_space_$type" : "ring_space_p"}]
    set space [rule [expr {[dict exists $inner space] ? [dict get $inner space] : $space}]]
    lassign [dict get $inner bbox] x1 y1 x2 y2
    if {$box eq ""} {
        set side [lindex $elan::ring_sides 0]
        set grow_x [expr {max($space, ($side - ($x2 - $x1)) / 2)}]
        set grow_y [expr {max($space, ($side - ($y2 - $y1)) / 2)}]
        set box [snap_box [list [expr {$x1 - $grow_x}] [expr {$y1 - $grow_y}] [expr {$x2 + $grow_x}] [expr {$y2 + $grow_y}]]]
    }
    lassign $box bx1 by1 bx2 by2
    if {$bx2 - $bx1 < $x2 - $x1 + 2 * $space - 1e-6 || $by2 - $by1 < $y2 - $y1 + 2 * $space - 1e-6} {
        error "elan wrap: box $box is too small for [dict get $inner name] with [format %g $space] um of space to its ring"
    }
    set dx [expr {round(100.0 * (($bx1 + $bx2) - ($x1 + $x2))) / 200.0}]
    set dy [expr {round(100.0 * (($by1 + $by2) - ($y1 + $y2))) / 200.0}]

    set rings {}
    if {$type eq "p"} {
        lappend rings [draw_ring ${name}_well well $box]
        set margin [expr {[rule tap_width] + [rule nwell_ntap] + [rule well_ring_space]}]
        set box [list [expr {$bx1 - $margin}] [expr {$by1 - $margin}] [expr {$bx2 + $margin}] [expr {$by2 + $margin}]]
    }
    lappend rings [draw_ring ${name}_sub substrate [snap_box $box]]

    start_cell $name
    set pins {}
    place [dict get $inner name] $dx $dy
    set rail [rail $type]
    lassign [dict get [lindex $rings 0] params box] rx1 - rx2 -
    set band [expr {[rule tap_width] / 2}]
    foreach pin [dict get $inner pins] {
        lassign $pin net direction layer rect
        lassign $rect x1 y1 x2 y2
        set rect [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        if {$net eq $rail} {
            paint_box m1 [expr {$rx1 - $band}] [lindex $rect 1] [expr {$rx2 + $band}] [lindex $rect 3]
        } else {
            paint_box $layer {*}$rect
            lappend pins [pin $net $direction $layer $rect]
        }
    }
    foreach ring $rings {
        place [dict get $ring name] 0 0
        grow_extent {*}[dict get $ring bbox]
        set pin [lindex [dict get $ring pins] 0]
        paint_box m1 {*}[lindex $pin 3]
        lappend pins $pin
        append spice [dict get $ring spice]
    }
    finish_cell $pins

    set ports [lmap pin $pins {lindex $pin 0}]
    append spice ".subckt $name [join $ports]\n"
    set inner_ports [dict get $inner ports]
    append spice "X1 [join $inner_ports] [dict get $inner name]\n"
    set index 1
    foreach ring $rings {
        append spice "XR$index [lindex [dict get $ring pins] 0 0] [dict get $ring name]\n"
        incr index
    }
    append spice ".ends $name\n"
    return [dict create name $name bbox [extent] pins $pins spice $spice params {}]
}

proc elan::snap_box {box} {
    lassign $box x1 y1 x2 y2
    return [list [snap_down $x1] [snap_down $y1] [snap_up $x2] [snap_up $y2]]
}
