# Tests of the amplifier's block script, benches and sizing on one kit
# Run as: KIT=sky130 TEST_RESULT=file magic -dnull -noconsole -norcfile tests/tia.tcl

set tia_library_only 1
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root blocks tia size.tcl]
source [file join $root blocks tia build.tcl]
source [file join $root tests harness.tcl]
set study_library_only 1
source [file join $root blocks tia study.tcl]

set kit $env(KIT)
set outfile $env(TEST_RESULT)
set runs [file join $root build $kit tests_tia]
file delete -force $runs
elan::use_kit $kit
set sizes [read_sizes $kit]
set plan [dict get $sizing::plans $kit]

# A copy of a dict with one value set, leaving the original alone
proc changed {dictionary args} {
    dict set dictionary {*}$args
    return $dictionary
}

# True when measured lies within a fraction tolerance of expected
proc agrees {measured expected tolerance} {
    if {![string is double -strict $measured] || ![string is double -strict $expected] || $expected == 0} {
        error "agrees: cannot compare '$measured' with '$expected'"
    }
    return [expr {abs(double($measured) / $expected - 1) <= $tolerance}]
}

# placement

set placed [tia::placement $sizes]
set copies [expr {[dict exists $sizes input copies] ? [dict get $sizes input copies] : 1}]
check placement_count {llength $placed} [expr {6 + $copies + ([dict exists $sizes load copies] ? [dict get $sizes load copies] : 1)}]
check placement_first {lrange [lindex $placed 0] 0 1} {input1 mirror}
refuses placement_unknown_part {tia::placement [dict merge $sizes {extra {w 1}}]} "tia: unknown part 'extra'*"
refuses placement_missing_part {tia::placement [dict remove $sizes feedback]} "tia: sizes have no part 'feedback'"
refuses placement_copies_zero {tia::placement [changed $sizes load copies 0]} "tia: copies of load must be*"
refuses placement_copies_many {tia::placement [changed $sizes load copies 9]} "tia: copies of load must be*"
refuses placement_garbled {tia::placement "input \{w"} "tia: sizes must be a dict*"
refuses placement_garbled_part {tia::placement [changed $sizes bias "w \{1"]} "tia: the sizes of bias must be a dict*"
refuses schematic_bad_primitive_size {tia::schematic [changed $sizes output w 9]} "tia: output1: elan mirror: parameter w*"

# schematic

set schematic [tia::schematic $sizes]
set spice [dict get $schematic spice]
check schematic_ports {regexp -line {^\.subckt tia IN OUT VDD VSS$} $spice} 1
check schematic_no_m {regexp -nocase {\sm=} $spice} 0
check schematic_feedback {regexp -line {^Xfeedback1 OUT IN VSS polyres_} $spice} 1
check schematic_reference {regexp -line {^Xreference1 nb VSS VSS polyres_} $spice} 1
check schematic_load {regexp -line {^Xload1 OUT VDD inductor_p_} $spice} 1
check schematic_bias {regexp -line {^Xbias1 nb IN VDD mirror_p_} $spice} 1
check schematic_chain {list [regexp -line {^Xinput1 IN n2 VSS } $spice] [regexp -line {^Xmiddle1 n2 n4 VDD } $spice] \
    [regexp -line {^Xoutput1 n4 OUT VSS } $spice]} {1 1 1}
check schematic_each_cell_once {llength [regexp -all -line -inline {^\.subckt mirror_n_\S+} $spice]} \
    [llength [lsort -unique [list [dict get $sizes input] [dict get $sizes output]]]]

# faults

check fault_w1_halved {lindex [split [dict get [sizing::faulted $sizes w1_halved] input ratio] :] 0} \
    [expr {[lindex [split [dict get $sizes input ratio] :] 0] / 2}]
check fault_w6_third {lindex [split [dict get [sizing::faulted $sizes w6_third] output ratio] :] 1} \
    [expr {[lindex [split [dict get $sizes output ratio] :] 1] / 3}]
