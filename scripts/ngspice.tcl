# Run ngspice decks on the schematic netlists at the typical corner and read the figures they print

namespace eval ngspice {
    variable models {
        sky130 {
            lib {{sky130A/libs.tech/combined/sky130.lib.spice tt}}
            osdi {}
        }
        sg13g2 {
            lib {{ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt}
                 {ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ}
                 {ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ}}
            osdi {psp103.osdi psp103_nqs.osdi r3_cmc.osdi}
        }
    }
    variable vdd {sky130 1.8 sg13g2 1.2}
}

# Model and supply lines for a kit at tt
proc ngspice::header {kit {temp 27}} {
    variable models
    variable vdd
    if {![dict exists $models $kit]} {
        error "ngspice: unknown kit '$kit', known kits are [join [dict keys $models] {, }]"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "ngspice: PDK_ROOT is not set"
    }
    set lines [list "* $kit at tt, $temp C"]
    foreach entry [dict get $models $kit lib] {
        lassign $entry path section
        lappend lines ".lib [file join $::env(PDK_ROOT) $path] $section"
    }
    lappend lines ".temp $temp" ".param vdd=[dict get $vdd $kit]"
    return [join $lines \n]
}

# The .spiceinit of a kit: one thread, and the compiled models that SG13G2 needs
proc ngspice::init {kit} {
    variable models
    set lines {"set num_threads=1" "set ng_nomodcheck"}
    foreach file [dict get $models $kit osdi] {
        lappend lines "osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi $file]"
    }
    return [join $lines \n]
}

# Figures printed as "name = number", in the order printed. A line that
# names a figure with no number, an error line or no figure at all fails.
proc ngspice::figures {text} {
    set figures {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^(error|fatal)\M|could not find|simulation\(s\) aborted|timestep too small|gmin stepping failed|source stepping failed} $line]} {
            error "ngspice: the run failed: $line"
        }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "ngspice: figure $name is not a number: '$line'"
            }
            dict lappend figures $name [expr {double($value)}]
        }
    }
    if {[dict size $figures] == 0} {
        error "ngspice: the run printed no figure"
    }
    return $figures
}

# Run deck (its text, with the title as its first line) in folder, with the
# netlists in includes, and return its figures
proc ngspice::run {kit folder deck includes {temp 27}} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice: ngspice is not on PATH"
    }
    file delete -force $folder
    file mkdir $folder
    set lines [split $deck \n]
    set text [lindex $lines 0]\n[header $kit $temp]\n
    foreach path $includes {
        if {![file readable $path]} {
            error "ngspice: no netlist $path"
        }
        append text ".include [file normalize $path]\n"
    }
    append text [join [lrange $lines 1 end] \n]
    write [file join $folder run.sp] $text
    write [file join $folder .spiceinit] "[init $kit]\n"
    set log [file join $folder run.out]
    if {[catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.out 2>&1"} message]} {
        error "ngspice: the run in $folder stopped: [tail $log]"
    }
    set channel [open $log]
    set output [read $channel]
    close $channel
    return [figures $output]
}

proc ngspice::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ngspice::tail {path} {
    if {![file readable $path]} {
        return "no output"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return [join [lrange $lines end-4 end] \n]
}
