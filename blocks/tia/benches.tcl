# Benches of the amplifier: ac, noise, supply and dc decks

namespace eval tia {
    # wiring allowance of the schematic design targets, in F
    variable allowance {in 30e-15 other 10e-15}

    # operating-point names of one finger: the device path and its current and saturation voltage
    variable probes {
        sky130 {device @m.%s.msky130_fd_pr__%sfet_01v8 id id vdsat vdsat}
        sg13g2 {device @n.%s.nsg13_lv_%smos id ids vdsat vdss}
    }

    # power-up bench: the two supply ramps and how long each run goes on after its ramp, in s
    variable ramps {fast {10e-9 1e-6} slow {10e-6 1e-6}}
}

# The first finger of a device in the schematic, as its ngspice path
proc tia::finger {schematic part role} {
    set cell [dict get $schematic cells ${part}1]
    if {![regexp -line "^(X$role\\d+) " [dict get $cell spice] -> name]} {
        error "tia: $part has no finger X$role"
    }
    return "xdut.x${part}1.[string tolower $name]"
}

# The four wiring cases of the design targets: the routed nets (IN, OUT and
# every inner net) at their allowance or bare, and the gates of M7 at their
# allowance or at alone, the capacitance that extraction gives the gate of
# the load cell drawn by itself
proc tia::wiring_case {name {alone ""}} {
    variable allowance
    set other [dict get $allowance other]
    switch -- $name {
        full    {return [dict create routed 1 gate $other]}
        bare    {return [dict create routed 0 gate 0]}
        routed  {set routed 1}
        gates   {return [dict create routed 0 gate $other]}
        default {error "tia: unknown wiring case '$name', the cases are full, bare, routed and gates"}
    }
    if {![string is double -strict $alone] || $alone < 0 || $alone > $other} {
        error "tia: the wiring case routed needs the gate's extracted capacitance in F from 0 to $other, got '$alone'"
    }
    return [dict create routed $routed gate $alone]
}

# Supply, photodiode and load around the block. Wiring is 0 (none), 1 (the
# design targets' allowance at IN, OUT, every inner net and the gates of M7)
# or a wiring case of tia::wiring_case; the bench reaches the inner nets
# through the block's net names.
proc tia::front {schematic {wiring 0} {dut dut}} {
    variable allowance
    set lines [list "Vdd vdd 0 {vdd}" \
        "Iph 0 in dc 0 ac 1" \
        "Cpd in 0 200f" \
        "Cload out 0 100f" \
        "X$dut in out vdd 0 tia"]
    if {$wiring eq "0"} {
        return $lines
    }
    if {$wiring eq "1"} {
        set wiring [wiring_case full]
    }
    if {[catch {dict get $wiring routed} routed] || [catch {dict get $wiring gate} gate]} {
        error "tia: wiring must be 0, 1 or a wiring case, got '$wiring'"
    }
    foreach capacitor [wiring_capacitors $schematic $wiring $dut] {
        lassign $capacitor name node value
        if {$value > 0} {
            lappend lines "$name $node 0 $value"
        }
    }
    return $lines
}

# The wiring capacitors of a wiring case, each {name node value}: IN, OUT
# and every inner net at their allowance when the case routes them, else 0,
# and the gate of each M7 copy at the case's gate value
proc tia::wiring_capacitors {schematic wiring {dut dut}} {
    variable allowance
    set routed [dict get $wiring routed]
    set other [expr {$routed ? [dict get $allowance other] : 0}]
    set capacitors [list [list Cwire_in in [expr {$routed ? [dict get $allowance in] : 0}]] [list Cwire_out out $other]]
    foreach net [inner_nets $schematic] {
        set name [string tolower $net]
        lappend capacitors [list Cwire_$name x$dut.$name $other]
    }
    dict for {instance cell} [dict get $schematic cells] {
        if {[string match inductor_* [dict get $cell name]]} {
            lappend capacitors [list Cwire_$instance x$dut.x$instance.g [format %g [dict get $wiring gate]]]
        }
    }
    return $capacitors
}

# Control lines that set the capacitors of a bench written with the full
# allowance (tia::front with wiring 1) to another wiring case, so that one run
# can go through all four
proc tia::wiring_alters {schematic wiring} {
    return [lmap capacitor [wiring_capacitors $schematic $wiring] {
        lassign $capacitor name node value
        format "alter %s = %s" $name $value
    }]
}

