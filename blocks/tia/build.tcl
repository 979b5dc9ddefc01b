# Schematic and benches of the amplifier on one kit
# Run as: KIT=sky130 magic -dnull -noconsole -norcfile blocks/tia/build.tcl

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require elan
source [file join $root blocks tia tia.tcl]
source [file join $root blocks tia benches.tcl]

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The sizes of a kit, from its committed sizes file or from another file
# in blocks/tia
proc read_sizes {kit {file ""}} {
    global root
    if {$file eq ""} {
        set file sizes_$kit.tcl
    }
    set path [file join $root blocks tia $file]
    if {![file readable $path]} {
        error "tia build: no sizes file $path"
    }
    set sizes [apply {{path} {source $path; return $sizes}} $path]
    return $sizes
}

proc build_tia {kit} {
    global root
    elan::use_kit $kit
    set out [file join $root build $kit tia]
    file mkdir [file join $out benches]
    set schematic [tia::schematic [read_sizes $kit]]
    write_file [file join $out tia.spice] "* tia on $kit, written by blocks/tia/build.tcl from blocks/tia/sizes_$kit.tcl\n[dict get $schematic spice]"
    foreach bench {ac noise supply dc} {
        write_file [file join $out benches $bench.sp] [tia::${bench}_bench $kit $schematic]
    }
}

if {[info exists env(KIT)] && ![info exists tia_library_only]} {
    build_tia $env(KIT)
    quit -noprompt
}
