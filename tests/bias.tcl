# Tests of the input bias: the reference's parts, the power-up bench, the
# step bench, the wiring cases, the crossings' worst-case picking and the
# hand calculation of the references held to a simulation, on one kit
# Run as: KIT=sky130 TEST_RESULT=file magic -dnull -noconsole -norcfile tests/bias.tcl

set crossings_library_only 1
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root blocks tia crossings.tcl]
source [file join $root blocks tia reference_hand.tcl]
source [file join $root tests harness.tcl]

set kit $env(KIT)
set outfile $env(TEST_RESULT)
set runs [file join $root build $kit tests_bias]
file delete -force $runs
file mkdir $runs
elan::use_kit $kit
set sizes [read_sizes $kit]
set plan [dict get $sizing::plans $kit]

proc agrees {measured expected tolerance} {
    if {![string is double -strict $measured] || ![string is double -strict $expected] || $expected == 0} {
        error "agrees: cannot compare '$measured' with '$expected'"
    }
    return [expr {abs(double($measured) / $expected - 1) <= $tolerance}]
}

# the reference that a set of sizes carries

check reference_committed {tia::reference_of $sizes} [dict get $plan kept]
check reference_vgs_r {tia::reference_of [sizing::plan_sizes $plan vgs_r]} vgs_r
check reference_mirror_rb {tia::reference_of [sizing::plan_sizes $plan mirror_rb]} mirror_rb
refuses reference_startup_missing {tia::reference_of [dict remove [sizing::plan_sizes $plan vgs_r] startup]} \
    "tia: the parts bias, drive, loop, reference, sense make no reference*"
refuses reference_mixed {tia::reference_of [dict merge [sizing::plan_sizes $plan mirror_rb] {sense {wn 1 wp 1 l 1}}]} \
    "tia: the parts bias, reference, sense make no reference*"
refuses reference_garbled {tia::reference_of "input \{w"} "tia: sizes must be a dict*"
refuses plan_unknown_reference {sizing::plan_sizes $plan nokit_reference} "sizing: the plan has no reference 'nokit_reference'"
set vgs_placement [tia::placement [sizing::plan_sizes $plan vgs_r]]
check vgs_r_parts {lmap entry $vgs_placement {expr {[lindex $entry 1] ni {mirror active_inductor polyres starved_inverter} ? [continue] :
    [string trimright [lindex $entry 0] 0123456789] in {input middle output load feedback} ? [continue] : [lindex $entry 0]}}} \
    {bias1 loop1 sense1 drive1 reference1 startup1}
set vgs_schematic [tia::schematic [sizing::plan_sizes $plan vgs_r]]
check vgs_r_inner_nets {lsort [tia::inner_nets $vgs_schematic]} {n2 n4 nb nx ny}
check vgs_r_strips {lsort [lmap strip [tia::strips $vgs_schematic xdut] {list [lindex $strip 0] [lindex $strip 1]}]} \
    [lsort [list {feedback1 {out in}} {reference1 {xdut.nx 0}} {startup1 {vdd xdut.ny}} \
        [list load1 [list xdut.xload1.g out]] {*}[expr {[dict exists $sizes load copies] && [dict get $sizes load copies] > 1 ? [list [list load2 [list xdut.xload2.g out]]] : {}}]]]

# wiring cases

set schematic [tia::schematic $sizes]
check wiring_full_is_allowance {tia::front $schematic [tia::wiring_case full]} [tia::front $schematic 1]
check wiring_bare_is_none {tia::front $schematic [tia::wiring_case bare]} [tia::front $schematic 0]
check wiring_routed_gate {lsearch -all -inline -glob [tia::front $schematic [tia::wiring_case routed 2e-15]] "Cwire_load1 *"} \
    [list "Cwire_load1 xdut.xload1.g 0 2e-15"]
check wiring_gates_no_routed {lsearch -all -inline -glob [tia::front $schematic [tia::wiring_case gates]] "Cwire_in *"} {}
refuses wiring_unknown {tia::wiring_case half} "tia: unknown wiring case 'half'*"
refuses wiring_routed_without_gate {tia::wiring_case routed} "tia: the wiring case routed needs*"
refuses wiring_routed_gate_past_allowance {tia::wiring_case routed 10.01e-15} "tia: the wiring case routed needs*"
refuses wiring_garbled {tia::front $schematic {routed}} "tia: wiring must be 0, 1 or a wiring case*"

# the power-up verdict

