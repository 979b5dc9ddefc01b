# Tests of the primitives on one kit
# Run as: KIT=sky130 magic -dnull -noconsole -norcfile tests/primitives.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require elan
source [file join $root tests harness.tcl]

set kit $env(KIT)
set outfile $env(TEST_RESULT)

# kit

refuses kit_nokit {elan::use_kit nokit} "elan: unknown kit 'nokit'*"
refuses kit_before_load_mirror {elan::mirror {type n w 1 l 0.5 ratio 1:2}} "*no kit loaded*"
refuses kit_before_load_diode {elan::diode {type n w 1 l 0.5 fingers 2}} "*no kit loaded*"
refuses kit_before_load_ring {elan::guard_ring {kind substrate box {0 0 3 3}}} "*no kit loaded*"
refuses kit_before_load_polyres {elan::polyres {w 0.5 squares 4}} "*no kit loaded*"
refuses kit_before_load_inductor {elan::active_inductor {type p w 1 l 0.5 fingers 2 rg 1000}} "*no kit loaded*"
refuses kit_before_load_inverter {elan::starved_inverter {wn 1 wp 2 l 0.5}} "*no kit loaded*"
refuses kit_before_load_inverter_row {elan::inverter_row {wn 1 wp 2 l 0.5 count 2}} "*no kit loaded*"
refuses kit_garbled_name {elan::use_kit ../kit/sky130} "elan: unknown kit*"
elan::use_kit $kit

# Refused calls must leave no new cell behind
proc refuses_cleanly {name body pattern} {
    set before [lsort [cellname list allcells]]
    refuses $name [list uplevel 1 $body] $pattern
    set after [lsort [cellname list allcells]]
    if {$after ne $before} {
        harness::fail $name "drew a cell: [lmap cell $after {expr {$cell in $before ? [continue] : $cell}}]"
    }
}

proc just_below {value} {
    return [format %.3f [expr {$value - 0.005}]]
}

proc just_above {value} {
    return [format %.3f [expr {$value + 0.005}]]
}

# parameter ranges

foreach type {n p} {
    lassign [elan::size_range $type w] w_min w_max
    lassign [elan::size_range $type l] l_min l_max
    set mirror [list type $type w 1.0 l 0.5 ratio 1:2 dummies 1]
    set diode [list type $type w 1.0 l 0.5 fingers 2]
    foreach primitive {mirror diode} {
        set base [set $primitive]
        foreach {key value} [list w [just_below $w_min] w [just_above $w_max] l [just_below $l_min] l [just_above $l_max]] {
            refuses_cleanly ${primitive}_${type}_${key}_$value [list elan::$primitive [dict replace $base $key $value]] \
                "elan $primitive: parameter $key must be a size in um on the 0.005 um grid from * to *, got '$value'"
        }
        refuses_cleanly ${primitive}_${type}_w_off_grid [list elan::$primitive [dict replace $base w 1.002]] \
            "elan $primitive: parameter w must be a size in um on the 0.005 um grid*, got '1.002'"
        refuses_cleanly ${primitive}_${type}_w_text [list elan::$primitive [dict replace $base w wide]] \
            "elan $primitive: parameter w must be a size in um*"
        refuses_cleanly ${primitive}_${type}_missing_l [list elan::$primitive [dict remove $base l]] \
            "elan $primitive: parameter l is missing"
    }
    foreach value {0:1 9:1 1:0 1:9 1-2 1:2:3 {}} {
        refuses_cleanly mirror_${type}_ratio_$value [list elan::mirror [dict replace $mirror ratio $value]] \
            "elan mirror: parameter ratio must be a:b with whole numbers a and b from 1 to 8, got '$value'"
    }
    foreach value {-1 3 1.5} {
        refuses_cleanly mirror_${type}_dummies_$value [list elan::mirror [dict replace $mirror dummies $value]] \
            "elan mirror: parameter dummies must be a whole number from 0 to 2, got '$value'"
    }
    foreach value {0 17 two} {
        refuses_cleanly diode_${type}_fingers_$value [list elan::diode [dict replace $diode fingers $value]] \
            "elan diode: parameter fingers must be a whole number from 1 to 16, got '$value'"
    }
}

