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

# Run a built bench on the schematic netlists of the test cells it instantiates
proc run_bench {name} {
    global build runs kit
    set deck [bench_deck $name]
    set cells {}
    foreach line [split $deck \n] {
        set path [file join $build spice [lindex $line end].spice]
        if {[string match -nocase x* $line] && [file exists $path] && $path ni $cells} {
            lappend cells $path
        }
    }
    return [ngspice::run $kit [file join $runs $name] $deck $cells]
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
