# Delay bench of the inverter test cells, sourced by scripts/build.tcl

# One deck for all inverter test cells. Each cell's limiters mirror 4 uA per
# square of the NMOS limiter from a diode of the limiter's size on each side,
# and a chain of three copies puts the measured stage between a driver that
# shapes the edge and a load. A row of any count is chained through all its
# inverters, and two copies of it give the chain, so the measured stage is
# the first inverter of the second copy, loaded by its neighbour.
#
# Cells that settle within 100 ns are measured in a first transient of 200 ns
# with a 20 ps step. Slower cells take their own input, whose window holds
# the slowest of them, and are measured in a second transient of 10000 steps
# over two windows, because a 20 ps step over a microsecond takes minutes.
# The delays are printed in the order of the cells.
proc inverter_bench {kit inverters} {
    set format [dict get $elan::kit mos_format]
    set vdd [dict get $elan::kit vdd]
    set oxide [dict get $elan::kit gate_oxide]
    set slow {}
    foreach {cell params} $inverters {
        if {[delay_window [list $cell $params] $vdd $oxide] > 100} {
            lappend slow $cell $params
        }
    }
    set lines [list "* starved inverter delay bench for $kit, written by scripts/build.tcl" \
        "Vdd vdd 0 {vdd}" \
        "Vin in 0 pulse(0 {vdd} 1n 100p 100p 100n 200n)"]
    if {$slow ne ""} {
        set window [delay_window $slow $vdd $oxide]
        lappend lines "Vslow in_slow 0 pulse(0 {vdd} 1n 100p 100p ${window}n [expr {2 * $window}]n)"
    }
    set runs {fast {} slow {}}
    set index 0
    foreach {cell params} $inverters {
        incr index
        dict with params {}
        set current [format %.4g [expr {4e-6 * $wn / $l}]]
        lappend lines "Ibn$index vdd vbn$index $current" \
            [format $format dn$index vbn$index vbn$index 0 0 [elan::device n model] [format %g $wn] [format %g $l]] \
            "Ibp$index vbp$index 0 $current" \
            [format $format dp$index vbp$index vbp$index vdd vdd [elan::device p model] [format %g $wp] [format %g $l]]
        set bias "vbn$index vbp$index vdd 0 $cell"
        set run [expr {[dict exists $slow $cell] ? "slow" : "fast"}]
        set input [expr {$run eq "slow" ? "in_slow" : "in"}]
        if {[dict exists $params count]} {
            lappend lines "X${index}a [row_chain $input a$index first$index $count] $bias" \
                "X${index}b [row_chain a$index load$index b$index $count] $bias"
        } else {
            lappend lines "X${index}a $input a$index $bias" \
                "X${index}b a$index b$index $bias" \
                "X${index}c b$index load$index $bias"
        }
        dict lappend runs $run \
            "meas tran fall$index trig v(a$index) val=\$&half rise=1 targ v(b$index) val=\$&half fall=1" \
            "meas tran rise$index trig v(a$index) val=\$&half fall=1 targ v(b$index) val=\$&half rise=1" \
            "let delay$index = (fall$index + rise$index) / 2 * 1e12" \
            "set delay$index = \"\$&delay$index\""
    }
    lappend lines ".control" "tran 20p 200n 0 20p" "let half = v(vdd)\[0\] / 2" {*}[dict get $runs fast]
    if {$slow ne ""} {
        set step [format %g [expr {2.0 * $window / 10000 * 1000}]]
        lappend lines "tran 20p [expr {2 * $window}]n 0 ${step}p" "let half = v(vdd)\[0\] / 2" {*}[dict get $runs slow]
    }
    for {set number 1} {$number <= $index} {incr number} {
        lappend lines "echo delay_ps = \$delay$number"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# The IN and OUT nodes of a row of count inverters chained from input to
# output, in the row's port order IN1 OUT1 IN2 OUT2 ... The first stage
# drives the node first, and the others inner nodes named after it.
proc row_chain {input output first count} {
    set nodes [list $input $first]
    for {set stage 2} {$stage <= $count} {incr stage} {
        set next [expr {$stage == $count ? $output : "${first}_$stage"}]
        lappend nodes [lindex $nodes end] $next
    }
    return [join $nodes]
}

# Half period in ns of an input that holds every cell given, long enough for
# each cell's edge to reach its measured stage before the input turns. A stage moves the
# gate capacitance of the next stage through VDD/2 with the limiter current,
# which takes Cox (wn + wp) l VDD / 2 / (4 uA wn / l), and a row of count
# inverters puts count + 1 stages between the input and the measured output
# (a lone inverter two). The window holds three times the slowest cell's sum,
# and never less than 100 ns. The oxide is the kit's thinnest gate oxide in m.
proc delay_window {inverters vdd oxide} {
    if {![string is double -strict $vdd] || ![string is double -strict $oxide] || $vdd <= 0 || $oxide <= 0} {
        error "delay_window: supply '$vdd' V and gate oxide '$oxide' m must be positive numbers"
    }
    set cox [expr {3.9 * 8.854e-12 / $oxide}]
    set slowest 0.0
    foreach {cell params} $inverters {
        foreach key {wn wp l} {
            if {![dict exists $params $key] || ![string is double -strict [dict get $params $key]]
                || [dict get $params $key] <= 0} {
                error "delay_window: cell $cell has no size $key in um"
            }
        }
        dict with params {}
        set stages [expr {[dict exists $params count] ? $count + 1 : 2}]
        set current [expr {4e-6 * $wn / $l}]
        set stage [expr {$cox * ($wn + $wp) * $l * 1e-12 * $vdd / 2 / $current}]
        set slowest [expr {max($slowest, $stages * $stage * 1e9)}]
    }
    return [expr {max(100, int(ceil(3 * $slowest)))}]
}
