# Elan-Mirror

Elan-Mirror is a library of area-minimal analog layout primitives, drawn by Magic Tcl procedures, and the optical-receiver front end built from them: a three-mirror transimpedance amplifier with an active inductive load. Every cell is drawn for two kits, SKY130 at 1.8 V and IHP SG13G2 at 1.2 V, from one drawing code and a kit file for each.

The library holds all six primitives: the ratioed current mirror, the diode-connected load, the poly resistor strip, the gate-resistor active inductor, the current-starved inverter and the substrate and well guard rings. The amplifier exists as a sized schematic with its core benches on both kits, judged by sign-off on the schematic at seven corners and over 40 mismatch samples. Its layout, the remaining benches and views, and the later blocks are open items in `signoff/pending`.

## Commands

Both commands run on a fresh machine of the project's kind with nothing else set up (`PDK_ROOT` must name the folder of the kits, as it does there).

| Command | What it does |
|---|---|
| `make` | draws every test cell on both kits (GDS, LEF, schematic netlist, benches under `build/`), writes the amplifier's schematic and benches from its committed sizes, runs sign-off on all four configurations and writes `doc/datasheet.rst` from the primitive runs |
| `make test` | what CI runs: the same build, the own tests (`tests/run.sh`, closing with a line `N passed, N failed, N listed misses`), then sign-off of the four configurations, two at a time; fails when any of them fails |
| `make KIT=sg13g2 primitives` | the primitive build of one kit only |
| `make KIT=sg13g2 tia` | the amplifier's schematic and benches on one kit |
| `make KIT=sg13g2 size` | solves the amplifier's sizes on one kit and rewrites `blocks/tia/sizes_KIT.tcl` and its sizing report `doc/sizing_KIT.rst` (about ten minutes of ngspice runs, not part of the tests) |
| `make KIT=sky130 study` | the SKY130 design study: every attempt's grid over `JOBS` workers, the final points run again and the search record `doc/study_sky130.rst` (about 40 minutes on two cores, not part of the tests); `make KIT=sky130 study-table` runs only the final points again and rewrites the record |
| `make KIT=sg13g2 reference` | runs the amplifier with each input bias reference of the kit's plan at the seven locked corners and the 39 crossings and writes `doc/reference_study_KIT.rst` (about ten minutes, not part of the tests); `tclsh blocks/tia/reference_hand.tcl` writes the hand calculation `doc/bias_reference_hand.rst` |
| `make KIT=sg13g2 crossings` | the crossing screen: the ac, noise, supply, step and power-up benches at the 39 crossings in the four wiring cases, for the committed sizes and for the best reference that was not kept, `JOBS` workers side by side (one ngspice thread each, the cores by default), and writes `doc/crossings_KIT.rst` (tens of minutes, not part of the tests) |

`.ci/run` installs the Debian packages the build uses, checks that the EDA tools and kits are present, calls `make test` and prints `signoff/pending`.

## Sign-off

The project needs the command `signoff`, which judges DRC, LVS, extraction, LEF and the specification rows of each configuration in `signoff/`. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason. The locked limits files in `signoff/*.limits.toml` are copies of the project's specification and are never edited here.

| Configuration | Cells | Binding row |
|---|---|---|
| `signoff/primitives_sky130.toml` | 109 test cells on SKY130 | mirror ratio within 5 % at tt, ss cold and ff hot |
| `signoff/primitives_sg13g2.toml` | 114 test cells on SG13G2 | the same |
| `signoff/tia_sky130.toml` | the amplifier `tia` on SKY130, schematic only (`layout = ""`) | the specification's rows at seven corners and over 40 mismatch samples, judged as ROW/schematic until the layout exists |
| `signoff/tia_sg13g2.toml` | the amplifier on SG13G2 | the same |

Each bench is written by `scripts/build.tcl` into `build/KIT/benches/` and prints one figure for each test cell it measures.

| Bench | Figure | How it is measured |
|---|---|---|
| `mirror` | `ratio_error_pct` (binding) | a reference current of 4 uA (NMOS) or 1.5 uA (PMOS) per square of reference finger, with the output drain held at the reference's own gate voltage; the output current against the drawn ratio times the input current |
| `polyres` | `error_pct` | 0.1 V across the resistor; the resistance from its current against the value it was drawn for |
| `active_inductor` | `rise_db` | a bias of 10 uA (NMOS) or 4 uA (PMOS) per square of the device and 1 A of AC into the drain; the impedance at the kit's amplifier band edge (1.5 GHz on SKY130, 5 GHz on SG13G2) over that at 10 MHz |
| `starved_inverter` | `delay_ps` | 4 uA per square of the NMOS limiter through diodes of the limiters' sizes, which set VBN and VBP; a chain of three copies, and the mean of the middle stage's rising and falling delays at VDD/2; a row of any count is chained through all its inverters and two copies of it make the chain, so the measured stage is the first inverter of the second copy; the input holds each level for 100 ns, and cells that need longer (three times Cox (wn + wp) l VDD / 2 / (4 uA wn / l) per stage over their count + 1 stages) take a second input whose window holds the slowest of them, in a second transient of 10000 steps |