foreach {primitive base} {mirror {type n w 1 l 0.5 ratio 1:2} diode {type n w 1 l 0.5 fingers 2}} {
    refuses_cleanly ${primitive}_type_x [list elan::$primitive [dict replace $base type x]] \
        "elan $primitive: parameter type must be one of n, p, got 'x'"
    refuses_cleanly ${primitive}_type_missing [list elan::$primitive [dict remove $base type]] \
        "elan $primitive: parameter type is missing"
    refuses_cleanly ${primitive}_garbled [list elan::$primitive [lrange $base 0 end-1]] \
        "elan $primitive: parameters must be a dict*"
    refuses_cleanly ${primitive}_unknown_key [list elan::$primitive [dict replace $base colour red]] \
        "elan $primitive: unknown parameter 'colour'*"
    refuses_cleanly ${primitive}_bad_name [list elan::$primitive [dict replace $base name {a b}]] \
        "elan $primitive: parameter name must be a cell name*"
}

foreach {label box} {small {0 0 2.495 3} large {0 0 3 25.005} flat {0 0 3} text {0 0 one 3} inverted {3 3 0 0}} {
    refuses_cleanly guard_ring_box_$label [list elan::guard_ring [list kind substrate box $box]] \
        "elan guard_ring: parameter box must be a box x1 y1 x2 y2 in um with sides from 2.5 to 25*"
}
refuses_cleanly guard_ring_kind [list elan::guard_ring {kind deep box {0 0 3 3}}] \
    "elan guard_ring: parameter kind must be one of substrate, well, got 'deep'"
refuses_cleanly guard_ring_garbled [list elan::guard_ring {kind substrate box}] \
    "elan guard_ring: parameters must be a dict*"

# finger plans

# Every drain is shared by fingers of one device only, and counts match
proc plan_ok {a b dummies} {
    lassign [elan::finger_plan $a $b $dummies] gates regions
    set counts [dict create A 0 B 0 D 0]
    foreach gate $gates {
        dict incr counts $gate
    }
    if {[dict get $counts A] != $a || [dict get $counts B] != $b || [dict get $counts D] != 2 * $dummies} {
        return "counts $counts"
    }
    foreach gate $gates left [lrange $regions 0 end-1] right [lrange $regions 1 end] {
        if {$gate eq "D"} {
            continue
        }
        if {[lsort [list $left $right]] ne [lsort [list S D$gate]]} {
            return "finger $gate between $left and $right"
        }
    }
    return ok
}

foreach a {1 2 3 8} {
    foreach b {0 1 4 7 8} {
        foreach dummies {0 1 2} {
            check plan_${a}_${b}_$dummies [list plan_ok $a $b $dummies] ok
        }
    }
}
check plan_one_to_four {elan::finger_plan 1 4 1} {{D A B B B B D} {S DA S DB S DB S S}}
check plan_centred {lindex [elan::finger_plan 2 4 0] 0} {B B A A B B}

# subcircuits against pins and parameters

proc spice_devices {text} {
    return [lmap line [split $text \n] {expr {[string match X* $line] ? $line : [continue]}}]
}

proc spice_ports {text} {
    foreach line [split $text \n] {
        if {[string match .subckt* $line]} {
            return [lrange $line 2 end]
        }
    }
}

# Width of a device line in um, whichever unit the kit writes
proc device_width {line} {
    regexp {w=([0-9.]+)(u?)} $line -> value unit
    return $value
}

proc drain_count {lines drain gate} {
    set count 0
    foreach line $lines {
        if {[lindex $line 1] eq $drain && [lindex $line 2] eq $gate} {
            incr count
        }
    }
    return $count
}

set cases {}
foreach type {n p} {
    lassign [elan::size_range $type w] w_min w_max
    lassign [elan::size_range $type l] l_min l_max
    lappend cases mirror [list type $type w $w_min l $l_min ratio 1:1 dummies 0] \
        mirror [list type $type w 1.5 l 0.5 ratio 3:5 dummies 1] \
        mirror [list type $type w $w_max l $l_max ratio 8:8 dummies 2] \
        diode [list type $type w $w_min l $l_min fingers 1] \
        diode [list type $type w 1.0 l 0.3 fingers 7]
}
foreach {primitive params} $cases {
    set result [elan::$primitive $params]
    set label ${primitive}_[dict get $result name]
    set lines [spice_devices [dict get $result spice]]
    set rail [expr {[dict get $params type] eq "n" ? "VSS" : "VDD"}]
    set w [dict get $params w]
    check ${label}_ports {spice_ports [dict get $result spice]} [lmap pin [dict get $result pins] {lindex $pin 0}]
    check ${label}_cell_exists {cellname list exists [dict get $result name]} [dict get $result name]
    if {$primitive eq "mirror"} {
        lassign [split [dict get $params ratio] :] a b
        set dummies [dict get $params dummies]
        check ${label}_devices {llength $lines} [expr {$a + $b + 2 * $dummies}]
        check ${label}_reference {drain_count $lines IN IN} $a
        check ${label}_output {drain_count $lines OUT IN} $b
        check ${label}_dummy_gates {drain_count $lines * $rail} 0
        set total [expr {($a + $b + 2 * $dummies) * $w}]
    } else {
        set fingers [dict get $params fingers]
        check ${label}_devices {llength $lines} $fingers
        check ${label}_diode {drain_count $lines D D} $fingers
        set total [expr {$fingers * $w}]
    }
    check ${label}_width {format %.3f [tcl::mathop::+ {*}[lmap line $lines {device_width $line}]]} [format %.3f $total]
    check ${label}_lengths {lsort -unique [lmap line $lines {regexp -inline {l=[0-9.]+} $line}]} [list "l=[format %g [dict get $params l]]"]
}

