# Tests of the junction figures that the subcircuits write for each MOS
# finger, sourced by tests/primitives.tcl once a kit is loaded

set junction_folder [file join $root build $kit junctions]
file mkdir $junction_folder

proc file_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# parsing

# The scale of a SPICE number's suffix
proc suffix_scale {suffix} {
    return [dict get {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} [string tolower $suffix]]
}

# MOS device lines as {drain source ad pd as ps}, areas in um2 and
# perimeters in um. A figure is read in the unit that the kit's junction
# format gives it, with a plain number in um or um2 where the kit writes no
# suffix. A line without a field, or with a field that is no number, is
# refused.
proc mos_junctions {lines} {
    set models [lmap type {n p} {elan::device $type model}]
    set units {}
    foreach {- field suffix} [regexp -all -inline {(as|ad|ps|pd)=%s(\S*)} [dict get $elan::kit junction_format]] {
        dict set units $field [suffix_scale $suffix]
    }
    set devices {}
    foreach line $lines {
        if {[lindex $line 5] ni $models} {
            continue
        }
        set figures {}
        foreach field {ad pd as ps} {
            if {![regexp "\\s$field=(\\S*)" $line -> value]} {
                error "junctions: no $field in '$line'"
            }
            if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt]?)$} $value -> number suffix]} {
                error "junctions: $field=$value is no number in '$line'"
            }
            lappend figures [format %.6g [expr {$number * [suffix_scale $suffix] / [dict get $units $field]}]]
        }
        lappend devices [list [lindex $line 1] [lindex $line 3] {*}$figures]
    }
    return $devices
}

proc extracted_mos {path} {
    if {![file exists $path]} {
        error "junctions: no extraction $path"
    }
    return [mos_junctions [spice_devices [file_text $path]]]
}

# MOS lines of subcircuit cell in a netlist text, with the instances of the
# text's other subcircuits expanded and their inner nets named by path
proc flat_mos {text cell {prefix ""} {outer {}}} {
    set models [lmap type {n p} {elan::device $type model}]
    set lines {}
    foreach line [spice_devices [subcircuit $text $cell]] {
        set child [lindex $line end]
        if {[lindex $line 5] in $models} {
            lappend lines [lreplace $line 1 4 {*}[lmap net [lrange $line 1 4] {outer_net $net $prefix $outer}]]
        } elseif {[subcircuit $text $child] ne ""} {
            set inner {}
            foreach port [spice_ports [subcircuit $text $child]] net [lrange $line 1 end-1] {
                dict set inner $port [outer_net $net $prefix $outer]
            }
            lappend lines {*}[flat_mos $text $child $prefix[lindex $line 0]/ $inner]
        }
    }
    return $lines
}

proc outer_net {net prefix outer} {
    return [expr {[dict exists $outer $net] ? [dict get $outer $net] : "$prefix$net"}]
}

# figures

# Ports keep their names, and every other net counts as one kind
proc net_kind {net ports} {
    return [expr {$net in $ports ? $net : "inner"}]
}

# Each device whose drain and source differ, as its two terminals
# {kind area perimeter} sorted by kind
proc device_terminals {devices ports} {
    set entries {}
    foreach device $devices {
        lassign $device drain source ad pd as ps
        if {$drain ne $source} {
            lappend entries [lsort -index 0 [lsort -real -index 1 [list \
                [list [net_kind $drain $ports] $ad $pd] [list [net_kind $source $ports] $as $ps]]]]
        }
    }
    return $entries
}

# The junctions of every terminal on a node added up, one entry
# {{kind area perimeter}} for each node
proc node_sums {devices ports} {
    set sums {}
    foreach device $devices {
        lassign $device drain source ad pd as ps
        foreach {net area perimeter} [list $drain $ad $pd $source $as $ps] {
            if {![dict exists $sums $net]} {
                dict set sums $net {0.0 0.0}
            }
            lassign [dict get $sums $net] total_area total_perimeter
            dict set sums $net [list [format %.6g [expr {$total_area + $area}]] [format %.6g [expr {$total_perimeter + $perimeter}]]]
        }
    }
    return [lmap {net figures} $sums {list [list [net_kind $net $ports] {*}$figures]}]
}

# Every written entry against a drawn one of the same kinds whose figures lie
# within tolerance of it, each drawn entry taken once. Returns the number of
# entries.
proc figures_match {written drawn tolerance} {
    if {[llength $written] != [llength $drawn]} {
        error "junctions: [llength $written] written entries against [llength $drawn] drawn"
    }
    foreach entry $written {
        set index [lsearch -exact [lmap candidate $drawn {figures_agree $entry $candidate $tolerance}] 1]
        if {$index < 0} {
            error "junctions: written $entry has no drawn match within [expr {$tolerance * 100}] %"
        }
        set drawn [lreplace $drawn $index $index]
    }
    return [llength $written]
}

