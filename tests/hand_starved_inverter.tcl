# Delay of the mid inverter from C V / I against the delay bench, and the bench's rows
# Sourced by tests/hand.tcl, which provides kit, build, runs, bench_deck, run_bench and agrees
source [file join $root scripts delay_bench.tcl]

# The test cells of the delay bench, in the order of their figures
proc inverter_cells {} {
    return [deck_cells [bench_deck starved_inverter]]
}

# The bench's delay of one cell
proc inverter_delay {figures cell} {
    set cells [inverter_cells]
    if {![dict exists $figures delay_ps]} {
        error "inverter_delay: the bench printed no delay_ps"
    }
    set values [dict get $figures delay_ps]
    set index [lsearch -exact $cells $cell]
    if {$index < 0 || [llength $values] != [llength $cells]} {
        error "inverter_delay: [llength $values] delays for the cells [join $cells {, }]"
    }
    return [lindex $values $index]
}

# Width and length of the NMOS limiter, from the cell's schematic
proc limiter_size {cell} {
    global build
    set channel [open [file join $build spice $cell.spice]]
    set text [read $channel]
    close $channel
    if {![regexp -line {^Xn_limiter .* w=([0-9.]+)u? l=([0-9.]+)u?} $text -> w l]} {
        error "limiter_size: no NMOS limiter in $cell"
    }
    return [list $w $l]
}

# Capacitance at the measured stage's output in fF, with the chain's input
# at level. The output is held at the rail where it rests, so no current
# flows, and C is the imaginary part of its admittance at 1 MHz.
proc output_capacitance {cell level} {
    global build runs kit
    set bias {}
    set lines [split [bench_deck starved_inverter] \n]
    foreach line $lines {
        if {[lindex $line end] eq $cell} {
            regexp {vbn\d+} $line vbn
            regexp {vbp\d+} $line vbp
            break
        }
    }
    foreach line $lines {
        if {[lindex $line end] ne $cell && ([lsearch -exact $line $vbn] >= 0 || [lsearch -exact $line $vbp] >= 0)} {
            lappend bias $line
        }
    }
    set deck [list "* output capacitance of $cell" "Vdd vdd 0 {vdd}" {*}$bias \
        "Vin in 0 $level" \
        "X1 in a $vbn $vbp vdd 0 $cell" \
        "X2 a b $vbn $vbp vdd 0 $cell" \
        "X3 b load $vbn $vbp vdd 0 $cell" \
        "Vhold b 0 $level ac 1" \
        ".control" "ac lin 1 1meg 1meg" \
        "let cap = -imag(i(vhold)) / (2 * pi * 1e6) * 1e15" \
        "echo cap_ff = \$&cap" ".endc" ".end"]
    set name [expr {$level eq "0" ? "low" : "high"}]
    set figures [ngspice::run $kit [file join $runs inverter_cap_$name] [join $deck \n] \
        [list [file join $build spice $cell.spice]]]
    return [dict get $figures cap_ff]
}

# We take the mean of the two rails as the switched capacitance, and the
# nominal control current as the current that moves it through VDD/2. At the
# rails the load's switches see a channel tied low, while mid-swing their
# channels sit on current-limited nodes that follow the gate, so the bench
# runs up to about a quarter faster than this estimate.
proc hand_delay {cell} {
    global kit
    set vdd [dict get $ngspice::vdd $kit]
    lassign [limiter_size $cell] w l
    set current [expr {4e-6 * $w / $l}]
    set cap [expr {([output_capacitance $cell 0] + [output_capacitance $cell "{vdd}"]) / 2 * 1e-15}]
    return [expr {$cap * $vdd / 2 / $current * 1e12}]
}

set inverter_cell tc_inverter_mid
if {[catch {run_bench starved_inverter} inverter_figures]} {
    harness::fail hand_inverter_bench_run $inverter_figures
    set inverter_figures {}
}
if {[catch {inverter_delay $inverter_figures $inverter_cell} inverter_bench]} {
    harness::fail hand_inverter_bench $inverter_bench
    set inverter_bench ""
}
if {[catch {hand_delay $inverter_cell} inverter_hand]} {
    harness::fail hand_inverter_capacitance $inverter_hand
    set inverter_hand ""
}
check hand_inverter_delay {agrees $inverter_bench $inverter_hand 0.35} 1
check hand_inverter_delay_doubled {agrees $inverter_bench [expr {2 * $inverter_hand}] 0.35} 0

# the half period of each input of the bench, in ns
set windows {}
foreach line [split [bench_deck starved_inverter] \n] {
    if {[regexp {^V\S+ (in\S*) 0 pulse\(0 \{vdd\} 1n 100p 100p ([0-9]+)n ([0-9]+)n\)$} $line -> node window period]} {
        dict set windows $node $window
    }
}
check inverter_bench_windows_read {dict keys $windows} {in in_slow}
check inverter_bench_fast_window {dict get $windows in} 100