The three stretch rows gate nothing. Their figures at every corner, with the area of each test cell, are in `doc/datasheet.rst`.

Each primitive configuration also plants five faults, patches in `tests/faults/` that sign-off applies to a copy:

| Fault | What it plants | Must fail |
|---|---|---|
| `mirror_output_long` | output fingers drawn and written 10 % longer than asked | the mirror ratio row |
| `mirror_reference_long` | reference fingers drawn and written 10 % longer than asked | the mirror ratio row |
| `bench_ratio_low` | a bench that expects 5.5 % less output current, just past the upper limit | the mirror ratio row |
| `bench_ratio_high` | a bench that expects 6 % more output current, just past the lower limit | the mirror ratio row |
| `polyres_strip_long` | resistor strips drawn 0.1 um longer than the subcircuit states | the own tests (`tests/run.sh KIT`), whose `*_as_drawn` cases compare the resistors that Magic extracts with the subcircuit, because sign-off's LVS leaves resistor bodies out |

## The amplifier

The amplifier follows the three-mirror transimpedance amplifier of the architecture: M1 to M6 in three mirrors, the active inductor M7 with Rg at OUT, Rf from OUT back to IN, and the bias Mb mirrored from Mr and Rb. `blocks/tia/tia.tcl` turns the sizes of a kit into a placement list of primitives (input, middle and output mirrors, load, feedback, and the parts of one input bias reference, each repeated as often as its `copies` says; the sizes name the reference by its parts) and writes the schematic netlist `tia` from the primitives' own subcircuits, so that the layout will be drawn from the same list.

| Port | Direction | Description |
|---|---|---|
| IN | input | photodiode current, DC coupled |
| OUT | output | single-ended voltage, inverting, for a load of up to 100 fF to VSS |
| VDD | supply | 1.8 V on SKY130, 1.2 V on SG13G2 |
| VSS | ground | also the substrate |

`blocks/tia/size.tcl` sizes the block from its operating point. Each kit has a plan that fixes the mirror ratios, widths and lengths and the resistor widths, and the script solves the load's finger width for the output level at ss, -40 C (the headroom of M6) and Rb for the lowest A_R = K/gm7 over the seven corners, with Rf a fixed multiple of A_R and Rg a fixed multiple of 1/gm7 at tt. The solved point is judged at the seven locked corners and at two screening crossings of each kit (on SKY130 ss with low passives at 125 C, the worst crossing for bandwidth, and ff with low passives at 125 C and 105 % supply, the worst for power), each in the four wiring cases of the crossing screen below. One ngspice run per corner goes through the four cases by altering the wiring capacitors (`sizing::wiring_run`), and the own tests compare two of its cases with benches written for each case alone. Each figure is the worst of the four cases and of 0 and 100 uA into IN. The script writes `blocks/tia/sizes_KIT.tcl` and the report `doc/sizing_KIT.rst`, which prints the operating point, every term of the closed-loop gain expression and the sizing check at the seven corners, every figure in every wiring case with the worst one marked, the rows against the specification's limits and the design targets, the settling of a short step transient in every wiring case, the figures with each planted fault, and each device's share of the noise at the noisiest corner.

The SKY130 plan comes from its design study, `blocks/tia/study.tcl` (`make KIT=sky130 study`, about 40 minutes on two cores, not part of the tests). Each attempt searches a fixed grid on one lever from the point that the attempt before it kept, every point solved by the sizing script and judged as above, and `make KIT=sky130 study-table` runs the final point of every attempt again and writes the search record `doc/study_sky130.rst`. `doc/design_study_sky130.rst` gives the analysis. The SG13G2 attempts on bandwidth and noise are in `doc/design_study_sg13g2.rst`; the SG13G2 sizes and their report predate the junction areas and the four wiring cases and wait for the SG13G2 study.