refuses fault_w1_odd {sizing::faulted [changed $sizes input ratio 3:6] w1_halved} "sizing: W1 of 3 fingers cannot be halved"
refuses fault_w6_indivisible {sizing::faulted [changed $sizes output ratio 4:4] w6_third} "sizing: W6 of 4 fingers cannot be cut to a third"
refuses fault_unknown {sizing::faulted $sizes w7_open} "sizing: unknown fault 'w7_open'"

# sizing check, 20 % either way

check sizing_check_inside_low {sizing::check 80.1 100} -0.1990
check sizing_check_inside_high {sizing::check 119.9 100} 0.1990
refuses sizing_check_past_low {sizing::check 79.9 100} "sizing check: the measured gain 79.9 Ohm is -20.1 % off*"
refuses sizing_check_past_high {sizing::check 120.1 100} "sizing check: the measured gain 120.1 Ohm is +20.1 % off*"
check sizing_check_whole_numbers {sizing::check 81 100} -0.1900
refuses sizing_check_garbled {sizing::check 1.2.3 100} "sizing check: cannot compare*"
refuses sizing_check_missing {sizing::check "" 100} "sizing check: cannot compare*"
refuses sizing_check_zero_product {sizing::check 100 0} "sizing check: cannot compare*"

# operating point figures

set printed {}
foreach device {M1 M2 M3 M4 M5 M6 M7 Mb} current {2e-4 4e-4 4e-4 4e-4 4e-4 4e-4 4.1e-4 2e-4} gm {4e-3 8e-3 4e-3 4e-3 5e-3 5e-3 2e-3 1e-3} {
    append printed "i_$device = $current\ngm_$device = $gm\ngds_$device = [expr {$gm / 50}]\n"
}
set derived [sizing::derive $sizes [ngspice::figures $printed]]
set K [dict get [sizing::gains $sizes] K]
check derive_product {format %.6g [dict get $derived product]} [format %.6g [expr {$K / 2e-3}]]
check derive_current_gain {dict get $derived current_gain} 2.0
check derive_expected {format %.6g [dict get $derived expected]} [format %.6g [expr {$K / 2e-3 * (1 - 1 / ($K * 4e-3 * [dict get $sizes feedback value]))
    / (1 + ($K / 2e-3 + 1 / 2e-3 + 1 / 4e-3) / [dict get $sizes feedback value])}]]
refuses derive_garbled {sizing::derive $sizes [ngspice::figures "gm_M7 = 1.2.3\ni_M1 = 1e-4"]} "ngspice: figure gm_M7 is not a number*"
refuses derive_missing_gm7 {sizing::derive $sizes [ngspice::figures [regsub -line {^gm_M7 = .*$} $printed ""]]} "sizing: the run printed no gm_M7"
refuses derive_unbiased {sizing::derive $sizes [ngspice::figures [regsub -line {^gm_M7 = .*$} $printed "gm_M7 = 0"]]} \
    "sizing: gm_M7 is 0.0, the block is not biased"
refuses derive_error_line {ngspice::figures "i_M1 = 1e-4\nError: argument out of range for divide"} "ngspice: the run failed*"

# four wiring cases: the worst of each figure and its case, in either order

