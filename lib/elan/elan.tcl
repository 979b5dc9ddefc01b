# elan: area-minimal analog layout primitives drawn with Magic

namespace eval elan {
    variable kit {}
    variable root [file dirname [file normalize [info script]]]
}

# kit

proc elan::use_kit {name} {
    variable kit
    variable root
    set file [file join $root kit $name.tcl]
    if {![regexp {^[a-z0-9]+$} $name] || ![file exists $file]} {
        set known [lmap path [lsort [glob -nocomplain -directory [file join $root kit] *.tcl]] {file rootname [file tail $path]}]
        error "elan: unknown kit '$name', known kits are [join $known {, }]"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "elan: PDK_ROOT is not set"
    }
    set kit {}
    uplevel #0 [list source $file]
    units internal
    snap internal
    return $name
}

proc elan::kit_name {} {
    variable kit
    if {![dict exists $kit name]} {
        error "elan: no kit loaded, call elan::use_kit first"
    }
    return [dict get $kit name]
}

proc elan::rule {name} {
    variable kit
    return [dict get $kit rules $name]
}

proc elan::has_rule {name} {
    variable kit
    return [dict exists $kit rules $name]
}

proc elan::layer {name} {
    variable kit
    return [dict get $kit layers $name]
}

proc elan::device {type key} {
    variable kit
    return [dict get $kit devices $type $key]
}

# parameters

# Each entry of spec is {name kind range default}; kind is one of enum, choice,
# size, real, int, ratio, name and box, and a default of "" makes the parameter required.
proc elan::parameters {primitive spec params} {
    if {[catch {dict size $params}]} {
        error "elan $primitive: parameters must be a dict of name and value, got '$params'"
    }
    set known [lmap entry $spec {lindex $entry 0}]
    dict for {key value} $params {
        if {$key ni $known} {
            error "elan $primitive: unknown parameter '$key', known parameters are [join $known {, }]"
        }
    }
    set checked {}
    foreach entry $spec {
        lassign $entry name kind range default
        if {[dict exists $params $name]} {
            set value [dict get $params $name]
        } elseif {$default ne ""} {
            set value $default
        } else {
            error "elan $primitive: parameter $name is missing"
        }
        dict set checked $name [check_value $primitive $name $kind $range $value]
    }
    return $checked
}

proc elan::check_value {primitive name kind range value} {
    switch -- $kind {
        enum {
            if {$value ni $range} {
                error "elan $primitive: parameter $name must be one of [join $range {, }], got '$value'"
            }
            return $value
        }
        size {
            lassign $range low high
            set words "a size in um on the 0.005 um grid from $low to $high"
            if {![string is double -strict $value] || $value < $low - 1e-9 || $value > $high + 1e-9
                || abs($value * 200.0 - round($value * 200.0)) > 1e-6} {
                error "elan $primitive: parameter $name must be $words, got '$value'"
            }
            return [expr {round($value * 200.0) / 200.0}]
        }
        choice {
            foreach allowed $range {
                if {[string is double -strict $value] && abs($value - $allowed) < 1e-9} {
                    return $allowed
                }
            }
            error "elan $primitive: parameter $name must be one of [join $range {, }], got '$value'"
        }
        real - int {
            lassign $range low high
            set words [expr {$kind eq "int" ? "a whole number" : "a number"}]
            set ok [expr {$kind eq "int" ? [string is entier -strict $value] : [string is double -strict $value]}]
            if {!$ok || $value < $low || $value > $high} {
                error "elan $primitive: parameter $name must be $words from $low to $high, got '$value'"
            }
            return [expr {$kind eq "int" ? int($value) : double($value)}]
        }
        ratio {
            lassign $range low high
            if {![regexp {^([0-9]+):([0-9]+)$} $value -> a b] || $a < $low || $a > $high || $b < $low || $b > $high} {
                error "elan $primitive: parameter $name must be a:b with whole numbers a and b from $low to $high, got '$value'"
            }
            return [list [scan $a %d] [scan $b %d]]
        }
        name {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                error "elan $primitive: parameter $name must be a cell name of letters, digits and underscores, got '$value'"
            }
            return $value
        }
        box {
            lassign $range low high
            if {[llength $value] != 4 || ![string is list $value]} {
                error "elan $primitive: parameter $name must be a box x1 y1 x2 y2 in um with sides from $low to $high, got '$value'"
            }
            foreach number $value {
                if {![string is double -strict $number]} {
                    error "elan $primitive: parameter $name must be a box x1 y1 x2 y2 in um with sides from $low to $high, got '$value'"
                }
            }
            lassign $value x1 y1 x2 y2
            foreach side [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]] {
                if {$side < $low || $side > $high} {
                    error "elan $primitive: parameter $name must be a box x1 y1 x2 y2 in um with sides from $low to $high, got '$value'"
                }
            }
            return [lmap number $value {expr {double($number)}}]
        }
    }
    error "elan $primitive: no check for the kind '$kind' of parameter $name"
}