# every row of the bench, of any count, gets a delay between its driver
# and its load
foreach cell [inverter_cells] {
    if {![regexp {^X\d+a (.*) vbn\d+ vbp\d+ vdd 0 } [lsearch -inline -regexp [split [bench_deck starved_inverter] \n] "^X\\d+a .* $cell\$"] -> nodes]} {
        harness::fail inverter_bench_${cell}_chain "no driving instance of $cell in the bench"
        continue
    }
    check inverter_bench_${cell}_chain {list [expr {[lindex $nodes 0] in [dict keys $windows]}] [expr {[llength $nodes] % 2}]} {1 0}
    check inverter_bench_${cell}_delay {
        set delay [inverter_delay $inverter_figures $cell]
        expr {$delay > 1 && $delay < 1e5}
    } 1

    # The input holds each level long enough for the cell: at tt the edge
    # reaches the measured output within two thirds of its window
    set stages [expr {[llength $nodes] / 2 + 1}]
    check inverter_bench_${cell}_window {
        expr {1.5 * $stages * [inverter_delay $inverter_figures $cell] <= 1000 * [dict get $windows [lindex $nodes 0]]}
    } 1
}
check inverter_bench_every_cell {figure_count $inverter_figures delay_ps} [llength [inverter_cells]]
check inverter_bench_rows {lsort -integer -unique [lmap cell [inverter_cells] {
    expr {[regexp {^tc_inverter_row(\d)} $cell -> count] ? $count : [continue]}}]} {3 5 8}

# The window by hand. With a capacitance of 1 F/m2, wn = wp = l = 1 um and
# 4 uA, a lone inverter's stage takes 250 ns per volt of supply, so three
# times its two stages pass the 100 ns floor above 1/15 V. The slow SKY130 row
# of eight: Cox = 3.9 e0 / 4.148 nm = 8.325 mF/m2, a stage
# 8.325e-3 * 2.25 * 1.375e-12 * 0.9 / 1.309 uA = 17.71 ns, and 3 * 9 stages
# give 478.1 ns.
set unit_oxide [expr {3.9 * 8.854e-12}]
set lone {wn 1 wp 1 l 1}
check delay_window_floor {delay_window [list a $lone] 0.0666 $unit_oxide} 100
check delay_window_past_floor {delay_window [list a $lone] 0.0667 $unit_oxide} 101
set slow {wn 0.45 wp 1.8 l 1.375 count 8}
check delay_window_slow_row {delay_window [list a $slow] 1.8 4.148e-9} 479
check delay_window_slow_first {delay_window [list a $slow b $lone] 1.8 4.148e-9} 479
check delay_window_slow_last {delay_window [list b $lone a $slow] 1.8 4.148e-9} 479
refuses delay_window_missing_size {delay_window {a {wn 1 l 1}} 1.8 4.148e-9} "delay_window: cell a has no size wp*"
refuses delay_window_garbled_size {delay_window {a {wn x wp 1 l 1}} 1.8 4.148e-9} "delay_window: cell a has no size wn*"
refuses delay_window_no_oxide {delay_window [list a $lone] 1.8 ""} "delay_window: supply*must be positive numbers"
refuses delay_window_zero_supply {delay_window [list a $lone] 0 4.148e-9} "delay_window: supply*must be positive numbers"

# A row deck wired as a pair, as the bench once wrote every row, is refused
# by ngspice, and the run must fail rather than print fewer delays
proc pair_wired {deck} {
    set lines {}
    foreach line [split $deck \n] {
        if {[regexp {^(X\d+)([ab]) (\S+) .* (vbn\d+ vbp\d+ vdd 0 tc_inverter_row[35]\S*)$} $line -> index copy input tail]} {
            set line "$index$copy $input ${index}_x ${index}_x ${index}_y $tail"
        }
        lappend lines $line
    }
    return [join $lines \n]
}
set pair_deck [pair_wired [bench_deck starved_inverter]]
check inverter_pair_wired_case_changed {expr {$pair_deck ne [bench_deck starved_inverter]}} 1
refuses inverter_pair_wired_refused {
    set cells [lmap cell [deck_cells $pair_deck] {file join $build spice $cell.spice}]
    ngspice::run $kit [file join $runs inverter_pair_wired] $pair_deck $cells
} "ngspice: the run*"

# The slow rows with the 100 ns window that every cell once had answer after
# the end of the transient, and the run must fail rather than print fewer
# delays
proc short_window {deck} {
    set lines {}
    foreach line [split $deck \n] {
        regsub {^(Vslow in_slow 0 pulse\(0 \{vdd\} 1n 100p 100p) [0-9]+n [0-9]+n\)$} $line {\1 100n 200n)} line
        regsub {^tran 20p [0-9]+n 0 [0-9.]+p$} $line {tran 20p 200n 0 20p} line
        lappend lines $line
    }
    return [join $lines \n]
}
set short_deck [short_window [bench_deck starved_inverter]]
check inverter_short_window_case_changed {regexp -all -line {^tran 20p 200n 0 20p$} $short_deck} 2
refuses inverter_short_window_refused {
    set cells [lmap cell [deck_cells $short_deck] {file join $build spice $cell.spice}]
    ngspice::run $kit [file join $runs inverter_short_window] $short_deck $cells
} "ngspice: the run*out of interval*"

# a garbled or missing figure fails the comparison
set garbled [lrepeat [llength [inverter_cells]] 1]
lset garbled [lsearch -exact [inverter_cells] $inverter_cell] x
refuses hand_inverter_garbled {agrees [inverter_delay [list delay_ps $garbled] $inverter_cell] 1500 0.35} "agrees: cannot compare*"
refuses hand_inverter_missing {inverter_delay {ratio_error_pct {1 2}} $inverter_cell} "*printed no delay_ps"
refuses hand_inverter_short {inverter_delay {delay_ps {1 2}} $inverter_cell} "*2 delays for the cells*"
refuses hand_inverter_empty {agrees "" 1500 0.35} "agrees: cannot compare*"
refuses hand_inverter_not_a_number {ngspice::figures "delay_ps = garbled"} "*not a number*"
