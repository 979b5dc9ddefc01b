# Placement arithmetic, sourced by tests/primitives.tcl once a kit is loaded

# The boxes that the drawing code asks for while body runs, as
# {layer x1 y1 x2 y2} before Magic rounds them to its grid
proc painted_boxes {body} {
    global painted
    set painted {}
    rename elan::paint_box elan::paint_box_drawn
    proc elan::paint_box {name x1 y1 x2 y2} {
        lappend ::painted [list $name $x1 $y1 $x2 $y2]
        elan::paint_box_drawn $name $x1 $y1 $x2 $y2
    }
    set code [catch {uplevel 1 $body} result]
    rename elan::paint_box {}
    rename elan::paint_box_drawn elan::paint_box
    if {$code} {
        error $result
    }
    return $painted
}

proc on_grid {value} {
    return [expr {abs($value * 200.0 - round($value * 200.0)) < 1e-6}]
}

# Boxes with an edge off the 5 nm grid
proc off_grid {boxes} {
    set found {}
    foreach box $boxes {
        foreach value [lrange $box 1 end] {
            if {![on_grid $value]} {
                lappend found $box
                break
            }
        }
    }
    return $found
}

# Boxes of a layer whose side along x or y, as Magic draws it, is not size
proc wrong_size {boxes layer axis size} {
    set offset [expr {$axis eq "x" ? 1 : 2}]
    set found {}
    foreach box $boxes {
        if {[lindex $box 0] ne $layer} {
            continue
        }
        set side [expr {[elan::grid [lindex $box [expr {$offset + 2}]]] - [elan::grid [lindex $box $offset]]}]
        if {$side != [elan::grid $size]} {
            lappend found $box
        }
    }
    return $found
}

# Every width that the kit's strips take
proc strip_widths {} {
    set widths [elan::resistor widths]
    if {[elan::resistor width_kind] eq "choice"} {
        return $widths
    }
    set all {}
    for {set step [elan::grid [lindex $widths 0]]} {$step <= [elan::grid [lindex $widths end]]} {incr step} {
        lappend all [expr {$step / 200.0}]
    }
    return $all
}

# the helper itself
check centred_on_grid {elan::centred 1.0 0.2} {0.9 1.1}
check centred_half_step {elan::centred 0.5175 0.2} {0.415 0.615}
check centred_half_step_rounded_low {elan::centred [expr {0.4175 + 0.1}] 0.2} {0.415 0.615}
check centred_odd_size {elan::centred 1.08 0.365} {0.895 1.26}
check centred_negative {elan::centred -0.0025 0.17} {-0.09 0.08}

# the checks find a box half a step off, and pass one on the grid
check off_grid_half_step {llength [off_grid {{v0 0.4175 0 0.6175 0.2}}]} 1
check off_grid_whole_steps {llength [off_grid {{v0 0.415 0 0.615 0.2}}]} 0
check wrong_size_narrow {llength [wrong_size {{m1 0.42 0 0.615 1}} m1 x 0.2]} 1
check wrong_size_full {llength [wrong_size {{m1 0.415 0 0.615 1}} m1 x 0.2]} 0

# Pads and vias of every strip width: each edge a whole grid step, each via
# and pad at its full width. Three strips put pin A on a bottom head and B on
# a top head.
set v0 [elan::rule v0]
set track [expr {max([elan::rule m1_width], $v0 + 2 * [elan::rule m1_via_side])}]
set strip_faults {}
set inductor_faults {}
foreach width [strip_widths] {
    elan::start_cell placement_scratch
    if {[catch {painted_boxes {elan::draw_strips $width 1.0 3 m1}} boxes]} {
        lappend strip_faults "$width: $boxes"
        continue
    }
    set faults [concat [off_grid $boxes] [wrong_size $boxes v0 x $v0] [wrong_size $boxes v0 y $v0] \
        [wrong_size $boxes m1 x $track]]
    if {[llength [lsearch -all -index 0 $boxes v0]] != 2} {
        lappend faults "[llength [lsearch -all -index 0 $boxes v0]] vias"
    }
    if {$faults ne ""} {
        lappend strip_faults "$width: [lindex $faults 0]"
    }

    set rg [expr {3 * [elan::strip_value $width 2.0]}]
    set call [list type n w 1.0 l 0.5 fingers 1 rg $rg rg_w $width rg_segments 3 name placement_inductor]
    if {[catch {painted_boxes [list elan::active_inductor $call]} boxes]} {
        lappend inductor_faults "$width: $boxes"
        continue
    }
    set faults [concat [off_grid $boxes] [wrong_size $boxes v0 x $v0] [wrong_size $boxes v0 y $v0]]
    if {$faults ne ""} {
        lappend inductor_faults "$width: [lindex $faults 0]"
    }
}
check strip_pads_on_grid {lrange $strip_faults 0 2} {}
check inductor_drain_via_on_grid {lrange $inductor_faults 0 2} {}
check strip_widths_swept {expr {[llength [strip_widths]] == ([elan::resistor width_kind] eq "choice" ? [llength [elan::resistor widths]] :
    [elan::grid [lindex [elan::resistor widths] end]] - [elan::grid [lindex [elan::resistor widths] 0]] + 1)}} 1

# Rows over every gate length, where a gate of an odd number of steps puts
# the middle of its contact between grid points
set row_faults {}
foreach type {n p} {
    lassign [elan::size_range $type l] l_min l_max
    lassign [elan::size_range $type w] w_min
    for {set step [elan::grid $l_min]} {$step <= [elan::grid $l_max]} {incr step} {
        set l [expr {$step / 200.0}]
        set call [list type $type w [expr {$w_min + 0.005}] l $l ratio 2:3 dummies 1 name placement_mirror]
        if {[catch {painted_boxes [list elan::mirror $call]} boxes]} {
            lappend row_faults "$type $l: $boxes"
        } elseif {[off_grid $boxes] ne ""} {
            lappend row_faults "$type $l: [lindex [off_grid $boxes] 0]"
        }
    }
}
check mirror_rows_on_grid {lrange $row_faults 0 2} {}
