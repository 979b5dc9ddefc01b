# Sizing of the amplifier from the operating point at the seven corners
# Run as: KIT=sky130 magic -dnull -noconsole -norcfile blocks/tia/size.tcl

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require elan
source [file join $root scripts ngspice.tcl]
source [file join $root scripts rst.tcl]
source [file join $root blocks tia tia.tcl]
source [file join $root blocks tia benches.tcl]

namespace eval sizing {
    variable corners {
        tt {tt 27} tt_cold {tt -40} tt_hot {tt 125}
        ss_cold {ss -40} ss_hot {ss 125} ff_cold {ff -40} ff_hot {ff 125}
    }

    # Crossings that screen every point beside the locked corners, the worst
    # of the architecture's for bandwidth and for power: device corner,
    # passives, temperature and supply factor
    variable screens {
        sky130 {ss_low_hot {ss low 125 1} ff_low_hot_105 {ff low 125 1.05}}
        sg13g2 {ss_low_cold {ss low -40 1} ff_low_hot_105 {ff low 125 1.05}}
    }
    variable wirings {full bare routed gates}

    # design targets of the schematic, inside the rows for layout and mismatch
    variable targets {
        sky130 {bandwidth 1.65 input_noise 34 power 3.8}
        sg13g2 {bandwidth 5.5 input_noise 34 power 2.85}
    }

    # Each plan fixes the mirrors, the lengths, the resistor widths and the
    # parts of each reference that was worked for the kit (the study of
    # doc/bias_reference.rst runs them all); kept names the one the
    # amplifier carries. The script solves the load's finger width for
    # the output level at ss, -40 C (the headroom of M6) and the reference's
    # strip, with the kept reference, either for the lowest A_R over the
    # corners (target gain) or for M1's current at tt (target i1), and sets
    # Rf and Rg from A_R and gm7 at tt. The SKY130 plan is the one that its
    # design study kept.
    variable plans {
        sky130 {
            sizes {
                input     {type n w 2 l 0.25 ratio 4:6 dummies 1 copies 2}
                middle    {type p w 2 l 0.2 ratio 8:8 dummies 1 copies 2}
                output    {type n w 2 l 0.2 ratio 6:6 dummies 1}
                load      {type p w 1.91 l 0.4 fingers 16 rg 1914 rg_w 1.41 copies 2}
                feedback  {w 0.35 value 35440}
            }
            references {
                mirror_rb {
                    bias      {type p w 2 l 0.5 ratio 2:8 dummies 1}
                    reference {w 0.69 value 7500}
                }
                vgs_r {
                    bias      {type p w 2 l 0.5 ratio 2:8 dummies 1}
                    loop      {type p w 2 l 0.5 ratio 2:2 dummies 1}
                    sense     {wn 1 wp 0.42 l 0.5}
                    drive     {wn 4 wp 0.42 l 0.5}
                    reference {w 0.69 value 19000}
                    startup   {w 0.35 value 200000 segments 2}
                }
                vgs_r_slow {
                    bias      {type p w 2 l 0.5 ratio 2:8 dummies 1}
                    loop      {type p w 2 l 0.5 ratio 2:2 dummies 1}
                    sense     {wn 0.42 wp 0.42 l 1}
                    drive     {wn 4 wp 0.42 l 1}
                    reference {w 0.69 value 19000}
                    startup   {w 0.35 value 200000 segments 2}
                }
            }
            kept mirror_rb
            start {load_w 1.91 reference 8315}
            target {gain 620 vout 0.58 rf_ratio 50 rise 4.05}
        }
        sg13g2 {
            sizes {
                input     {type n w 2.32 l 0.13 ratio 4:6 dummies 1 copies 2}
                middle    {type p w 3.07 l 0.13 ratio 6:4 dummies 1}
                output    {type n w 0.92 l 0.13 ratio 2:6 dummies 1 copies 2}
                load      {type p w 3.77 l 0.2 fingers 16 rg 1046 rg_w 0.5}
                feedback  {w 0.5 value 4673}
            }
            references {
                mirror_rb {
                    bias      {type p w 2.7 l 0.65 ratio 1:5 dummies 1}
                    reference {w 0.5 value 4530}
                }
                vgs_r {
                    bias      {type p w 2.7 l 0.65 ratio 1:5 dummies 1}
                    loop      {type p w 2.7 l 0.65 ratio 1:1 dummies 1}
                    sense     {wn 1 wp 0.5 l 0.5}
                    drive     {wn 4 wp 0.5 l 0.5}
                    reference {w 0.5 value 7000}
                    startup   {w 0.5 value 60000 segments 6}
                }
                vgs_r_wide {
                    bias      {type p w 2.7 l 0.65 ratio 1:5 dummies 1}
                    loop      {type p w 2.7 l 0.65 ratio 1:1 dummies 1}
                    sense     {wn 2 wp 0.5 l 0.5}
                    drive     {wn 4 wp 0.5 l 0.5}
                    reference {w 0.5 value 7000}
                    startup   {w 0.5 value 60000 segments 6}
                }
                vgs_r_stiff {
                    bias      {type p w 2.7 l 0.65 ratio 1:5 dummies 1}
                    loop      {type p w 2.7 l 0.65 ratio 1:1 dummies 1}
                    sense     {wn 3 wp 0.5 l 0.5}
                    drive     {wn 4 wp 0.5 l 0.5 copies 4}
                    reference {w 0.5 value 7640}
                    startup   {w 0.5 value 100000 segments 10}
                }
            }
            kept mirror_rb
            start {load_w 3.77 reference 4530}
            target {gain 480 vout 0.546 rf_ratio 8.2 rise 5.5}
        }
    }
}

