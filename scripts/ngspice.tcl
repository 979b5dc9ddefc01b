# Run ngspice decks on the schematic netlists at a process corner and read the figures they print

namespace eval ngspice {
    # Model files of each kit, with @P for the process (tt, ss or ff) and
    # @R for its resistor and capacitor corner, as sign-off loads them
    variable models {
        sky130 {
            params {MC_MM_SWITCH 0 MC_PR_SWITCH 0 corner_factor 1 process_mc_factor 1 mismatch_factor 1}
            corners {tt {nom typical} ss {high high} ff {low low}}
            include {
                sky130A/libs.tech/combined/continuous/parameters_fet_@P.spice
                sky130A/libs.tech/combined/continuous/parameters_res_@R.spice
                sky130A/libs.tech/combined/continuous/parameters_cap_@R.spice
                sky130A/libs.tech/combined/continuous/models_global.spice
                sky130A/libs.tech/combined/continuous/models_fet.spice
                sky130A/libs.tech/combined/continuous/models_bjt.spice
                sky130A/libs.tech/combined/continuous/models_diodes.spice
                sky130A/libs.tech/combined/continuous/models_resistors.spice
                sky130A/libs.tech/combined/continuous/models_capacitors.spice
                sky130A/libs.tech/combined/corners/@P.spice
                sky130A/libs.tech/combined/corners/@P/specialized_cells.spice
                sky130A/libs.tech/combined/rescap/res_@S__cap_@S.spice
                sky130A/libs.tech/combined/rescap/res_@S__cap_@S__lin.spice
            }
            lib {}
            osdi {}
        }
        sg13g2 {
            params {}
            corners {tt {typ typ} ss {wcs wcs} ff {bcs bcs}}
            include {}
            lib {{ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_@P}
                 {ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_@R}
                 {ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_@R}}
            osdi {psp103.osdi psp103_nqs.osdi r3_cmc.osdi}
        }
    }
    variable vdd {sky130 1.8 sg13g2 1.2}
}

# Model and supply lines for a kit at a process corner and temperature
proc ngspice::header {kit {temp 27} {process tt}} {
    variable models
    variable vdd
    if {![dict exists $models $kit]} {
        error "ngspice: unknown kit '$kit', known kits are [join [dict keys $models] {, }]"
    }
    set corners [dict get $models $kit corners]
    if {![dict exists $corners $process]} {
        error "ngspice: unknown process corner '$process', known corners are [join [dict keys $corners] {, }]"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "ngspice: PDK_ROOT is not set"
    }
    lassign [dict get $corners $process] parameters rescap
    set map [list @P $process @R $parameters @S $rescap]
    set lines [list "* $kit at $process, $temp C"]
    dict for {name value} [dict get $models $kit params] {
        lappend lines ".param $name=$value"
    }
    foreach path [dict get $models $kit include] {
        lappend lines ".include [file join $::env(PDK_ROOT) [string map $map $path]]"
    }
    foreach entry [dict get $models $kit lib] {
        lassign $entry path section
        lappend lines ".lib [file join $::env(PDK_ROOT) $path] [string map $map $section]"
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
# netlists in includes, at a corner, and return its figures
proc ngspice::run {kit folder deck includes {temp 27} {process tt}} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice: ngspice is not on PATH"
    }
    file delete -force $folder
    file mkdir $folder
    set lines [split $deck \n]
    set text [lindex $lines 0]\n[header $kit $temp $process]\n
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
