# Design study of the amplifier: attempts on one lever each, every point solved by the sizing script
# Run as: KIT=sky130 STEP=all|run|pick|table|page [ATTEMPT=name] [SHARD=i/n] [JOBS=n] magic -dnull -noconsole -norcfile blocks/tia/study.tcl
# (make KIT=sky130 study, make KIT=sky130 study-table)

set tia_library_only 1
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root blocks tia size.tcl]
source [file join $root blocks tia build.tcl]

namespace eval study {
    # Each attempt searches one lever on a fixed grid, from the point that the
    # attempt before it kept (the plan before the study for the first). A
    # point is a set of changes to the plan, solved by sizing::solve and
    # judged at the seven locked corners and the screening crossings in four
    # wiring cases. The grids are the whole search: no point is drawn at
    # random, and each attempt's count of points is its limit.
    variable attempts {
        sky130 {
            inductor {
                lever "the active inductor: Rg as a rise over 1/gm7, and the length of M7"
                grid {
                    {{{target rise}} {3 4 5 6}}
                    {{{sizes load l}} {0.3 0.4 0.5}}
                }
            }
            mirrors {
                lever "the channel length of the input, middle and output mirrors, with Rg's rise"
                grid {
                    {{{sizes input l} {sizes middle l} {sizes output l}} {{0.3 0.2 0.3} {0.3 0.2 0.2} {0.25 0.2 0.2} {0.2 0.2 0.2} {0.15 0.15 0.15}}}
                    {{{target rise}} {-1 +0}}
                }
            }
            split {
                lever "the current gain K of the chain, through the input mirror's ratio, with the lowest A_R following K"
                grid {
                    {{{sizes input ratio} {target gain}} {{4:8 x1} {4:6 x0.75} {4:6 x0.85} {4:6 x0.95} {4:4 x0.5} {4:4 x0.6} {4:4 x0.7}}}
                }
            }
            widths {
                lever "the finger widths of the mirrors"
                grid {
                    {{{sizes middle w} {sizes output w}} {{4 4} {3 3} {2.5 3} {2 2}}}
                    {{{sizes input w}} {3 2}}
                }
            }
            current {
                lever "the bias current, through the lowest A_R over the corners, spent on a lower rise of Rg for less peaking"
                grid {
                    {{{target gain}} {x0.925 x0.95 x0.975 x1}}
                    {{{target rise}} {-1.5 -1 -0.5 +0}}
                }
            }
            narrow {
                lever "the finger widths of the mirrors again, with the lower rise of Rg that the bandwidth they free allows"
                grid {
                    {{{sizes input w} {sizes middle w} {sizes output w}} {{3 4 4} {3 3 3} {2 2 2}}}
                    {{{target rise}} {-1 -0.5 +0}}
                }
            }
            rise {
                lever "Rg's rise over 1/gm7 in finer steps, with a little more bias current"
                grid {
                    {{{target rise}} {+0.05 +0.1 +0.15}}
                    {{{target gain}} {x0.99 x1}}
                }
            }
        }
    }
    variable order {sky130 {inductor mirrors split widths current narrow rise}}

    # The plan before the study, where the first attempt starts, and the
    # point that it was solved to and committed at
    variable before {
        sky130 {
            solved {load_w 2.385 reference 11544 feedback 39455 rg 2367}
            plan {
                sizes {
                    input     {type n w 3 l 0.3 ratio 4:8 dummies 1 copies 2}
                    middle    {type p w 4 l 0.3 ratio 8:8 dummies 1 copies 2}
                    output    {type n w 4 l 0.3 ratio 6:6 dummies 1}
                    load      {type p w 2.65 l 0.4 fingers 16 rg 2500 rg_w 1.41 copies 2}
                    feedback  {w 0.35 value 35000}
                }
                start {load_w 2.385 reference 11544}
                target {gain 705 vout 0.58 rf_ratio 50 rise 6}
            }
        }
    }
}

# The points of an attempt: each a name and its list of {path value}
# changes. The grid has one axis per lever, each a list of plan paths and
# the values they take together. A value written +d or -d is an offset from
# the base plan's value, and xf a factor on it.
proc study::points {kit attempt base} {
    variable attempts
    set points {{}}
    foreach axis [dict get $attempts $kit $attempt grid] {
        lassign $axis paths values
        set next {}
        foreach point $points {
            foreach value $values {
                if {[llength $value] != [llength $paths]} {
                    error "study: the value '$value' of $attempt does not match its paths [join $paths {, }]"
                }
                set changes $point
                foreach path $paths item $value {
                    lappend changes [list $path [relative $base $path $item]]
                }
                lappend next $changes
            }
        }
        set points $next
    }
    set named {}
    foreach changes $points {
        dict set named [join [lmap change $changes {format %s=%s [join [lindex $change 0] .] [lindex $change 1]}] ,] $changes
    }
    return $named
}