# The gain figures of one ac sweep: transimpedance at 10 MHz, the first fall
# through 3 dB below it, and the highest gain over it
proc tia::ac_figures {suffix} {
    set band [dict get $elan::kit band]
    return [list \
        "ac dec 50 1e6 [format %g [expr {40 * $band}]]" \
        "let zt$suffix = vm(out)" \
        "meas ac z10$suffix find zt$suffix at=10e6" \
        "let limit$suffix = z10$suffix / sqrt(2)" \
        "meas ac f3db$suffix when zt$suffix=limit$suffix fall=1" \
        "meas ac zmax$suffix max zt$suffix" \
        "let zt_dbohm$suffix = 20 * log10(z10$suffix)" \
        "let bw_ghz$suffix = f3db$suffix / 1e9" \
        "let peaking_db$suffix = 20 * log10(zmax$suffix / z10$suffix)" \
        "echo zt_dbohm = \$&zt_dbohm$suffix" \
        "echo bw_ghz = \$&bw_ghz$suffix" \
        "echo peaking_db = \$&peaking_db$suffix"]
}

# Input-referred noise, power-averaged from 1 MHz to the band edge. ngspice
# integrates the input-referred density over the sweep into inoise_total,
# but only up to the last point of the sweep. A logarithmic sweep stops short
# of a band edge that is not on its grid, so the sweep is linear, about
# 2.5 MHz a step, and ends on the band edge. After the noise analysis the
# current plot is the one that holds the integrated noise, whatever number
# ngspice gave it.
proc tia::noise_average {source {output out} {summary ""}} {
    set band [dict get $elan::kit band]
    set points [expr {round(($band - 1e6) / 2.5e6) + 1}]
    set band [format %g $band]
    return [list \
        [string trimright "noise v($output) $source lin $points 1e6 $band $summary"] \
        "let in_avg = inoise_total / sqrt($band - 1e6) * 1e12" \
        "echo in_avg_pa_rthz = \$&in_avg"]
}

# Body noise of resistor strips whose model leaves it out. A twin strip of
# the kit model at the bench's corner gives the value, and a noisy stand-in
# of the body's share of it drives its noise current across the resistor.
# Returns {netlist lines, control lines to run after an op}.
proc tia::body_noise {strips} {
    if {![elan::resistor noiseless_body]} {
        return {{} {}}
    }
    set lines {}
    set control {}
    foreach strip $strips {
        lassign $strip instance ends model w l segments fraction
        lassign $ends a b
        set twin [format [elan::resistor format] 1 twin_$instance 0 0 $model $w $l]
        lappend lines [regsub {^XR1 } $twin "Xtwin_$instance "] \
            "Vtwin_$instance twin_$instance 0 1" \
            "Rbody_$instance body_$instance 0 1k" \
            "Vbody_$instance body_$instance 0 0" \
            "Fbody_$instance $a $b Vbody_$instance 1"
        lappend control "let rbody_$instance = [format %.6g [expr {$segments * $fraction}]] / abs(i(Vtwin_$instance))" \
            "alter Rbody_$instance = \$&rbody_$instance"
    }
    return [list $lines $control]
}

proc tia::deck {title lines control} {
    return "[join [list $title {*}$lines .control {*}$control .endc .end] \n]\n"
}

# ac: gain, bandwidth and peaking with no input current and with 100 uA
proc tia::ac_bench {kit schematic} {
    set control [ac_figures ""]
    lappend control "alter Iph dc = 100e-6" {*}[ac_figures _dc]
    return [deck "* amplifier ac bench for $kit, written by blocks/tia/build.tcl" [front $schematic] $control]
}

proc tia::noise_bench {kit schematic} {
    lassign [body_noise [strips $schematic xdut]] lines control
    set control [list op {*}$control {*}[noise_average Iph]]
    return [deck "* amplifier noise bench for $kit, written by blocks/tia/build.tcl" [concat [front $schematic] $lines] $control]
}

# Supply power in mW at the operating point just run
proc tia::power_figure {} {
    return [list "let power = -i(Vdd) * v(vdd) * 1000" "echo power_mw = \$&power"]
}

# supply: power with 50 uA into IN
proc tia::supply_bench {kit schematic} {
    set lines [front $schematic]
    lset lines 1 "Iph 0 in dc 50e-6"
    set control [list op {*}[power_figure]]
    return [deck "* amplifier supply bench for $kit, written by blocks/tia/build.tcl" $lines $control]
}

# dc: output level with no input current, for the mismatch samples
proc tia::dc_bench {kit schematic} {
    set control [list op "let level = v(out) * 1000" "echo vout_mv = \$&level"]
    return [deck "* amplifier dc bench for $kit, written by blocks/tia/build.tcl" [front $schematic] $control]
}

