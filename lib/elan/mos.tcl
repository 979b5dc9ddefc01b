# Rows of MOS fingers on one shared diffusion, used by mirror and diode

# Finger order for a fingers of device A and b of device B with the given
# dummies at each end. Returns {gates regions}: gates are A, B or D, and
# regions (one more than gates) are S, DA or DB. A drain is shared by two
# fingers of the same device, so an odd finger goes to an end with its drain
# outside.
proc elan::finger_plan {a b dummies} {
    set pairs {}
    set count [expr {$a / 2 + $b / 2}]
    set places {}
    for {set i 0} {$i < $a / 2} {incr i} {
        lappend places [expr {int(($i + 0.5) * $count / ($a / 2))}]
    }
    for {set i 0} {$i < $count} {incr i} {
        lappend pairs [expr {$i in $places ? "A" : "B"}]
    }

    set gates {}
    set regions {}
    if {$a % 2} {
        lappend regions DA S
        lappend gates A
    } else {
        lappend regions S
    }
    foreach pair $pairs {
        lappend gates $pair $pair
        lappend regions D$pair S
    }
    if {$b % 2} {
        lappend gates B
        lappend regions DB
    }

    for {set i 0} {$i < $dummies} {incr i} {
        set gates [list D {*}$gates D]
        set regions [list S {*}$regions S]
    }
    return [list $gates $regions]
}

# Devices of a plan as {gate drain source} nets, with G for the common gate
proc elan::finger_devices {gates regions} {
    set devices {}
    foreach gate $gates left [lrange $regions 0 end-1] right [lrange $regions 1 end] {
        if {$gate eq "D"} {
            lappend devices [list D $left S $right]
        } else {
            set drain [expr {$left eq "S" ? $right : $left}]
            lappend devices [list $gate $drain G S]
        }
    }
    return $devices
}