# A four-case run as printed: the op figures above, and per case the ac
# figures at 0 and 100 uA and the noise
proc four_cases {printed bandwidths peaks noises} {
    set text $printed
    foreach {bw_0 bw_100} $bandwidths {peak_0 peak_100} $peaks noise $noises {
        append text "zt_dbohm = 57\nbw_ghz = $bw_0\npeaking_db = $peak_0\nzt_dbohm = 55\nbw_ghz = $bw_100\npeaking_db = $peak_100\nin_avg_pa_rthz = $noise\n"
    }
    return "${text}power_mw = 3.1\n"
}
set one [sizing::wiring_figures $sizes [ngspice::figures [four_cases $printed {1.6 1.9 1.5 1.8 1.7 2.0 1.65 1.95} {1 2 1 3.5 1 2 1 2} {26 25 27 25.5}]]]
check wiring_lowest_bandwidth {list [dict get $one bw_ghz] [dict get $one bw_ghz_wiring]} {1.5 bare}
check wiring_highest_peaking {list [dict get $one peaking_db] [dict get $one peaking_db_wiring]} {3.5 bare}
check wiring_highest_noise {list [dict get $one in_avg_pa_rthz] [dict get $one in_avg_pa_rthz_wiring]} {27.0 routed}
check wiring_levels {list [dict get $one wiring full bw_ghz_0] [dict get $one wiring full bw_ghz_100] [dict get $one wiring full bw_ghz]} {1.6 1.9 1.6}
set other [sizing::wiring_figures $sizes [ngspice::figures [four_cases $printed {1.6 1.9 1.7 1.8 1.7 2.0 1.45 1.95} {1 2 1 2 4 1 1 2} {27 25 26 25.5}]]]
check wiring_lowest_bandwidth_last {list [dict get $other bw_ghz] [dict get $other bw_ghz_wiring]} {1.45 gates}
check wiring_highest_peaking_at_zero {list [dict get $other peaking_db] [dict get $other peaking_db_wiring]} {4.0 routed}
check wiring_highest_noise_first {dict get $other in_avg_pa_rthz_wiring} full
refuses wiring_missing_case {sizing::wiring_figures $sizes [ngspice::figures [four_cases $printed {1.6 1.9 1.5 1.8 1.7 2.0} {1 2 1 3 1 2} {26 25 27}]]} \
    "sizing: the run printed 6 values of zt_dbohm, not 8"
refuses wiring_not_a_number {sizing::wiring_figures $sizes [ngspice::figures [four_cases $printed {1.6 1.9 1.5 1.8 1.7 2.0 1.65 1.95} {1 2 1 3 1 2 1 2} {26 -NAN 27 25.5}]]} \
    "ngspice: figure in_avg_pa_rthz is not a number*"
refuses wiring_garbled_figures {sizing::wiring_figures $sizes {zt_dbohm {1 2}}} "sizing: the run printed 2 values of zt_dbohm, not 8"
check wiring_alters_bare {lsort -unique [lmap line [tia::wiring_alters $schematic [tia::wiring_case bare]] {lindex $line end}]} 0
check wiring_alters_routed {lmap line [tia::wiring_alters $schematic [tia::wiring_case routed 2e-15]] {
    expr {[string match "alter Cwire_load*" $line] ? [lindex $line end] : [continue]}}} \
    [lrepeat [expr {[dict exists $sizes load copies] ? [dict get $sizes load copies] : 1}] 2e-15]
check wiring_alters_name_every_capacitor {lsort [lmap line [tia::wiring_alters $schematic [tia::wiring_case full]] {lindex $line 1}]} \
    [lsort [lmap line [tia::front $schematic 1] {expr {[string match Cwire_* $line] ? [lindex $line 0] : [continue]}}]]
check case_of_locked {sizing::case_of $kit ss_hot} {ss high 125 1}
check case_of_screen {sizing::case_of $kit ff_low_hot_105} {ff low 125 1.05}
refuses case_of_unknown {sizing::case_of $kit tt_warm} "sizing: unknown corner 'tt_warm'"

