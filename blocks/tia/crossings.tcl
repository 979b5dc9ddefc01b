# Crossings of the locked corners, the power-up bench and the study of the input bias reference
# Run as: KIT=sky130 STEP=reference|run|report [SHARD=i/n] magic -dnull -noconsole -norcfile blocks/tia/crossings.tcl
# (make KIT=sky130 reference, make KIT=sky130 crossings)

set tia_library_only 1
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root blocks tia size.tcl]
source [file join $root blocks tia build.tcl]

namespace eval crossings {
    # temperatures of the crossings, and the supply factors
    variable temps {cold -40 hot 125}
    variable supplies {95 0.95 100 1 105 1.05}

    # The designs that the crossings compare: the committed sizes, and the
    # same amplifier with the reference candidate that came nearest to being
    # kept in the study of the input bias (doc/bias_reference.rst), its
    # strip set for the committed M1 current at tt
    variable designs {
        sky130 {committed sizes_sky130.tcl candidate vgs_r_slow}
        sg13g2 {committed sizes_sg13g2.tcl candidate vgs_r_stiff}
    }

    # the rows judged at a crossing: figure, limit's row, and which way is worse
    variable rows {
        zt_dbohm       transimpedance low
        bw_ghz         bandwidth      low
        peaking_db     peaking        high
        in_avg_pa_rthz input_noise    high
        power_mw       power          high
        settle_ns      settling       high
    }
    variable wirings {full bare routed gates}
}

# The 39 crossings of the architecture (Crossings): ss and ff at -40 and 125 C
# with high and with low passives, sf and fs with typical passives at -40
# and 125 C, and tt at 27 C, each at 95, 100 and 105 % supply. Each is a dict
# of name, process, passive, temp and supply.
proc crossings::cases {} {
    variable temps
    variable supplies
    set corners {}
    foreach process {ss ff} {
        foreach {word temp} $temps {
            foreach passive {high low} {
                lappend corners [list $process $passive $word $temp]
            }
        }
    }
    foreach process {sf fs} {
        foreach {word temp} $temps {
            lappend corners [list $process typical $word $temp]
        }
    }
    lappend corners {tt typical room 27}
    set cases {}
    foreach corner $corners {
        lassign $corner process passive word temp
        foreach {percent supply} $supplies {
            lappend cases [dict create name ${process}_${passive}_${word}_$percent process $process passive $passive \
                temp $temp supply $supply]
        }
    }
    return $cases
}

# The seven locked corners in the same form, at the nominal supply
proc crossings::locked {} {
    set cases {}
    dict for {name corner} $sizing::corners {
        lassign $corner process temp
        lappend cases [dict create name $name process $process passive [dict get $ngspice::paired $process] \
            temp $temp supply 1]
    }
    return $cases
}

proc crossings::label {case} {
    return [format "%s, %s, %g C, %g %%" [dict get $case process] [dict get $case passive] [dict get $case temp] \
        [expr {100.0 * [dict get $case supply]}]]
}

# the runs

# One bench run at a case, with its figures
proc crossings::bench {kit folder deck netlist case} {
    return [ngspice::run $kit $folder $deck [list $netlist] [dict get $case temp] [dict get $case process] \
        [dict get $case passive] [dict get $case supply]]
}

# The ac, noise, supply and step figures of one design at one case in one
# wiring case: the lower transimpedance and bandwidth and the higher peaking
# of the two DC levels, and the longer settling of the two steps
proc crossings::benches {kit schematic sizes netlist case wiring folder} {
    lassign [tia::body_noise [tia::strips $schematic xdut]] noise_lines noise_control
    set control [list op {*}[sizing::op_lines $kit $schematic $sizes] {*}[tia::ac_figures ""] \
        "alter Iph dc = 100e-6" {*}[tia::ac_figures _dc] "alter Iph dc = 0" \
        "setplot op1" {*}$noise_control {*}[tia::noise_average Iph] \
        "setplot op1" "alter Iph dc = 50e-6" op {*}[tia::power_figure]]
    set deck [tia::deck "* crossing [dict get $case name] of the amplifier" \
        [concat [tia::front $schematic $wiring] $noise_lines] $control]
    set raw [bench $kit [file join $folder main] $deck $netlist $case]
    set figures {}
    foreach name {zt_dbohm bw_ghz} {
        dict set figures $name [::tcl::mathfunc::min {*}[dict get $raw $name]]
    }
    dict set figures peaking_db [::tcl::mathfunc::max {*}[dict get $raw peaking_db]]
    foreach name {in_avg_pa_rthz power_mw i_M1 gm_M1 i_Mb} {
        dict set figures $name [lindex [dict get $raw $name] 0]
    }
    set settle {}
    foreach level {0 100e-6} {
        lappend settle [tia::settle_ns [bench $kit [file join $folder step_$level] [tia::step_bench $kit $schematic $level $wiring] $netlist $case]]
    }
    dict set figures settle_ns [::tcl::mathfunc::max {*}$settle]
    return $figures
}