# The device type of a parameter dict, checked first because the size ranges
# depend on it
proc elan::device_type {primitive params} {
    if {[catch {dict size $params}]} {
        error "elan $primitive: parameters must be a dict of name and value, got '$params'"
    }
    kit_name
    if {![dict exists $params type]} {
        error "elan $primitive: parameter type is missing"
    }
    return [check_value $primitive type enum {n p} [dict get $params type]]
}

proc elan::rail {type} {
    return [expr {$type eq "n" ? "VSS" : "VDD"}]
}

# A number as it goes into a cell name: 0.42 becomes 0p42, -1.5 m1p5 and
# 1.5e+20 1p5e20. Tcl writes a double in the fewest digits that read back
# to the same double, so two values that differ anywhere get two names.
proc elan::tag {value} {
    set text [expr {double($value)}]
    regsub {^(-?[0-9]+)\.0$} $text {\1} text
    return [string map {. p - m + {}} $text]
}

# The dict that every primitive returns. Ports with no pin of their own
# (the substrate under a resistor) follow the pins.
proc elan::result {name params pins lines {unpinned {}}} {
    set ports [concat [lmap pin $pins {lindex $pin 0}] $unpinned]
    set text [join [list ".subckt $name [join $ports]" {*}$lines ".ends $name"] \n]
    dict set params name $name
    return [dict create name $name bbox [extent] pins $pins ports $ports spice "$text\n" params $params]
}

# The legal range of a device size on the loaded kit
proc elan::size_range {type key} {
    return [list [device $type ${key}_min] [device $type ${key}_max]]
}

# drawing

proc elan::grid {value} {
    return [expr {round($value * 200.0)}]
}

# A value rounded up or down to the grid, forgiving rounding noise
proc elan::snap_up {value {step 0.005}} {
    return [expr {ceil($value / $step - 1e-6) * $step}]
}

proc elan::snap_down {value {step 0.005}} {
    return [expr {floor($value / $step + 1e-6) * $step}]
}

# Low and high edge of a shape of the given size centred on middle. A width
# of an odd number of grid steps puts its middle between grid points, and the
# two edges computed from it can round apart, so the low edge is snapped once
# and the high edge is placed a whole size above it.
proc elan::centred {middle size} {
    set steps [expr {round($size * 200.0)}]
    set low [expr {int(floor($middle * 200.0 - $steps / 2.0 + 1e-6))}]
    return [list [expr {$low / 200.0}] [expr {($low + $steps) / 200.0}]]
}

proc elan::start_cell {name} {
    set fresh [expr {[cellname list exists $name] eq "0"}]
    load $name -silent
    if {!$fresh} {
        # A cell drawn again under its old name loses its paint, labels and
        # instances. Selecting the top cell would not reach the instances.
        box values -100000000 -100000000 100000000 100000000
        select area
        delete
        select clear
    }
    reset_extent
}

proc elan::reset_extent {} {
    variable extent
    set extent {}
}

proc elan::grow_extent {x1 y1 x2 y2} {
    variable extent
    if {$extent eq ""} {
        set extent [list $x1 $y1 $x2 $y2]
    } else {
        lassign $extent a b c d
        set extent [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
    }
}

proc elan::extent {} {
    variable extent
    return [lmap value $extent {expr {round($value * 1000.0) / 1000.0}}]
}

proc elan::paint_box {name x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint [layer $name]
    grow_extent $x1 $y1 $x2 $y2
}

proc elan::label_box {text name x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $text c [layer $name]
}

proc elan::place {cell x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell child 0 0 parent [grid $x] [grid $y]
}

proc elan::finish_cell {pins} {
    set index 0
    foreach pin $pins {
        lassign $pin text direction layer rect
        label_box $text $layer {*}$rect
        port make [incr index]
        port $text class $direction
        if {$text in {VDD VSS}} {
            port $text use [expr {$text eq "VDD" ? "power" : "ground"}]
        }
    }
    select top cell
}

proc elan::pin {name direction layer rect} {
    return [list $name $direction $layer [lmap value $rect {expr {round($value * 1000.0) / 1000.0}}]]
}