| Bench | Figures | How it is measured |
|---|---|---|
| `ac` | `zt_dbohm`, `bw_ghz`, `peaking_db` | the photodiode as a current source pushing into IN with 200 fF to VSS, 100 fF on OUT; the gain at 10 MHz, the first fall 3 dB below it and the highest gain over it, with no input current and again with 100 uA |
| `noise` | `in_avg_pa_rthz` | input-referred noise power-averaged from 1 MHz to the band edge (1.5 GHz or 5 GHz) over a linear sweep that ends on the band edge; on SKY130 the body noise of every resistor strip is added |
| `supply` | `power_mw` | VDD times the supply current with 50 uA into IN |
| `dc` | `vout_mv` | the output level with no input current, for the mismatch samples |

The specification also holds the binding rows `settling` and `settling_mismatch`: after a 10 uA step at IN, from 0 and from 100 uA, OUT must stay within 5 % of the step's size of its final value after 10 ns, at every corner and over the 40 samples (design review RV-3). Their step bench comes with the eye and supply rejection benches, and until then both rows stand in `signoff/pending`.

The input bias stays Mr and Rb on both kits. Its current follows the supply (from 95 to 105 % supply Ib rises by 32 % on SKY130 and 24 % on SG13G2 at tt), so references that do not follow VDD were worked by hand (`doc/bias_reference_hand.rst`) and simulated on the amplifier (`doc/reference_study_KIT.rst`): a beta multiplier, and a Vgs/R reference drawn from the library's primitives (`tia::references`: the strip R holds the gate-source voltage of the NMOS of a current-starved inverter, a second inverter pulls the PMOS diodes, a mirror returns the current into R, and a start-up strip lifts the inverters' middle node out of the state with no current). A new reference is kept only when its worst power and worst gm1 over the corners and crossings are no worse than those of Mr and Rb, its current moves by no more than 5 % from 95 to 105 % supply at tt, ss, -40 C and ff, 125 C, and it starts. None did; `doc/bias_reference.rst` gives the analysis and the attempts with their figures.

The power-up bench (`tia::powerup_bench`) starts the block with every node at zero (`uic`), ramps VDD in 10 ns and in 10 us, and requires M1's current at the end of the run (1 us after the ramp) within 5 % of its operating-point value; a run that stops early, an M1 without current at the operating point or a missing figure fails. It runs in the own tests (`tests/bias.tcl`) at every locked corner and in the crossing screen at every crossing. Mr and Rb have no state without current, so the kept reference has no start-up path to plant out; the Vgs/R candidate of the crossing pages has one, and the own tests run the bench on it at tt, where it passes, and on a copy of the block script with the deliberate test bug `tests/faults/startup_removed.patch` (both ends of the start-up strip on ny), where it must fail and does on both kits. The step bench (`tia::step_bench`) steps 10 uA into IN from 0 and from 100 uA and prints `settle_ns`, the time after the step until OUT stays within 5 % of the step's size of the final value that an operating point at the stepped level gives, or `unsettled = 1` when OUT is still outside that band at the end of its 20 ns; it feeds the crossing screen, and the settling rows keep waiting for the eye and supply rejection benches.

The crossing screen judges each design in four wiring cases (the routed nets at their allowance or bare, the gates of M7 at their allowance or at the capacitance that Magic extracts on the gate of the load cell drawn alone) and takes the worst of them for each row, as the architecture asks (First figures, Crossings). Its rows are the transimpedance, bandwidth, noise, power and settling rows and the peaking stretch row of the specification, judged against the specification's limits at each crossing. The load cell of the sizes is drawn alone and extracted by Magic with no capacitance threshold (`tia::extract_gate`), and the gate's value is the sum of every extracted capacitor with one end on the net that the cell's PMOS gates share, the gate bar and its run out to Rg. It gives 4.75 fF for the SKY130 load cell of the committed sizes (5.04 fF for the cell before the re-size). The value has not been compared with a hand calculation or a second extraction yet; only its parser has tests.

The sizing check compares the ac gain with no wiring with the product K/gm7 of the operating point at each of the seven locked corners and fails where any corner is beyond 20 %. In the own tests (`sizing_check_corners`) it fails on both kits and stands in `signoff/pending` as a listed miss: SKY130 reads -32.4 % at ff, -40 C, recorded unmet in its design study because the mirror lengths that hold it do not hold the bandwidth row, and SG13G2 reads -56.2 % at ss, -40 C (design review SZ-1).

The amplifier configurations also plant `w1_halved` (half the fingers of M1) and `w6_third` (a third of the fingers of M6), which patch the sizes file and must fail the bandwidth and transimpedance rows. Before the layout exists those rows fail without the faults, so both entries stand in `signoff/pending`.

## Layout

