# Hand calculations against the benches on the schematic netlists, one kit
# Run as: tclsh tests/hand.tcl KIT (after the build of that kit)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root scripts ngspice.tcl]

set kit [lindex $argv 0]
set build [file join $root build $kit]
set runs [file join $build hand]

# The text of a built bench deck
proc bench_deck {name} {
    global build
    set channel [open [file join $build benches $name.sp]]
    set text [read $channel]
    close $channel
    return $text
}

# The test cells that a deck instantiates, in the order of their first
# instances, which is the order of their figures
proc deck_cells {deck} {
    global build
    set cells {}
    foreach line [split $deck \n] {
        set cell [lindex $line end]
        if {[string match -nocase x* $line] && [file exists [file join $build spice $cell.spice]] && $cell ni $cells} {
            lappend cells $cell
        }
    }
    return $cells
}

# Run a built bench on the schematic netlists of the test cells it instantiates
proc run_bench {name} {
    global build runs kit
    set deck [bench_deck $name]
    set paths [lmap cell [deck_cells $deck] {file join $build spice $cell.spice}]
    return [ngspice::run $kit [file join $runs $name] $deck $paths]
}

# Sign-off only notes a stretch row that prints no value, so each stretch
# bench must print its figure once for each of its cells
proc figure_count {figures figure} {
    if {![dict exists $figures $figure]} {
        error "the bench printed no $figure"
    }
    return [llength [dict get $figures $figure]]
}

# True when measured lies within a fraction tolerance of expected
proc agrees {measured expected tolerance} {
    if {![string is double -strict $measured] || ![string is double -strict $expected] || $expected == 0} {
        error "agrees: cannot compare '$measured' with '$expected'"
    }
    return [expr {abs(double($measured) / $expected - 1) <= $tolerance}]
}

foreach primitive {ngspice polyres active_inductor starved_inverter} {
    source [file join $root tests hand_$primitive.tcl]
}

lassign [harness::report "$kit hand calculations:"] passed failed
puts "RESULT $passed $failed"
