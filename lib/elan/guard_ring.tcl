# Guard rings: p+ taps to VSS in the substrate, n+ taps to VDD in an n-well

namespace eval elan {
    variable ring_sides {2.5 25}
}

proc elan::guard_ring {params} {
    if {[catch {dict size $params}]} {
        error "elan guard_ring: parameters must be a dict of name and value, got '$params'"
    }
    kit_name
    set p [parameters guard_ring [list \
        {kind enum {substrate well} {}} \
        [list box box $elan::ring_sides {}] \
        {name name {} auto}] $params]
    dict with p {}
    lassign $box x1 y1 x2 y2
    if {$name eq "auto"} {
        set name [format "ring_%s_%s_%s_%s_%s" $kind [tag $x1] [tag $y1] [tag $x2] [tag $y2]]
    }
    return [draw_ring $name $kind $box]
}

# The ring itself, drawn for any box that the caller has checked
proc elan::draw_ring {name kind box} {
    lassign $box x1 y1 x2 y2
    set net [expr {$kind eq "substrate" ? "VSS" : "VDD"}]
    set tap [expr {$kind eq "substrate" ? "ptap" : "ntap"}]

    start_cell $name
    set t [rule tap_width]
    set c [rule contact]
    set v0 [rule v0]
    set bands [list \
        $tap $t \
        ${tap}c $c \
        m0 [expr {max($c, $v0 + 2 * [rule m0_via_side])}] \
        v0 $v0 \
        m1 [expr {max([rule m1_width], $v0 + 2 * [rule m1_via_side])}]]
    foreach {layer width} $bands {
        set inset [expr {($t - $width) / 2}]
        set outer [list [expr {$x1 - $t + $inset}] [expr {$y1 - $t + $inset}] [expr {$x2 + $t - $inset}] [expr {$y2 + $t - $inset}]]
        if {$layer in [list ${tap}c v0]} {
            cut_band $layer {*}$outer $width [expr {$t - $inset}] [rule [expr {$layer eq "v0" ? "v0_space" : "contact_space"}]]
        } else {
            ring_band $layer {*}$outer $width
        }
    }
    if {$kind eq "well"} {
        set margin [rule nwell_ntap]
        paint_box nwell [expr {$x1 - $t - $margin}] [expr {$y1 - $t - $margin}] [expr {$x2 + $t + $margin}] [expr {$y2 + $t + $margin}]
    }

    set inset [expr {($t - [lindex $bands end]) / 2}]
    set pin [pin $net inout m1 [list [expr {$x1 - $t + $inset}] [expr {$y1 - $t + $inset}] [expr {$x2 + $t - $inset}] [expr {$y1 - $inset}]]]
    finish_cell [list $pin]
    return [result $name [dict create kind $kind box $box] [list $pin] {}]
}

# Cuts along a band, kept clear of the corners so that the metal around them
# reaches past their ends
proc elan::cut_band {layer x1 y1 x2 y2 width clear space} {
    paint_box $layer [expr {$x1 + $clear}] $y1 [expr {$x2 - $clear}] [expr {$y1 + $width}]
    paint_box $layer [expr {$x1 + $clear}] [expr {$y2 - $width}] [expr {$x2 - $clear}] $y2
    paint_box $layer $x1 [expr {$y1 + $clear + $width + $space}] [expr {$x1 + $width}] [expr {$y2 - $clear - $width - $space}]
    paint_box $layer [expr {$x2 - $width}] [expr {$y1 + $clear + $width + $space}] $x2 [expr {$y2 - $clear - $width - $space}]
}

# A closed band of the given width whose outer edge is the box x1 y1 x2 y2
proc elan::ring_band {layer x1 y1 x2 y2 width} {
    paint_box $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    paint_box $layer $x1 [expr {$y2 - $width}] $x2 $y2
    paint_box $layer $x1 $y1 [expr {$x1 + $width}] $y2
    paint_box $layer [expr {$x2 - $width}] $y1 $x2 $y2
}