check powerup_inside {format %.3f [tia::powerup_verdict {i_op 1e-4 i_end 1.0499e-4 t_end 1.01e-6 t_stop 1.01e-6}]} 0.050
check powerup_inside_low {format %.3f [tia::powerup_verdict {i_op 1e-4 i_end 0.9501e-4 t_end 1.01e-6 t_stop 1.01e-6}]} -0.050
refuses powerup_past_high {tia::powerup_verdict {i_op 1e-4 i_end 1.0501e-4 t_end 1.01e-6 t_stop 1.01e-6}} "power-up: M1 carries * (+5.0 %)"
refuses powerup_past_low {tia::powerup_verdict {i_op 1e-4 i_end 0.9499e-4 t_end 1.01e-6 t_stop 1.01e-6}} "power-up: M1 carries * (-5.0 %)"
refuses powerup_stuck_at_zero {tia::powerup_verdict {i_op 1.5e-4 i_end 1e-12 t_end 1.01e-6 t_stop 1.01e-6}} "power-up: M1 carries * (-100.0 %)"
refuses powerup_not_biased {tia::powerup_verdict {i_op 1e-12 i_end 1e-12 t_end 1.01e-6 t_stop 1.01e-6}} "power-up: M1 carries * at the operating point, the block is not biased"
refuses powerup_short_run {tia::powerup_verdict {i_op 1e-4 i_end 1e-4 t_end 0.5e-6 t_stop 1.01e-6}} "power-up: the run stopped at *"
refuses powerup_missing {tia::powerup_verdict {i_op 1e-4 t_end 1.01e-6 t_stop 1.01e-6}} "power-up: the run printed no i_end"
refuses powerup_garbled {tia::powerup_verdict {i_op 1e-4 i_end 1.0.0 t_end 1.01e-6 t_stop 1.01e-6}} "power-up: i_end is not a number*"
refuses powerup_unknown_ramp {tia::powerup_bench $kit $schematic medium} "tia: unknown supply ramp 'medium'*"
refuses powerup_garbled_run {tia::powerup_verdict [ngspice::figures "i_op = 1e-4\ni_end = \nt_end = 1e-6"]} "ngspice: figure i_end is not a number*"
refuses powerup_empty_run {tia::powerup_verdict [ngspice::figures "Circuit: power-up"]} "ngspice: the run printed no figure"

# The power-up bench on the committed design at every locked corner, both ramps
set netlist [file join $runs tia.spice]
ngspice::write $netlist "* bias tests netlist\n[dict get $schematic spice]"
foreach case [crossings::locked] {
    foreach ramp [dict keys $tia::ramps] {
        set name [dict get $case name]
        check powerup_${name}_$ramp {expr {abs([tia::powerup_verdict [crossings::bench $kit [file join $runs powerup $name $ramp] \
            [tia::powerup_bench $kit $schematic $ramp] $netlist $case]]) <= 0.05}} 1
    }
}

# The kept references have no state without current, so no start-up path
# to plant out. The Vgs/R candidate that the crossing pages run has one:
# with it the power-up bench passes at tt, and a copy of the block script
# with the deliberate test bug tests/faults/startup_removed.patch must fail it.
set candidate [sizing::plan_sizes $plan [dict get $crossings::designs $kit candidate]]
set candidate_schematic [tia::schematic $candidate]
set candidate_netlist [file join $runs candidate.spice]
ngspice::write $candidate_netlist "* candidate netlist\n[dict get $candidate_schematic spice]"
set tt_case [lindex [crossings::locked] 0]
check powerup_candidate_tt {lindex [crossings::powerup $kit $candidate_schematic $candidate_netlist $tt_case [file join $runs candidate_powerup]] 0} passed
set copy [file join $runs patched]
file mkdir [file join $copy blocks tia]
file copy -force [file join $root blocks tia tia.tcl] [file join $copy blocks tia tia.tcl]
if {[catch {exec patch -p1 -d $copy -i [file join $root tests faults startup_removed.patch]} message]} {
    harness::fail powerup_startup_removed "the patch did not apply: $message"
} else {
    source [file join $copy blocks tia tia.tcl]
    set removed_schematic [tia::schematic $candidate]
    set removed_netlist [file join $runs removed.spice]
    ngspice::write $removed_netlist "* candidate netlist without its start-up path\n[dict get $removed_schematic spice]"
    check powerup_startup_removed {lindex [crossings::powerup $kit $removed_schematic $removed_netlist $tt_case [file join $runs removed_powerup]] 0} failed
    source [file join $root blocks tia tia.tcl]
}

