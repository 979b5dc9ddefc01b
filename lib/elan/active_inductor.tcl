# Active inductor: a MOS whose gate is tied to its drain through a poly resistor Rg

proc elan::active_inductor {params} {
    set type [device_type active_inductor $params]
    set p [parameters active_inductor [list \
        {type enum {n p} {}} \
        [list w size [size_range $type w] {}] \
        [list l size [size_range $type l] {}] \
        {fingers int {1 16} {}} \
        {rg real {0 1e12} {}} \
        [list rg_w [resistor width_kind] [resistor widths] [lindex [resistor widths] 0]] \
        [list rg_segments int $elan::polyres_segments 1] \
        {name name {} auto}] $params]
    dict with p {}
    set rail [rail $type]

    # the resistor is checked and drawn first, so that a refused Rg draws nothing
    set rg_params [list w $rg_w segments $rg_segments value $rg pin_layer m0]
    if {[catch {polyres $rg_params} resistor]} {
        error [string map {"elan polyres: parameter value" "elan active_inductor: parameter rg"} $resistor]
    }
    dict set p rg_drawn [dict get $resistor params drawn]
    dict set p rg_body [dict get $resistor params body]
    if {$name eq "auto"} {
        set name [format "inductor_%s_w%s_l%s_f%d_rg%s_rw%s_rs%d" $type [tag $w] [tag $l] $fingers [tag $rg] [tag $rg_w] $rg_segments]
    }

    start_cell $name
    lassign [finger_plan 0 $fingers 0] gates regions
    set nets [dict create S $rail DA G DB D]
    set pins [draw_row $type $w $l $gates $regions $nets]
    set row [extent]
    set gate [lindex [lsearch -inline -index 0 $pins G] 3]
    set drain [lindex [lsearch -inline -index 0 $pins D] 3]

    # Rg beside the row, its B end level with the drain track
    lassign [dict get $resistor pins] pin_a pin_b
    set cover_a [lindex $pin_a 3]
    set cover_b [lindex $pin_b 3]
    set y_drain [expr {([lindex $drain 1] + [lindex $drain 3]) / 2}]
    set column [expr {[lindex $row 2] + [rule m0_space]}]
    set x_rg [expr {[lindex $row 2] + max([rule res_space], [rule m0_width] + 2 * [rule m0_space])}]
    set x_rg [expr {round(($x_rg - [lindex [dict get $resistor bbox] 0]) * 200.0) / 200.0}]
    set y_rg [expr {round(($y_drain - ([lindex $cover_b 1] + [lindex $cover_b 3]) / 2) * 200.0) / 200.0}]
    place [dict get $resistor name] $x_rg $y_rg
    lassign [dict get $resistor bbox] x1 y1 x2 y2
    grow_extent [expr {$x1 + $x_rg}] [expr {$y1 + $y_rg}] [expr {$x2 + $x_rg}] [expr {$y2 + $y_rg}]

    # gate: the bar runs out to a column that drops or climbs to the A end
    set m0w [rule m0_width]
    set y_a [expr {([lindex $cover_a 1] + [lindex $cover_a 3]) / 2 + $y_rg}]
    set a_left [expr {[lindex $cover_a 0] + $x_rg}]
    paint_box m0 [lindex $gate 2] [lindex $gate 1] [expr {$column + $m0w}] [lindex $gate 3]
    paint_box m0 $column [expr {min($y_a - $m0w / 2, [lindex $gate 1])}] [expr {$column + $m0w}] [expr {max($y_a + $m0w / 2, [lindex $gate 3])}]
    paint_box m0 $column [expr {$y_a - $m0w / 2}] [expr {$a_left + $m0w}] [expr {$y_a + $m0w / 2}]

    # drain: the track runs on to a via over the B end
    set v0 [rule v0]
    set x_b [expr {([lindex $cover_b 0] + [lindex $cover_b 2]) / 2 + $x_rg}]
    lassign [centred $x_b $v0] via_x1 via_x2
    lassign [centred $y_drain $v0] via_y1 via_y2
    paint_box v0 $via_x1 $via_y1 $via_x2 $via_y2
    set reach [expr {$via_x2 + [rule m1_via_end]}]
    paint_box m1 [lindex $drain 0] [lindex $drain 1] $reach [lindex $drain 3]

    # a PMOS keeps Rg in its own well, so both bulks are VDD
    if {$type eq "p"} {
        lassign [extent] x1 y1 x2 y2
        paint_box nwell $x1 $y1 $x2 $y2
    }

    set pins [list [pin D inout m1 [list [lindex $drain 0] [lindex $drain 1] $reach [lindex $drain 3]]] \
        [lsearch -inline -index 0 $pins $rail]]
    finish_cell $pins
    set lines [row_lines $type $w $l $gates $regions $nets]
    lappend lines "XRG G D $rail [dict get $resistor name]"
    set cell [result $name $p $pins $lines]
    dict set cell space ring_space_r
    dict set cell spice "[dict get $resistor spice][dict get $cell spice]"
    return $cell
}
