# Current-starved inverter: the switch pair between a PMOS and an NMOS limiter

# Parameters of one inverter, checked against the loaded kit
proc elan::starved_inverter_spec {primitive params} {
    if {[catch {dict size $params}]} {
        error "elan $primitive: parameters must be a dict of name and value, got '$params'"
    }
    kit_name
    lassign [size_range n l] n_low n_high
    lassign [size_range p l] p_low p_high
    return [list \
        [list wn size [size_range n w] {}] \
        [list wp size [size_range p w] {}] \
        [list l size [list [expr {max($n_low, $p_low)}] [expr {min($n_high, $p_high)}]] {}]]
}

proc elan::starved_inverter {params} {
    set spec [starved_inverter_spec starved_inverter $params]
    set p [parameters starved_inverter [list {*}$spec {name name {} auto}] $params]
    dict with p {}
    if {$name eq "auto"} {
        set name [format "starved_inverter_wn%s_wp%s_l%s" [tag $wn] [tag $wp] [tag $l]]
    }

    start_cell $name
    set pins [draw_starved_inverter $wn $wp $l]
    finish_cell $pins

    # each side has three regions: the rail's and the output's at the open
    # ends, and the inner node between the two gates, one poly space wide
    set widths [list [rule diff_end] [rule poly_space] [rule diff_end]]
    set lines {}
    foreach {device drain gate source bulk type w d s} [list \
        n_limiter inner_n VBN VSS VSS n $wn 1 0 \
        n_switch OUT IN inner_n VSS n $wn 2 1 \
        p_switch OUT IN inner_p VDD p $wp 2 1 \
        p_limiter inner_p VBP VDD VDD p $wp 1 0] {
        set shares [region_shares $w $widths]
        lappend lines "[format [dict get $elan::kit mos_format] $device $drain $gate $source $bulk \
            [device $type model] [format %g $w] [format %g $l]] [junction_fields [lindex $shares $d] [lindex $shares $s]]"
    }
    return [result $name $p $pins $lines]
}