# The step bench on a lone RC of 1 kOhm and 1 pF, which settles within 5 %
# in ln(20) RC = 3.00 ns; and on an RC of 10 ns, which does not settle in
# the 19 ns after its step
foreach {name resistor capacitor} {rc_1ns 1k 1p rc_10ns 10k 1p} {
    set deck [tia::deck "* step of a lone RC" [list "Iph 0 out dc 0" [tia::step_source] "R1 out 0 $resistor" "C1 out 0 $capacitor" \
        "Rin in out 1m"] [tia::step_control 0]]
    dict set steps $name [ngspice::run $kit [file join $runs step_$name] $deck {}]
}
check step_rc_hand {agrees [lindex [dict get $steps rc_1ns settle_ns] 0] [expr {log(20.0)}] 0.02} 1
check step_rc_doubled_fails {agrees [lindex [dict get $steps rc_1ns settle_ns] 0] [expr {2 * log(20.0)}] 0.02} 0
check step_rc_size {agrees [lindex [dict get $steps rc_1ns step_mv] 0] 10.0 0.001} 1
check step_slow_unsettled {list [dict exists $steps rc_10ns unsettled] [dict exists $steps rc_10ns settle_ns]} {1 0}

# picking the worst

check worst_low_first {tia::worst {a {x 1.0} b {x 2.0}} x low} {a 1.0}
check worst_low_second {tia::worst {a {x 2.0} b {x 1.0}} x low} {b 1.0}
check worst_high_first {tia::worst {a {x 2.0} b {x 1.0}} x high} {a 2.0}
check worst_high_second {tia::worst {a {x 1.0} b {x 2.0}} x high} {b 2.0}
check settle_unsettled {tia::settle_ns {unsettled 1.0}} Inf
check settle_value {tia::settle_ns {step_mv 10.0 settle_ns {0.7}}} 0.7
refuses settle_missing {tia::settle_ns {step_mv 10.0}} "tia: the step run printed no settling"
check worst_unsettled {tia::worst {a {x 2.0} b {x Inf}} x high} {b Inf}
refuses worst_missing {tia::worst {a {x 1.0} b {y 2.0}} x low} "tia: b has no x"
refuses worst_garbled {tia::worst {a {x 1.0} b {x 2..0}} x low} "tia: x of b is not a number*"
refuses worst_nan {tia::worst {a {x 1.0} b {x -NAN}} x low} "tia: x of b is not a number*"
refuses worst_nan_high {tia::worst {a {x NaN} b {x 2.0}} x high} "tia: x of a is not a number*"
refuses worst_empty {tia::worst {} x low} "tia: no results*"
refuses worst_garbled_set {tia::worst "a \{x" x low} "tia: no results*"
refuses worst_sense {tia::worst {a {x 1.0}} x middle} "tia: worse must be high or low*"

set one {zt_dbohm 50 bw_ghz 2 peaking_db 1 in_avg_pa_rthz 20 power_mw 2 settle_ns 1 i_M1 1e-4 gm_M1 1e-3 i_Mb 1e-4}
set other {zt_dbohm 49 bw_ghz 2.5 peaking_db 0.5 in_avg_pa_rthz 25 power_mw 1.5 settle_ns Inf i_M1 1e-4 gm_M1 1e-3 i_Mb 1e-4}
set result [dict create case {name x} full $one bare $other routed $one gates $one]
set combined [crossings::combine $result]
check combine_lowest {list [dict get $combined zt_dbohm] [dict get $combined zt_dbohm_wiring]} {49 bare}
check combine_highest {list [dict get $combined in_avg_pa_rthz] [dict get $combined settle_ns]} {25 Inf}
check combine_bandwidth {list [dict get $combined bw_ghz] [dict get $combined bw_ghz_wiring]} {2 full}
check combine_failed {crossings::combine [dict replace $result gates {failed {ngspice: the run failed}}]} {failed {gates wiring: ngspice: the run failed}}
refuses combine_missing_wiring {crossings::combine [dict remove $result routed]} "crossings: x has no run in the wiring case routed"

check cases_count {llength [crossings::cases]} 39
check cases_unique {llength [lsort -unique [lmap case [crossings::cases] {dict get $case name}]]} 39
check locked_count {llength [crossings::locked]} 7
check limits_bandwidth {dict get [sizing::limits $kit] bandwidth} [list min [expr {$kit eq "sky130" ? 1.5 : 5}] 0]
check limits_peaking_stretch {dict get [sizing::limits $kit] peaking} {max 3 1}
set garbled_limits [file join $runs limits]
file mkdir [file join $garbled_limits signoff]
set saved_root $root
set root $garbled_limits
set channel [open [file join $root signoff tia_$kit.limits.toml] w]
puts $channel "\[\[spec\]\]\nname = \"bandwidth\"\nmin = 1.5x"
close $channel
refuses limits_garbled {sizing::limits $kit} "sizing: the min of bandwidth is not a number*"
refuses limits_missing {sizing::limits nokit} "sizing: no limits file*"
set root $saved_root

