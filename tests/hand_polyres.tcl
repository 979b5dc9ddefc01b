# Resistor value by hand: sheet resistance times squares plus the heads, against the bench

# Sheet and head resistance and effective sizes from the kit's model files at
# their nominal corner. res_xhigh_po: 2000 Ohm/sq over l - 0.0592 um by
# w - 0.056 um, less 0.0672 um under 0.69 um for current crowding, with heads
# of 188.2 Ohm um / (that width + 1.41 um). rppd: 260 Ohm/sq over l by
# w + 0.012 um, with heads of 35 Ohm um / w.
set sheet {
    sky130 {rs 2000.0 length {$l - 0.0592} width {$w - 0.056 - 0.0672 * max(0.69 - $w, 0)}
            head {188.2 / ($width + 1.41)}}
    sg13g2 {rs 260.0 length {$l} width {$w + 0.012} head {35.0 / $w}}
}

# Strips of a test cell's schematic as {w l} in um
proc strips {cell} {
    global build
    set channel [open [file join $build spice $cell.spice]]
    set text [read $channel]
    close $channel
    set strips {}
    foreach line [split $text \n] {
        if {[regexp {^XR\d+ .*(?:_(\d+)p(\d+)|w=([0-9.]+)u).* l=([0-9.]+)} $line -> whole fraction width l]} {
            set w [expr {$width ne "" ? $width : "$whole.$fraction"}]
            lappend strips [list $w $l]
        }
    }
    if {$strips eq ""} {
        error "no resistor strip in the schematic of $cell"
    }
    return $strips
}

proc hand_resistance {strips} {
    global sheet kit
    set total 0.0
    foreach strip $strips {
        lassign $strip w l
        set length [expr [dict get $sheet $kit length]]
        set width [expr [dict get $sheet $kit width]]
        set total [expr {$total + [dict get $sheet $kit rs] * $length / $width + 2 * [expr [dict get $sheet $kit head]]}]
    }
    return $total
}

# The value a cell was drawn for, from the bench deck, and the resistance
# the bench measured: that value times one plus the printed error
proc bench_resistance {cell figures} {
    set deck [bench_deck polyres]
    if {![regexp "X(\\d+) \\S+ \\S+ \\S+ $cell\\n" $deck -> index]} {
        error "the polyres bench holds no $cell"
    }
    regexp "let error$index = 100 \\* \\(0.1 / \\(-i\\(Va$index\\)\\) / (\\S+) - 1\\)" $deck -> drawn
    set error [lindex [dict get $figures error_pct] [expr {$index - 1}]]
    return [list $drawn [expr {$drawn * (1 + $error / 100.0)}]]
}

# The hand value is held both to what the bench measured and to the value
# the strips were drawn for, so that a wrong value expression in a kit file
# fails too
set figures [run_bench polyres]
check polyres_bench_every_cell {figure_count $figures error_pct} [llength [deck_cells [bench_deck polyres]]]
foreach cell {tc_polyres_mid tc_polyres_min} {
    lassign [bench_resistance $cell $figures] drawn measured
    set hand [hand_resistance [strips $cell]]
    check hand_${cell}_measured {agrees $measured $hand 0.05} 1
    check hand_${cell}_drawn {agrees $drawn $hand 0.05} 1
    check hand_${cell}_doubled {agrees $measured [expr {2 * $hand}] 0.05} 0
}
refuses hand_polyres_no_cell {bench_resistance tc_polyres_none $figures} "the polyres bench holds no tc_polyres_none"
refuses hand_polyres_no_strip {strips tc_ring_substrate_min} "no resistor strip in the schematic*"