# step: a 10 uA step into IN from a DC level, and settle_ns, the time after
# the step until OUT stays within 5 % of the step's size of its final value,
# which an operating point at the stepped level gives. An output still
# outside the band at the end of the run prints unsettled = 1 in its place.
proc tia::step_bench {kit schematic {level 0} {wiring 0}} {
    set lines [front $schematic $wiring]
    lappend lines [step_source]
    return [deck "* amplifier step bench for $kit, [format %g [expr {$level * 1e6}]] uA, written by blocks/tia/benches.tcl" \
        $lines [step_control $level]]
}

# The settling of a step run in ns, Inf where it printed unsettled; a run
# that printed neither fails
proc tia::settle_ns {step} {
    if {[dict exists $step unsettled]} {
        return Inf
    }
    if {![dict exists $step settle_ns]} {
        error "tia: the step run printed no settling"
    }
    return [lindex [dict get $step settle_ns] 0]
}

# The step's source into IN: 10 uA at 1 ns, zero at the operating point
proc tia::step_source {} {
    return "Istep 0 in dc 0 pulse(0 10u 1n 10p 10p 1 2)"
}

# The step's control lines, for a bench whose DC source into IN is Iph
proc tia::step_control {level} {
    set stepped [format %g [expr {$level + 10e-6}]]
    return [list \
        "alter Iph dc = [format %g $level]" op "let level_before = v(out)" "set before = \"\$&level_before\"" \
        "alter Iph dc = $stepped" op "let level_after = v(out)" "set after = \"\$&level_after\"" \
        "alter Iph dc = [format %g $level]" \
        "tran 10p 20n" \
        "let v_before = \$before" "let v_after = \$after" \
        "let step_mv = 1000 * abs(v_after - v_before)" "echo step_mv = \$&step_mv" \
        "let outside = abs(v(out) - v_after) / abs(v_after - v_before) - 0.05" \
        "meas tran outside_end find outside at=20n" \
        "if outside_end > 0" \
        "echo unsettled = 1" \
        "else" \
        "meas tran entered when outside=0 cross=last" \
        "let settle = (entered - 1e-9) * 1e9" \
        "echo settle_ns = \$&settle" \
        "end"]
}

# power-up: every node at zero (uic), VDD ramped from zero in ramp, and M1's
# current at the end of the run against its operating-point value
proc tia::powerup_bench {kit schematic ramp} {
    variable probes
    variable ramps
    if {![dict exists $ramps $ramp]} {
        error "tia: unknown supply ramp '$ramp', the ramps are [join [dict keys $ramps] {, }]"
    }
    lassign [dict get $ramps $ramp] rise after
    set stop [expr {$rise + $after}]
    set probe [dict get $probes $kit]
    set path [format [dict get $probe device] [finger $schematic input a] n]
    set current "$path\[[dict get $probe id]\]"
    set count [dict get [fingers $schematic] M1]
    set lines [list "Vdd vdd 0 dc {vdd} pwl(0 0 [format %g $rise] {vdd})" "Iph 0 in dc 0" "Cpd in 0 200f" \
        "Cload out 0 100f" "Xdut in out vdd 0 tia"]
    set control [list "save $current" op "let i_op = abs($current) * $count" "echo i_op = \$&i_op" \
        "tran [format %g [expr {$stop / 2000}]] [format %g $stop] uic" \
        "let last = length(time) - 1" "let i_end = abs($current\[last\]) * $count" "echo i_end = \$&i_end" \
        "let t_end = time\[last\]" "echo t_end = \$&t_end" "echo t_stop = [format %g $stop]"]
    return [deck "* amplifier power-up bench for $kit, VDD ramped in [format %g $rise] s, written by blocks/tia/benches.tcl" $lines $control]
}

# The verdict of a power-up run: M1 conducts at its operating point, the run
# reached its end, and M1's current there lies within 5 % of the operating
# point. Returns the deviation as a fraction; anything else is an error.
proc tia::powerup_verdict {figures} {
    foreach name {i_op i_end t_end t_stop} {
        if {![dict exists $figures $name]} {
            error "power-up: the run printed no $name"
        }
        set value [lindex [dict get $figures $name] end]
        if {![string is double -strict $value]} {
            error "power-up: $name is not a number: '$value'"
        }
        set $name $value
    }
    if {$i_op < 1e-6} {
        error [format "power-up: M1 carries %.3g A at the operating point, the block is not biased" $i_op]
    }
    if {$t_end < $t_stop * (1 - 1e-6)} {
        error [format "power-up: the run stopped at %.4g s of %.4g s" $t_end $t_stop]
    }
    set deviation [expr {$i_end / $i_op - 1}]
    if {abs($deviation) > 0.05} {
        error [format "power-up: M1 carries %.4g A at the end against %.4g A at the operating point (%+.1f %%)" \
            $i_end $i_op [expr {100 * $deviation}]]
    }
    return $deviation
}