# The plan's sizes with one of its references (the kept one unless named)
proc sizing::plan_sizes {plan {reference ""}} {
    if {$reference eq ""} {
        set reference [dict get $plan kept]
    }
    if {![dict exists $plan references $reference]} {
        error "sizing: the plan has no reference '$reference'"
    }
    return [dict merge [dict get $plan sizes] [dict get $plan references $reference]]
}

# sizes

# The mirror gains ahead of each branch, from the finger ratios
proc sizing::gains {sizes} {
    set gains {}
    foreach part {input middle output bias} {
        lassign [split [dict get $sizes $part ratio] :] a b
        dict set gains $part [expr {double($b) / $a}]
    }
    dict set gains K [expr {[dict get $gains input] * [dict get $gains middle] * [dict get $gains output]}]
    return $gains
}

# The sizes of a plan with the solved load width, Rb, Rf and Rg
proc sizing::sizes_of {plan solved} {
    set sizes [plan_sizes $plan]
    dict set sizes load w [dict get $solved load_w]
    dict set sizes reference value [dict get $solved reference]
    foreach key {feedback rg} part {feedback load} field {value rg} {
        if {[dict exists $solved $key]} {
            dict set sizes $part $field [dict get $solved $key]
        }
    }
    return $sizes
}

# operating point

# Deck lines that print the operating point as figures
proc sizing::op_lines {kit schematic sizes} {
    set probe [dict get $tia::probes $kit]
    set counts [tia::fingers $schematic]
    set lines {}
    foreach {device part role type} {
        M1 input a n  M2 input b n  M3 middle a p  M4 middle b p
        M5 output a n  M6 output b n  M7 load b p  Mb bias b p
    } {
        set path [format [dict get $probe device] [tia::finger $schematic $part $role] $type]
        set count [dict get $counts $device]
        set id [dict get $probe id]
        set vdsat [dict get $probe vdsat]
        lappend lines "let i_$device = abs($path\[$id\]) * $count" \
            "echo i_$device = \$&i_$device" \
            "let gm_$device = abs($path\[gm\]) * $count" \
            "echo gm_$device = \$&gm_$device" \
            "let vth_$device = abs($path\[vth\])" \
            "echo vth_$device = \$&vth_$device" \
            "let headroom_$device = abs($path\[vds\]) - abs($path\[$vdsat\])" \
            "echo headroom_$device = \$&headroom_$device" \
            "let gds_$device = abs($path\[gds\]) * $count" \
            "echo gds_$device = \$&gds_$device"
    }
    foreach net {in out} {
        lappend lines "let v_$net = v($net)" "echo v_$net = \$&v_$net"
    }
    set rf [dict get $sizes feedback value]
    lappend lines "let i_rf = (v(in) - v(out)) / $rf" "echo i_rf = \$&i_rf"
    return $lines
}

# The device corner, passive corner, temperature and supply factor of a
# locked corner or of a screening crossing
proc sizing::case_of {kit name} {
    variable corners
    variable screens
    if {[dict exists $corners $name]} {
        lassign [dict get $corners $name] process temp
        return [list $process [dict get $ngspice::paired $process] $temp 1]
    }
    if {[dict exists $screens $kit $name]} {
        return [dict get $screens $kit $name]
    }
    error "sizing: unknown corner '$name'"
}

# One run at a corner: the operating point, and with full set the gain,
# bandwidth, noise and power with the wiring allowance in place
proc sizing::run {kit schematic sizes corner folder {full 1}} {
    lassign [case_of $kit $corner] process passive temp supply
    set lines [tia::front $schematic 1]
    set control [list op {*}[op_lines $kit $schematic $sizes]]
    if {$full} {
        lassign [tia::body_noise [tia::strips $schematic xdut]] noise_lines noise_control
        lappend lines {*}$noise_lines
        lappend control {*}[tia::ac_figures ""] "setplot op1" {*}$noise_control {*}[tia::noise_average Iph] \
            "setplot op1" "alter Iph dc = 50e-6" op {*}[tia::power_figure]
    }
    set deck [tia::deck "* sizing run of the amplifier at $corner" $lines $control]
    set netlist [file join $folder tia.spice]
    file mkdir $folder
    ngspice::write $netlist "* sizing netlist\n[dict get $schematic spice]"
    set figures [ngspice::run $kit [file join $folder $corner] $deck [list $netlist] $temp $process $passive $supply]
    return [derive $sizes $figures]
}

# One run at a corner through the four wiring cases: the operating point and
# power once, and per wiring case the transimpedance, bandwidth and peaking
# at 0 and 100 uA into IN and the noise. gate is the capacitance that
# extraction gives the gate of the load cell alone. The figures of the case
# are the worst of the four: the lowest transimpedance and bandwidth, and
# the highest peaking and noise, each with its wiring case.
proc sizing::wiring_run {kit schematic sizes corner gate folder} {
    variable wirings
    lassign [case_of $kit $corner] process passive temp supply
    lassign [tia::body_noise [tia::strips $schematic xdut]] noise_lines noise_control
    set control [list op {*}[op_lines $kit $schematic $sizes] {*}$noise_control]
    foreach wiring $wirings {
        lappend control {*}[tia::wiring_alters $schematic [tia::wiring_case $wiring $gate]] \
            {*}[tia::ac_figures ""] "alter Iph dc = 100e-6" {*}[tia::ac_figures _dc] "alter Iph dc = 0" \
            {*}[tia::noise_average Iph]
    }
    lappend control "alter Iph dc = 50e-6" op {*}[tia::power_figure]
    set deck [tia::deck "* sizing run of the amplifier at $corner in four wiring cases" \
        [concat [tia::front $schematic 1] $noise_lines] $control]
    set netlist [file join $folder tia.spice]
    file mkdir $folder
    ngspice::write $netlist "* sizing netlist\n[dict get $schematic spice]"
    set raw [ngspice::run $kit [file join $folder $corner] $deck [list $netlist] $temp $process $passive $supply]
    return [wiring_figures $sizes $raw]
}