# The power-up bench at one case, both ramps: the larger deviation, or the reason it fails
proc crossings::powerup {kit schematic netlist case folder} {
    set deviations {}
    foreach ramp [dict keys $tia::ramps] {
        if {[catch {tia::powerup_verdict [bench $kit [file join $folder $ramp] [tia::powerup_bench $kit $schematic $ramp] \
                $netlist $case]} result]} {
            return [list failed "$ramp ramp: $result"]
        }
        lappend deviations $result
    }
    return [list passed [::tcl::mathfunc::max {*}[lmap value $deviations {expr {abs($value)}}]]]
}

# The sizes of a design: a sizes file, or a reference of the kit's plan
# fitted to the committed sizes
proc crossings::design_sizes {kit design folder} {
    variable designs
    set entry [dict get $designs $kit $design]
    if {[string match *.tcl $entry]} {
        return [::read_sizes $kit $entry]
    }
    return [candidate $kit [::read_sizes $kit [dict get $designs $kit committed]] $entry $folder]
}

# Run this shard's share of the cases for every design of the kit, each
# result in its own file
proc crossings::run {kit shard count} {
    global root
    variable designs
    variable wirings
    set out [file join $root build $kit crossings]
    set cases [cases]
    dict for {design file} [dict get $designs $kit] {
        set folder [file join $out $design]
        set sizes [design_sizes $kit $design [file join $folder solve_$shard]]
        set schematic [tia::schematic $sizes]
        file mkdir $folder
        set netlist [file join $folder tia_$shard.spice]
        ngspice::write $netlist "* crossings netlist of $design ($file)\n[dict get $schematic spice]"
        ngspice::write [file join $folder sizes_$shard.tcl] "$sizes\n"
        set gate [tia::extract_gate $schematic [file join $folder gate_$shard]]
        set index 0
        foreach case $cases {
            if {$index % $count == $shard - 1} {
                set name [dict get $case name]
                set result [dict create case $case gate $gate]
                foreach wiring $wirings {
                    set place [file join $folder runs_$shard $name $wiring]
                    if {[catch {benches $kit $schematic $sizes $netlist $case [tia::wiring_case $wiring $gate] $place} figures]} {
                        set figures [dict create failed $figures]
                    }
                    dict set result $wiring $figures
                }
                dict set result powerup [powerup $kit $schematic $netlist $case [file join $folder runs_$shard $name powerup]]
                file mkdir [file join $folder results]
                ngspice::write [file join $folder results $name.tcl] "$result\n"
                puts stderr "crossings: $design $name done"
            }
            incr index
        }
    }
}

# the report

# The figures of one case over its wiring cases: the lowest transimpedance
# and bandwidth, the highest of the rest, and the wiring case of each. A
# wiring case that failed makes the case failed, with its reason.
proc crossings::combine {result} {
    variable rows
    variable wirings
    set runs {}
    foreach wiring $wirings {
        if {![dict exists $result $wiring]} {
            error "crossings: [dict get $result case name] has no run in the wiring case $wiring"
        }
        set figures [dict get $result $wiring]
        if {[dict exists $figures failed]} {
            return [dict create failed "$wiring wiring: [dict get $figures failed]"]
        }
        dict set runs $wiring $figures
    }
    set combined {}
    foreach {figure row worse} $rows {
        lassign [tia::worst $runs $figure $worse] wiring value
        dict set combined $figure $value
        dict set combined ${figure}_wiring $wiring
    }
    foreach figure {i_M1 gm_M1 i_Mb} {
        dict set combined $figure [dict get $runs full $figure]
    }
    return $combined
}