# verdict: rows, targets and the check from made-up corner figures
proc made_up {bandwidth power deviation {peaking 2}} {
    set corners {}
    foreach corner [concat [dict keys $sizing::corners] [dict keys [dict get $sizing::screens $::kit]]] {
        set product 800.0
        set zt [expr {20 * log10($product * ($corner eq "ss_cold" ? 1 + $deviation : 0.95))}]
        dict set corners $corner [dict create zt_dbohm 55 bw_ghz [expr {$corner eq "ss_hot" ? $bandwidth : $bandwidth + 1.0}] bw_ghz_wiring routed \
            peaking_db $peaking peaking_db_wiring gates in_avg_pa_rthz 26 in_avg_pa_rthz_wiring full \
            power_mw [expr {$corner eq "ff_low_hot_105" ? $power : 2.5}] product $product wiring [dict create bare [dict create zt_dbohm_0 $zt]]]
    }
    return [dict create gate 2e-15 corners $corners]
}
set row_limit [lindex [dict get [sizing::limits $kit] bandwidth] 1]
set power_target [dict get $sizing::targets $kit power]
set held [sizing::assess $kit [made_up $row_limit $power_target -0.199]]
check assess_held {list [dict get $held binding] [dict get $held targets] [dict get $held check met] [dict get $held peaking met]} {1 1 1 1}
check assess_bandwidth_corner {list [dict get $held bandwidth corner] [dict get $held bandwidth wiring]} {ss_hot routed}
check assess_check_corner {dict get $held check corner} ss_cold
set short [sizing::assess $kit [made_up [expr {$row_limit - 0.001}] $power_target -0.199]]
check assess_bandwidth_past_row {list [dict get $short bandwidth met] [dict get $short binding] [dict get $short rows_met]} {0 0 3}
set hungry [sizing::assess $kit [made_up $row_limit [expr {$power_target + 0.001}] -0.199]]
check assess_power_past_target {list [dict get $hungry power met] [dict get $hungry targets] [dict get $hungry power corner]} {1 0 ff_low_hot_105}
check assess_check_past_limit {dict get [sizing::assess $kit [made_up $row_limit $power_target -0.201]] check met} 0
check assess_check_past_limit_high {dict get [sizing::assess $kit [made_up $row_limit $power_target 0.201]] check met} 0
check assess_peaking_past_limit {dict get [sizing::assess $kit [made_up $row_limit $power_target 0 3.01]] peaking met} 0
refuses assess_missing_corner {sizing::assess $kit [dict create corners [dict remove [dict get [made_up 2 2 0] corners] tt_cold]]} \
    "sizing: no run at tt_cold for the sizing check"

# the study's grids
set grid_plan [dict create target {gain 700 rise 6} sizes {middle {l 0.3} output {l 0.3}}]
dict set study::attempts nokit probe grid {{{{target rise}} {-1 +0 x2}} {{{sizes middle l} {sizes output l}} {{0.2 0.25} {0.3 0.3}}}}
set grid_points [study::points nokit probe $grid_plan]
check study_grid_count {dict size $grid_points} 6
check study_grid_relative {lmap changes [dict values $grid_points] {lindex $changes 0 1}} {5 5 6 6 12 12}
check study_grid_together {dict get $grid_points target.rise=5,sizes.middle.l=0.2,sizes.output.l=0.25} \
    {{{target rise} 5} {{sizes middle l} 0.2} {{sizes output l} 0.25}}
check study_apply {dict get [study::apply $grid_plan {{{sizes middle l} 0.2}}] sizes middle l} 0.2
dict set study::attempts nokit short grid {{{{sizes middle l} {sizes output l}} {0.2}}}
refuses study_grid_short_value {study::points nokit short $grid_plan} "study: the value '0.2' of short does not match*"
dict set study::attempts nokit unknown grid {{{{sizes input l}} {0.2}}}
refuses study_grid_unknown_path {study::points nokit unknown $grid_plan} "study: the plan has no sizes.input.l"
refuses study_apply_unknown_path {study::apply $grid_plan {{{target vout} 0.6}}} "study: the plan has no target.vout"