# The figures of a four-case run from what it printed, in the order of the wiring cases
proc sizing::wiring_figures {sizes raw} {
    variable wirings
    set count [llength $wirings]
    foreach {name expected} [list zt_dbohm [expr {2 * $count}] bw_ghz [expr {2 * $count}] peaking_db [expr {2 * $count}] \
            in_avg_pa_rthz $count power_mw 1] {
        if {![dict exists $raw $name] || [llength [dict get $raw $name]] != $expected} {
            error "sizing: the run printed [expr {[dict exists $raw $name] ? [llength [dict get $raw $name]] : 0}] values of $name, not $expected"
        }
    }
    set values [derive $sizes [dict filter $raw script {name list} {expr {$name ni {zt_dbohm bw_ghz peaking_db in_avg_pa_rthz}}}]]
    set cases {}
    foreach wiring $wirings index [lsearch -all $wirings *] {
        set pair [list [expr {2 * $index}] [expr {2 * $index + 1}]]
        set figures {}
        foreach name {zt_dbohm bw_ghz peaking_db} {
            lassign [lmap at $pair {lindex [dict get $raw $name] $at}] at_0 at_100
            dict set figures ${name}_0 $at_0
            dict set figures ${name}_100 $at_100
            dict set figures $name [expr {$name eq "peaking_db" ? max($at_0, $at_100) : min($at_0, $at_100)}]
        }
        dict set figures in_avg_pa_rthz [lindex [dict get $raw in_avg_pa_rthz] $index]
        dict set cases $wiring $figures
    }
    dict set values wiring $cases
    foreach {name worse} {zt_dbohm low bw_ghz low peaking_db high in_avg_pa_rthz high} {
        lassign [tia::worst $cases $name $worse] wiring value
        dict set values $name $value
        dict set values ${name}_wiring $wiring
    }
    return $values
}

# The figures of sizes at every corner named, in four wiring cases each.
# With junctions 0 the devices lose their junction areas, as the primitives
# wrote them before they had them.
proc sizing::judge {kit sizes names folder {junctions 1}} {
    set schematic [tia::schematic $sizes]
    if {!$junctions} {
        dict set schematic spice [regsub -all { as=\S+ ad=\S+ ps=\S+ pd=\S+} [dict get $schematic spice] {}]
    }
    set gate [tia::extract_gate $schematic [file join $folder gate]]
    set figures [dict create gate $gate]
    foreach name $names {
        dict set figures corners $name [wiring_run $kit $schematic $sizes $name $gate [file join $folder cases]]
    }
    return $figures
}

# Figures that follow from the operating point: A_R, the loop terms of the
# closed-loop gain, and the expected gain
proc sizing::derive {sizes figures} {
    set values {}
    dict for {name list} $figures {
        dict set values $name [lindex $list 0]
    }
    foreach device {M1 M2 M3 M4 M5 M6 M7 Mb} {
        foreach quantity {i gm gds} {
            if {![dict exists $values ${quantity}_$device]} {
                error "sizing: the run printed no ${quantity}_$device"
            }
        }
    }
    foreach name {gm_M1 gm_M7 i_M1 i_M6 i_M7} {
        if {[dict get $values $name] <= 0} {
            error "sizing: $name is [dict get $values $name], the block is not biased"
        }
    }
    set K [dict get [gains $sizes] K]
    set rf [dict get $sizes feedback value]
    set gm1 [dict get $values gm_M1]
    set gm7 [dict get $values gm_M7]
    set product [expr {$K / $gm7}]
    set loop [expr {1 - 1 / ($K * $gm1 * $rf)}]
    set loading [expr {1 + ($product + 1 / $gm7 + 1 / $gm1) / $rf}]
    dict set values product $product
    dict set values loop $loop
    dict set values loading $loading
    dict set values expected [expr {$product * $loop / $loading}]
    dict set values ratio_76 [expr {[dict get $values i_M7] / [dict get $values i_M6]}]
    dict set values current_gain [expr {[dict get $values i_M6] / [dict get $values i_M1]}]
    dict set values conductance [expr {$gm7 + [dict get $values gds_M6] + [dict get $values gds_M7]}]

    # the same product with each node's output conductances, as the mirrors see them
    set v $values
    set input [expr {[dict get $v gm_M1] + [dict get $v gds_M1] + [dict get $v gds_Mb]}]
    set n2 [expr {[dict get $v gm_M3] + [dict get $v gds_M3] + [dict get $v gds_M2]}]
    set n4 [expr {[dict get $v gm_M5] + [dict get $v gds_M5] + [dict get $v gds_M4]}]
    dict set values small_signal [expr {[dict get $v gm_M2] * [dict get $v gm_M4] * [dict get $v gm_M6]
        / ($input * $n2 * $n4 * [dict get $values conductance])}]
    return $values
}