proc figures_agree {entry other tolerance} {
    if {[llength $entry] != [llength $other]} {
        return 0
    }
    foreach terminal $entry match $other {
        lassign $terminal kind area perimeter
        lassign $match match_kind match_area match_perimeter
        if {$kind ne $match_kind || abs($area - $match_area) > $tolerance * abs($match_area)
                || abs($perimeter - $match_perimeter) > $tolerance * abs($match_perimeter)} {
            return 0
        }
    }
    return 1
}

# drawn cells

# Extract a flat copy of a cell with the ngspice style, which writes as, ad,
# ps and pd, and return the copy's name. Magic's flat netlist of a cell that
# holds two instances of one subcell gives the second instance's terminals
# wrong figures, so the copy is flattened before it is extracted.
proc extract_flat {cell folder} {
    set copy flat_$cell
    load $cell
    flatten -dotoplabels $copy
    load $copy
    set here [pwd]
    cd $folder
    select top cell
    extract style ngspice()
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice cthresh infinite
    ext2spice -o $copy.spice
    cd $here
    return $copy
}

# Rectangles of the given Magic layers in a .mag file, in internal units.
# Magic writes a file in lambda, or in finer steps after a magscale line
# where an edge lies off the lambda grid, so the steps differ from file to
# file.
proc mag_rects {path layers} {
    lassign [tech lambda] lambda_low lambda_high
    set step [expr {double($lambda_high) / $lambda_low}]
    set rects {}
    set wanted 0
    foreach line [split [file_text $path] \n] {
        if {[lindex $line 0] eq "magscale"} {
            set step [expr {$step * [lindex $line 1] / [lindex $line 2]}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
            set wanted [expr {$layer ni {checkpaint labels end} && [tech layers $layer] in $layers}]
        } elseif {$wanted && [lindex $line 0] eq "rect"} {
            lappend rects [lmap value [lrange $line 1 4] {expr {$value * $step}}]
        }
    }
    return $rects
}

# Area and outline length of tiles that do not overlap: an edge that two
# tiles share lies inside and leaves the outline
proc tiles_outline {rects} {
    set area 0
    set length 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set area [expr {$area + ($x2 - $x1) * ($y2 - $y1)}]
        set length [expr {$length + 2 * ($x2 - $x1 + $y2 - $y1)}]
    }
    foreach a $rects {
        lassign $a ax1 ay1 ax2 ay2
        foreach b $rects {
            lassign $b bx1 by1 bx2 by2
            if {$ax2 == $bx1} {
                set length [expr {$length - 2 * max(0, min($ay2, $by2) - max($ay1, $by1))}]
            }
            if {$ay2 == $by1} {
                set length [expr {$length - 2 * max(0, min($ax2, $bx2) - max($ax1, $bx1))}]
            }
        }
    }
    return [list $area $length]
}

# The drawn diffusion of every node of an extracted copy that has some, one
# entry {{kind area perimeter}} each in um2 and um. Each node is selected
# from the tile that its .ext line names (a substrate line where the node
# reaches a tap), and the diffusion and diffusion contact tiles of the
# selection make up its junctions. The areas on the node lines cannot serve,
# because the SG13G2 style gives diffusion no resistance class.
proc drawn_nodes {copy folder ports} {
    set diffusion [lmap name {ndiff ndc pdiff pdc} {tech layers [elan::layer $name]}]
    set scale [expr {double([elan::grid 1.0])}]
    set selection [file join $folder selection]
    load $copy
    set nodes {}
    foreach line [split [file_text [file join $folder $copy.ext]] \n] {
        lassign $line record name - - x y type
        if {$record ni {node substrate} || $type eq "space"} {
            continue
        }
        box values $x $y [expr {$x + 1}] [expr {$y + 1}]
        select clear
        select net $type
        select save $selection
        # the selection cell keeps the time of its last save, and Magic
        # reports each later save as out of date unless it is cleared
        cellname timestamp __SELECT__ 0
        lassign [tiles_outline [mag_rects $selection.mag $diffusion]] area length
        if {$area > 0} {
            lappend nodes [list [list [net_kind $name $ports] [format %.6g [expr {$area / $scale ** 2}]] [format %.6g [expr {$length / $scale}]]]]
        }
    }
    select clear
    return $nodes
}

# parsing and comparing

