# Impedance rise of an active inductor by hand, from gm, the gate capacitance and Rg, against the bench

# Operating-point values of the first finger in a lone copy of the device
set probes {sky130 @m.x1.msky130_fd_pr__%sfet_01v8 sg13g2 @n.x1.nsg13_lv_%smos}
set quantities {gm gds cgg cdg}

# Bias current, type and transistor lines of an inductor test cell, from the bench and its schematic
proc inductor_setup {cell} {
    global build
    set deck [bench_deck active_inductor]
    if {![regexp "X(\\d+) d\\d+ (\\S+ )+$cell\\n" $deck -> index]} {
        error "the active_inductor bench holds no $cell"
    }
    regexp "Ib$index \\S+ \\S+ (\\S+)\\n" $deck -> current
    set channel [open [file join $build spice $cell.spice]]
    set text [read $channel]
    close $channel
    set devices [regexp -all -inline -line {^Xb\d+ D G (?:VSS|VDD) .*$} $text]
    set type [expr {[string match "* VDD VDD *" [lindex $devices 0]] ? "p" : "n"}]
    return [list $index $current $type $devices]
}

# gm and gate capacitance of the whole device, as a diode at the bench's current
proc operating_point {cell} {
    global probes quantities kit runs
    lassign [inductor_setup $cell] index current type devices
    set lines [list "* operating point of $cell" "Vdd vdd 0 {vdd}"]
    set finger 0
    foreach line $devices {
        incr finger
        set rail [expr {$type eq "n" ? "0" : "vdd"}]
        lappend lines "X$finger d d $rail $rail [lrange $line 5 end]"
    }
    lappend lines [expr {$type eq "n" ? "Ib vdd d $current" : "Ib d 0 $current"}]
    set device [format [dict get $probes $kit] $type]
    lappend lines ".control" "op"
    foreach quantity $quantities {
        lappend lines "let $quantity = abs($device\[$quantity\])" "echo $quantity = \$&$quantity"
    }
    lappend lines ".endc" ".end"
    set figures [ngspice::run $kit [file join $runs op_$cell] [join $lines \n] {}]
    return [dict map {quantity value} $figures {expr {$finger * $value}}]
}

# |Z(f)| / |Z(10 MHz)|. Rg charges the gate capacitance Cgg, and the drain
# charge that follows the gate (Cdg) hands part of that current back, so
# Z = (1 + s Rg Cgg) / (gm + gds + s (Cgg - Cdg)).
proc hand_rise {point rg band} {
    dict with point {}
    set ratio {}
    foreach f [list 10e6 $band] {
        set w [expr {2 * acos(-1) * $f}]
        lappend ratio [expr {hypot(1, $w * $rg * $cgg) / hypot($gm + $gds, $w * ($cgg - $cdg))}]
    }
    return [expr {[lindex $ratio 1] / [lindex $ratio 0]}]
}

set band [dict get {sky130 1.5e9 sg13g2 5e9} $kit]
set figures [run_bench active_inductor]
check inductor_bench_every_cell {figure_count $figures rise_db} [llength [deck_cells [bench_deck active_inductor]]]
foreach cell {tc_inductor_n_mid tc_inductor_p_mid} {
    lassign [inductor_setup $cell] index
    set measured [expr {10 ** ([lindex [dict get $figures rise_db] [expr {$index - 1}]] / 20.0)}]
    set rg [hand_resistance [strips $cell]]
    set hand [hand_rise [operating_point $cell] $rg $band]
    check hand_${cell} {agrees $measured $hand 0.25} 1
    check hand_${cell}_doubled {agrees $measured [expr {2 * $hand}] 0.25} 0
}
refuses hand_inductor_no_cell {inductor_setup tc_inductor_none} "the active_inductor bench holds no tc_inductor_none"
