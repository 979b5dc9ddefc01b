# Poly resistor: series strips of the kit's high-resistance poly, joined in metal

namespace eval elan {
    variable polyres_segments {1 16}
}

# Nominal resistance of one strip of drawn width w and body length body, in Ohm
proc elan::strip_value {w body} {
    return [expr [string map [list @w $w @l [strip_length $body]] [resistor value]]]
}

# The model's length of a strip with the given body, as Magic extracts it
proc elan::strip_length {body} {
    return [expr [string map [list @body $body] [resistor model_l]]]
}

# The model of a strip of drawn width w
proc elan::strip_model {w} {
    set models [resistor models]
    return [expr {[dict exists $models [format %g $w]] ? [dict get $models [format %g $w]] : [dict get $models *]}]
}

proc elan::resistor {key} {
    variable kit
    return [dict get $kit resistor $key]
}

proc elan::polyres {params} {
    if {[catch {dict size $params}]} {
        error "elan polyres: parameters must be a dict of name and value, got '$params'"
    }
    kit_name
    set given [lmap key {value squares} {expr {[dict exists $params $key] ? $key : [continue]}}]
    if {[llength $given] != 1} {
        error "elan polyres: give exactly one of value (Ohm) and squares"
    }
    set p [parameters polyres [list \
        [list w [resistor width_kind] [resistor widths] {}] \
        [list segments int $elan::polyres_segments 1] \
        {pin_layer enum {m1 m0} m1} \
        {value real {0 1e12} 0} \
        {squares real {0 1e12} 0} \
        {name name {} auto}] $params]
    dict with p {}

    # body length of each segment, from squares or from the value
    lassign [resistor body] body_min body_max
    if {$given eq "squares"} {
        set low [expr {$segments * $body_min / $w}]
        set high [expr {$segments * $body_max / $w}]
        set asked $squares
        set body [expr {$squares * $w / $segments}]
    } else {
        set low [expr {$segments * [strip_value $w $body_min]}]
        set high [expr {$segments * [strip_value $w $body_max]}]
        set asked $value
        set at_min [strip_value $w $body_min]
        set slope [expr {([strip_value $w $body_max] - $at_min) / ($body_max - $body_min)}]
        set body [expr {$body_min + ($value / $segments - $at_min) / $slope}]
    }
    if {$asked < $low * (1 - 1e-9) || $asked > $high * (1 + 1e-9)} {
        error [format "elan polyres: parameter %s must be a number from %.4g to %.4g for w %g and segments %d, got '%s'" \
            $given $low $high $w $segments [dict get $params $given]]
    }
    set body [expr {min($body_max, max($body_min, round($body * 200.0) / 200.0))}]
    set drawn [expr {$segments * [strip_value $w $body]}]
    if {$given eq "squares"} {
        set value $drawn
    }
    if {$name eq "auto"} {
        set name [format "polyres_w%s_b%s_s%d%s" [tag $w] [tag $body] $segments [expr {$pin_layer eq "m0" ? "_m0" : ""}]]
    }
    dict set p value $value
    dict set p drawn $drawn
    dict set p body $body
    dict set p squares [expr {$segments * $body / $w}]

    start_cell $name
    set pins [draw_strips $w $body $segments $pin_layer]
    finish_cell $pins
    set lines {}
    set l [format %g [strip_length $body]]
    set model [strip_model $w]
    for {set index 1} {$index <= $segments} {incr index} {
        set left [expr {$index == 1 ? "A" : "n[expr {$index - 1}]"}]
        set right [expr {$index == $segments ? "B" : "n$index"}]
        lappend lines [format [resistor format] $index $left $right VSS $model [format %g $w] $l]
    }
    set cell [result $name $p $pins $lines VSS]
    dict set cell space ring_space_r
    return $cell
}

# Strips side by side along x, each with a head at both ends, joined
# alternately at the top and the bottom. Returns the pins A and B, on the
# cover metal of the free heads or on a track-metal pad above each.
proc elan::draw_strips {w body segments pin_layer} {
    set head [resistor head_length]
    set space [resistor space]
    lassign [resistor cover] cover_from cover_to
    set v0 [rule v0]
    set tw [expr {max([rule m1_width], $v0 + 2 * [rule m1_via_side])}]
    set top [expr {2 * $head + $body}]

    set lefts {}
    for {set index 0} {$index < $segments} {incr index} {
        set x1 [expr {$index * ($w + $space)}]
        set x2 [expr {$x1 + $w}]
        lappend lefts $x1
        paint_box [resistor body_layer] $x1 $head $x2 [expr {$head + $body}]
        paint_box [resistor head_layer] $x1 0 $x2 $head
        paint_box [resistor head_layer] $x1 [expr {$head + $body}] $x2 $top
        if {[resistor contact] ne ""} {
            lassign [resistor contact] layer from to inset
            paint_box $layer [expr {$x1 + $inset}] [expr {$head - $to}] [expr {$x2 - $inset}] [expr {$head - $from}]
            paint_box $layer [expr {$x1 + $inset}] [expr {$head + $body + $from}] [expr {$x2 - $inset}] [expr {$head + $body + $to}]
        }
    }

    # cover metal over each head, bridged to the next strip at alternate ends
    set bottom_cover [list [expr {$head - $cover_to}] [expr {$head - $cover_from}]]
    set top_cover [list [expr {$head + $body + $cover_from}] [expr {$head + $body + $cover_to}]]
    for {set index 0} {$index < $segments} {incr index} {
        set x1 [lindex $lefts $index]
        foreach cover [list $bottom_cover $top_cover] end {bottom top} {
            set x2 [expr {$x1 + $w}]
            set joined [expr {$index + 1 < $segments && ($end eq "top") == ($index % 2 == 0)}]
            if {$joined} {
                set x2 [expr {$x1 + 2 * $w + $space}]
            }
            paint_box m0 $x1 [lindex $cover 0] $x2 [lindex $cover 1]
        }
    }

    # pins over the free heads
    set pins {}
    set last [expr {$segments - 1}]
    set ends [list A [lindex $lefts 0] $bottom_cover B [lindex $lefts end] [expr {$last % 2 ? $bottom_cover : $top_cover}]]
    foreach {net x1 cover} $ends {
        if {$pin_layer eq "m0"} {
            lappend pins [pin $net inout m0 [list $x1 [lindex $cover 0] [expr {$x1 + $w}] [lindex $cover 1]]]
            continue
        }
        set middle [expr {$x1 + $w / 2}]
        set y [expr {([lindex $cover 0] + [lindex $cover 1]) / 2}]
        lassign [centred $middle $v0] via_x1 via_x2
        lassign [centred $y $v0] via_y1 via_y2
        paint_box v0 $via_x1 $via_y1 $via_x2 $via_y2
        set length [expr {max($v0 + 2 * [rule m1_via_end], [rule m1_area] / $tw)}]
        set length [snap_up $length]
        lassign [centred $middle $tw] pad_x1 pad_x2
        lassign [centred $y $length] pad_y1 pad_y2
        set rect [list $pad_x1 $pad_y1 $pad_x2 $pad_y2]
        paint_box m1 {*}$rect
        lappend pins [pin $net inout m1 $rect]
    }
    return $pins
}