refuses junctions_extraction_missing {extracted_mos [file join $junction_folder none.spice]} "junctions: no extraction *"
set model [elan::device n model]
foreach {label fields pattern} {
        without_as {ad=0.2 pd=1.4 ps=1.4} "junctions: no as in *"
        as_text {as=wide ad=0.2 pd=1.4 ps=1.4} "junctions: as=wide is no number*"
        as_unit {as=0.2um ad=0.2 pd=1.4 ps=1.4} "junctions: as=0.2um is no number*"} {
    set path [file join $junction_folder garbled_$label.spice]
    set channel [open $path w]
    puts $channel ".subckt garbled D G S B\nX1 D G S B $model w=1 l=0.5 $fields\n.ends garbled"
    close $channel
    refuses junctions_line_$label [list extracted_mos $path] $pattern
}
set line "X1 D G S B $model w=1 l=0.5 [format [dict get $elan::kit junction_format] 0.3 0.2 1.6 1.4]"
check junctions_line_read {mos_junctions [list $line]} {{D S 0.2 1.4 0.3 1.6}}
check junctions_line_suffixes {
    llength [lsort -unique [lmap ad {90f 0.09p 9e-14} {
        lindex [mos_junctions [list "X1 D G S B $model w=1 l=0.5 as=0 ad=$ad ps=0 pd=1.2u"]] 0 2}]]
} 1

check junctions_match_just_inside {figures_match {{{VSS 1.0049 4.0}}} {{{VSS 1.0 4.0}}} 0.005} 1
refuses junctions_match_just_over {figures_match {{{VSS 1.0051 4.0}}} {{{VSS 1.0 4.0}}} 0.005} "junctions: written * has no drawn match within 0.5 %"
refuses junctions_match_perimeter_over {figures_match {{{VSS 1.0 4.0201}}} {{{VSS 1.0 4.0}}} 0.005} "junctions: written * has no drawn match*"
refuses junctions_match_kind {figures_match {{{IN 1.0 4.0}}} {{{OUT 1.0 4.0}}} 0.005} "junctions: written * has no drawn match*"
refuses junctions_match_count {figures_match {{{IN 1.0 4.0}}} {} 0.005} "junctions: 1 written entries against 0 drawn"
check junctions_outline_joined {tiles_outline {{0 0 2 1} {0 1 1 2}}} {3 8}
check junctions_outline_apart {tiles_outline {{0 0 1 1} {2 0 3 1}}} {2 8}

# written against drawn

set rg [expr {2 * [elan::strip_value [lindex [elan::resistor widths] 0] [lindex [elan::resistor body] 0]]}]
foreach {label primitive params devices nodes} [list \
        mirror_n_3to4_d1_odd mirror {type n w 2 l 0.5 ratio 3:4 dummies 1} 8 3 \
        mirror_p_2to2_d2_even mirror {type p w 1.5 l 0.3 ratio 2:2 dummies 2} 4 3 \
        mirror_p_1to2_d0_odd mirror {type p w 1 l 0.5 ratio 1:2 dummies 0} 3 3 \
        mirror_n_2to4_d0_even mirror {type n w 1.5 l 0.3 ratio 2:4 dummies 0} 6 3 \
        diode_p_f3_odd diode {type p w 2 l 0.5 fingers 3} 3 2 \
        diode_n_f4_even diode {type n w 1 l 0.3 fingers 4} 4 2 \
        inductor_p_f3_odd active_inductor [list type p w 2 l 0.5 fingers 3 rg $rg] 3 2 \
        inductor_n_f2_even active_inductor [list type n w 1.5 l 0.3 fingers 2 rg $rg] 2 2 \
        inverter_no_fingers starved_inverter {wn 1 wp 2 l 0.5} 4 5 \
        inverter_row_2_no_fingers inverter_row {wn 0.7 wp 1.5 l 0.3 count 2} 8 8] {
    set result [elan::$primitive $params]
    set cell [dict get $result name]
    set ports [dict get $result ports]
    check junctions_${label}_devices {
        set written [mos_junctions [flat_mos [dict get $result spice] $cell]]
        set copy [extract_flat $cell $junction_folder]
        set extracted [extracted_mos [file join $junction_folder $copy.spice]]
        figures_match [device_terminals $written $ports] [device_terminals $extracted $ports] 0.005
    } $devices
    check junctions_${label}_nodes {
        set written [mos_junctions [flat_mos [dict get $result spice] $cell]]
        figures_match [node_sums $written $ports] [drawn_nodes flat_$cell $junction_folder $ports] 0.005
    } $nodes
}
