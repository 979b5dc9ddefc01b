# Test cells of the primitive library, at the ends and the middle of each range

proc primitive_cells {} {
    set cells {}
    foreach type {n p} {
        lassign [elan::size_range $type w] w_min w_max
        lassign [elan::size_range $type l] l_min l_max
        lappend cells \
            tc_mirror_${type}_min mirror [list type $type w $w_min l $l_min ratio 1:1 dummies 0] \
            tc_mirror_${type}_mid mirror [list type $type w 2.0 l 1.0 ratio 1:4 dummies 1] \
            tc_mirror_${type}_max mirror [list type $type w $w_max l $l_max ratio 1:8 dummies 2] \
            tc_mirror_${type}_down mirror [list type $type w 1.0 l 0.5 ratio 8:1 dummies 1] \
            tc_diode_${type}_min diode [list type $type w $w_min l $l_min fingers 1] \
            tc_diode_${type}_mid diode [list type $type w 2.0 l 1.0 fingers 8] \
            tc_diode_${type}_max diode [list type $type w $w_max l $l_max fingers 16]
    }
    set widths [elan::resistor widths]
    set w_min [lindex $widths 0]
    set w_max [lindex $widths end]
    set w_mid [expr {[elan::resistor width_kind] eq "choice" ? [lindex $widths [expr {[llength $widths] / 2}]] : 2.0}]
    lassign [elan::resistor body] body_min body_max
    # values rounded to 100 Ohm, so that the body length is solved and snapped
    set mid_value [expr {round(4 * [elan::strip_value $w_mid 2.0] / 100) * 100}]
    set odd_value [expr {round(3 * [elan::strip_value $w_min 5.0] / 100) * 100}]
    lappend cells \
        tc_polyres_min polyres [list w $w_min segments 1 squares [expr {$body_min / $w_min}]] \
        tc_polyres_mid polyres [list w $w_mid segments 4 value $mid_value] \
        tc_polyres_odd polyres [list w $w_min segments 3 value $odd_value] \
        tc_polyres_max polyres [list w $w_max segments 16 squares [expr {16 * $body_max / $w_max}]]

    # active inductors: Rg at the low end, a few squares, and the high end of its range
    set rg_low [expr {ceil([elan::strip_value $w_min $body_min] / 100) * 100}]
    set rg_mid [expr {round([elan::strip_value $w_min 2.0] / 100) * 100}]
    set rg_high [expr {floor(16 * [elan::strip_value $w_min $body_max] / 100) * 100}]
    foreach type {n p} {
        lassign [elan::size_range $type w] mos_w_min mos_w_max
        lassign [elan::size_range $type l] l_min l_max
        lappend cells \
            tc_inductor_${type}_min active_inductor [list type $type w $mos_w_min l $l_min fingers 1 rg $rg_low] \
            tc_inductor_${type}_mid active_inductor [list type $type w 2.0 l 0.5 fingers 4 rg $rg_mid rg_segments 1] \
            tc_inductor_${type}_max active_inductor [list type $type w $mos_w_max l $l_max fingers 16 rg $rg_high rg_segments 16]
    }

    # each ring holds the smallest diode that its kind can tie, and the
    # largest ring keeps it within the kits' latch-up distance of a tap
    foreach kind {substrate well} {
        lappend cells \
            tc_ring_${kind}_min guard_ring [list kind $kind box {0 0 2.5 2.5}] \
            tc_ring_${kind}_mid guard_ring [list kind $kind box {0 0 14 8}] \
            tc_ring_${kind}_tall guard_ring [list kind $kind box {0 0 8 14}] \
            tc_ring_${kind}_max guard_ring [list kind $kind box {0 0 25 25}]
    }

    # calls that once failed DRC on SKY130, where the gate contact of a gate
    # of an odd number of grid steps fell between grid points
    lappend cells \
        tc_diode_n_w1p18_l0p765 diode {type n w 1.18 l 0.765 fingers 1} \
        tc_mirror_n_w1p405_l0p165 mirror {type n w 1.405 l 0.165 ratio 2:1 dummies 0} \
        tc_mirror_n_w3p565_l0p355 mirror {type n w 3.565 l 0.355 ratio 7:1 dummies 1}

    lappend cells {*}[sweep_cells]
    lassign [elan::size_range n w] wn_min wn_max
    lassign [elan::size_range p w] wp_min wp_max
    lassign [elan::size_range n l] ln_min ln_max
    lassign [elan::size_range p l] lp_min lp_max
    set mid {wn 1.0 wp 2.0 l 0.5}
    lappend cells \
        tc_inverter_min starved_inverter [list wn $wn_min wp $wp_min l [expr {max($ln_min, $lp_min)}]] \
        tc_inverter_mid starved_inverter $mid \
        tc_inverter_max starved_inverter [list wn $wn_max wp $wp_max l [expr {min($ln_max, $lp_max)}]] \
        tc_inverter_pair inverter_row [list {*}$mid count 2] \
        tc_inverter_row8 inverter_row [list {*}$mid count 8]

    # rows of three and five, whose bench deck once wired every row as a pair,
    # at the calls where a random draw found it (the first two on SKY130, the
    # others on SG13G2)
    lappend cells \
        tc_inverter_row3_wn3p47_wp0p585_l1p36 inverter_row {wn 3.47 wp 0.585 l 1.36 count 3} \
        tc_inverter_row5_wn3p21_wp1p4_l0p82 inverter_row {wn 3.21 wp 1.4 l 0.82 count 5} \
        tc_inverter_row3_wn3p455_wp0p47_l1p355 inverter_row {wn 3.455 wp 0.47 l 1.355 count 3} \
        tc_inverter_row5_wn3p18_wp1p315_l0p805 inverter_row {wn 3.18 wp 1.315 l 0.805 count 5}

    # strips of an odd number of grid steps, whose pads and drain vias once
    # sat half a step off the grid, and the slow rows of eight that once
    # answered after the end of the delay bench's transient
    if {[elan::kit_name] eq "sg13g2"} {
        lappend cells \
            tc_polyres_w1p035_s13 polyres {w 1.035 segments 13 value 48938} \
            tc_polyres_w0p815_s5 polyres {w 0.815 segments 5 value 12345} \
            tc_polyres_w3p815_s7 polyres {w 3.815 segments 7 squares 21} \
            tc_inductor_n_rw1p035 active_inductor {type n w 1.5 l 0.35 fingers 3 rg 5000 rg_w 1.035 rg_segments 3} \
            tc_inductor_p_rw1p035 active_inductor {type p w 2.5 l 0.5 fingers 2 rg 9000 rg_w 1.035 rg_segments 5} \
            tc_inverter_row8_wn0p335_wp1p73_l1p37 inverter_row {wn 0.335 wp 1.73 l 1.37 count 8}
    } else {
        lappend cells \
            tc_inverter_row8_wn0p45_wp1p8_l1p375 inverter_row {wn 0.45 wp 1.8 l 1.375 count 8}
    }
    return $cells
}