proc study::relative {base path item} {
    if {![dict exists $base {*}$path]} {
        error "study: the plan has no [join $path .]"
    }
    set now [dict get $base {*}$path]
    if {[regexp {^[+-]([0-9.]+)$} $item]} {
        return [expr {$now + $item}]
    }
    if {[regexp {^x([0-9.]+)$} $item -> factor]} {
        return [expr {[string is integer -strict $now] ? round($now * $factor) : $now * $factor}]
    }
    return $item
}

proc study::apply {plan changes} {
    foreach change $changes {
        lassign $change path value
        if {![dict exists $plan {*}$path]} {
            error "study: the plan has no [join $path .]"
        }
        dict set plan {*}$path $value
    }
    return $plan
}

# The plan before the study, with the kit plan's references
proc study::origin {kit} {
    variable before
    return [dict merge [dict get $sizing::plans $kit] [dict get $before $kit plan]]
}

# The plan an attempt starts from: the plan before the study with the
# changes that the attempts before it kept, and the solved point they reached
proc study::base {kit attempt} {
    global root
    variable order
    set plan [origin $kit]
    foreach earlier [dict get $order $kit] {
        if {$earlier eq $attempt} {
            return $plan
        }
        set path [file join $root build $kit study $earlier kept.tcl]
        if {![file readable $path]} {
            error "study: the attempt $earlier has kept no point yet; run it first"
        }
        set kept [read_dict $path]
        set plan [apply $plan [dict get $kept changes]]
        dict set plan start [dict get $kept solved]
    }
    error "study: unknown attempt '$attempt'"
}

proc study::read_dict {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {dict size $text}]} {
        error "study: $path is garbled"
    }
    return $text
}

# The corners that judge every point
proc study::corners {kit} {
    return [concat [dict keys $sizing::corners] [dict keys [dict get $sizing::screens $kit]]]
}

# Solve and judge one point; a point that does not settle or whose runs fail
# is recorded with its reason
proc study::evaluate {kit plan folder} {
    if {[catch {sizing::solve $kit $plan [dict get $plan start] [file join $folder solve]} result]} {
        return [dict create failed "solve: $result"]
    }
    set sizes [dict get $result sizes]
    if {[catch {sizing::judge $kit $sizes [corners $kit] [file join $folder judge]} figures]} {
        return [dict create failed "judge: $figures" sizes $sizes]
    }
    return [dict create solved [dict get $result solved] sizes $sizes figures $figures]
}

proc study::run {kit attempt shard count} {
    global root
    set base [base $kit $attempt]
    set folder [file join $root build $kit study $attempt]
    file mkdir [file join $folder points]
    set index 0
    dict for {name changes} [points $kit $attempt $base] {
        # a point already written is kept, so that a stopped study can go
        # on; make study starts from an empty folder
        set path [file join $folder points [string map {/ _} $name].tcl]
        if {$index % $count == $shard - 1 && ![file exists $path]} {
            set outcome [evaluate $kit [apply $base $changes] [file join $folder runs_$shard]]
            dict set outcome changes $changes
            ngspice::write $path "$outcome\n"
            puts stderr "study: $attempt $name done"
        }
        incr index
    }
}

# Every point of an attempt, read back; a missing point fails
proc study::results {kit attempt} {
    global root
    set folder [file join $root build $kit study $attempt points]
    set results {}
    dict for {name changes} [points $kit $attempt [base $kit $attempt]] {
        set path [file join $folder [string map {/ _} $name].tcl]
        if {![file readable $path]} {
            error "study: no result for $attempt at $name; run make KIT=$kit study"
        }
        dict set results $name [read_dict $path]
    }
    return $results
}

proc study::pick {kit attempt} {
    global root
    set results [results $kit $attempt]
    set assessed [dict filter $results script {name outcome} {expr {![dict exists $outcome failed]}}]
    if {[dict size $assessed] == 0} {
        error "study: every point of $attempt failed"
    }
    set kept [sizing::pick [dict map {name outcome} $assessed {sizing::assess $kit [dict get $outcome figures]}]]
    set outcome [dict get $results $kept]
    ngspice::write [file join $root build $kit study $attempt kept.tcl] \
        "[dict create name $kept changes [dict get $outcome changes] solved [dict get $outcome solved] sizes [dict get $outcome sizes]]\n"
    puts stderr "study: $attempt keeps $kept"
}

# report

proc study::verdict_cells {verdict} {
    set cells {}
    foreach row {transimpedance bandwidth peaking input_noise power} {
        set entry [dict get $verdict $row]
        lappend cells [format "%.3f %s" [dict get $entry value] [dict get $entry corner]]
    }
    lappend cells [format "%+.1f %% %s" [expr {100 * [dict get $verdict check value]}] [dict get $verdict check corner]]
    return $cells
}

