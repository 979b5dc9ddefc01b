# Benches of the amplifier: ac, noise, supply and dc decks

namespace eval tia {
    # wiring allowance of the schematic design targets, in F
    variable allowance {in 30e-15 other 10e-15}
}

# Supply, photodiode and load around the block. With allowance set, the
# design targets' wiring capacitance is added at IN, OUT and every inner
# net, which the bench reaches through the block's net names.
proc tia::front {schematic {wiring 0} {dut dut}} {
    variable allowance
    set lines [list "Vdd vdd 0 {vdd}" \
        "Iph 0 in dc 0 ac 1" \
        "Cpd in 0 200f" \
        "Cload out 0 100f" \
        "X$dut in out vdd 0 tia"]
    if {$wiring} {
        set other [dict get $allowance other]
        lappend lines "Cwire_in in 0 [dict get $allowance in]" "Cwire_out out 0 $other"
        foreach net {n2 n4 nb} {
            lappend lines "Cwire_$net x$dut.$net 0 $other"
        }
        dict for {instance cell} [dict get $schematic cells] {
            if {[string match inductor_* [dict get $cell name]]} {
                lappend lines "Cwire_$instance x$dut.x$instance.g 0 $other"
            }
        }
    }
    return $lines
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
# 2.5 MHz a step, and ends on the band edge.
proc tia::noise_average {source {output out} {summary ""}} {
    set band [dict get $elan::kit band]
    set points [expr {round(($band - 1e6) / 2.5e6) + 1}]
    set band [format %g $band]
    return [list \
        [string trimright "noise v($output) $source lin $points 1e6 $band $summary"] \
        "setplot noise2" \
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