# A fixed sweep of mirror and diode over the size range of each type: every
# pair of w and l from the minimum, one grid step above it, an odd value near
# the middle and the maximum, with ratios, finger counts and dummies that
# change from pair to pair
proc sweep_cells {} {
    set ratios {1:1 2:1 1:3 3:2 4:5 5:4 7:1 1:8 8:1 2:7 3:3 6:5 5:6 8:8 1:2 7:7}
    set fingers {1 2 3 4 5 6 7 8 9 11 12 13 15 16 10 14}
    set cells {}
    foreach type {n p} {
        set sizes {}
        foreach key {w l} {
            lassign [elan::size_range $type $key] low high
            set middle [expr {(round(($low + $high) * 100.0) | 1) / 200.0}]
            dict set sizes $key [list $low [expr {$low + 0.005}] $middle $high]
        }
        set index 0
        foreach w [dict get $sizes w] {
            foreach l [dict get $sizes l] {
                set tag [string map {. p} "w[format %g $w]_l[format %g $l]"]
                lappend cells \
                    tc_sweep_mirror_${type}_$tag mirror [list type $type w $w l $l ratio [lindex $ratios $index] dummies [expr {$index % 3}]] \
                    tc_sweep_diode_${type}_$tag diode [list type $type w $w l $l fingers [lindex $fingers $index]]
                incr index
            }
        }
    }
    return $cells
}