foreach kind {substrate well} {
    set result [elan::guard_ring [list kind $kind box {0 0 3 4}]]
    set net [expr {$kind eq "substrate" ? "VSS" : "VDD"}]
    check ring_${kind}_ports {spice_ports [dict get $result spice]} $net
    check ring_${kind}_pin {lmap pin [dict get $result pins] {lindex $pin 0}} $net
    check ring_${kind}_no_devices {llength [spice_devices [dict get $result spice]]} 0
    check ring_${kind}_outside {
        lassign [dict get $result bbox] x1 y1 x2 y2
        expr {$x1 < 0 && $y1 < 0 && $x2 > 3 && $y2 > 4}
    } 1
}

# Resistors of a netlist as sorted "model l w" entries, sizes in um
proc resistor_sizes {text} {
    set sizes {}
    foreach line [split $text \n] {
        if {![string match X* $line] || ![regexp {\s(\S*__res_\S*|rppd)\s} $line -> model]} {
            continue
        }
        set entry [list $model]
        foreach key {l w} {
            if {[regexp "\\s$key=(\[0-9.e+-\]+)(u?)" $line -> value unit]} {
                lappend entry [format %.4f $value]
            } else {
                lappend entry -
            }
        }
        lappend sizes $entry
    }
    return [lsort $sizes]
}

# The devices that Magic extracts from a drawn cell, flattened
proc extracted {cell} {
    global root kit
    set folder [file join $root build $kit extract]
    file mkdir $folder
    set here [pwd]
    cd $folder
    load $cell
    select top cell
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice -o $cell.spice
    cd $here
    set channel [open [file join $folder $cell.spice]]
    set text [read $channel]
    close $channel
    return $text
}

# The configuration lists every test cell, in the order of the list
source [file join $root cells primitives.tcl]
set channel [open [file join $root signoff primitives_$kit.toml]]
set config [read $channel]
close $channel
regexp {cells = \[([^]]*)\]} $config -> listed
check config_lists_every_cell {lmap name [regexp -all -inline {"[^"]+"} $listed] {string trim $name \"}} \
    [lmap {name primitive params} [primitive_cells] {set name}]
set sweep [sweep_cells]
check sweep_count {llength $sweep} [expr {3 * 2 * 2 * 16}]
foreach type {n p} {
    foreach key {w l} {
        set values [lsort -real -unique [lmap {name primitive params} $sweep {
            expr {[dict get $params type] eq $type ? [dict get $params $key] : [continue]}}]]
        lassign [elan::size_range $type $key] low high
        check sweep_${type}_${key}_values {list [llength $values] [format %g [lindex $values 0]] [format %g [lindex $values end]]} \
            [list 4 [format %g $low] [format %g $high]]
        check sweep_${type}_${key}_middle_odd {expr {round([lindex $values 2] * 200) % 2}} 1
    }
}
check sweep_dummies {lsort -unique [lmap {name primitive params} $sweep {
    expr {$primitive eq "mirror" ? [dict get $params dummies] : [continue]}}]} {0 1 2}

source [file join $root tests polyres.tcl]
source [file join $root tests active_inductor.tcl]
source [file join $root tests starved_inverter.tcl]
source [file join $root tests names.tcl]
source [file join $root tests placement.tcl]
source [file join $root tests junctions.tcl]

set counts [harness::report "$kit:"]
set channel [open $outfile w]
puts $channel $counts
close $channel
quit -noprompt
