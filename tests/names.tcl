# Tests of cell names on the loaded kit: every accepted value gives its own name
# Sourced by tests/primitives.tcl once a kit is loaded

check tag_size {elan::tag 0.42} 0p42
check tag_whole {list [elan::tag 2] [elan::tag 2.0] [elan::tag 25]} {2 2 25}
check tag_negative {elan::tag -1.5} m1p5
check tag_large {list [elan::tag 1.5e20] [elan::tag 1e20]} {1p5e20 1e20}
check tag_small {elan::tag 1e-5} 1em5
check tag_seventh_digit {expr {[elan::tag 1332871] ne [elan::tag 1332872]}} 1
check tag_seventeenth_digit {expr {[elan::tag 14.000000000000002] ne [elan::tag 14]}} 1
check tag_same_value {list [elan::tag 0.5] [elan::tag 5e-1] [elan::tag 0.50]} {0p5 0p5 0p5}
refuses tag_garbled {elan::tag 1.2.3} "*expected floating-point number*"
refuses tag_missing {elan::tag ""} "*expected floating-point number*"

# The dicts that the calls return, in the order given
proc call_results {calls} {
    return [lmap {primitive params} $calls {elan::$primitive $params}]
}

proc call_names {calls} {
    return [lmap result [call_results $calls] {dict get $result name}]
}

proc all_different {names} {
    return [expr {[llength [lsort -unique $names]] == [llength $names]}]
}

# two inductors whose Rg differs beyond the sixth digit, near the top of
# the range on 16 segments, where the old six-digit names collided
set rg_w_min [lindex [elan::resistor widths] 0]
lassign [elan::resistor body] body_min body_max
set rg_top [expr {floor(0.9 * 16 * [elan::strip_value $rg_w_min $body_max]) + 0.25}]
set rg_next [expr {$rg_top + 0.125}]
set inductor {type p w 3.915 l 1.59 fingers 1 rg_segments 16}
check name_case_beyond_sixth_digit {expr {[format %g $rg_top] eq [format %g $rg_next]}} 1
set results [call_results [list active_inductor [dict replace $inductor rg $rg_top] active_inductor [dict replace $inductor rg $rg_next]]]
set names [lmap result $results {dict get $result name}]
check name_inductor_rg_beyond_sixth_digit {all_different $names} 1
check name_inductor_both_drawn {lmap name $names {cellname list exists $name}} $names
check name_inductor_subcircuit {regexp -all -line "^\\.subckt [lindex $names 1] " [dict get [lindex $results 1] spice]} 1
check name_inductor_same_call {dict get [elan::active_inductor [dict replace $inductor rg $rg_top]] name} [lindex $names 0]

# an inductor whose Rg is drawn as another strip gets another name
set widths [elan::resistor widths]
set rg_wide [lindex $widths end]
set rg_both [expr {1.2 * max([elan::strip_value $rg_w_min $body_min], [elan::strip_value $rg_wide $body_min])}]
set rg_split [expr {2.4 * [elan::strip_value $rg_w_min $body_min]}]
set inductor {type n w 1 l 0.5 fingers 2}
check name_inductor_rg_strip {all_different [call_names [list \
    active_inductor [list {*}$inductor rg $rg_both] \
    active_inductor [list {*}$inductor rg $rg_both rg_w $rg_wide] \
    active_inductor [list {*}$inductor rg $rg_both type p] \
    active_inductor [list {*}$inductor rg $rg_both fingers 3] \
    active_inductor [list {*}$inductor rg $rg_split] \
    active_inductor [list {*}$inductor rg $rg_split rg_segments 2]]]} 1

# rings of one size at two places, and of sides that differ beyond the sixth digit
check name_ring_place {all_different [call_names {
    guard_ring {kind substrate box {0 0 14 8}}
    guard_ring {kind substrate box {1 1 15 9}}
    guard_ring {kind substrate box {-1.5 -1.5 12.5 6.5}}
    guard_ring {kind well box {0 0 14 8}}}]} 1
check name_ring_beyond_sixth_digit {all_different [call_names {
    guard_ring {kind substrate box {0 0 14.0000001 8}}
    guard_ring {kind substrate box {0 0 14.0000002 8}}}]} 1
check name_ring_negative {dict get [elan::guard_ring {kind well box {-1.5 -1.5 12.5 6.5}}] name} ring_well_m1p5_m1p5_12p5_6p5

# every other parameter of the other primitives
check name_mirror {all_different [call_names {
    mirror {type n w 1 l 0.5 ratio 1:2}
    mirror {type p w 1 l 0.5 ratio 1:2}
    mirror {type n w 1.005 l 0.5 ratio 1:2}
    mirror {type n w 1 l 0.505 ratio 1:2}
    mirror {type n w 1 l 0.5 ratio 2:1}
    mirror {type n w 1 l 0.5 ratio 1:3}
    mirror {type n w 1 l 0.5 ratio 1:2 dummies 2}}]} 1
check name_diode {all_different [call_names {
    diode {type n w 1 l 0.5 fingers 2}
    diode {type p w 1 l 0.5 fingers 2}
    diode {type n w 1.005 l 0.5 fingers 2}
    diode {type n w 1 l 0.505 fingers 2}
    diode {type n w 1 l 0.5 fingers 3}}]} 1
check name_polyres {all_different [call_names [list \
    polyres [list w $rg_w_min squares 3] \
    polyres [list w $rg_w_min squares 3.1] \
    polyres [list w $rg_wide squares 3] \
    polyres [list w $rg_w_min squares 3 segments 2] \
    polyres [list w $rg_w_min squares 3 pin_layer m0]]]} 1
check name_inverter {all_different [call_names {
    starved_inverter {wn 1 wp 2 l 0.5}
    starved_inverter {wn 1.005 wp 2 l 0.5}
    starved_inverter {wn 1 wp 2.005 l 0.5}
    starved_inverter {wn 1 wp 2 l 0.505}
    inverter_row {wn 1 wp 2 l 0.5 count 3}
    inverter_row {wn 1 wp 2 l 0.5 count 5}
    inverter_row {wn 1.005 wp 2 l 0.5 count 3}}]} 1
