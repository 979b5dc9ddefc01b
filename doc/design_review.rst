Design review
=============

This table holds the faults found in the plan before design work, DR-1 to DR-9 from the design review of the plan and SR-1 from a second review, with the fix for each and the test or run that covers it.
The amplifier is not built yet, so its rows are not yet covered and each of them names the amplifier work that will cover it.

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
     - Not yet covered. The amplifier schematic, sizing script and benches issue will cover it with the sizing check at tt and its hand calculations at one point.
   * - DR-2
     - The gain product fixes no sizes
     - high
     - In square law A_R reduces to Vov7/(2 I1), so the mirror ratios drop out. A script that iterates W6 and W7 towards a target gain has many answers and may settle on any of them.
     - A second condition is added. I7 comes from the power budget and Vout from the headroom of M6 at ss, -40 C, and W7 and W6 are then solved from the product.
     - Not yet covered. The amplifier schematic, sizing script and benches issue will cover it with the sizing script's test that two starting points end at the same sizes.
   * - DR-3
     - M1's bias spreads 4:1 over corners
     - high
     - A resistor-set Ib of 800 uA with Rf = 560 Ohm moves I1 from about 245 uA at ss, -40 C to about 1040 uA at ff, 125 C, so bandwidth and power fail at opposite corners and a tt sizing sees neither. Pulling the photocurrent out of IN also reads power 0.2 to 0.4 mW low. At the plan's first SG13G2 point the worst bandwidth sits at ff, 125 C, not at the slow corner.
     - A large Rf (DR-1) brings the spread near 2:1. Each row is sized at its worst of the seven corners, the sizing report prints I1, Ib, the Rf current and I7/I6 at all seven, the photodiode pushes its current into IN, and the ac testbench runs at 0 and 100 uA DC.
     - Not yet covered. The amplifier schematic, sizing script and benches issue will cover it with the sizing report at seven corners and the ac testbench at 0 and 100 uA DC in sign-off.
   * - DR-4
     - SG13G2 bandwidth already misses with a real bias
     - high
     - The plan's SG13G2 point with Mb, Mr and Rb reaches 4.52 GHz on the schematic at tt, 27 C. That is short of 5 GHz before any wiring, slow corner or mismatch is counted.
     - Before layout the schematic must reach 5.5 GHz at the worst of the seven corners with 30 fF of wiring at IN and 10 fF at every other node.
     - Not yet covered. The amplifier schematic, sizing script and benches issue will cover it with the bandwidth/schematic row at all seven corners, with the wiring allowance in place.
   * - DR-5
     - The noise plan aimed at flicker, while white noise dominates
     - high
     - The first SG13G2 point averages 68 pA/rtHz over the band. Flicker noise could add at most about 12 pA/rtHz of that, so longer devices cannot bring it to 40 pA/rtHz and only load IN. The noise comes from white sources spread over many devices (Rg, Mb and the mirror that cuts current among them).
     - A per-device white-noise budget is kept at 125 C over the whole band, with a schematic target of 34 pA/rtHz at the worst corner on both kits. Rg is chosen with W7 and the gain so that the rg_shorted fault still fails bandwidth.
     - Not yet covered. The amplifier schematic, sizing script and benches issue will cover it with the noise/schematic row at all seven corners, the per-device noise table of the sizing report and the noise average's test on a lone resistor.
   * - DR-6
     - SKY130 noise has about 5 % margin
     - medium
     - The SKY130 point has 33 pA/rtHz at tt, 27 C without Mb. At 125 C the larger 4kT and the noise of Mb take it to about 38 pA/rtHz before extraction, close to the 40 pA/rtHz row.
     - The same schematic target of 34 pA/rtHz at the worst corner holds on SKY130, and the bandwidth surplus is spent to reach it.
     - Not yet covered. The amplifier schematic, sizing script and benches issue will cover it with the noise/schematic row at all seven corners on SKY130.
   * - DR-7
     - SKY130 faults cannot fail, and a pending fault blocks every release
     - high
     - On SKY130, w1_halved still leaves at least 2.0 GHz against 1.5 GHz and w6_third still leaves at least 41 dBOhm against 40. Neither fault fails its row, and a fault row left pending blocks every release.
     - The sizing report gives the expected faulted figures at every corner before layout. SKY130 margins go to noise and power and are never weakened to catch a fault. The Verilog-A comparison with the extracted netlist (0.5 dB and 10 %) catches a fault that moves gain or bandwidth beyond it.
     - Not yet covered. The amplifier schematic, sizing script and benches issue will cover it with the faulted figures in the sizing report, and the faults check of sign-off on both kits once the fault entries exist.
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
     - Not built yet. The amplifier testbenches and sizing runs will carry 100 fF from OUT to VSS (the limiting amplifier's input and wiring, as the case assumes), and the port table of the amplifier's datasheet will give it as the maximum load on OUT.
     - Not yet covered. The amplifier benches issue will cover it.