# Finger counts of each device of the block, copies included
proc tia::fingers {schematic} {
    set counts {}
    foreach {part reference output} {input M1 M2 middle M3 M4 output M5 M6 bias Mr Mb} {
        set count {0 0}
        foreach entry [dict get $schematic placement] {
            lassign $entry instance primitive params
            if {[string trimright $instance 0123456789] eq $part} {
                lassign [split [dict get $params ratio] :] a b
                lset count 0 [expr {[lindex $count 0] + $a}]
                lset count 1 [expr {[lindex $count 1] + $b}]
            }
        }
        dict set counts $reference [lindex $count 0]
        dict set counts $output [lindex $count 1]
    }
    set load 0
    foreach entry [dict get $schematic placement] {
        lassign $entry instance primitive params
        if {[string trimright $instance 0123456789] eq "load"} {
            incr load [dict get $params fingers]
        }
    }
    dict set counts M7 $load
    return $counts
}

# The worst of a set of results: results is a dict of case and figures, and
# better is high or low. Returns {case value}. A case without the figure or
# with one that is no number (NaN included) fails, and so does an empty set.
proc tia::worst {results figure worse} {
    if {$worse ni {high low}} {
        error "tia: worse must be high or low, got '$worse'"
    }
    if {[catch {dict size $results}] || [dict size $results] == 0} {
        error "tia: no results to pick the worst $figure from"
    }
    set found {}
    dict for {case figures} $results {
        if {[catch {dict get $figures $figure} value]} {
            error "tia: $case has no $figure"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "tia: $figure of $case is not a number: '$value'"
        }
        if {$found eq "" || ($worse eq "high" ? $value > [lindex $found 1] : $value < [lindex $found 1])} {
            set found [list $case $value]
        }
    }
    return $found
}

# The extracted capacitance on the gate of the load cell drawn alone, in F:
# every capacitor of the cell's extracted netlist with one end on the net
# that the gates of its PMOS devices share
proc tia::gate_capacitance {text cell} {
    set inside 0
    set gate ""
    set total 0.0
    set lines {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {[regexp "^\\.subckt $cell\\M" $line]} {
            set inside 1
            continue
        }
        if {$inside && [string match .ends* $line]} {
            break
        }
        if {$inside} {
            lappend lines $line
        }
    }
    foreach line $lines {
        if {[regexp {^X\S+ \S+ (\S+) \S+ \S+ (\S+)} $line -> net model] && [regexp {pfet|pmos} $model]} {
            if {$gate ne "" && $net ne $gate} {
                error "tia: the PMOS gates of $cell sit on two nets, $gate and $net"
            }
            set gate $net
        }
    }
    if {$gate eq ""} {
        error "tia: the extracted $cell has no PMOS gate"
    }
    foreach line $lines {
        if {![regexp {^C\S+ (\S+) (\S+) (\S+)$} $line -> a b value]} {
            continue
        }
        if {$a ne $gate && $b ne $gate} {
            continue
        }
        if {![regexp {^([0-9.eE+-]+)([fp]?)$} $value -> number unit] || ![string is double -strict $number]} {
            error "tia: garbled capacitance '$line'"
        }
        set total [expr {$total + $number * ($unit eq "f" ? 1e-15 : $unit eq "p" ? 1e-12 : 1.0)}]
    }
    return $total
}

# Extract the load cell of a schematic alone in Magic and return its gate capacitance
proc tia::extract_gate {schematic folder} {
    set cell ""
    dict for {instance entry} [dict get $schematic cells] {
        if {[string match inductor_* [dict get $entry name]]} {
            set cell [dict get $entry name]
        }
    }
    if {$cell eq ""} {
        error "tia: the schematic has no load cell"
    }
    file mkdir $folder
    set here [pwd]
    cd $folder
    load $cell
    select top cell
    extract style ngspice()
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $cell.spice
    cd $here
    set path [file join $folder $cell.spice]
    if {![file readable $path]} {
        error "tia: the extraction of $cell wrote no netlist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [tia::gate_capacitance $text $cell]
}
