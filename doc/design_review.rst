Design review
=============

This table holds the faults found in the plan before design work, DR-1 to DR-9 from the design review of the plan, SR-1 from a second review, PR-1 to PR-3 and PR-7 from schematic probes, and RV-1, RV-4, RV-6 and RV-7 from the reviews of the layout and bias plans, with the fix for each and the test or run that covers it.
SZ-1 was found by our own sizing runs of the amplifier schematic.
The amplifier exists as a schematic with its sizing script and its ac, noise, supply and dc benches; its layout, the remaining benches and the Verilog-A model are not built yet, and rows that wait on them say so.
The sizing reports named below are the generated pages "Amplifier sizing on sky130" and "Amplifier sizing on sg13g2" (``make KIT=... size``), and the own tests are the cases of tests/tia.tcl, run by ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 6 16 7 27 24 20

   * - Identifier
     - Title
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - DR-1
     - Rf sized at 4 A_R fails the 20 % sizing check
     - high
     - With Rf at only four times A_R on SG13G2 at tt (A_R = 185 Ohm, Rf = 740 Ohm, gm1 = 8 mS), the loop, the loading of IN and OUT by Rf and the feed-forward through Rf leave the closed-loop gain at 0.50 to 0.71 of the product for K between 1 and 4. The sizing check then fails by 30 to 50 %.
     - The architecture, section Sizing, gives the whole Zt expression. Rf is chosen for a ratio of at least 0.85 at tt, which puts it near 10 to 15 A_R, and the bandwidth budget takes no help from Rf.
     - The sizing check (case sizing_check_corners, at the seven locked corners) fails on both kits for the mirror losses of SZ-1 rather than for Rf, a listed miss: SKY130 reads -32.4 % at ff, -40 C with Rf = 50 A_R, SG13G2 -56.2 % at ss, -40 C. The Rf terms of the expression alone give 0.95 (SKY130) and 0.80 (SG13G2) of A_R at tt. Case zt_expression holds the expression, worked by hand from gm1, gm7, K and Rf, to the ac bench at tt within 25 % (0.85 on SKY130, a listed miss at 0.59 on SG13G2), and the sizing reports print each term at seven corners.
   * - DR-2
     - The gain product fixes no sizes
     - high
     - In square law A_R reduces to Vov7/(2 I1), so the mirror ratios drop out. A script that iterates W6 and W7 towards a target gain has many answers and may settle on any of them.
     - A second condition is added. I7 comes from the power budget and Vout from the headroom of M6 at ss, -40 C, and W7 and W6 are then solved from the product.
     - The sizing script takes the output level at ss, -40 C (0.58 V on SKY130, 0.546 V on SG13G2) and the lowest A_R over the corners as its two conditions and solves the load width and Rb. Cases solver_same_width, solver_same_reference and solver_same_feedback start it from two points at tt on each kit and require the same sizes.
   * - DR-3
     - M1's bias spreads 4:1 over corners
     - high
     - A resistor-set Ib of 800 uA with Rf = 560 Ohm moves I1 from about 245 uA at ss, -40 C to about 1040 uA at ff, 125 C, so bandwidth and power fail at opposite corners and a tt sizing sees neither. Pulling the photocurrent out of IN also reads power 0.2 to 0.4 mW low. At the plan's first SG13G2 point the worst bandwidth sits at ff, 125 C, not at the slow corner.
     - A large Rf (DR-1) brings the spread near 2:1. Each row is sized at its worst of the seven corners, the sizing report prints I1, Ib, the Rf current and I7/I6 at all seven, the photodiode pushes its current into IN, and the ac testbench runs at 0 and 100 uA DC.
     - The sizing reports print I1, Ib, the Rf current and I7/I6 at seven corners (I1 from 118 to 219 uA on SKY130). Signoff runs the ac bench at 0 and 100 uA into IN at every corner on the schematic (signoff/tia_sky130.toml and signoff/tia_sg13g2.toml in CI).
   * - DR-4
     - SG13G2 bandwidth already misses with a real bias
     - high
     - The plan's SG13G2 point with Mb, Mr and Rb reaches 4.52 GHz on the schematic at tt, 27 C. That is short of 5 GHz before any wiring, slow corner or mismatch is counted.
     - Before layout the schematic must reach 5.5 GHz at the worst of the seven corners with 30 fF of wiring at IN and 10 fF at every other node.
     - Not met. The SG13G2 schematic reaches 2.36 GHz at ss, 125 C with the wiring allowance (sizing report) and 2.73 GHz without it once the primitives write junction areas (bandwidth/schematic in signoff; the sizing report predates them), after the three attempts of the SG13G2 design study. The row stays pending with that figure.
   * - DR-5
     - The noise plan aimed at flicker, while white noise dominates
     - high
     - The first SG13G2 point averages 68 pA/rtHz over the band. Flicker noise could add at most about 12 pA/rtHz of that, so longer devices cannot bring it to 40 pA/rtHz and only load IN. The noise comes from white sources spread over many devices (Rg, Mb and the mirror that cuts current among them).
     - A per-device white-noise budget is kept at 125 C over the whole band, with a schematic target of 34 pA/rtHz at the worst corner on both kits. Rg is chosen with W7 and the gain so that the rg_shorted fault still fails bandwidth.
     - The noise bench on the schematic at seven corners in signoff, the per-device table at the noisiest corner (a 125 C corner on both kits) in each sizing report, and cases noise_average_lone_resistor and noise_average_lone_resistor_hot (4kT/R within 1 %). SKY130 meets the 34 pA/rtHz target (26.5 pA/rtHz at ff, 125 C with the allowance). SG13G2 misses it (52.3 pA/rtHz at ss, 125 C), as PR-2 found.
   * - DR-6
     - SKY130 noise has about 5 % margin
     - medium
     - The SKY130 point has 33 pA/rtHz at tt, 27 C without Mb. At 125 C the larger 4kT and the noise of Mb take it to about 38 pA/rtHz before extraction, close to the 40 pA/rtHz row.
     - The same schematic target of 34 pA/rtHz at the worst corner holds on SKY130, and the bandwidth surplus is spent to reach it.
     - The noise bench on the SKY130 schematic at seven corners in signoff, with the body noise of every strip added (PR-1). The worst corner reads 26.5 pA/rtHz with the allowance, against the 34 pA/rtHz target.
   * - DR-7
     - SKY130 faults cannot fail, and a pending fault blocks every release
     - high
     - On SKY130, w1_halved still leaves at least 2.0 GHz against 1.5 GHz and w6_third still leaves at least 41 dBOhm against 40. Neither fault fails its row, and a fault row left pending blocks every release.
     - The sizing report gives the expected faulted figures at every corner before layout. SKY130 margins go to noise and power and are never weakened to catch a fault. The Verilog-A comparison with the extracted netlist (0.5 dB and 10 %) catches a fault that moves gain or bandwidth beyond it.
     - The sizing reports print the gain and bandwidth with W1 halved and W6 cut to a third at seven corners. On SKY130 neither fault fails its own row (W1 halved keeps 1.74 GHz, W6 third keeps 51.1 dBOhm, though its bandwidth falls to 0.99 GHz), so both stay listed misses until layout and the Verilog-A comparison. On SG13G2 the bandwidth row fails without the fault. The w1_halved and w6_third entries of both amplifier configurations run in CI; before layout signoff reports that their rows fail without the fault.
   * - DR-8
     - The primitive configurations could not pass as kind cells
     - high
     - As a cells configuration every primitive would need a logic model or a stand-in testbench, so both primitive runs would end in SIGNOFF FAIL. A PMOS test cell with only a substrate ring has a floating well while its subcircuit ties the bulk to VDD, and LVS fails.
     - Both primitive configurations are analog, with the mirror ratio (within 5 % at tt, ss cold and ff hot) as the one binding row and stretch rows for the other primitives. Every PMOS test cell sits in a well ring tied to VDD.
     - ``signoff run`` on signoff/primitives_sky130.toml and signoff/primitives_sg13g2.toml in CI (analog configurations, PMOS test cells in a well ring tied to VDD).
   * - DR-9
     - The pending rule could not follow the phases of the work
     - medium
     - At the start the amplifier has no layout and no fault entries, so its drc, lvs and faults rows would stand over nothing and sign-off would fail them. A row dropped early must come back with the first layout, and the ROW/schematic rows judged before layout have no locked row of that name.
     - The rule is written as sign-off applies it (the architecture, section Sign-off). A row is dropped while its item is missing and the item stays under an 'unbuilt:' row. The locked row is relisted unchanged when the item first exists and fails, and ROW/schematic rows stand under their locked row until the layout lands.
     - signoff/pending, kept as the Sign-off section of the architecture describes, and ``signoff run`` (its lock check) in CI.
   * - SR-1
     - OUT is unloaded in every amplifier testbench
     - high
     - The testbenches leave OUT open, so the bandwidth row can pass while the amplifier misses it once the limiting amplifier is attached. About 200 Ohm at OUT into 100 fF of gate and wiring adds a pole near 8 GHz. An ideal first-order 5.1 GHz source behind 200 Ohm gives 5.09 GHz with OUT open and 3.95 GHz with 100 fF on OUT, 1.5 dB down at 5.1 GHz (deck tests/cases/sr1_output_load.sp).
     - The amplifier testbenches and sizing runs carry 100 fF from OUT to VSS (the limiting amplifier's input and wiring, as the case assumes). The port table of the amplifier's datasheet will give it as the maximum load on OUT once the datasheet exists.
     - The amplifier benches and every sizing run place 100 fF from OUT to VSS (tia::front), and signoff runs the ac and noise benches with it on both kits.
   * - PR-1
     - SKY130 resistor strips make no body noise in ngspice
     - high
     - The body of a res_xhigh_po strip is a behavioural resistor, which ngspice leaves noiseless, so a lone strip of w 0.35 and l 5 reads about 2 nV/rtHz against 25 nV/rtHz.
     - The noise bench adds the body noise of Rf, Rg and Rb as a current across each strip, from a noisy stand-in of the body's share of a twin kit strip at the bench's corner (tia::body_noise). The block holds no ideal element.
     - Case strip_with_body_noise holds a lone strip with the correction to 4kT/R within 5 %, and case strip_without_body_noise_reads_low shows the same strip under half of it without. On SG13G2 the rppd model is noisy, and case strip_model_noise holds it to 4kT/R with no correction.
   * - PR-2
     - SG13G2 noise is out of reach at every probed point
     - high
     - The best probed point read 67.6 pA/rtHz at ff, 125 C against 40.
     - None that eases a row. The SG13G2 design study records three attempts (high overdrive in M3 to M6, a long M7 with a small Rg, early current gain). The kept point reads 52.3 pA/rtHz at ss, 125 C with the allowance.
     - The per-device table of the SG13G2 sizing report (M4 27 %, Rg 14 %, M5 14 %, M7 13 % at ss, 125 C) and input_noise/schematic in signoff, which stays pending with its figure.
   * - PR-3
     - W1 halved leaves SKY130 bandwidth almost unchanged
     - medium
     - The loop re-biases M1 to about the same current density, so halving W1 moves the worst bandwidth only slightly.
     - As DR-7. The w1_halved entry stays in and its miss is listed with the faulted figure, and the w1_halved_model entry will catch the fault through the Verilog-A comparison once the model exists.
     - The SKY130 sizing report at seven corners (W1 halved gives 1.74 GHz at worst, against 1.51 GHz unfaulted) and the w1_halved entry of signoff/tia_sky130.toml.
   * - SZ-1
     - Three simple mirrors hold the gain well under the product K/gm7
     - high
     - The ac gain at tt is about 0.81 of A_R on SKY130 and 0.47 on SG13G2, against the 0.8 that the 20 % check allows. Each mirror passes less signal current than its drawn ratio, because the diode of each stage shares its node with the output conductance of the device that drives it, and the two sides of each mirror sit at different drain voltages. At tt the mirror chain alone passes 0.84 (SKY130) and 0.57 (SG13G2) of A_R, and Rf loading comes on top (0.95 of A_R on SKY130 at Rf = 50 A_R, 0.80 on SG13G2). The SG13G2 low-voltage NMOS keeps a gm/gds under about 25 at every length up to 0.5 um, so there the nodes lose 8 to 22 % each and length cannot buy it back. On SKY130 the mirrors at 0.3 um gave 0.81 at tt and 0.78 at the cold corners, and with the junction areas and the four wiring cases no point of the SKY130 design study with mirrors that long held the bandwidth row, so the kept point's shorter mirrors read 0.68 of A_R at ff, -40 C.
     - None on SG13G2 yet. The check keeps its 20 % limit. Reading the product from the operating point's branch currents instead of the drawn ratios, or cascoding the mirrors, would change the architecture and needs a reviewer's reading first.
     - Case sizing_check_corners (a listed miss on both kits) and the closed-loop gain table of each sizing report, whose chain column gives the mirror chain's own gain from the operating point's gm and gds.
   * - RV-1
     - The SKY130 schematic had no junction capacitance
     - high
     - The primitives wrote each finger as w and l only, and the SKY130 models then take no junction. With the areas that Magic gives the drawn cells, the sizes committed before the SKY130 design study fell from 1.508 to 1.433 GHz at ss, 125 C, the worst of the four wiring cases.
     - Every primitive writes as, ad, ps and pd of each finger from its drawn diffusion, and SKY130 was sized again with them (SKY130 design study).
     - The junction cases of tests/junctions.tcl (odd and even finger counts of every primitive on both kits against Magic's extraction), the primitive sign-off's LVS, and the final table of the search record of the SKY130 design study (the sizes before the study with and without junction areas).
   * - RV-4
     - The gain check was judged at tt only
     - high
     - The SKY130 point read 0.813 of A_R at tt but 0.779 to 0.781 at the three -40 C corners.
     - The check is judged at all seven corners on both kits. On SKY130 it is recorded unmet after the attempts of the SKY130 design study, because the mirror lengths that hold it miss the bandwidth row.
     - Case sizing_check_corners and the closed-loop gain table of each sizing report.
   * - PR-7 and RV-6
     - Full and bare wiring do not bound the bandwidth
     - high
     - Capacitance on the gate of M7 deepens the active inductor's peaking while the routed nets slow the poles, so neither end of the allowance is a worst case.
     - Every sizing run and study point is judged in four wiring cases (routed nets at their allowance or bare, gates of M7 at 10 fF or at the value that Magic extracts for the load cell alone), and bandwidth and transimpedance are the lowest and peaking and noise the highest of the four.
     - Cases wiring_* of tests/tia.tcl (the worst of four cases in both orders, a missing case and a figure that is not a number, and two cases of the one-run deck against benches written for each case alone), the every-wiring-case table of the SKY130 sizing report, and the search record of the SKY130 design study.
   * - RV-7
     - The worst SKY130 crossing is a resistor corner
     - high
     - At ss with low passives at 125 C the bandwidth falls below the locked ss, 125 C, although the bias current is higher there.
     - The crossings ss with low passives at 125 C and ff with low passives at 125 C and 105 % supply screen every sizing run and study point beside the locked corners, and the kept SKY130 point is run at all 39 crossings.
     - The screening rows of the SKY130 sizing report (the kept point's bandwidth is lowest at that crossing) and the crossing page of SKY130 ("Crossings of the amplifier on sky130").