# picking a point: binding rows first, then targets, check and peaking, then
# bandwidth, and the least peaking within 2 % of the best bandwidth
proc verdict {rows targets check peaking bandwidth peak} {
    return [dict create rows_met $rows binding [expr {$rows == 4}] targets $targets check [dict create met $check] \
        peaking [dict create met [expr {$peak <= 3}] value $peak] bandwidth [dict create value $bandwidth]]
}
check pick_binding_first {sizing::pick [dict create a [verdict 3 1 1 1 1.9 1] b [verdict 4 1 1 1 1.5 1]]} b
check pick_binding_first_reversed {sizing::pick [dict create b [verdict 4 1 1 1 1.5 1] a [verdict 3 1 1 1 1.9 1]]} b
check pick_more_rows {sizing::pick [dict create a [verdict 2 0 0 0 1.9 1] b [verdict 3 0 0 0 1.4 1]]} b
check pick_check_before_bandwidth {sizing::pick [dict create a [verdict 4 1 0 1 1.7 1] b [verdict 4 1 1 1 1.55 1]]} b
check pick_targets_before_check {sizing::pick [dict create a [verdict 4 0 1 1 1.7 1] b [verdict 4 1 0 1 1.55 1]]} b
check pick_widest {sizing::pick [dict create a [verdict 4 1 1 1 1.6 1] b [verdict 4 1 1 1 1.7 2]]} b
check pick_widest_reversed {sizing::pick [dict create b [verdict 4 1 1 1 1.7 2] a [verdict 4 1 1 1 1.6 1]]} b
check pick_least_peaking_near {sizing::pick [dict create a [verdict 4 1 1 1 1.7 2.5] b [verdict 4 1 1 1 1.67 1]]} b
check pick_least_peaking_near_reversed {sizing::pick [dict create b [verdict 4 1 1 1 1.67 1] a [verdict 4 1 1 1 1.7 2.5]]} b
check pick_not_near {sizing::pick [dict create a [verdict 4 1 1 1 1.7 2.5] b [verdict 4 1 1 1 1.66 1]]} a
check pick_least_peaking_unheld {sizing::pick [dict create a [verdict 4 1 1 0 1.7 5.5] b [verdict 4 1 1 0 1.51 5.1]]} b
check pick_least_peaking_unheld_reversed {sizing::pick [dict create b [verdict 4 1 1 0 1.51 5.1] a [verdict 4 1 1 0 1.7 5.5]]} b
check pick_widest_unbound {sizing::pick [dict create a [verdict 3 0 0 0 1.45 5.5] b [verdict 3 0 0 0 1.4 1]]} a
refuses pick_empty {sizing::pick {}} "sizing: no assessed points*"
refuses pick_missing_key {sizing::pick [dict create a [dict remove [verdict 4 1 1 1 1.7 1] check]]} "sizing: the verdict of a has no check"

# noise shares: fingers and copies add up, generators inside a device do not count twice

set summary "onoise_total = 2.0e-4
onoise_total.m.xdut.xinput1.xa2.msky130_fd_pr__nfet_01v8 = 1.0e-4
onoise_total.m.xdut.xinput1.xa2.msky130_fd_pr__nfet_01v8.id = 0.9e-4
onoise_total.m.xdut.xinput2.xa2.msky130_fd_pr__nfet_01v8 = 1.0e-4
onoise_total_r.xdut.xload1.xrg.xr1.x0.rend1 = 1.0e-4
onoise_total_r.xdut.xload1.xrg.xr1.x0.rend1_thermal = 1.0e-4
onoise_total_rbody_load1 = 0.5e-4
onoise_total_r.xdut.xfeedback1.xr1.x0.rend1 = 0.5e-4
onoise_total.m.xdut.xload1.xb1.msky130_fd_pr__pfet_01v8 = 1.0e-4"
set shares [sizing::noise_shares $summary]
check shares_fingers {format %.4f [dict get $shares M1]} 0.5000
check shares_rg {format %.4f [dict get $shares Rg]} 0.3125
check shares_rf {format %.4f [dict get $shares Rf]} 0.0625
check shares_m7 {format %.4f [dict get $shares M7]} 0.2500
refuses shares_none {sizing::noise_shares "onoise_total = 1e-4"} "sizing: the noise run printed no per-device totals"
refuses shares_no_total {sizing::noise_shares "onoise_total.m.xdut.xinput1.xa2.m = 1e-4"} "sizing: the noise run printed no per-device totals"

# noise average on a lone resistor, whose density is 4kT/R

set boltzmann 1.380649e-23
set resistor 10e3
set deck [tia::deck "* noise average of a lone resistor" [list "Iph 0 in dc 0 ac 1" "R1 in 0 $resistor"] [tia::noise_average Iph in]]
set density [expr {sqrt(4 * $boltzmann * 300.15 / $resistor) * 1e12}]
set lone [dict get [ngspice::run $kit [file join $runs lone] $deck {}] in_avg_pa_rthz]
check noise_average_lone_resistor {agrees $lone $density 0.01} 1
check noise_average_doubled_fails {agrees $lone [expr {2 * $density}] 0.01} 0
check noise_average_ends_on_band {string match "noise v(out) Iph lin * 1e6 [format %g [dict get $elan::kit band]]" [lindex [tia::noise_average Iph] 0]} 1
set hot [dict get [ngspice::run $kit [file join $runs lone_hot] $deck {} 125] in_avg_pa_rthz]
check noise_average_lone_resistor_hot {agrees $hot [expr {sqrt(4 * $boltzmann * 398.15 / $resistor) * 1e12}] 0.01} 1