# The sizing check: the measured mid-band gain against the product
# K / gm7, more than limit apart (as a fraction) is a failure
proc sizing::check {measured product {limit 0.20}} {
    foreach value [list $measured $product] {
        if {![string is double -strict $value] || $value <= 0} {
            error "sizing check: cannot compare '$measured' with '$product'"
        }
    }
    set error [expr {double($measured) / $product - 1}]
    if {abs($error) > $limit} {
        error [format "sizing check: the measured gain %.4g Ohm is %+.1f %% off the product %.4g Ohm, beyond %g %%" \
            $measured [expr {100 * $error}] $product [expr {100 * $limit}]]
    }
    return [format %.4f $error]
}

# The limits of the rows from the specification's limits file
proc sizing::limits {kit} {
    global root
    set path [file join $root signoff tia_$kit.limits.toml]
    if {![file readable $path]} {
        error "sizing: no limits file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set limits {}
    foreach block [lrange [split [string map {{[[spec]]} \x01} $text] \x01] 1 end] {
        if {![regexp -line {^name = "([a-z_]+)"} $block -> name]} {
            error "sizing: a spec without a name in $path"
        }
        foreach side {min max} {
            if {[regexp -line "^$side = (\\S+)" $block -> value]} {
                if {![string is double -strict $value]} {
                    error "sizing: the $side of $name is not a number: '$value'"
                }
                dict set limits $name [list $side $value [regexp -line {^stretch = true} $block]]
            }
        }
    }
    return $limits
}

# Every figure of a judged point in every wiring case: one row a corner and
# wiring case, with the worst case of each figure marked
proc sizing::case_table {figures} {
    set rows {}
    dict for {corner f} [dict get $figures corners] {
        dict for {wiring w} [dict get $f wiring] {
            set row [list $corner $wiring]
            foreach {name format} {zt_dbohm_0 %.2f bw_ghz_0 %.3f bw_ghz_100 %.3f peaking_db_0 %.2f peaking_db_100 %.2f in_avg_pa_rthz %.2f} {
                set base [regsub {_(0|100)$} $name {}]
                set cell [format $format [dict get $w $name]]
                if {[dict get $f ${base}_wiring] eq $wiring && [dict get $w $name] == [dict get $f $base]} {
                    append cell " *"
                }
                lappend row $cell
            }
            lappend row [format %.3f [dict get $f power_mw]]
            lappend rows $row
        }
    }
    return [rst::table {corner wiring "Zt dBOhm" "-3 dB GHz" "at 100 uA" "peaking dB" "at 100 uA" "noise pA/rtHz" "power mW"} $rows]
}

# verdict

# The verdict on a judged point: the worst corner of each row over every
# corner run (a wiring case's worst included), against the row's limit and
# the design target, and the sizing check at the seven locked corners, taken
# from the mid-band gain with no wiring. The check and peaking are judged
# separately from the binding rows, so that a search can rank points by
# binding rows first (noise and power at their design targets), then the
# check, then peaking, then bandwidth.
proc sizing::assess {kit figures} {
    variable corners
    variable targets
    set limits [limits $kit]
    set results [dict get $figures corners]
    set verdict {}
    foreach {row figure worse} {transimpedance zt_dbohm low bandwidth bw_ghz low input_noise in_avg_pa_rthz high
            power power_mw high peaking peaking_db high} {
        lassign [tia::worst $results $figure $worse] corner value
        lassign [dict get $limits $row] side limit stretch
        set entry [dict create corner $corner value $value limit $limit \
            met [expr {$side eq "min" ? $value >= $limit : $value <= $limit}] stretch $stretch]
        if {[dict exists $results $corner ${figure}_wiring]} {
            dict set entry wiring [dict get $results $corner ${figure}_wiring]
        }
        if {[dict exists $targets $kit $row]} {
            set target [dict get $targets $kit $row]
            dict set entry target $target
            dict set entry target_met [expr {$side eq "min" ? $value >= $target : $value <= $target}]
        }
        dict set verdict $row $entry
    }
    set errors {}
    foreach corner [dict keys $corners] {
        if {![dict exists $results $corner]} {
            error "sizing: no run at $corner for the sizing check"
        }
        set f [dict get $results $corner]
        dict set errors $corner [dict create error [expr {[ohm [dict get $f wiring bare zt_dbohm_0]] / [dict get $f product] - 1}]]
    }
    set worst_error [lindex [tia::worst [dict map {corner entry} $errors {
        dict create deviation [expr {abs([dict get $entry error])}]}] deviation high] 0]
    set error [dict get $errors $worst_error error]
    dict set verdict check [dict create corner $worst_error value $error met [expr {abs($error) <= 0.20}] errors $errors]
    set rows [lmap row {transimpedance bandwidth input_noise power} {dict get $verdict $row met}]
    dict set verdict rows_met [tcl::mathop::+ {*}$rows]
    dict set verdict binding [expr {[dict get $verdict rows_met] == [llength $rows]}]
    dict set verdict targets [expr {[dict get $verdict input_noise target_met] && [dict get $verdict power target_met]}]
    return $verdict
}

# The point kept from assessed points (a dict of name and verdict). Points
# that hold every binding row come first, and among them those that also
# hold the noise and power targets, the sizing check and peaking, in that
# order. Points that miss a binding row are ranked by the count of rows
# they hold. Within the best class, of the points within 2 % of the best
# worst-corner bandwidth, the one with the least peaking is kept. Where the
# best class holds the binding rows but not peaking, bandwidth beyond the
# row is never bought with peaking, so the least peaking is kept.
proc sizing::pick {assessed} {
    if {[catch {dict size $assessed}] || [dict size $assessed] == 0} {
        error "sizing: no assessed points to pick from"
    }
    set classes {}
    dict for {name verdict} $assessed {
        foreach key {rows_met binding targets check peaking bandwidth} {
            if {![dict exists $verdict $key]} {
                error "sizing: the verdict of $name has no $key"
            }
        }
        set class [list [dict get $verdict rows_met] 0 0 0]
        if {[dict get $verdict binding]} {
            set class [list [dict get $verdict rows_met] [dict get $verdict targets] [dict get $verdict check met] [dict get $verdict peaking met]]
        }
        dict set classes $name $class
    }
    set best [lindex [lsort -decreasing [dict values $classes]] 0]
    set class_points [dict filter $assessed script {name verdict} {expr {[dict get $classes $name] eq $best}}]
    set peaks [dict map {name verdict} $class_points {dict create peaking [dict get $verdict peaking value]}]
    if {[lindex $best 0] == 4 && ![lindex $best end]} {
        return [lindex [tia::worst $peaks peaking low] 0]
    }
    set bandwidths [dict map {name verdict} $class_points {dict create bw [dict get $verdict bandwidth value]}]
    lassign [tia::worst $bandwidths bw high] top widest
    set near [dict filter $peaks script {name entry} {expr {[dict get $class_points $name bandwidth value] >= 0.98 * $widest}}]
    return [lindex [tia::worst $near peaking low] 0]
}

# solver

# Solve the load width and Rb. Conditions: the lowest A_R over gain_corners
# meets the target gain, and OUT sits at the target at the level corner.
proc sizing::solve {kit plan start folder {gain_corners ""} {level_corner ss_cold} {steps 30}} {
    variable corners
    if {$gain_corners eq ""} {
        set gain_corners [dict keys $corners]
    }
    set target [dict get $plan target]
    set vdd [dict get $elan::kit vdd]
    lassign [elan::size_range p w] w_min w_max
    set solved $start
    for {set step 1} {$step <= $steps} {incr step} {
        set sizes [sizes_of $plan $solved]
        set schematic [tia::schematic $sizes]
        set lowest {}
        set level {}
        set typical {}
        foreach corner [lsort -unique [concat $gain_corners $level_corner tt]] {
            set values [run $kit $schematic $sizes $corner $folder 0]
            if {$corner in $gain_corners && ($lowest eq "" || [dict get $values product] < $lowest)} {
                set lowest [dict get $values product]
            }
            if {$corner eq $level_corner} {
                set level $values
            }
            if {$corner eq "tt"} {
                set typical $values
            }
        }

        # The reference's strip: A_R goes as 1/I1, and I1 as 1/R with either
        # reference. The step is damped, because Rf and the load move with it.
        if {[dict exists $target i1]} {
            set aim [expr {[dict get $typical i_M1] / [dict get $target i1]}]
        } else {
            set aim [expr {[dict get $target gain] / $lowest}]
        }
        set reference [expr {round([dict get $solved reference] * pow($aim, 0.8))}]

        # load width: square law on M7's overdrive at the level corner
        set overdrive [expr {$vdd - [dict get $level v_out] - [dict get $level vth_M7]}]
        set wanted [expr {$vdd - [dict get $target vout] - [dict get $level vth_M7]}]
        if {$overdrive <= 0 || $wanted <= 0} {
            error [format "sizing: M7 has no overdrive at %s (%.3f V now, %.3f V wanted)" $level_corner $overdrive $wanted]
        }
        set load_w [expr {[dict get $solved load_w] * pow($overdrive / $wanted, 2)}]
        set load_w [expr {min($w_max, max($w_min, round($load_w * 200.0) / 200.0))}]

        set rf [expr {round([dict get $target rf_ratio] * [dict get $typical product])}]
        set rg [expr {round([dict get $target rise] / [dict get $typical gm_M7])}]
        set next [dict create load_w $load_w reference $reference feedback $rf rg $rg]
        # settled when both conditions hold and the sizes no longer move
        set settled [expr {abs($aim - 1) < 0.005
            && abs([dict get $level v_out] - [dict get $target vout]) < 0.005
            && abs($load_w - [dict get $solved load_w]) < 0.0051
            && abs($reference / double([dict get $solved reference]) - 1) < 0.005
            && [dict exists $solved feedback] && abs($rf / double([dict get $solved feedback]) - 1) < 0.01}]
        puts stderr [format "sizing step %d: lowest A_R %.1f Ohm, I1 %.1f uA at tt, OUT %.3f V at %s, next %s" \
            $step $lowest [expr {1e6 * [dict get $typical i_M1]}] [dict get $level v_out] $level_corner $next]
        if {$load_w == [dict get $solved load_w] && ($load_w == $w_min || $load_w == $w_max)
                && abs([dict get $level v_out] - [dict get $target vout]) >= 0.005} {
            error [format "sizing: OUT stays at %.3f V at %s against %.3f V, with the load's finger width at the end of its range (%g um); the plan needs other fingers or copies for M7" \
                [dict get $level v_out] $level_corner [dict get $target vout] $load_w]
        }
        set solved $next
        if {$settled} {
            return [dict create solved $solved steps $step sizes [sizes_of $plan $solved]]
        }
    }
    error "sizing: no settled sizes after $steps steps"
}

# faults and noise shares

# The sizes with a planted fault: W1 halved (the input mirror's reference
# fingers) or W6 cut to a third (the output mirror's output fingers)
proc sizing::faulted {sizes fault} {
    set plans {w1_halved {input 0 2 W1 halved} w6_third {output 1 3 W6 {cut to a third}}}
    if {![dict exists $plans $fault]} {
        error "sizing: unknown fault '$fault'"
    }
    lassign [dict get $plans $fault] part side divisor device words
    set fingers [split [dict get $sizes $part ratio] :]
    set count [lindex $fingers $side]
    if {$count % $divisor} {
        error "sizing: $device of $count fingers cannot be $words"
    }
    lset fingers $side [expr {$count / $divisor}]
    dict set sizes $part ratio [join $fingers :]
    return $sizes
}

# Each device's share of the integrated output noise, from the per-device
# totals that a noise run with a summary prints. Fingers, copies and the
# stand-ins of the body noise add to their device.
proc sizing::noise_shares {text} {
    set totals {}
    foreach line [split $text \n] {
        if {[regexp {^onoise_total[._](\S+) = (\S+)$} [string trim $line] -> name value]} {
            dict set totals $name $value
        } elseif {[regexp {^onoise_total = (\S+)$} [string trim $line] -> value]} {
            set whole $value
        }
    }
    if {![info exists whole] || [dict size $totals] == 0} {
        error "sizing: the noise run printed no per-device totals"
    }
    set roles {
        input {a M1 b M2} middle {a M3 b M4} output {a M5 b M6} bias {a Mr b Mb}
        load {b M7 rg Rg} loop {a Ml b Mlo}
    }
    set rails {feedback Rf reference Rb load Rg startup Rs}
    set inverters {sense Ms drive Md}
    set shares {}
    set names [dict keys $totals]
    foreach name $names {
        # a generator inside a device repeats the device's name as its prefix
        set parent 0
        foreach other $names {
            if {$other ne $name && [string first $other $name] == 0 && [regexp {^[._]} [string range $name [string length $other] end]]} {
                set parent 1
                break
            }
        }
        if {$parent} {
            continue
        }
        set value [dict get $totals $name]
        set device ""
        if {[regexp {^rbody_([a-z]+)\d+$} $name -> part]} {
            set device [dict get $rails $part]
        } elseif {[regexp {xdut\.x([a-z]+)\d+\.x(rg|[abd])} $name -> part role]} {
            if {$role eq "d"} {
                set device dummies
            } elseif {$part in {feedback reference startup}} {
                set device [dict get $rails $part]
            } else {
                set device [dict get $roles $part $role]
            }
        } elseif {[regexp {xdut\.x(feedback|reference|startup)\d+\.} $name -> part]} {
            set device [dict get $rails $part]
        } elseif {[regexp {xdut\.x(sense|drive)\d+\.x[np]_} $name -> part]} {
            set device [dict get $inverters $part]
        } else {
            continue
        }
        set before [expr {[dict exists $shares $device] ? [dict get $shares $device] : 0.0}]
        dict set shares $device [expr {$before + $value ** 2 / $whole ** 2}]
    }
    return $shares
}

# report

proc sizing::ohm {db} {
    return [expr {10 ** ($db / 20.0)}]
}

# A reStructuredText simple table
proc sizing::table {header rows} {
    return [rst::table $header $rows]
}

proc sizing::main {kit} {
    global root
    variable plans
    variable corners
    variable screens
    elan::use_kit $kit
    set plan [dict get $plans $kit]
    set folder [file join $root build $kit sizing]
    set result [solve $kit $plan [dict get $plan start] $folder]
    set sizes [dict get $result sizes]
    set names [concat [dict keys $corners] [dict keys [dict get $screens $kit]]]
    set figures [judge $kit $sizes $names [file join $folder design]]
    set verdict [assess $kit $figures]

    set faults {}
    foreach fault {w1_halved w6_third} {
        dict set faults $fault [judge $kit [faulted $sizes $fault] [dict keys $corners] [file join $folder $fault]]
    }
    # the design's own cells again, after the faulted ones
    set schematic [tia::schematic $sizes]
    set settling [settling $kit $schematic $figures [dict keys $corners] [file join $folder step]]

    # noise shares at the noisiest corner
    set noisiest [dict get $verdict input_noise corner]
    set shares [noise_share_run $kit $schematic $sizes $noisiest [file join $folder shares]]

    write_sizes $kit $sizes $result
    write_report $kit $sizes $result $figures $verdict $faults $settling $noisiest $shares
}

# The step bench at 0 and 100 uA in the four wiring cases at each corner:
# the longest settling and its case, or unsettled with the first case that
# did not settle
proc sizing::settling {kit schematic figures names folder} {
    variable wirings
    set gate [dict get $figures gate]
    set netlist [file join $folder tia.spice]
    file mkdir $folder
    ngspice::write $netlist "* sizing netlist\n[dict get $schematic spice]"
    set settling {}
    foreach name $names {
        lassign [case_of $kit $name] process passive temp supply
        set runs {}
        foreach wiring $wirings {
            foreach level {0 100e-6} {
                set deck [tia::step_bench $kit $schematic $level [tia::wiring_case $wiring $gate]]
                set step [ngspice::run $kit [file join $folder $name ${wiring}_$level] $deck [list $netlist] $temp $process $passive $supply]
                dict set runs "$wiring [format %g [expr {$level * 1e6}]] uA" [dict create settle_ns [tia::settle_ns $step]]
            }
        }
        dict set settling $name [tia::worst $runs settle_ns high]
    }
    return $settling
}

# A noise run at one corner with the per-device summary
proc sizing::noise_share_run {kit schematic sizes corner folder} {
    lassign [case_of $kit $corner] process passive temp supply
    lassign [tia::body_noise [tia::strips $schematic xdut]] noise_lines noise_control
    set control [list op {*}$noise_control [lindex [tia::noise_average Iph out 1] 0] "print all" "echo done = 1"]
    set deck [tia::deck "* noise shares of the amplifier at $corner" [concat [tia::front $schematic 1] $noise_lines] $control]
    set netlist [file join $folder tia.spice]
    file mkdir $folder
    ngspice::write $netlist "* sizing netlist\n[dict get $schematic spice]"
    ngspice::run $kit [file join $folder $corner] $deck [list $netlist] $temp $process $passive $supply
    set channel [open [file join $folder $corner run.out]]
    set text [read $channel]
    close $channel
    return [noise_shares $text]
}

proc sizing::write_sizes {kit sizes result} {
    global root
    set lines [list "# Generated by blocks/tia/size.tcl for $kit (make KIT=$kit size), [dict get $result steps] steps" "set sizes \{"]
    foreach part [lmap {part primitive nets} [tia::parts_of $sizes] {set part}] {
        lappend lines [format "    %-9s \{%s\}" $part [dict get $sizes $part]]
    }
    lappend lines "\}"
    ngspice::write [file join $root blocks tia sizes_$kit.tcl] "[join $lines \n]\n"
}

proc sizing::write_report {kit sizes result figures verdict faults settling noisiest shares} {
    global root
    variable corners
    set gains [gains $sizes]
    set band [expr {[dict get $elan::kit band] / 1e9}]
    set results [dict get $figures corners]
    set title "Amplifier sizing on $kit"
    set lines [list ".. Generated by blocks/tia/size.tcl (make KIT=$kit size); do not edit" "" \
        $title [string repeat = [string length $title]] "" \
        [format "The sizing settled in %d steps. K = %g (input %g, middle %g, output %g), Rf = %d Ohm, Rg = %d Ohm, the reference's strip (%s) is %d Ohm and the load's finger width is %g um." \
            [dict get $result steps] [dict get $gains K] [dict get $gains input] [dict get $gains middle] [dict get $gains output] \
            [dict get $sizes feedback value] [dict get $sizes load rg] [dict get {mirror_rb {Rb under Mr} vgs_r {R of the Vgs/R reference}} [tia::reference_of $sizes]] \
            [dict get $sizes reference value] [dict get $sizes load w]] "" \
        [format "Every figure below is from the schematic with the junction areas that the primitives write, the 200 fF photodiode and the 100 fF load, in four wiring cases: full (30 fF at IN, 10 fF at OUT, at every inner net and on the gates of M7), bare (none), routed (the routed nets at their allowance and the gates of M7 at %.2f fF, which extraction gives the gate of the load cell drawn alone) and gates (the routed nets bare and the gates at 10 fF). Each corner's figure is the worst of the four cases and of 0 and 100 uA into IN. Besides the seven locked corners, the points are judged at the screening crossings %s." \
            [expr {[dict get $figures gate] * 1e15}] [join [lmap name [dict keys $results] {expr {[dict exists $corners $name] ? [continue] : "$name ([join [case_of $kit $name] {, }])"}}] { and }]] ""]

    lappend lines "Operating point" "---------------" ""
    set rows {}
    dict for {corner f} $results {
        lappend rows [list $corner [format %.1f [expr {1e6 * [dict get $f i_M1]}]] [format %.1f [expr {1e6 * [dict get $f i_Mb]}]] \
            [format %+.1f [expr {1e6 * [dict get $f i_rf]}]] [format %.3f [dict get $f ratio_76]] \
            {*}[lmap device {Mb M2 M4 M6} {format %.0f [expr {1000 * [dict get $f headroom_$device]}]}] \
            [format %.3f [dict get $f v_in]] [format %.3f [dict get $f v_out]]]
    }
    lappend lines [table {corner "I1 uA" "Ib uA" "Rf uA" I7/I6 "Mb mV" "M2 mV" "M4 mV" "M6 mV" "IN V" "OUT V"} $rows] "" \
        "The Rf current flows from IN to OUT when positive. The millivolt columns are Vds - Vdsat of each device." ""

    lappend lines "Closed-loop gain and the sizing check" "-------------------------------------" ""
    set rows {}
    foreach corner [dict keys $corners] {
        set f [dict get $results $corner]
        set measured [ohm [dict get $f wiring bare zt_dbohm_0]]
        set error [dict get $verdict check errors $corner error]
        lappend rows [list $corner [format %.1f [dict get $f product]] [format %.4f [dict get $f loop]] [format %.4f [dict get $f loading]] \
            [format %.1f [dict get $f expected]] [format %.1f $measured] [format %.3f [expr {$measured / [dict get $f product]}]] \
            [format %.3f [expr {[dict get $f small_signal] / [dict get $f product]}]] [format %+.1f [expr {100 * $error}]] \
            [expr {abs($error) <= 0.20 ? "held" : "missed"}]]
    }
    lappend lines [table {corner "A_R Ohm" "1 - 1/(K gm1 Rf)" "1 + (A_R + 1/gm7 + 1/gm1)/Rf" "Zt expected" "Zt measured" "measured/A_R" "chain/A_R" "check %" "within 20 %"} $rows] "" \
        "Zt measured is the gain at 10 MHz with no wiring and no input current. The chain column is the mirror chain's own gain over A_R, from gm2 gm4 gm6 / ((gm1 + gds1 + gdsb) (gm3 + gds3 + gds2) (gm5 + gds5 + gds4) (gm7 + gds6 + gds7)), with the Rf terms left out." "" \
        [format "The sizing check is %s: its worst corner is %s at %+.1f %%." [expr {[dict get $verdict check met] ? "held at all seven corners" : "missed"}] \
            [dict get $verdict check corner] [expr {100 * [dict get $verdict check value]}]] ""

    lappend lines "Design targets" "--------------" ""
    set rows {}
    dict for {corner f} $results {
        lappend rows [list $corner [format %.2f [dict get $f zt_dbohm]] "[format %.3f [dict get $f bw_ghz]] [dict get $f bw_ghz_wiring]" \
            [format %.2f [::tcl::mathfunc::max {*}[lmap {w x} [dict get $f wiring] {dict get $x peaking_db_0}]]] \
            [format %.2f [::tcl::mathfunc::max {*}[lmap {w x} [dict get $f wiring] {dict get $x peaking_db_100}]]] \
            "[format %.2f [dict get $f in_avg_pa_rthz]] [dict get $f in_avg_pa_rthz_wiring]" [format %.3f [dict get $f power_mw]]]
    }
    lappend lines [table {corner "Zt dBOhm" "-3 dB GHz, case" "peaking dB at 0 uA" "at 100 uA" "noise pA/rtHz, case" "power mW"} $rows] ""
    set rows {}
    foreach {row unit better} {transimpedance dBOhm high bandwidth GHz high input_noise pA/rtHz low power mW low peaking dB low} {
        set entry [dict get $verdict $row]
        set limit [dict get $entry limit]
        set target [expr {[dict exists $entry target] ? [dict get $entry target] : $limit}]
        set sign [expr {$better eq "high" ? ">=" : "<="}]
        set margin [expr {$better eq "high" ? [dict get $entry value] - $target : $target - [dict get $entry value]}]
        lappend rows [list $row [dict get $entry corner] [expr {[dict exists $entry wiring] ? [dict get $entry wiring] : "-"}] \
            [format %.3f [dict get $entry value]] "$sign $limit $unit" "$sign $target $unit" [format %+.3f $margin] \
            [expr {![dict get $entry met] ? "row missed" : $margin >= 0 ? "met" : "target missed"}]]
    }
    lappend lines [table {row "worst corner" "wiring case" figure limit target "margin to target" verdict} $rows] "" \
        "Peaking is a stretch row, and its limit is the sizing's target at both DC levels." ""

    lappend lines "Every wiring case" "-----------------" "" \
        "An asterisk marks the case that is worst for the figure at that corner." "" [case_table $figures] ""

    lappend lines "Settling" "--------" ""
    set rows {}
    dict for {corner found} $settling {
        lassign $found case value
        set cell unsettled
        if {$value != Inf} {
            set cell [format %.3f $value]
        }
        lappend rows [list $corner $cell $case]
    }
    lappend lines "The step bench (10 uA into IN at 0 and at 100 uA, 20 ns of transient) runs in the four wiring cases at each corner. Settling is the time from the step until OUT stays within 5 % of the step of its final value, and the table gives the longest." "" \
        [table {corner "settle ns" "case and level"} $rows] ""

    lappend lines "Planted faults" "--------------" ""
    set rows {}
    set fails {w1_halved,zt 0 w1_halved,bw 0 w6_third,zt 0 w6_third,bw 0}
    set limits [limits $kit]
    foreach corner [dict keys $corners] {
        set row [list $corner]
        foreach fault {w1_halved w6_third} {
            set f [dict get $faults $fault corners $corner]
            lappend row [format %.2f [dict get $f zt_dbohm]] [format %.3f [dict get $f bw_ghz]] [format %.2f [dict get $f peaking_db]]
            if {[dict get $f zt_dbohm] < [lindex [dict get $limits transimpedance] 1]} {
                dict incr fails $fault,zt
            }
            if {[dict get $f bw_ghz] < [lindex [dict get $limits bandwidth] 1]} {
                dict incr fails $fault,bw
            }
        }
        lappend rows $row
    }
    lappend lines "Each faulted block is judged as the design, in the four wiring cases at each locked corner." "" \
        [table {corner "W1 halved dBOhm" "GHz" "peaking dB" "W6 third dBOhm" "GHz" "peaking dB"} $rows] "" \
        [format "With W1 halved the transimpedance row fails at %d of 7 corners and the bandwidth row at %d. With W6 cut to a third they fail at %d and %d." \
            [dict get $fails w1_halved,zt] [dict get $fails w1_halved,bw] [dict get $fails w6_third,zt] [dict get $fails w6_third,bw]] ""

    lappend lines "Noise by device" "---------------" ""
    set total [dict get $results $noisiest in_avg_pa_rthz]
    set rows {}
    foreach {device share} [lsort -real -decreasing -stride 2 -index 1 $shares] {
        lappend rows [list $device [format %.1f [expr {100 * $share}]] [format %.2f [expr {$total * sqrt($share)}]]]
    }
    lappend lines [format "The noisiest corner is %s, at %.2f pA/rtHz in the %s wiring case. Each device's share is its part of the output noise integrated from 1 MHz to %g GHz with the full allowance, fingers, copies and the added body noise included, and the last column is that share of the input-referred figure (the square root of the share times the total)." \
        $noisiest $total [dict get $results $noisiest in_avg_pa_rthz_wiring] $band] "" \
        [table {device "share %" "pA/rtHz"} $rows] ""
    ngspice::write [file join $root doc sizing_$kit.rst] [join $lines \n]
}

if {[info exists env(KIT)] && ![info exists tia_library_only]} {
    if {[catch {sizing::main $env(KIT)} message]} {
        puts stderr "sizing: $message"
        puts stderr $::errorInfo
        exit 1
    }
    quit -noprompt
}