| Path | Contents |
|---|---|
| `lib/elan/` | the Magic Tcl package `elan`: one file for each primitive, `mos.tcl` for finger rows, `wrap.tcl` for test cells |
| `lib/elan/kit/` | the kit files: Magic layer names, drawing rules, device and resistor models and size ranges |
| `cells/primitives.tcl` | the test cells: the ends and the middle of each parameter range, calls that once failed, and a fixed sweep of mirror and diode sizes |
| `scripts/build.tcl` | draws the test cells of one kit and writes GDS, LEF, SPICE and the benches |
| `scripts/extblock.py` | adds the EXTBlock layer over rppd strips to SG13G2 GDS, which Magic leaves out (KLayout Python, run with `$PYTHON_EXE`) |
| `blocks/tia/` | the amplifier: block script, benches, sizing script, the sizes of each kit, the crossing screen and the design study driver |
| `scripts/ngspice.tcl` | runs an ngspice deck on schematic netlists at a corner and reads the figures it prints |
| `scripts/datasheet.tcl` | writes `doc/datasheet.rst` from the last sign-off runs |
| `tests/` | own tests: `primitives.tcl` and one file for each newer primitive, and `tia.tcl` for the amplifier (plain Tcl run inside Magic), `hand.tcl` and `hand_*.tcl` (hand calculations under tclsh), planted faults in `faults/`, test inputs in `cases/` |
| `doc/` | the design review table, the kit notes, the datasheet, the sizing reports, the design studies of both kits and the search record of the SKY130 study, the bias and crossing pages |

The own tests are plain Tcl with a small harness (`tests/harness.tcl`) rather than tcltest, because most of them run inside Magic's interpreter. A failing case that `signoff/pending` lists as `misses:tests:CASE` is printed as a miss and does not fail the run, while a listed case that passes does. The hand calculations run each bench on the schematic netlists at tt and compare one test cell with a figure worked out from the kit's model files: the resistance from sheet resistance, squares and heads, the inductor's rise from gm, the gate capacitances and Rg at its operating point, and the inverter's delay from C V / I. Each comparison is tight enough that the same hand value doubled fails it.

## Primitives

Each primitive is a procedure that takes a dict of parameters, draws one Magic cell and returns a dict with the cell name, its bounding box, its pins (name, direction, layer, rectangle) and its SPICE subcircuit, which is written from the same parameters and not extracted. A parameter out of range is refused with an error that names it and its range, and nothing is drawn.

A cell is named after its primitive and every parameter that shapes it, each number written in full with `p` for the point, `m` for a minus sign and the exponent's plus sign left out (0.42 as `0p42`, -1.5 as `m1p5`, 1.5e+20 as `1p5e20`). For example, `elan::active_inductor {type p w 3.915 l 1.59 fingers 1 rg 1332871.25 rg_segments 16}` draws `inductor_p_w3p915_l1p59_f1_rg1332871p25_rw0p35_rs16` on SKY130, and a guard ring is named by the four corners of its box. Two calls therefore share a cell only when they ask for the same thing, and a block that holds both keeps both layouts and both subcircuits. A name given as `name` is the caller's to keep apart.

| Primitive | Parameters | Ports |
|---|---|---|
| `elan::mirror` | `type` (n or p), `w` and `l` of a finger in um, `ratio` a:b in fingers (1 to 8 each), `dummies` at each end (0 to 2, default 1) | IN (diode side), OUT, VSS or VDD |
| `elan::diode` | `type`, `w`, `l`, `fingers` (1 to 16) | D, VSS or VDD |
| `elan::polyres` | `w` of a strip, `segments` (1 to 16, default 1), and either `value` in Ohm or `squares` of body in all; `pin_layer` (m1, or m0 inside another primitive) | A, B, VSS (the substrate under the strips, no pin) |
| `elan::active_inductor` | `type`, `w`, `l`, `fingers` (1 to 16), `rg` in Ohm, `rg_w` and `rg_segments` of its strip (defaults the narrowest width and 1) | D, VSS or VDD |
| `elan::starved_inverter` | `wn`, `wp` of the NMOS and PMOS fingers, `l` of all four devices | IN, OUT, VBN, VBP, VDD, VSS |
| `elan::inverter_row` | the inverter's parameters and `count` (2 to 8) of abutted copies | IN1, OUT1, ..., VBN, VBP, VDD, VSS |
| `elan::guard_ring` | `kind` (substrate or well), `box` (inner edge, sides 2.5 to 25 um) | VSS or VDD |

Finger sizes must lie in the kit's range: w from 0.42 um (SKY130) or 0.30 um (SG13G2) to 4 um, l from 0.15 um or 0.13 um to 2 um.