# A lone strip of w 0.35 and l 5 (or the kit's narrowest), with and without
# its body noise, described by the same code as the amplifier's strips: it
# stands as the feedback resistor from OUT to a grounded IN
set strip_w [lindex [elan::resistor widths] 0]
set strip [elan::polyres [list w $strip_w segments 1 value [expr {round([elan::strip_value $strip_w 5.0])}]]]
set value [dict get $strip params drawn]
set lone_strips [tia::strips [dict create cells [dict create feedback1 $strip] \
    placement [list [list feedback1 polyres {} {A OUT B IN VSS VSS}]]] xdut]
lassign [lindex $lone_strips 0] - ends model width length
check strip_described {list [llength $lone_strips] $ends $model} [list 1 {out in} [elan::strip_model $strip_w]]
set strip_line [format [elan::resistor format] 1 out in 0 $model $width $length]
lassign [tia::body_noise $lone_strips] body_lines body_control
set source [list "Iph 0 out dc 0 ac 1" "Vground in 0 0" $strip_line]
set plain [tia::deck "* lone strip" $source [tia::noise_average Iph]]
set corrected [tia::deck "* lone strip with its body noise" [concat $source $body_lines] \
    [list op {*}$body_control {*}[tia::noise_average Iph]]]
set strip_density [expr {sqrt(4 * $boltzmann * 300.15 / $value) * 1e12}]
set with_body [dict get [ngspice::run $kit [file join $runs strip] $corrected {}] in_avg_pa_rthz]
set without [dict get [ngspice::run $kit [file join $runs strip_plain] $plain {}] in_avg_pa_rthz]
check strip_with_body_noise {agrees $with_body $strip_density 0.05} 1
if {[elan::resistor noiseless_body]} {
    check strip_without_body_noise_reads_low {expr {$without < 0.5 * $strip_density}} 1
} else {
    check strip_model_noise {agrees $without $strip_density 0.05} 1
    check strip_no_correction {llength $body_lines} 0
}

# operating point at tt: gm7 by hand from its current and overdrive

set tt [sizing::run $kit $schematic $sizes tt [file join $runs tt]]
set vdd [dict get $elan::kit vdd]
set overdrive [expr {$vdd - [dict get $tt v_out] - [dict get $tt vth_M7]}]
set thermal [expr {$boltzmann * 300.15 / 1.602176634e-19}]
set gm7_hand [expr {2 * [dict get $tt i_M7] / ($overdrive + 2 * 1.3 * $thermal)}]
check gm7_hand {agrees [dict get $tt gm_M7] $gm7_hand 0.25} 1
check gm7_hand_doubled_fails {agrees [dict get $tt gm_M7] [expr {2 * $gm7_hand}] 0.25} 0

# closed-loop gain by hand from gm1, gm7, K and Rf at tt, against the ac figure of the same run
set measured [sizing::ohm [dict get $tt zt_dbohm]]
set rf [dict get $sizes feedback value]
set gm1 [dict get $tt gm_M1]
set gm7 [dict get $tt gm_M7]
set product [expr {$K / $gm7}]
set zt_hand [expr {$product * (1 - 1 / ($K * $gm1 * $rf)) / (1 + ($product + 1 / $gm7 + 1 / $gm1) / $rf)}]
check zt_expression {agrees $measured $zt_hand 0.25} 1
check zt_expression_doubled_fails {agrees $measured [expr {2 * $zt_hand}] 0.25} 0