# Draw a finger row into the current cell. nets maps S, DA, DB to pin names.
# Returns the pins.
proc elan::draw_row {type w l gates regions nets} {
    set c [rule contact]
    set cg [rule contact_gate]
    set enc [rule diff_enclosure]
    set end [rule diff_end]
    set m0w [rule m0_width]
    set m0end [rule m0_end]
    set v0 [rule v0]
    set pce [rule poly_contact_enclosure]
    set pcend [rule poly_contact_end]
    set pcd [rule poly_contact_diff_$type]
    set tw [expr {max([rule m1_width], $v0 + 2 * [rule m1_via_side])}]
    set sd [expr {$c + 2 * $cg}]
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set dc [expr {$type eq "n" ? "ndc" : "pdc"}]

    # finger and region places along x
    set x 0.0
    set region_x {}
    set gate_x {}
    set last [expr {[llength $regions] - 1}]
    foreach region $regions index [lsearch -all $regions *] {
        if {$index == 0} {
            lappend region_x [list [expr {$end - $cg - $c}] [expr {$end - $cg}]]
            set x $end
        } elseif {$index == $last} {
            lappend region_x [list [expr {$x + $cg}] [expr {$x + $cg + $c}]]
            set x [expr {$x + $end}]
        } else {
            lappend region_x [list [expr {$x + $cg}] [expr {$x + $cg + $c}]]
            set x [expr {$x + $sd}]
        }
        if {$index < $last} {
            lappend gate_x [list $x [expr {$x + $l}]]
            set x [expr {$x + $l}]
        }
    }
    set width $x

    # heights: contacts, tracks and the gate bar
    set contact_bottom $enc
    set contact_top [expr {$w - $enc}]
    set strip_bottom [expr {$contact_bottom - $m0end}]
    set has_out [expr {"DB" in $regions}]
    if {$has_out} {
        set y_out [expr {max($contact_bottom + $v0 / 2, $contact_top - $v0 / 2 - $tw - [rule m1_space])}]
        set y_rail [expr {$y_out + $tw + [rule m1_space]}]
    } else {
        set y_rail [expr {max($contact_bottom + $v0 / 2, $contact_top - $v0 / 2)}]
    }
    set half_bar [expr {max($c / 2, $v0 / 2 + [rule m0_via_side])}]
    set y_bar [expr {min(-$pcd - $c / 2, $strip_bottom - [rule m0_space] - $half_bar)}]
    set poly_bottom [expr {$y_bar - $c / 2 - $pcend}]
    set poly_top [expr {$y_bar + $c / 2 + $pcend}]

    # diffusion, contacts and gates
    paint_box $diff 0 0 $width $w
    foreach span $region_x {
        paint_box $dc [lindex $span 0] $contact_bottom [lindex $span 1] $contact_top
    }
    foreach gate $gates span $gate_x {
        lassign $span x1 x2
        set bottom [expr {$gate eq "D" ? $poly_bottom : $y_bar}]
        paint_box poly $x1 $bottom $x2 [expr {$w + [rule poly_endcap]}]
    }

    # gate bar with a contact under every A finger, or under every B finger
    # where no device is diode-connected
    set active [lsearch -all -not $gates D]
    set contacted [expr {"A" in $gates ? "A" : "B"}]
    set first [lindex $gate_x [lindex $active 0] 0]
    set final [lindex $gate_x [lindex $active end] 1]
    set bar_left $first
    set bar_right $final
    set m0_left {}
    set m0_right {}
    set contacts {}
    foreach index [lsearch -all $gates $contacted] {
        # A gate of an odd number of grid steps puts its middle between grid
        # points, so the contact is placed on the grid first and every
        # enclosure is taken from it.
        lassign [lindex $gate_x $index] x1 x2
        lassign [centred [expr {($x1 + $x2) / 2}] $c] cx1 cx2
        set bar_left [expr {min($bar_left, $cx1 - $pce)}]
        set bar_right [expr {max($bar_right, $cx2 + $pce)}]
        lappend m0_left [expr {$cx1 - $m0end}]
        lappend m0_right [expr {$cx2 + $m0end}]
        lappend contacts [list $cx1 $cx2]
    }
    # Where the kit grows a nitride cut around each poly contact, a pair of
    # contacts whose cuts would sit between the merge distance and the
    # spacing rule is pulled together by one grid step past the merge
    # distance. A contact moves only inside its own gate.
    if {[has_rule npc_space]} {
        set grow [rule npc_grow]
        foreach index [lrange [lsearch -all $gates $contacted] 1 end] number [lsearch -all [lrange $contacts 1 end] *] {
            set previous [lindex $contacts $number]
            lassign [lindex $contacts $number+1] cx1 cx2
            set gap [expr {$cx1 - [lindex $previous 1] - 2 * $grow}]
            if {$gap >= [rule npc_merge] - 1e-6 && $gap < [rule npc_space] - 1e-6} {
                set shift [snap_up [expr {$gap - [rule npc_merge] + 0.005}]]
                if {$cx1 - $shift < [lindex $gate_x $index 0] - 1e-6} {
                    error "elan: no room to merge the nitride cuts of the gate contacts at x = [format %g $cx1]"
                }
                set cx1 [expr {$cx1 - $shift}]
                set cx2 [expr {$cx2 - $shift}]
                lset contacts $number+1 [list $cx1 $cx2]
                lset m0_left $number+1 [expr {$cx1 - $m0end}]
                lset m0_right $number+1 [expr {$cx2 + $m0end}]
            }
        }
    }
    set strip [expr {max($c, $v0 + 2 * [rule m0_via_side])}]
    foreach index [lsearch -all $regions DA] {
        lassign [lindex $region_x $index] x1 x2
        set middle [expr {($x1 + $x2) / 2}]
        lassign [centred $middle $strip] strip_x1 strip_x2
        lassign [centred $middle $v0] via_x1 via_x2
        lappend m0_left [expr {min($strip_x1, $via_x1 - [rule m0_via_end])}]
        lappend m0_right [expr {max($strip_x2, $via_x2 + [rule m0_via_end])}]
    }
    paint_box poly $bar_left $poly_bottom $bar_right $poly_top
    foreach span $contacts {
        paint_box pc [lindex $span 0] [expr {$y_bar - $c / 2}] [lindex $span 1] [expr {$y_bar + $c / 2}]
    }
    set g_left [tcl::mathfunc::min {*}$m0_left]
    set g_right [tcl::mathfunc::max {*}$m0_right]
    paint_box m0 $g_left [expr {$y_bar - $half_bar}] $g_right [expr {$y_bar + $half_bar}]

    # dummy gates join a pad under the outer region, tied to the rail
    if {[lindex $gates 0] eq "D"} {
        set dummies [lsearch -all $gates D]
        set count [expr {[llength $dummies] / 2}]
        lassign [lindex $region_x 0] x1 x2
        set inner [lindex $gate_x [expr {$count - 1}] 1]
        paint_box poly [expr {$x1 - $pce}] $poly_bottom $inner $poly_top
        paint_box pc $x1 [expr {$y_bar - $c / 2}] $x2 [expr {$y_bar + $c / 2}]
        lassign [lindex $region_x end] x1 x2
        set inner [lindex $gate_x end-[expr {$count - 1}] 0]
        paint_box poly $inner $poly_bottom [expr {$x2 + $pce}] $poly_top
        paint_box pc $x1 [expr {$y_bar - $c / 2}] $x2 [expr {$y_bar + $c / 2}]
    }

    # strips over the regions
    set m0_length [snap_up [expr {[rule m0_area] / $m0w}]]
    set rail_vias {}
    set out_vias {}
    set gate_vias {}
    foreach region $regions span $region_x index [lsearch -all $regions *] {
        lassign $span x1 x2
        lassign [centred [expr {($x1 + $x2) / 2}] $strip] x1 x2
        set top [expr {$contact_top + $m0end}]
        set bottom $strip_bottom
        switch -- $region {
            DA {
                set bottom [expr {$y_bar - $half_bar}]
                lappend gate_vias $span
            }
            DB {
                set top [expr {max($top, $y_out + $v0 / 2 + [rule m0_via_end])}]
                lappend out_vias $span
            }
            S {
                set top [expr {max($top, $y_rail + $v0 / 2 + [rule m0_via_end])}]
                lappend rail_vias $span
                if {[lindex $gates 0] eq "D" && ($index == 0 || $index == $last)} {
                    set bottom [expr {$y_bar - $c / 2 - $m0end}]
                }
            }
        }
        set top [expr {max($top, $bottom + $m0_length)}]
        paint_box m0 $x1 $bottom $x2 $top
    }

    # tracks, and the bar itself as the gate pin where no drain joins it
    set pins {}
    if {$gate_vias eq ""} {
        lappend pins [pin [dict get $nets DA] input m0 [list $g_left [expr {$y_bar - $half_bar}] $g_right [expr {$y_bar + $half_bar}]]]
    }
    foreach {net vias y} [list G $gate_vias $y_bar DB $out_vias [expr {$has_out ? $y_out : 0}] S $rail_vias $y_rail] {
        if {$vias eq ""} {
            continue
        }
        set left [expr {[lindex $vias 0 0] + $c / 2 - $v0 / 2 - [rule m1_via_end]}]
        set right [expr {[lindex $vias end 0] + $c / 2 + $v0 / 2 + [rule m1_via_end]}]
        if {$net eq "G"} {
            set left [expr {min($left, $g_left)}]
            set right [expr {max($right, $g_right)}]
        }
        set short [expr {[rule m1_area] / $tw - ($right - $left)}]
        if {$short > 0} {
            set left [expr {$left - $short / 2}]
            set right [expr {$right + $short / 2}]
        }
        set left [expr {floor($left * 200.0) / 200.0}]
        set right [expr {ceil($right * 200.0) / 200.0}]
        lassign [centred $y $v0] via_y1 via_y2
        foreach span $vias {
            lassign [centred [expr {([lindex $span 0] + [lindex $span 1]) / 2}] $v0] via_x1 via_x2
            paint_box v0 $via_x1 $via_y1 $via_x2 $via_y2
        }
        lassign [centred $y $tw] track_y1 track_y2
        set rect [list $left $track_y1 $right $track_y2]
        paint_box m1 {*}$rect
        set key [expr {$net eq "G" ? "DA" : $net}]
        lappend pins [pin [dict get $nets $key] [expr {$net eq "S" ? "inout" : ($net eq "DB" ? "output" : "input")}] m1 $rect]
    }

    # well around p fingers
    if {$type eq "p"} {
        lassign [extent] x1 y1 x2 y2
        set margin [rule nwell_pdiff]
        paint_box nwell [expr {-$margin}] [expr {min($y1, -$margin)}] [expr {$width + $margin}] [expr {max($y2, $w + $margin)}]
    }
    return $pins
}

