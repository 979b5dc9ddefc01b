# Run ngspice decks on the schematic netlists at a process corner and read the figures they print

namespace eval ngspice {
    # Model files of each kit, with @P for the device corner and @R and @S
    # for the resistor and capacitor corner, as sign-off loads them. A locked
    # corner pairs slow devices with high passives and fast with low.
    variable models {
        sky130 {
            params {MC_MM_SWITCH 0 MC_PR_SWITCH 0 corner_factor 1 process_mc_factor 1 mismatch_factor 1}
            devices {tt ss ff sf fs}
            passives {typical {nom typical} high {high high} low {low low}}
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
            devices {tt ss ff sf fs}
            passives {typical {typ typ} high {wcs wcs} low {bcs bcs}}
            include {}
            lib {{ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_@P}
                 {ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_@R}
                 {ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_@R}}
            osdi {psp103.osdi psp103_nqs.osdi r3_cmc.osdi}
        }
    }
    variable vdd {sky130 1.8 sg13g2 1.2}
    variable paired {tt typical ss high ff low}
}

# Model and supply lines for a kit at a device corner and temperature. The
# passives follow the locked pairing unless named, and supply scales VDD.
proc ngspice::header {kit {temp 27} {process tt} {passive ""} {supply 1}} {
    variable models
    variable vdd
    variable paired
    if {![dict exists $models $kit]} {
        error "ngspice: unknown kit '$kit', known kits are [join [dict keys $models] {, }]"
    }
    set devices [dict get $models $kit devices]
    if {$process ni $devices} {
        error "ngspice: unknown process corner '$process', known corners are [join $devices {, }]"
    }
    if {$passive eq ""} {
        if {![dict exists $paired $process]} {
            error "ngspice: process corner '$process' has no locked passive corner, name one"
        }
        set passive [dict get $paired $process]
    }
    set passives [dict get $models $kit passives]
    if {![dict exists $passives $passive]} {
        error "ngspice: unknown passive corner '$passive', known corners are [join [dict keys $passives] {, }]"
    }
    if {![string is double -strict $supply] || $supply < 0.5 || $supply > 1.5} {
        error "ngspice: supply factor '$supply' is not a number from 0.5 to 1.5"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "ngspice: PDK_ROOT is not set"
    }
    lassign [dict get $passives $passive] parameters rescap
    set map [list @P $process @R $parameters @S $rescap]
    set title "* $kit at $process, $temp C"
    if {$passive ne [expr {[dict exists $paired $process] ? [dict get $paired $process] : ""}] || $supply != 1} {
        append title ", $passive passives, [format %g [expr {100.0 * $supply}]] % supply"
    }
    set lines [list $title]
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
    lappend lines ".temp $temp" ".param vdd=[format %.6g [expr {[dict get $vdd $kit] * $supply}]]"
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
# When one way to the operating point fails, ngspice tries the next (dynamic
# gmin stepping, true gmin stepping, source stepping): a failed step counts
# only if no later step of the same search completes before the next figure.
proc ngspice::figures {text} {
    set figures {}
    set stepping ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^(error|fatal)\M|could not find|simulation\(s\) aborted|timestep too small} $line]} {
            error "ngspice: the run failed: $line"
        }
        if {[regexp -nocase {(gmin|source) stepping failed} $line]} {
            set stepping $line
            continue
        }
        if {[regexp -nocase {(gmin|source) stepping completed} $line]} {
            set stepping ""
            continue
        }
        if {$stepping ne "" && [regexp {^[A-Za-z_][A-Za-z0-9_]*\s*=} $line]} {
            error "ngspice: the run failed: $stepping"
        }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "ngspice: figure $name is not a number: '$line'"
            }
            dict lappend figures $name [expr {double($value)}]
        }
    }
    if {$stepping ne ""} {
        error "ngspice: the run failed: $stepping"
    }
    if {[dict size $figures] == 0} {
        error "ngspice: the run printed no figure"
    }
    return $figures
}

# Run deck (its text, with the title as its first line) in folder, with the
# netlists in includes, at a corner, and return its figures
proc ngspice::run {kit folder deck includes {temp 27} {process tt} {passive ""} {supply 1}} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice: ngspice is not on PATH"
    }
    file delete -force $folder
    file mkdir $folder
    set lines [split $deck \n]
    set text [lindex $lines 0]\n[header $kit $temp $process $passive $supply]\n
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