# Copies of one inverter abutted in a row, sharing the rails and the bias tracks
proc elan::inverter_row {params} {
    set spec [starved_inverter_spec inverter_row $params]
    set p [parameters inverter_row [list {*}$spec {count int {2 8} {}} {name name {} auto}] $params]
    dict with p {}
    if {$name eq "auto"} {
        set name [format "inverter_row_%d_wn%s_wp%s_l%s" $count [tag $wn] [tag $wp] [tag $l]]
    }
    set inverter [starved_inverter [list wn $wn wp $wp l $l]]
    lassign [dict get $inverter bbox] x1 y1 x2 y2
    set pitch [expr {$x2 - $x1}]

    start_cell $name
    set pads {}
    set lines {}
    for {set i 1} {$i <= $count} {incr i} {
        set dx [expr {($i - 1) * $pitch}]
        place [dict get $inverter name] $dx 0
        grow_extent [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2
        lappend lines "X$i IN$i OUT$i VBN VBP VDD VSS [dict get $inverter name]"
        foreach pin [lrange [dict get $inverter pins] 0 1] {
            lassign $pin net direction layer rect
            lassign $rect rx1 ry1 rx2 ry2
            lappend pads [pin $net$i $direction $layer [list [expr {$rx1 + $dx}] $ry1 [expr {$rx2 + $dx}] $ry2]]
        }
    }
    set pins $pads
    foreach pin [lrange [dict get $inverter pins] 2 end] {
        lassign $pin net direction layer rect
        lassign $rect rx1 ry1 rx2 ry2
        lappend pins [pin $net $direction $layer [list $rx1 $ry1 [expr {$rx2 + ($count - 1) * $pitch}] $ry2]]
    }
    foreach pin $pins {
        paint_box [lindex $pin 2] {*}[lindex $pin 3]
    }
    finish_cell $pins

    set row [result $name $p $pins $lines]
    dict set row spice "[dict get $inverter spice][dict get $row spice]"
    return $row
}

# Draw the inverter into the current cell and return its pins. The cell spans
# x from 0 to its width and every shape keeps half its layer's spacing from
# both sides, so copies abut. The n-tap stops short of the sides by the well's
# enclosure, because the well ends on the sides.
proc elan::draw_starved_inverter {wn wp l} {
    set c [rule contact]
    set cg [rule contact_gate]
    set enc [rule diff_enclosure]
    set end [rule diff_end]
    set pce [rule poly_contact_enclosure]
    set pcend [rule poly_contact_end]
    set m0end [rule m0_end]
    set m0space [rule m0_space]
    set v0 [rule v0]
    set m1space [rule m1_space]
    set t [rule tap_width]
    set endcap [rule poly_endcap]

    # pads and strips
    set px [expr {$c / 2 + $pcend}]
    set py [expr {$c / 2 + $pce}]
    set m0h [expr {max($c / 2, $v0 / 2 + [rule m0_via_side])}]
    set m0x [expr {max($c / 2 + $m0end, $v0 / 2 + [rule m0_via_end])}]
    set strip [expr {max($c, $v0 + 2 * [rule m0_via_side])}]
    set tw [expr {max([rule m1_width], $v0 + 2 * [rule m1_via_side])}]
    set m1x [expr {$v0 / 2 + [rule m1_via_end]}]

    # columns: rail contact, limiter gate, switch gate, output contact
    set xa [expr {$end - $cg - $c / 2}]
    set b1 $end
    set b2 [expr {$b1 + $l}]
    set c1 [expr {$b2 + [rule poly_space]}]
    set c2 [expr {$c1 + $l}]
    set xd [expr {$c2 + $cg + $c / 2}]
    set length [expr {$c2 + $end}]
    set xb [expr {$l >= 2 * $px ? [snap_down [expr {($b1 + $b2) / 2}]] : $b2 - $px}]
    set xi [expr {min([snap_down [expr {($c1 + $c2) / 2}]], \
        $xd - max($m0x + $m0space + $strip / 2, 2 * $m1x + $m1space))}]

    # rows from the p-tap up
    set gap [expr {max([rule diff_space], $endcap + [rule poly_diff_space], [rule tap_gate_space])}]
    set step [expr {max(2 * $py + [rule poly_space], 2 * $m0h + $m0space, $tw + $m1space)}]
    set clear [expr {max($m0end - $enc + $m0space + $m0h, [rule poly_diff_space] + $py)}]
    set yn0 [expr {$t + $gap}]
    set yn1 [expr {$yn0 + $wn}]
    set y_vbn [expr {$yn1 + max([rule poly_contact_diff_n] + $c / 2, $clear)}]
    set y_in [expr {$y_vbn + $step}]
    set y_vbp [expr {$y_in + $step}]
    set yp0 [expr {max($y_vbp + max([rule poly_contact_diff_p] + $c / 2, $clear), \
        $yn1 + [rule nwell_ndiff] + [rule nwell_pdiff])}]
    set yp1 [expr {$yp0 + $wp}]
    set yt0 [expr {$yp1 + $gap}]
    set yt1 [expr {$yt0 + $t}]

    # devices
    set shapes {}
    foreach {diff dc y0 y1} [list ndiff ndc $yn0 $yn1 pdiff pdc $yp0 $yp1] {
        lappend shapes [list $diff 0 $y0 $length $y1]
        foreach x [list $xa $xd] {
            lappend shapes [list $dc [expr {$x - $c / 2}] [expr {$y0 + $enc}] [expr {$x + $c / 2}] [expr {$y1 - $enc}]]
        }
    }
    lappend shapes \
        [list poly $b1 [expr {$yn0 - $endcap}] $b2 [expr {$y_vbn + $py}]] \
        [list poly $b1 [expr {$y_vbp - $py}] $b2 [expr {$yp1 + $endcap}]] \
        [list poly $c1 [expr {$yn0 - $endcap}] $c2 [expr {$yp1 + $endcap}]] \
        [list poly [expr {min($xi - $px, $c1)}] [expr {$y_in - $py}] [expr {max($xi + $px, $c2)}] [expr {$y_in + $py}]]

    # gate contacts with their first-metal pads and vias
    set m0_length [expr {[rule m0_area] / (2 * $m0h)}]
    set m0_limit [expr {$xd - $strip / 2 - $m0space}]
    foreach {x y} [list $xb $y_vbn $xi $y_in $xb $y_vbp] {
        lappend shapes \
            [list poly [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]] \
            [list pc [expr {$x - $c / 2}] [expr {$y - $c / 2}] [expr {$x + $c / 2}] [expr {$y + $c / 2}]] \
            [list v0 [expr {$x - $v0 / 2}] [expr {$y - $v0 / 2}] [expr {$x + $v0 / 2}] [expr {$y + $v0 / 2}]]
        lassign [stretch [expr {$x - $m0x}] [expr {$x + $m0x}] $m0_length $m0_limit] left right
        lappend shapes [list m0 $left [expr {$y - $m0h}] $right [expr {$y + $m0h}]]
    }

    # source strips to the rails and the output strip between the drains
    lappend shapes \
        [list m0 [expr {$xa - $strip / 2}] [expr {$t / 2}] [expr {$xa + $strip / 2}] [expr {$yn1 - $enc + $m0end}]] \
        [list m0 [expr {$xa - $strip / 2}] [expr {$yp0 + $enc - $m0end}] [expr {$xa + $strip / 2}] [expr {$yt0 + $t / 2}]] \
        [list m0 [expr {$xd - $strip / 2}] [expr {$yn0 + $enc - $m0end}] [expr {$xd + $strip / 2}] [expr {$yp1 - $enc + $m0end}]] \
        [list v0 [expr {$xd - $v0 / 2}] [expr {$y_in - $v0 / 2}] [expr {$xd + $v0 / 2}] [expr {$y_in + $v0 / 2}]]

    # input and output pads between the bias tracks, grown apart to their area
    set room [expr {2 * ($step - $tw / 2 - $m1space)}]
    set height [expr {max($tw, min($room, [snap_up [expr {[rule m1_area] / (2 * $m1x)}] 0.01]))}]
    set pad_length [expr {[rule m1_area] / $height}]
    set in_pad [list [snap_down [expr {min($xi - $m1x, $xi + $m1x - $pad_length)}]] [expr {$xi + $m1x}] \
        [expr {$y_in - $height / 2}] [expr {$y_in + $height / 2}]]
    set out_pad [list [expr {$xd - $m1x}] [snap_up [expr {max($xd + $m1x, $xd - $m1x + $pad_length)}]] \
        [expr {$y_in - $height / 2}] [expr {$y_in + $height / 2}]]
    foreach pad [list $in_pad $out_pad] {
        lassign $pad left right bottom top
        lappend shapes [list m1 $left $bottom $right $top]
    }

    # the width that keeps every layer half its spacing from both sides
    set margins [dict create \
        ndiff [expr {max([rule diff_space] / 2, [rule nwell_pdiff])}] \
        poly [expr {[rule poly_space] / 2}] \
        m0 [expr {$m0space / 2}] \
        v0 [expr {[rule v0_space] / 2}] \
        m1 [expr {$m1space / 2}]]
    dict set margins pdiff [dict get $margins ndiff]
    set shift 0.0
    set width 0.0
    foreach shape $shapes {
        lassign $shape layer x1 - x2 -
        if {[dict exists $margins $layer]} {
            set shift [expr {max($shift, [dict get $margins $layer] - $x1)}]
        }
    }
    set shift [snap_up $shift]
    foreach shape $shapes {
        lassign $shape layer x1 - x2 -
        if {[dict exists $margins $layer]} {
            set width [expr {max($width, $x2 + $shift + [dict get $margins $layer])}]
        }
    }
    set width [snap_up $width]
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        paint_box $layer [expr {$x1 + $shift}] $y1 [expr {$x2 + $shift}] $y2
    }

    # rails over the tap strips, and the well
    set inset [expr {([rule tap_width] - $c) / 2}]
    set ring [rule nwell_ntap]
    foreach {tap y side} [list ptap 0 0.0 ntap $yt0 $ring] {
        set cut [expr {max($side + $inset, [rule contact_space] / 2)}]
        paint_box $tap $side $y [expr {$width - $side}] [expr {$y + $t}]
        paint_box ${tap}c $cut [expr {$y + $inset}] [expr {$width - $cut}] [expr {$y + $inset + $c}]
        paint_box m0 0 [expr {$y + ($t - $strip) / 2}] $width [expr {$y + ($t + $strip) / 2}]
        paint_box v0 [expr {[rule v0_space] / 2}] [expr {$y + ($t - $v0) / 2}] [expr {$width - [rule v0_space] / 2}] [expr {$y + ($t + $v0) / 2}]
    }
    paint_box nwell 0 [expr {$yp0 - [rule nwell_pdiff]}] $width [expr {$yt1 + $ring}]

    # tracks and pins
    set pins {}
    foreach {net pad} [list IN $in_pad OUT $out_pad] {
        lassign $pad left right bottom top
        lappend pins [pin $net [expr {$net eq "IN" ? "input" : "output"}] m1 \
            [list [expr {$left + $shift}] $bottom [expr {$right + $shift}] $top]]
    }
    foreach {net direction y} [list VBN input $y_vbn VBP input $y_vbp VDD inout [expr {$yt0 + $t / 2}] VSS inout [expr {$t / 2}]] {
        set rect [list 0 [expr {$y - $tw / 2}] $width [expr {$y + $tw / 2}]]
        paint_box m1 {*}$rect
        lappend pins [pin $net $direction m1 $rect]
    }
    return $pins
}

# A span from x1 to x2 lengthened to at least length, to the right as far as
# limit and then to the left
proc elan::stretch {x1 x2 length limit} {
    set short [expr {$length - ($x2 - $x1)}]
    if {$short <= 0} {
        return [list $x1 $x2]
    }
    set grow [expr {min($short, max(0.0, $limit - $x2))}]
    return [list [snap_down [expr {$x1 - ($short - $grow)}]] [snap_up [expr {$x2 + $grow}]]]
}