# Every case's result of one design, read back; a missing or garbled result fails
proc crossings::results {kit design} {
    global root
    set folder [file join $root build $kit crossings $design results]
    set results {}
    foreach case [cases] {
        set path [file join $folder [dict get $case name].tcl]
        if {![file readable $path]} {
            error "crossings: no result for $design at [dict get $case name] ($path); run make KIT=$kit crossings"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {[catch {dict size $text}] || ![dict exists $text case] || ![dict exists $text powerup]} {
            error "crossings: the result of $design at [dict get $case name] is garbled"
        }
        dict set results [dict get $case name] $text
    }
    return $results
}

proc crossings::cell {value figure} {
    if {$value == Inf} {
        return "unsettled"
    }
    return [format [expr {$figure in {bw_ghz power_mw} ? "%.3f" : "%.2f"}] $value]
}

# The crossing page of one kit: every case of every design, the rows missed,
# and the worst crossing of each row side by side
proc crossings::report {kit} {
    global root
    variable designs
    variable rows
    set limits [sizing::limits $kit]
    set title "Crossings of the amplifier on $kit"
    set lines [list ".. Generated by blocks/tia/crossings.tcl (make KIT=$kit crossings); do not edit" "" \
        $title [string repeat = [string length $title]] "" \
        "Every figure on this page comes from one run, make KIT=$kit crossings, on the schematic with the 200 fF photodiode and the 100 fF load, at the 39 crossings of the architecture (Crossings). Each case runs the ac bench at 0 and 100 uA into IN, the noise bench, the supply bench (power at 50 uA) and the step bench (10 uA from 0 and from 100 uA), in four wiring cases: full (30 fF at IN, 10 fF at OUT, at every inner net and on the gates of M7), bare (none), routed (the routed nets at their allowance and the gates of M7 at the capacitance that extraction gives the gate of the load cell drawn alone) and gates (the routed nets bare and the gates at 10 fF). A figure is the worst of the four wiring cases and of the two levels: the lowest transimpedance and bandwidth, the highest peaking, noise, power and settling. The power-up column runs the power-up bench (every node at zero, VDD ramped in 10 ns and in 10 us) and gives the larger deviation of M1's current at the end from its operating point, against 5 %." ""]
    set designs_here [dict get $designs $kit]
    set worst {}
    dict for {design file} $designs_here {
        set results [results $kit $design]
        set saved [file join $root build $kit crossings $design sizes_1.tcl]
        if {![file readable $saved]} {
            error "crossings: no sizes of $design in the run; run make KIT=$kit crossings"
        }
        set channel [open $saved]
        set sizes [string trim [read $channel]]
        close $channel
        set reference [tia::reference_of $sizes]
        set heading "[string totitle $design] design: [expr {[string match *.tcl $file] ? "blocks/tia/$file, reference $reference" : "the committed amplifier with the reference $file of the plan"}]"
        lappend lines $heading [string repeat - [string length $heading]] ""
        set gate [dict get [lindex [dict values $results] 0] gate]
        lappend lines [format "The gate of the load cell drawn alone extracts to %.2f fF. The reference's parts: %s." [expr {$gate * 1e15}] \
            [join [lmap part [dict keys $sizes] {expr {$part in {input middle output load feedback} ? [continue] : "$part \{[dict get $sizes $part]\}"}}] {, }]] ""
        set table {}
        set combined {}
        set failed {}
        dict for {name result} $results {
            set figures [combine $result]
            lassign [dict get $result powerup] verdict detail
            set powerup [expr {$verdict eq "passed" ? [format "%.2f %%" [expr {100 * $detail}]] : "failed"}]
            if {$verdict ne "passed"} {
                lappend failed "$name: power-up $detail"
            }
            if {[dict exists $figures failed]} {
                lappend failed "$name: [dict get $figures failed]"
                lappend table [list [label [dict get $result case]] failed - - - - - - - $powerup]
                continue
            }
            dict set combined $name $figures
            lappend table [list [label [dict get $result case]] {*}[lmap {figure row worse} $rows {cell [dict get $figures $figure] $figure}] \
                [format %.1f [expr {1e6 * [dict get $figures i_M1]}]] [format %.2f [expr {1e3 * [dict get $figures gm_M1]}]] \
                [format %.1f [expr {1e6 * [dict get $figures i_Mb]}]] $powerup]
        }
        lappend lines [sizing::table {case "Zt dBOhm" "-3 dB GHz" "peaking dB" "noise pA/rtHz" "power mW" "settle ns" "I1 uA" "gm1 mS" "Ib uA" "power-up"} $table] ""
        set misses {}
        foreach {figure row worse} $rows {
            if {![dict exists $limits $row]} {
                error "crossings: the specification has no row $row"
            }
            lassign [dict get $limits $row] side limit stretch
            dict for {name figures} $combined {
                set value [dict get $figures $figure]
                if {($side eq "min" && $value < $limit) || ($side eq "max" && $value > $limit)} {
                    lappend misses [format "%s%s at %s: %s against %s %g (worst in the %s wiring case)" $row \
                        [expr {$stretch ? " (stretch row)" : ""}] $name \
                        [cell $value $figure] [expr {$side eq "min" ? ">=" : "<="}] $limit [dict get $figures ${figure}_wiring]]
                }
            }
            if {[dict size $combined]} {
                dict set worst $design $figure [tia::worst $combined $figure $worse]
            }
        }
        foreach figure {i_M1 gm_M1} {
            if {[dict size $combined]} {
                dict set worst $design $figure [tia::worst $combined $figure low]
                dict set worst $design ${figure}_high [tia::worst $combined $figure high]
            }
        }
        lappend lines "Rows missed at a crossing, and cases that failed:" ""
        if {[llength $misses] + [llength $failed] == 0} {
            lappend lines "- none" ""
        } else {
            foreach miss [concat $failed $misses] {
                lappend lines "- $miss"
            }
            lappend lines ""
        }
    }
    set heading "Worst crossing of each row"
    lappend lines $heading [string repeat - [string length $heading]] ""
    set table {}
    foreach {figure row worse} [concat $rows {i_M1 "I1 lowest" low gm_M1 "gm1 lowest" low}] {
        set line [list $row]
        dict for {design file} $designs_here {
            if {[dict exists $worst $design $figure]} {
                lassign [dict get $worst $design $figure] name value
                lappend line "[cell [expr {$figure eq "i_M1" ? 1e6 * $value : $figure eq "gm_M1" ? 1e3 * $value : $value}] $figure] at $name"
            } else {
                lappend line "no case ran"
            }
        }
        lappend table $line
    }
    lappend lines [sizing::table [concat row [dict keys $designs_here]] $table] "" \
        "I1 is in uA and gm1 in mS, at 0 uA into IN."
    ngspice::write [file join $root doc crossings_$kit.rst] "[join $lines \n]\n"
}

# the reference study

# The committed amplifier with another reference from the plan, its strip
# solved at tt for M1's current of the committed sizes there
proc crossings::candidate {kit sizes reference folder} {
    set plan [dict get $sizing::plans $kit]
    set base [dict filter $sizes script {part params} {expr {[lsearch -exact {input middle output load feedback} $part] >= 0}}]
    set candidate [dict merge $base [dict get $plan references $reference]]
    set aim [dict get [sizing::run $kit [tia::schematic $sizes] $sizes tt [file join $folder committed] 0] i_M1]
    for {set step 1} {$step <= 12} {incr step} {
        set now [dict get [sizing::run $kit [tia::schematic $candidate] $candidate tt [file join $folder $reference] 0] i_M1]
        if {abs($now / $aim - 1) < 0.002} {
            return $candidate
        }
        dict set candidate reference value [expr {round([dict get $candidate reference value] * pow($now / $aim, 0.9))}]
    }
    error "crossings: the $reference reference reaches no M1 current of [format %.1f [expr {1e6 * $aim}]] uA at tt in 12 steps"
}

# Operating point, power and the reference current of one design at a case
proc crossings::operating {kit schematic sizes netlist case folder} {
    set nets [lmap net {nb nx ny} {expr {$net in [tia::inner_nets $schematic] ? $net : [continue]}}]
    set control [list op {*}[sizing::op_lines $kit $schematic $sizes] \
        {*}[concat {*}[lmap net $nets {list "let v_$net = v(xdut.$net)" "echo v_$net = \$&v_$net"}]] \
        "alter Iph dc = 50e-6" op {*}[tia::power_figure]]
    set deck [tia::deck "* reference study at [dict get $case name]" [tia::front $schematic 1] $control]
    set raw [bench $kit $folder $deck $netlist $case]
    set figures [dict create i_M1 [lindex [dict get $raw i_M1] 0] gm_M1 [lindex [dict get $raw gm_M1] 0] \
        i_Mb [lindex [dict get $raw i_Mb] 0] power_mw [lindex [dict get $raw power_mw] end]]
    foreach net $nets {
        dict set figures v_$net [lindex [dict get $raw v_$net] 0]
    }
    return $figures
}

proc crossings::study {kit} {
    global root
    variable designs
    set folder [file join $root build $kit reference]
    set committed [::read_sizes $kit [dict get $designs $kit committed]]
    set plan [dict get $sizing::plans $kit]
    set candidates [dict create [tia::reference_of $committed] $committed]
    dict for {reference parts} [dict get $plan references] {
        if {![dict exists $candidates $reference]} {
            dict set candidates $reference [candidate $kit $committed $reference [file join $folder solve]]
        }
    }
    set title "Input bias references simulated on $kit"
    set lines [list ".. Generated by blocks/tia/crossings.tcl (make KIT=$kit reference); do not edit" "" \
        $title [string repeat = [string length $title]] "" \
        "Every figure on this page comes from one run, make KIT=$kit reference, on the schematic with the wiring allowance. Each reference feeds the same amplifier (blocks/tia/[dict get $designs $kit committed]), and its strip is set so that M1 carries the same current at tt as with [tia::reference_of $committed]. I1 and gm1 are M1's at 0 uA into IN, Ib is the current of Mb into IN, and power is taken with 50 uA into IN. The supply column gives the change of Ib from 95 % to 105 % supply." ""]
    set summary {}
    dict for {reference sizes} $candidates {
        set schematic [tia::schematic $sizes]
        set netlist [file join $folder $reference tia.spice]
        file mkdir [file join $folder $reference]
        ngspice::write $netlist "* reference study netlist
[dict get $schematic spice]"
        set results {}
        set table {}
        foreach case [concat [locked] [cases]] {
            set name [dict get $case name]
            set figures [operating $kit $schematic $sizes $netlist $case [file join $folder $reference $name]]
            dict set results $name $figures
            lappend table [list $name [label $case] [format %.1f [expr {1e6 * [dict get $figures i_M1]}]] \
                [format %.3f [expr {1e3 * [dict get $figures gm_M1]}]] [format %.1f [expr {1e6 * [dict get $figures i_Mb]}]] \
                [format %.3f [dict get $figures power_mw]]]
        }
        set swing {}
        foreach {corner process passive word} {tt tt typical room ss_cold ss high cold ff_hot ff low hot} {
            set low [dict get $results ${process}_${passive}_${word}_95 i_Mb]
            set high [dict get $results ${process}_${passive}_${word}_105 i_Mb]
            lappend swing [format "%s %+.1f %%" $corner [expr {100 * ($high / $low - 1)}]]
        }
        set powerups {}
        foreach case [locked] {
            set outcome [powerup $kit $schematic $netlist $case [file join $folder $reference powerup [dict get $case name]]]
            lappend powerups [expr {[lindex $outcome 0] eq "passed" ? "[dict get $case name] passed" : "[dict get $case name] failed ([lindex $outcome 1])"}]
        }
        lassign [tia::worst $results power_mw high] power_case power
        lassign [tia::worst $results gm_M1 low] gm_case gm
        lassign [tia::worst $results i_Mb low] low_case ib_low
        lassign [tia::worst $results i_Mb high] high_case ib_high
        set levels [join [lmap net {nb nx ny} {expr {[dict exists $results tt v_$net] ? [format "%s %.3f V" $net [dict get $results tt v_$net]] : [continue]}}] {, }]
        set heading "Reference $reference"
        lappend lines $heading [string repeat - [string length $heading]] "" \
            "Parts: [join [lmap part [dict keys $sizes] {expr {$part in {input middle output load feedback} ? [continue] : "$part \{[dict get $sizes $part]\}"}}] {, }]." "" \
            [format "Worst power %.3f mW at %s; lowest gm1 %.3f mS at %s; Ib from %.1f uA at %s to %.1f uA at %s (%.2f:1); Ib from 95 to 105 %% supply: %s. Power-up at the locked corners: %s. Node levels at tt: %s." \
                $power $power_case [expr {1e3 * $gm}] $gm_case [expr {1e6 * $ib_low}] $low_case [expr {1e6 * $ib_high}] $high_case \
                [expr {$ib_high / $ib_low}] [join $swing {, }] [join $powerups {, }] $levels] "" \
            [sizing::table {case "" "I1 uA" "gm1 mS" "Ib uA" "power mW"} $table] ""
    }
    ngspice::write [file join $root doc reference_study_$kit.rst] "[join $lines \n]\n"
}

if {[info exists env(KIT)] && ![info exists crossings_library_only]} {
    set step [expr {[info exists env(STEP)] ? $env(STEP) : "run"}]
    if {[catch {
        elan::use_kit $env(KIT)
        switch -- $step {
            reference {crossings::study $env(KIT)}
            report    {crossings::report $env(KIT)}
            run {
                set shard [expr {[info exists env(SHARD)] ? $env(SHARD) : "1/1"}]
                if {![regexp {^([0-9]+)/([0-9]+)$} $shard -> index count] || $index < 1 || $index > $count} {
                    error "SHARD must be i/n with i from 1 to n, got '$shard'"
                }
                crossings::run $env(KIT) $index $count
            }
            default {error "STEP must be reference, run or report, got '$step'"}
        }
    } message]} {
        puts stderr "crossings: $message"
        puts stderr $::errorInfo
        exit 1
    }
    quit -noprompt
}