# the gate's extracted capacitance

set extracted ".subckt inductor_x D VDD
X0 VDD g D w sky130_fd_pr__pfet_01v8 w=1 l=0.4
X1 D g VDD w sky130_fd_pr__pfet_01v8 w=1 l=0.4
C0 D g 1.0f
C1 VDD g 0.5f
C2 w g 2.0f
C3 VDD D 9.0f
C4 g SUB 0.25f
.ends"
check gate_sum {format %.3g [tia::gate_capacitance $extracted inductor_x]} 3.75e-15
check gate_pico {format %.3g [tia::gate_capacitance [string map {"1.0f" "0.001p"} $extracted] inductor_x]} 3.75e-15
refuses gate_garbled {tia::gate_capacitance [string map {"0.5f" "0.5q"} $extracted] inductor_x} "tia: garbled capacitance*"
refuses gate_no_pmos {tia::gate_capacitance [string map {pfet nfet} $extracted] inductor_x} "tia: the extracted inductor_x has no PMOS gate"
refuses gate_no_cell {tia::gate_capacitance $extracted inductor_y} "tia: the extracted inductor_y has no PMOS gate"
refuses gate_two_nets {tia::gate_capacitance [string map {"X1 D g" "X1 D h"} $extracted] inductor_x} "tia: the PMOS gates of inductor_x sit on two nets*"

# The hand calculation of Mr and Rb held to a simulation at ss, -40 C: Ib
# there over Ib at tt, by hand and from two operating points
set tt [crossings::operating $kit $schematic $sizes $netlist [lindex [crossings::locked] 0] [file join $runs hand_tt]]
set cold [crossings::operating $kit $schematic $sizes $netlist [lsearch -inline -index 1 [crossings::locked] ss_cold] [file join $runs hand_cold]]
set simulated [expr {[dict get $cold i_Mb] / [dict get $tt i_Mb]}]
set by_hand [hand::mirror_rb $kit ss high -40 1.0]
check hand_ss_cold {agrees $by_hand $simulated 0.35} 1
check hand_ss_cold_halved_fails {agrees [expr {$by_hand / 2}] $simulated 0.35} 0
set supply_low [crossings::operating $kit $schematic $sizes $netlist [dict create name tt_95 process tt passive typical temp 27 supply 0.95] [file join $runs hand_95]]
set supply_high [crossings::operating $kit $schematic $sizes $netlist [dict create name tt_105 process tt passive typical temp 27 supply 1.05] [file join $runs hand_105]]
set swing [expr {[dict get $supply_high i_Mb] / [dict get $supply_low i_Mb] - 1}]
set swing_hand [expr {[hand::mirror_rb $kit tt typical 27 1.05] / [hand::mirror_rb $kit tt typical 27 0.95] - 1}]
check hand_supply_swing {agrees $swing_hand $swing 0.35} 1
check hand_supply_swing_doubled_fails {agrees [expr {2 * $swing_hand}] $swing 0.35} 0

# the corner and supply of a run

check header_crossing_title {lindex [split [ngspice::header $kit -40 ss low 0.95] \n] 0} "* $kit at ss, -40 C, low passives, 95 % supply"
check header_locked_title {lindex [split [ngspice::header $kit -40 ss] \n] 0} "* $kit at ss, -40 C"
check header_supply {lindex [split [ngspice::header $kit 27 tt typical 1.05] \n] end} \
    ".param vdd=[format %.6g [expr {1.05 * [dict get $ngspice::vdd $kit]}]]"
refuses header_sf_without_passives {ngspice::header $kit 27 sf} "ngspice: process corner 'sf' has no locked passive corner, name one"
refuses header_unknown_passives {ngspice::header $kit 27 tt medium} "ngspice: unknown passive corner 'medium'*"
refuses header_supply_garbled {ngspice::header $kit 27 tt typical 1.0x} "ngspice: supply factor '1.0x' is not a number*"
refuses header_supply_far {ngspice::header $kit 27 tt typical 1.51} "ngspice: supply factor '1.51' is not a number from 0.5 to 1.5"
refuses header_unknown_process {ngspice::header $kit 27 snf typical} "ngspice: unknown process corner 'snf'*"

set counts [harness::report "$kit bias:"]
set channel [open $outfile w]
puts $channel $counts
close $channel
quit -noprompt