A mirror row shares one diffusion. Sources are shared between neighbouring fingers, and each drain is shared by two fingers of the same device, so an odd finger count puts one drain at the end of the row. Dummy gates are tied to the rail through a pad under the outer source. The gates join in a poly bar below the row, contacted under each reference finger and strapped to the reference drains on the first metal, and the output and rail tracks run on the second metal above. For example, `ratio 1:4 dummies 1` gives the finger order `D A B B B B D` over the regions `S DA S DB S DB S S`.

Each finger of a mirror, diode, active inductor or inverter carries the junction area and perimeter of its drain and source (`as`, `ad`, `ps`, `pd`) from the drawn diffusion, split as Magic's extraction splits it: a region at an open end of the row belongs whole to its finger (0.285 um long on SKY130, 0.34 um on SG13G2), a contacted region between two gates is shared half and half (0.28 um and 0.38 um), and the inverter's inner node between its two gates is one poly space long and shared the same way. The perimeter is the region's whole outline. The SKY130 models take no junction at all when these are missing, which made the first SKY130 sizing look faster than its layout can be. The own tests (`tests/junctions.tcl`) extract test cells with odd and even finger counts of every primitive on both kits and hold the written figures to Magic's.

A poly resistor is a row of vertical strips of the kit's high-resistance poly (res_xhigh_po on SKY130, rppd on SG13G2), each with a contact head at both ends, joined alternately at the top and the bottom on the first metal. The strip widths are the kit's: the five fixed widths of the xhigh_po models on SKY130 (0.35, 0.69, 1.41, 2.85 and 5.73 um), any width from 0.5 to 4 um on SG13G2. Each strip body is 0.5 to 20 um long. Given a value, the body length comes from the kit model's sheet and head resistance and is snapped to the 5 nm grid, so the drawn value lies within a fraction of a percent of the one asked. The subcircuit names each strip as Magic extracts it: the fixed-width model with `l` equal to the body plus 0.16 um on SKY130, and `rppd` with `w`, `l` and `b=0` on SG13G2.

An active inductor is a finger row with no diode-connected device, whose gate bar runs out to the resistor Rg beside the row. Rg is drawn by `elan::polyres` as a subcell and joins the drain track at its far end. A PMOS inductor keeps Rg inside its own n-well, so the strip's bulk is VDD like the transistor's.

A current-starved inverter stacks a limiter and a switch of each type on one diffusion each, with the gate contacts of VBN, IN and VBP one above the other between the NMOS and PMOS rows. The VDD rail sits on an n-tap strip in the n-well and the VSS rail on a p-tap strip, and both rails and the VBN and VBP tracks run the full cell width, so copies with the same parameters abut in a row (`elan::inverter_row`), as the five stages of the ring oscillator will.

Besides the ends and the middle of each range, the test cells hold a fixed sweep of mirror and diode on each type: every pair of finger width and length from the minimum, one grid step above it, an odd number of grid steps near the middle and the maximum, with ratios, finger counts and dummies that change from pair to pair. Rings are drawn at the smallest box, at 14 by 8 um in both orientations and at the largest. Three calls that once failed DRC on SKY130 keep cells of their own (`tc_diode_n_w1p18_l0p765`, `tc_mirror_n_w1p405_l0p165`, `tc_mirror_n_w3p565_l0p355`). Inverter rows are drawn as a pair, at the largest count of eight, and at the four calls of three and five inverters on which the delay bench once wired every row as a pair (`tc_inverter_row3_*` and `tc_inverter_row5_*`, two found on each kit and drawn on both). A slow row of eight on each kit (`tc_inverter_row8_wn0p45_wp1p8_l1p375` on SKY130, `tc_inverter_row8_wn0p335_wp1p73_l1p37` on SG13G2) once answered after the end of the bench's transient. On SG13G2, strips of an odd number of grid steps keep cells of their own (`tc_polyres_w1p035_s13`, `tc_polyres_w0p815_s5`, `tc_polyres_w3p815_s7`, and the inductors `tc_inductor_n_rw1p035` and `tc_inductor_p_rw1p035`), because their pads and drain vias once sat half a grid step off. A test of the placement arithmetic draws the strips of every width of the kit, an inductor on each, and a mirror at every gate length, and fails on any edge off the 5 nm grid or any via or pad narrower than drawn. Sign-off only notes a stretch row that its runs could not measure, so the hand calculations run the resistor, inductor and delay benches at tt and fail unless each prints a figure for every cell it holds. The configurations list every cell, and a test holds that list to `cells/primitives.tcl`.

Test cells put a primitive in a substrate ring tied to VSS, and a PMOS primitive in a well ring tied to VDD inside that, with the rail track joined to the inner ring on both sides. The inverter ties its own well and gets the substrate ring alone.