# Widths of the diffusion regions of a row along x: an open end at each side
# and a contacted region between two gates, as draw_row draws them
proc elan::row_widths {regions} {
    set last [expr {[llength $regions] - 1}]
    set shared [expr {[rule contact] + 2 * [rule contact_gate]}]
    return [lmap region $regions index [lsearch -all $regions *] {
        expr {$index == 0 || $index == $last ? [rule diff_end] : $shared}
    }]
}

# The junction of each diffusion region of fingers w wide, as the share of
# one finger beside it: {area perimeter} in um2 and um. A region at an open
# end belongs whole to its one finger, and a region between two gates is
# split in half between them, as Magic's extraction splits it. The
# perimeter is the region's whole outline, gate edges included.
proc elan::region_shares {w widths} {
    set last [expr {[llength $widths] - 1}]
    set shares {}
    foreach width $widths index [lsearch -all $widths *] {
        set fingers [expr {$index == 0 || $index == $last ? 1.0 : 2.0}]
        lappend shares [list [expr {$w * $width / $fingers}] [expr {2 * ($w + $width) / $fingers}]]
    }
    return $shares
}

# The as, ad, ps and pd fields of one finger in the kit's units, from the
# shares of its drain and source regions
proc elan::junction_fields {drain source} {
    lassign $drain ad pd
    lassign $source as ps
    return [format [dict get $elan::kit junction_format] \
        {*}[lmap value [list $as $ad $ps $pd] {format %.6g [expr {round($value * 1e6) / 1e6}]}]]
}

# SPICE lines for the devices of a row, each with the junctions of its drawn regions
proc elan::row_lines {type w l gates regions nets} {
    set model [device $type model]
    set bulk [dict get $nets S]
    set shares [region_shares $w [row_widths $regions]]
    set lines {}
    set index 0
    foreach device [finger_devices $gates $regions] {
        lassign $device gate drain g source
        # the finger between region index and index + 1: its drain is the
        # region that is no source, or the left one of a dummy
        set left [lindex $shares $index]
        set right [lindex $shares $index+1]
        set junctions [expr {$gate ne "D" && [lindex $regions $index] eq "S" ? [junction_fields $right $left] : [junction_fields $left $right]}]
        incr index
        set terminals {}
        foreach net [list $drain $g $source] {
            lappend terminals [expr {$net eq "G" ? [dict get $nets DA] : [dict get $nets $net]}]
        }
        lappend lines "[format [dict get $elan::kit mos_format] [string tolower $gate]$index {*}$terminals $bulk $model [format %g $w] [format %g $l]] $junctions"
    }
    return $lines
}