# The final point of every attempt, and the committed sizes with and without
# the junction areas, run again at every corner in four wiring cases
proc study::table {kit} {
    global root
    variable order
    set folder [file join $root build $kit study table]
    variable before
    set committed [sizing::sizes_of [origin $kit] [dict get $before $kit solved]]
    set rows [list [list "sizes before the study, no junction areas" $committed 0] [list "sizes before the study" $committed 1]]
    foreach attempt [dict get $order $kit] {
        set kept [read_dict [file join $root build $kit study $attempt kept.tcl]]
        lappend rows [list "$attempt: [dict get $kept name]" [dict get $kept sizes] 1]
    }
    set lines {}
    foreach row $rows index [lsearch -all $rows *] {
        lassign $row label sizes junctions
        set figures [sizing::judge $kit $sizes [corners $kit] [file join $folder $index] $junctions]
        set verdict [sizing::assess $kit $figures]
        lappend lines "" "**$label**" "" [format "Worst corners: %s." [join [lmap row {transimpedance bandwidth peaking input_noise power check} cell [verdict_cells $verdict] {
            format "%s %s" [string map {_ " "} $row] $cell}] {, }]] "" \
            [sizing::case_table $figures]
    }
    ngspice::write [file join $root build $kit study table.rst] "[join $lines \n]\n"
    puts [join $lines \n]
}

# The study's generated page: every point of every attempt, and the table of the final points
proc study::page {kit} {
    global root
    variable order
    variable attempts
    set title "Search record of the $kit design study"
    set lines [list ".. Generated by blocks/tia/study.tcl (make KIT=$kit study); do not edit" "" $title [string repeat = [string length $title]] "" \
        "Every point is solved by the sizing script and judged at the seven locked corners and the screening crossings ([join [dict keys [dict get $sizing::screens $kit]] {, }]), each in the four wiring cases. A figure is the worst over corners and wiring cases, and peaking is taken at 0 and at 100 uA into IN. The check column is the largest deviation of the mid-band gain from the product K/gm7 over the seven locked corners. The last column names what the point holds: every binding row (binding), the noise and power targets of the schematic (targets), the sizing check within 20 % (check) and peaking within 3 dB (peaking)." ""]
    foreach attempt [dict get $order $kit] {
        set kept [read_dict [file join $root build $kit study $attempt kept.tcl]]
        set heading "Attempt $attempt"
        lappend lines $heading [string repeat - [string length $heading]] "" \
            "Lever: [dict get $attempts $kit $attempt lever]. Kept: [dict get $kept name]." ""
        set table {}
        dict for {name outcome} [results $kit $attempt] {
            if {[dict exists $outcome failed]} {
                lappend table [list $name failed - - - - - [string range [dict get $outcome failed] 0 60]]
                continue
            }
            set verdict [sizing::assess $kit [dict get $outcome figures]]
            lappend table [list $name {*}[verdict_cells $verdict] \
                [join [lmap key {binding targets check peaking} {expr {($key in {binding targets} ? [dict get $verdict $key] : [dict get $verdict $key met]) ? $key : "-"}}] " "]]
        }
        lappend lines [rst::table {point "Zt dBOhm" "bandwidth GHz" "peaking dB" "noise pA/rtHz" "power mW" check held} $table] ""
    }
    set heading "Final points at every corner"
    set path [file join $root build $kit study table.rst]
    if {![file readable $path]} {
        error "study: no table of the final points; run make KIT=$kit study-table"
    }
    set channel [open $path]
    set table [read $channel]
    close $channel
    lappend lines $heading [string repeat - [string length $heading]] "" \
        "Run again by make KIT=$kit study-table, each at every corner in the four wiring cases." $table
    ngspice::write [file join $root doc study_$kit.rst] "[join $lines \n]\n"
}

# Every attempt in order, each over jobs workers side by side, then the
# table of the final points and the page
proc study::all {kit jobs} {
    global root
    variable order
    set script [file join $root blocks tia study.tcl]
    foreach attempt [dict get $order $kit] {
        set log [file join $root build $kit study $attempt]
        file mkdir $log
        if {[catch {exec sh -c "seq 1 $jobs | xargs -P $jobs -I@ sh -c 'KIT=$kit STEP=run ATTEMPT=$attempt SHARD=@/$jobs magic -dnull -noconsole -norcfile $script > $log/shard_@.log 2>&1'"} message]} {
            error "the $attempt workers stopped: $message (see $log)"
        }
        pick $kit $attempt
    }
    table $kit
    page $kit
}

if {[info exists env(KIT)] && ![info exists study_library_only]} {
    set step [expr {[info exists env(STEP)] ? $env(STEP) : "run"}]
    if {[catch {
        elan::use_kit $env(KIT)
        switch -- $step {
            run {
                set shard [expr {[info exists env(SHARD)] ? $env(SHARD) : "1/1"}]
                if {![regexp {^([0-9]+)/([0-9]+)$} $shard -> index count] || $index < 1 || $index > $count} {
                    error "SHARD must be i/n with i from 1 to n, got '$shard'"
                }
                study::run $env(KIT) $env(ATTEMPT) $index $count
            }
            pick  {study::pick $env(KIT) $env(ATTEMPT)}
            table {study::table $env(KIT)}
            page  {study::page $env(KIT)}
            all   {study::all $env(KIT) [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]}
            default {error "STEP must be run, pick, table, page or all, got '$step'"}
        }
    } message]} {
        puts stderr "study: $message"
        puts stderr $::errorInfo
        exit 1
    }
    quit -noprompt
}
