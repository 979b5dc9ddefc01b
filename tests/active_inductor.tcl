# Tests of the active inductor, sourced by tests/primitives.tcl once a kit is loaded

set rg_widths [elan::resistor widths]
set rg_w_min [lindex $rg_widths 0]
lassign [elan::resistor body] body_min body_max
set rg_low [expr {[elan::strip_value $rg_w_min $body_min]}]
set rg_high [expr {[elan::strip_value $rg_w_min $body_max]}]

foreach type {n p} {
    lassign [elan::size_range $type w] w_min w_max
    lassign [elan::size_range $type l] l_min l_max
    set base [list type $type w 1.0 l 0.5 fingers 2 rg [expr {2 * $rg_low}]]
    foreach {key value} [list w [just_below $w_min] w [just_above $w_max] l [just_below $l_min] l [just_above $l_max]] {
        refuses_cleanly inductor_${type}_${key}_$value [list elan::active_inductor [dict replace $base $key $value]] \
            "elan active_inductor: parameter $key must be a size in um on the 0.005 um grid from * to *, got '$value'"
    }
    foreach value {0 17 two} {
        refuses_cleanly inductor_${type}_fingers_$value [list elan::active_inductor [dict replace $base fingers $value]] \
            "elan active_inductor: parameter fingers must be a whole number from 1 to 16, got '$value'"
    }
    foreach {label value} [list low [expr {$rg_low * 0.999}] high [expr {$rg_high * 1.001}]] {
        refuses_cleanly inductor_${type}_rg_$label [list elan::active_inductor [dict replace $base rg $value]] \
            [format "elan active_inductor: parameter rg must be a number from %.4g to %.4g for w %g and segments 1, got '*'" $rg_low $rg_high $rg_w_min]
    }
    refuses_cleanly inductor_${type}_rg_text [list elan::active_inductor [dict replace $base rg high]] \
        "elan active_inductor: parameter rg must be a number*"
    refuses_cleanly inductor_${type}_rg_missing [list elan::active_inductor [dict remove $base rg]] \
        "elan active_inductor: parameter rg is missing"
    refuses_cleanly inductor_${type}_rg_w [list elan::active_inductor [dict replace $base rg_w 0.1]] \
        "elan active_inductor: parameter rg_w must be *, got '0.1'"
    foreach value {0 17} {
        refuses_cleanly inductor_${type}_rg_segments_$value [list elan::active_inductor [dict replace $base rg_segments $value]] \
            "elan active_inductor: parameter rg_segments must be a whole number from 1 to 16, got '$value'"
    }
}

set base [list type n w 1.0 l 0.5 fingers 2 rg [expr {2 * $rg_low}]]
refuses_cleanly inductor_type_x [list elan::active_inductor [dict replace $base type x]] \
    "elan active_inductor: parameter type must be one of n, p, got 'x'"
refuses_cleanly inductor_type_missing [list elan::active_inductor [dict remove $base type]] \
    "elan active_inductor: parameter type is missing"
refuses_cleanly inductor_garbled [list elan::active_inductor [lrange $base 0 end-1]] \
    "elan active_inductor: parameters must be a dict*"
refuses_cleanly inductor_unknown_key [list elan::active_inductor [dict replace $base colour red]] \
    "elan active_inductor: unknown parameter 'colour'*"
refuses_cleanly inductor_bad_name [list elan::active_inductor [dict replace $base name {a b}]] \
    "elan active_inductor: parameter name must be a cell name*"

# subcircuit against pins and parameters

# The subcircuit named cell in a text of several
proc subcircuit {text cell} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[lrange $line 0 1] eq [list .subckt $cell]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
        }
        if {$inside && [string match .ends* $line]} {
            break
        }
    }
    return [join $lines \n]
}

foreach {label params} [list \
        n_one [list type n w [lindex [elan::size_range n w] 0] l [lindex [elan::size_range n l] 0] fingers 1 rg [expr {1.5 * $rg_low}]] \
        p_three [list type p w 1.5 l 0.3 fingers 3 rg [expr {3 * $rg_low}] rg_segments 2] \
        n_wide [list type n w 2.0 l 1.0 fingers 4 rg [expr {2 * [elan::strip_value [lindex $rg_widths end] $body_min]}] \
            rg_w [lindex $rg_widths end]]] {
    set result [elan::active_inductor $params]
    set type [dict get $params type]
    set rail [expr {$type eq "n" ? "VSS" : "VDD"}]
    set spice [dict get $result spice]
    set own [subcircuit $spice [dict get $result name]]
    set lines [spice_devices $own]
    set mos [lrange $lines 0 end-1]
    set fingers [dict get $params fingers]
    check inductor_${label}_ports {spice_ports $own} [list D $rail]
    check inductor_${label}_pins {lmap pin [dict get $result pins] {lindex $pin 0}} [list D $rail]
    check inductor_${label}_fingers {llength $mos} $fingers
    check inductor_${label}_mos_nets {lsort -unique [lmap line $mos {lrange $line 1 4}]} [list [list D G $rail $rail]]
    check inductor_${label}_widths {lsort -unique [lmap line $mos {device_width $line}]} [format %g [dict get $params w]]
    check inductor_${label}_lengths {lsort -unique [lmap line $mos {regexp -inline {l=[0-9.]+} $line}]} \
        [list "l=[format %g [dict get $params l]]"]
    set rg_line [lindex $lines end]
    check inductor_${label}_rg_nets {lrange $rg_line 0 3} [list XRG G D $rail]
    set resistor [subcircuit $spice [lindex $rg_line end]]
    check inductor_${label}_rg_defined {expr {$resistor ne ""}} 1
    set drawn [dict get $result params]
    check inductor_${label}_rg_segments {llength [spice_devices $resistor]} [dict get $drawn rg_segments]
    check inductor_${label}_rg_value {expr {abs([dict get $drawn rg_drawn] / [dict get $params rg] - 1) < 0.005}} 1
    check inductor_${label}_cell_exists {cellname list exists [dict get $result name]} [dict get $result name]
    check inductor_${label}_rg_as_drawn {resistor_sizes [extracted [dict get $result name]]} [resistor_sizes $spice]
}

# Drawn again under the same name with another Rg, the cell holds the new
# strip alone
set redraw [list type n w 1.0 l 0.5 fingers 1 rg [expr {3 * [elan::strip_value $rg_w_min 2.0]}] rg_segments 2 name tc_redraw]
set first [elan::active_inductor $redraw]
set second [elan::active_inductor [dict replace $redraw rg_segments 3]]
set strips [lmap cell [list $first $second] {lindex [lsearch -inline [split [dict get $cell spice] \n] XRG*] end}]
check inductor_redraw_strips_differ {string equal {*}$strips} 0
check inductor_redraw_children {cellname list children tc_redraw} [lindex $strips 1]
