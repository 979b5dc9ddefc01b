# Tests of the poly resistor, sourced by tests/primitives.tcl once a kit is loaded

set widths [elan::resistor widths]
set w_min [lindex $widths 0]
set w_max [lindex $widths end]
lassign [elan::resistor body] body_min body_max
set base [list w $w_min segments 2 squares 10]

# width
if {[elan::resistor width_kind] eq "choice"} {
    set width_message "elan polyres: parameter w must be one of [join $widths {, }], got '*'"
    set off_width [list [just_below $w_min] [just_above $w_min] [just_below $w_max] [just_above $w_max]]
} else {
    set width_message "elan polyres: parameter w must be a size in um on the 0.005 um grid from $w_min to $w_max, got '*'"
    set off_width [list [just_below $w_min] [just_above $w_max] 1.002]
}
foreach value [concat $off_width wide {{}}] {
    refuses_cleanly polyres_w_$value [list elan::polyres [dict replace $base w $value]] $width_message
}
refuses_cleanly polyres_missing_w [list elan::polyres [dict remove $base w]] "elan polyres: parameter w is missing"

# segments
foreach value {0 17 1.5 many} {
    refuses_cleanly polyres_segments_$value [list elan::polyres [dict replace $base segments $value]] \
        "elan polyres: parameter segments must be a whole number from 1 to 16, got '$value'"
}

# exactly one of value and squares, each in the range that w and segments allow
refuses_cleanly polyres_both [list elan::polyres [dict replace $base value 1000]] \
    "elan polyres: give exactly one of value (Ohm) and squares"
refuses_cleanly polyres_neither [list elan::polyres [dict remove $base squares]] \
    "elan polyres: give exactly one of value (Ohm) and squares"
set low [expr {2 * $body_min / $w_min}]
set high [expr {2 * $body_max / $w_min}]
foreach {label value} [list low [expr {$low * 0.999}] high [expr {$high * 1.001}]] {
    refuses_cleanly polyres_squares_$label [list elan::polyres [dict replace $base squares $value]] \
        [format "elan polyres: parameter squares must be a number from %.4g to %.4g for w %g and segments 2, got '*'" $low $high $w_min]
}
set low [expr {2 * [elan::strip_value $w_min $body_min]}]
set high [expr {2 * [elan::strip_value $w_min $body_max]}]
foreach {label value} [list low [expr {$low * 0.999}] high [expr {$high * 1.001}]] {
    refuses_cleanly polyres_value_$label [list elan::polyres [dict replace [dict remove $base squares] value $value]] \
        [format "elan polyres: parameter value must be a number from %.4g to %.4g for w %g and segments 2, got '*'" $low $high $w_min]
}
check polyres_squares_at_low {dict get [elan::polyres [dict replace $base squares [expr {2 * $body_min / $w_min}]]] params body} $body_min
check polyres_squares_at_high {dict get [elan::polyres [dict replace $base squares [expr {2 * $body_max / $w_min}]]] params body} $body_max
foreach value {-5 ten {}} {
    refuses_cleanly polyres_squares_text_$value [list elan::polyres [dict replace $base squares $value]] \
        "elan polyres: parameter squares must be a number*"
}

refuses_cleanly polyres_garbled [list elan::polyres [lrange $base 0 end-1]] "elan polyres: parameters must be a dict*"
refuses_cleanly polyres_unknown_key [list elan::polyres [dict replace $base colour red]] "elan polyres: unknown parameter 'colour'*"
refuses_cleanly polyres_bad_name [list elan::polyres [dict replace $base name {a b}]] "elan polyres: parameter name must be a cell name*"
refuses_cleanly polyres_pin_layer [list elan::polyres [dict replace $base pin_layer m2]] \
    "elan polyres: parameter pin_layer must be one of m1, m0, got 'm2'"

# subcircuit against pins and parameters

# The nets of a chain of two-terminal devices from A, or the first break
proc chain {lines} {
    set net A
    set path A
    foreach line $lines {
        if {[lindex $line 1] ne $net} {
            return "break at $line"
        }
        set net [lindex $line 2]
        lappend path $net
    }
    return $path
}

foreach {label params} [list \
        narrow [list w $w_min segments 1 squares [expr {$body_min / $w_min}]] \
        odd [list w $w_min segments 3 value [expr {3 * [elan::strip_value $w_min 4.0] * 1.003}]] \
        wide [list w $w_max segments 16 squares [expr {16 * $body_max / $w_max}]] \
        inner [list w $w_max segments 2 squares 3 pin_layer m0]] {
    set result [elan::polyres $params]
    set lines [spice_devices [dict get $result spice]]
    set segments [dict get $params segments]
    set drawn [dict get $result params]
    check polyres_${label}_ports {spice_ports [dict get $result spice]} {A B VSS}
    check polyres_${label}_pins {lmap pin [dict get $result pins] {lindex $pin 0}} {A B}
    check polyres_${label}_pin_layers {lsort -unique [lmap pin [dict get $result pins] {lindex $pin 2}]} \
        [expr {[dict exists $params pin_layer] ? "m0" : "m1"}]
    check polyres_${label}_devices {llength $lines} $segments
    check polyres_${label}_chain {lindex [chain $lines] end} B
    check polyres_${label}_bulk {lsort -unique [lmap line $lines {lindex $line 3}]} VSS
    check polyres_${label}_squares {format %.6f [dict get $drawn squares]} \
        [format %.6f [expr {$segments * [dict get $drawn body] / [dict get $params w]}]]
    check polyres_${label}_drawn {format %.6g [dict get $drawn drawn]} \
        [format %.6g [expr {$segments * [elan::strip_value [dict get $params w] [dict get $drawn body]]}]]
    check polyres_${label}_cell_exists {cellname list exists [dict get $result name]} [dict get $result name]
    check polyres_${label}_as_drawn {resistor_sizes [extracted [dict get $result name]]} [resistor_sizes [dict get $result spice]]
    if {[dict exists $params value]} {
        check polyres_${label}_value_kept {dict get $drawn value} [dict get $params value]
        check polyres_${label}_within_snap {expr {abs([dict get $drawn drawn] / [dict get $params value] - 1) < 0.005}} 1
    } else {
        check polyres_${label}_value_drawn {dict get $drawn value} [dict get $drawn drawn]
    }
}