# the sizing check at the seven locked corners, on the signoff ac bench
set checks {}
dict for {corner setting} $sizing::corners {
    lassign $setting process temp
    set op [sizing::run $kit $schematic $sizes $corner [file join $runs check] 0]
    set ac [ngspice::run $kit [file join $runs check ac_$corner] [tia::ac_bench $kit $schematic] \
        [list [file join $runs check tia.spice]] $temp $process]
    set measured [sizing::ohm [lindex [dict get $ac zt_dbohm] 0]]
    dict set checks $corner [dict create measured $measured product [dict get $op product] \
        deviation [expr {abs($measured / [dict get $op product] - 1)}]]
}
check sizing_check_corners {
    lassign [tia::worst $checks deviation high] corner deviation
    if {[catch {sizing::check [dict get $checks $corner measured] [dict get $checks $corner product]} message]} {
        error "$corner: $message"
    }
    return held
} held

# The four wiring cases of one run, set by alter, against separate benches
# written for two of the cases
set four [sizing::wiring_run $kit $schematic $sizes tt 2e-15 [file join $runs four]]
foreach wiring {routed gates} {
    set deck [tia::deck "* $wiring wiring alone" [tia::front $schematic [tia::wiring_case $wiring 2e-15]] [tia::ac_figures ""]]
    set alone [ngspice::run $kit [file join $runs four_$wiring] $deck [list [file join $runs four tia.spice]]]
    check wiring_run_${wiring}_bandwidth {agrees [dict get $four wiring $wiring bw_ghz_0] [lindex [dict get $alone bw_ghz] 0] 0.002} 1
    check wiring_run_${wiring}_peaking {expr {abs([dict get $four wiring $wiring peaking_db_0] - [lindex [dict get $alone peaking_db] 0]) < 0.01}} 1
}
check wiring_run_cases_differ {expr {[dict get $four wiring full bw_ghz_0] != [dict get $four wiring bare bw_ghz_0]}} 1

# The solver reaches the same sizes from two starts. To keep the run short it
# works at tt alone, towards the A_R and output level of the committed sizes there.
dict set plan target gain [format %.1f [dict get $tt product]]
dict set plan target vout [format %.3f [dict get $tt v_out]]
set starts [list [dict get $plan start] [dict create load_w [expr {round([dict get $plan start load_w] * 140.0) / 200.0}] \
    reference [expr {round([dict get $plan start reference] * 0.8)}]]]
set reached {}
foreach start $starts name {first second} {
    if {[catch {sizing::solve $kit $plan $start [file join $runs solve_$name] tt tt} result]} {
        harness::fail solver_$name $result
    } else {
        lappend reached [dict get $result solved]
    }
}
if {[llength $reached] == 2} {
    lassign $reached first second
    check solver_same_width {expr {abs([dict get $first load_w] - [dict get $second load_w]) <= 0.0151}} 1
    check solver_same_reference {agrees [dict get $first reference] [dict get $second reference] 0.01} 1
    check solver_same_feedback {agrees [dict get $first feedback] [dict get $second feedback] 0.02} 1
}

# With a target current in place of a target gain, the reference's strip is
# solved for M1's current at tt, and the committed sizes' own current there
# gives back their strip
set by_current $plan
dict unset by_current target gain
dict set by_current target i1 [dict get $tt i_M1]
if {[catch {sizing::solve $kit $by_current [dict create load_w [dict get $sizes load w] reference [expr {round([dict get $sizes reference value] * 1.1)}]] \
        [file join $runs solve_current] tt tt} result]} {
    harness::fail solver_current $result
} else {
    check solver_current_reference {agrees [dict get $result solved reference] [dict get $sizes reference value] 0.01} 1
}

refuses solver_step_limit {sizing::solve $kit $plan [dict get $plan start] [file join $runs solve_limit] tt tt 1} \
    "sizing: no settled sizes after 1 steps"
refuses solver_no_overdrive {sizing::solve $kit [changed $plan target vout [dict get $elan::kit vdd]] [dict get $plan start] \
    [file join $runs solve_overdrive] tt tt} "sizing: M7 has no overdrive at tt*"

set counts [harness::report "$kit amplifier:"]
set channel [open $outfile w]
puts $channel $counts
close $channel
quit -noprompt
