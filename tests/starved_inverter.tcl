# Tests of the current-starved inverter and its rows on the loaded kit
# Sourced by tests/primitives.tcl, which provides refuses_cleanly, just_below,
# just_above, spice_devices and spice_ports

lassign [elan::size_range n w] wn_min wn_max
lassign [elan::size_range p w] wp_min wp_max
lassign [elan::size_range n l] ln_min ln_max
lassign [elan::size_range p l] lp_min lp_max
set l_min [expr {max($ln_min, $lp_min)}]
set l_max [expr {min($ln_max, $lp_max)}]

# parameter ranges

set inverter {wn 1.0 wp 2.0 l 0.5}
foreach {key value} [list \
    wn [just_below $wn_min] wn [just_above $wn_max] \
    wp [just_below $wp_min] wp [just_above $wp_max] \
    l [just_below $l_min] l [just_above $l_max]] {
    refuses_cleanly inverter_${key}_$value [list elan::starved_inverter [dict replace $inverter $key $value]] \
        "elan starved_inverter: parameter $key must be a size in um on the 0.005 um grid from * to *, got '$value'"
}
foreach key {wn wp l} {
    refuses_cleanly inverter_${key}_off_grid [list elan::starved_inverter [dict replace $inverter $key 0.502]] \
        "elan starved_inverter: parameter $key must be a size in um on the 0.005 um grid*, got '0.502'"
    refuses_cleanly inverter_${key}_text [list elan::starved_inverter [dict replace $inverter $key wide]] \
        "elan starved_inverter: parameter $key must be a size in um*, got 'wide'"
    refuses_cleanly inverter_${key}_missing [list elan::starved_inverter [dict remove $inverter $key]] \
        "elan starved_inverter: parameter $key is missing"
}
refuses_cleanly inverter_unknown_key [list elan::starved_inverter [dict replace $inverter type n]] \
    "elan starved_inverter: unknown parameter 'type', known parameters are wn, wp, l, name"
refuses_cleanly inverter_garbled [list elan::starved_inverter [lrange $inverter 0 end-1]] \
    "elan starved_inverter: parameters must be a dict*"
refuses_cleanly inverter_bad_name [list elan::starved_inverter [dict replace $inverter name 1st]] \
    "elan starved_inverter: parameter name must be a cell name*, got '1st'"

set row [dict replace $inverter count 2]
foreach value {1 9 two} {
    refuses_cleanly inverter_row_count_$value [list elan::inverter_row [dict replace $row count $value]] \
        "elan inverter_row: parameter count must be a whole number from 2 to 8, got '$value'"
}
refuses_cleanly inverter_row_wn_low [list elan::inverter_row [dict replace $row wn [just_below $wn_min]]] \
    "elan inverter_row: parameter wn must be a size in um*, got '[just_below $wn_min]'"
refuses_cleanly inverter_row_garbled [list elan::inverter_row {wn 1 wp}] \
    "elan inverter_row: parameters must be a dict*"

# subcircuits against pins and parameters

# Devices of a subcircuit as {model drain gate source bulk w l}
proc spice_mos {text} {
    set devices {}
    foreach line [spice_devices $text] {
        regexp {w=([0-9.]+)} $line -> w
        regexp {l=([0-9.]+)} $line -> l
        lappend devices [list [lindex $line 5] {*}[lrange $line 1 4] $w $l]
    }
    return $devices
}

# The stack of one type: rail, limiter gated by bias, inner node, switch
# gated by IN, OUT. Returns ok or what is wrong.
proc stack_ok {devices type bias rail w l ports} {
    set model [elan::device $type model]
    set limiter [lsearch -all -inline -index 2 $devices $bias]
    set switch [lsearch -all -inline -index 2 $devices IN]
    set switch [lsearch -all -inline -index 0 $switch $model]
    if {[llength $limiter] != 1 || [llength $switch] != 1} {
        return "[llength $limiter] limiters and [llength $switch] switches"
    }
    lassign [lindex $limiter 0] limiter_model limiter_drain - limiter_source limiter_bulk limiter_w limiter_l
    lassign [lindex $switch 0] - switch_drain - switch_source switch_bulk switch_w switch_l
    if {$limiter_model ne $model} {
        return "limiter model $limiter_model"
    }
    if {$limiter_source ne $rail || $limiter_bulk ne $rail || $switch_bulk ne $rail} {
        return "limiter source $limiter_source, bulks $limiter_bulk and $switch_bulk"
    }
    if {$switch_drain ne "OUT" || $switch_source ne $limiter_drain || $limiter_drain in $ports} {
        return "switch from $switch_source to $switch_drain, limiter drain $limiter_drain"
    }
    foreach value [list $limiter_w $switch_w] {
        if {abs($value - $w) > 1e-9} {
            return "width $value"
        }
    }
    foreach value [list $limiter_l $switch_l] {
        if {abs($value - $l) > 1e-9} {
            return "length $value"
        }
    }
    return ok
}

set pin_names {IN OUT VBN VBP VDD VSS}
foreach params [list \
    [list wn $wn_min wp $wp_min l $l_min] \
    {wn 0.7 wp 3.1 l 0.355} \
    [list wn $wn_max wp $wp_max l $l_max]] {
    set result [elan::starved_inverter $params]
    set label inverter_[dict get $result name]
    set text [dict get $result spice]
    set ports [spice_ports $text]
    set devices [spice_mos $text]
    dict with params {}
    check ${label}_pins {lmap pin [dict get $result pins] {lindex $pin 0}} $pin_names
    check ${label}_ports {set ports} $pin_names
    check ${label}_devices {llength $devices} 4
    check ${label}_n_stack {stack_ok $devices n VBN VSS $wn $l $ports} ok
    check ${label}_p_stack {stack_ok $devices p VBP VDD $wp $l $ports} ok
    check ${label}_cell_exists {cellname list exists [dict get $result name]} [dict get $result name]

    # rails and bias tracks run the full width so that copies abut
    lassign [dict get $result bbox] x1 - x2 -
    foreach pin [lrange [dict get $result pins] 2 end] {
        lassign $pin net - layer rect
        check ${label}_${net}_full_width {list $layer [lindex $rect 0] [lindex $rect 2]} [list m1 $x1 $x2]
    }
}

set result [elan::inverter_row {wn 1 wp 2 l 0.5 count 3}]
set text [dict get $result spice]
check inverter_row_ports {spice_ports [lindex [regexp -all -inline -line {^\.subckt inverter_row.*$} $text] 0]} \
    {IN1 OUT1 IN2 OUT2 IN3 OUT3 VBN VBP VDD VSS}
check inverter_row_pins {lmap pin [dict get $result pins] {lindex $pin 0}} {IN1 OUT1 IN2 OUT2 IN3 OUT3 VBN VBP VDD VSS}
check inverter_row_instances {lmap line [spice_devices $text] {expr {[regexp {^X\d+ } $line] ? [lrange $line 1 end] : [continue]}}} \
    [lmap i {1 2 3} {list IN$i OUT$i VBN VBP VDD VSS starved_inverter_wn1_wp2_l0p5}]
check inverter_row_width {
    lassign [dict get $result bbox] x1 - x2 -
    lassign [dict get [elan::starved_inverter {wn 1 wp 2 l 0.5}] bbox] a1 - a2 -
    format %.3f [expr {($x2 - $x1) / ($a2 - $a1)}]
} 3.000
