# The ngspice runner and the comparison that the hand calculations use

check figures_in_order {ngspice::figures "x = 1\nnoise\ny = 2e-3\nx = -3.5"} {x {1.0 -3.5} y 0.002}
check figures_meas_line_skipped {ngspice::figures "delay = 1e-10 targ= 2e-10 trig= 1e-10\nx = 1"} {x 1.0}
refuses figures_garbled {ngspice::figures "x = 1\ny = 1.2.3"} "ngspice: figure y is not a number*"
refuses figures_nan {ngspice::figures "x = nan"} "ngspice: figure x is not a number*"
refuses figures_empty_value {ngspice::figures "x = "} "ngspice: figure x is not a number*"
refuses figures_error_line {ngspice::figures "x = 1\nError: no such vector y"} "ngspice: the run failed: Error: no such vector y"
refuses figures_model_missing {ngspice::figures "could not find a valid modelname\nx = 1"} "ngspice: the run failed*"
refuses figures_none {ngspice::figures "Circuit: test\nNote: done"} "ngspice: the run printed no figure"
refuses figures_gmin_failed {ngspice::figures "Warning: Dynamic gmin stepping failed\nx = 1"} "ngspice: the run failed: Warning: Dynamic gmin stepping failed"
refuses figures_source_failed_at_end {ngspice::figures "x = 1\nWarning: source stepping failed"} "ngspice: the run failed: Warning: source stepping failed"
check figures_gmin_recovered {ngspice::figures "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\nx = 1"} {x 1.0}
refuses figures_gmin_recovered_then_failed {ngspice::figures "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\nx = 1\nWarning: Dynamic gmin stepping failed\ny = 2"} \
    "ngspice: the run failed: Warning: Dynamic gmin stepping failed"
check figures_error_named_figure {ngspice::figures "error_pct = 0.5"} {error_pct 0.5}

refuses run_nokit {ngspice::run nokit [file join $runs nokit] "* t\n.end" {}} "ngspice: unknown kit 'nokit'*"
refuses run_missing_netlist {ngspice::run $kit [file join $runs missing] "* t\n.end" [file join $runs none.spice]} \
    "ngspice: no netlist *none.spice"
refuses run_unknown_device {ngspice::run $kit [file join $runs unknown] \
    "* t\nX1 a 0 no_such_cell\nV1 a 0 1\n.control\nop\necho x = 1\n.endc\n.end" {}} "ngspice: *"
check run_divider {ngspice::run $kit [file join $runs divider] \
    "* t\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet x = v(b)\necho x = \$&x\n.endc\n.end" {}} {x 0.75}
set saved $env(PATH)
set env(PATH) ""
array unset ::auto_execs
refuses run_no_ngspice {ngspice::run $kit [file join $runs none] "* t\n.end" {}} "ngspice: ngspice is not on PATH"
set env(PATH) $saved
array unset ::auto_execs

check agrees_inside_high {agrees 1.249 1.0 0.25} 1
check agrees_past_high {agrees 1.251 1.0 0.25} 0
check agrees_inside_low {agrees 0.751 1.0 0.25} 1
check agrees_past_low {agrees 0.749 1.0 0.25} 0
check agrees_swapped {agrees 1.0 1.251 0.25} 1
check agrees_whole_numbers {agrees 11522 11531 0.01} 1
check agrees_whole_numbers_apart {agrees 101 100 0.005} 0
refuses agrees_garbled {agrees 1.0x 1.0 0.25} "agrees: cannot compare*"
refuses agrees_zero {agrees 1.0 0 0.25} "agrees: cannot compare*"

check figure_count_three {figure_count {delay_ps {1 2 3} x 4} delay_ps} 3
refuses figure_count_missing {figure_count {x {1 2}} delay_ps} "the bench printed no delay_ps"
