Input bias reference
====================

The amplifier's input bias is the PMOS diode Mr with the poly strip Rb to VSS, mirrored by Mb into IN, so Ib = (VDD - Vsg) / Rb times the bias mirror's ratio, and it follows the supply. This page asks whether another reference drawn from the library's primitives does better over the seven locked corners and the 39 crossings of the architecture (Crossings), and records why Mr and Rb stay on both kits.

A new reference is kept on a kit only if, fed the amplifier at today's M1 current at tt, its worst power and its worst gm1 over the corners and crossings are no worse than those of Mr and Rb, its current moves by no more than 5 % from 95 to 105 % supply at tt, at ss, -40 C and at ff, 125 C, it is drawn from the primitives with no capacitor, inductor or ideal element, and it passes the power-up bench.

Three runs stand behind every figure on this page:

- ``tclsh blocks/tia/reference_hand.tcl`` writes the hand calculation, the page "Input bias references by hand", from the kits' resistor and device coefficients, each named there by its kit file and section.
- ``make KIT=sky130 reference`` and ``make KIT=sg13g2 reference`` run the committed amplifier with each reference of the kit's plan in ``blocks/tia/size.tcl`` (its strip set for the committed M1 current at tt) at the seven locked corners and the 39 crossings, and write the pages "Input bias references simulated on sky130" and "... on sg13g2", with the power-up bench at the locked corners.
- The own tests (``tests/run.sh``, cases ``hand_ss_cold`` and ``hand_supply_swing`` of ``tests/bias.tcl``) hold the hand calculation to a simulation on each kit.

Today's reference
-----------------

From the simulated pages, with Mr and Rb:

=========================================  ==============================  ==============================
figure                                     SKY130                          SG13G2
=========================================  ==============================  ==============================
Ib over corners and crossings              103.1 to 243.4 uA (2.36:1)      188.5 to 343.0 uA (1.82:1)
Ib from 95 to 105 % supply, tt             +31.9 %                         +23.9 %
same at ss, -40 C / ff, 125 C              +38.0 % / +26.0 %               +26.2 % / +21.1 %
worst power (50 uA into IN)                3.970 mW (ff, low, 125 C, 105 %)  3.274 mW (ff, low, 125 C, 105 %)
lowest gm1                                 1.713 mS (ss, high, 125 C, 95 %)  2.142 mS (ss, high, 125 C, 95 %)
power-up bench at the locked corners       passes at all seven             passes at all seven
=========================================  ==============================  ==============================

By hand the current is (s VDD - Vsg) / Rb with Vsg = |Vth| + Vov, so the supply moves it by 0.1 VDD / (VDD - Vsg + Vov / 2) from 95 to 105 %: only about 0.46 V lies across Rb on SKY130 and 0.28 V on SG13G2, so 5 % of the supply is a large part of it. The hand calculation gives +31.9 % at tt on SKY130 and +23.9 % on SG13G2, as the simulation does, and at ss, -40 C it gives Ib at 0.676 of tt on SKY130 and 0.982 on SG13G2 against 0.767 and 0.922 simulated. The own tests require both within 35 % of the simulation and fail a halved or doubled figure.

Mr and Rb have no state without current (the strip always conducts), so they need no start-up path.

Candidates
----------

Every primitive of the library has its sources on its rail port, and the PMOS devices must sit in wells on VDD (the guard-ring rule), so a reference built from them has no degenerated source and no source follower. Two kinds were worked.

Beta multiplier. Its current is 2 (1 - 1/sqrt(K))^2 / (beta R^2), independent of the supply. By hand it spreads 11:1 on SKY130 and 5.7:1 on SG13G2 over the corners and crossings, with a worst power of 8.3 and 5.0 mW, because the current goes as 1 / (beta R^2): on SKY130 both the mobility and the xhigh_po strip fall with temperature, and on SG13G2 the strip hardly moves while the mobility falls. The first-order square law overstates the spread (the architecture's probe measured 3.7:1 on SKY130 with real devices, design review RV-8), but the answer is the same: its worst power breaks the row. It also needs the degenerated NMOS source that no primitive has, so it was not simulated here.

Vgs/R (``vgs_r`` in ``tia::references``). The strip R from nx to VSS holds the gate-source voltage of the NMOS of a current-starved inverter (``sense``, its PMOS side held off by VBP at VDD), whose drain ny hangs on a start-up strip Rs from VDD. A second inverter (``drive``, PMOS side off) has its gate on ny and pulls the PMOS diodes at nb, which are Mr of the bias mirror and the diode of a loop mirror whose output feeds R. The loop holds Vx = Vgs(sense) with three inversions, and Rs lifts ny out of the state with no current. Ib is then 4 Vgs / R on SKY130 and 5 Vgs / R on SG13G2.

By hand the supply enters only through the sense device's current, (s VDD - Vy) / Rs, which moves Vgs by Vov / 2 times its relative change: +2.8 % on SKY130 and +5.7 % on SG13G2 at tt, where 1.2 V leaves Rs only about 0.6 V. The hand calculation's worst gm1 comes at ff with high passives at 125 C, where the threshold is low, the strip high and the mobility low: 0.80 of tt on SKY130 against 0.81 for Mr and Rb, and 0.68 against 0.58 on SG13G2.

Its loop has three nodes, and ny, the only one with a high impedance, is also its only slow pole, since the block may hold no capacitor. The loop gain is about (2 (VDD - Vy) / Vov_sense) times (2 Vx / Vov_drive). A wide sense device makes the supply term small but the loop gain high, and then the loop rings; a narrow one is stable but lets the supply through. That trade decides both kits.

Where the hand calculation and the simulation part
--------------------------------------------------

The hand calculation holds the supply terms well (within 1.4 percentage points of the simulated swing for Mr and Rb, and within 1.6 for Vgs/R, on both kits) and gives the spread of Mr and Rb in the right sense but too wide: on SKY130 it puts Ib at 0.676 of tt at ss, -40 C and 1.604 at ff, 125 C, where the simulation gives 0.767 and 1.367. For Vgs/R on SKY130 it gets the temperature trend wrong: it puts Ib at 1.264 of tt at tt, 125 C, where the simulation gives 0.961 (``vgs_r``) and 0.977 (``vgs_r_slow``). The simulation implies that the sense device's gate-source voltage falls with temperature about as fast as the strip does, faster than kt1 of the model's first bin gives. The choice below rests on the simulated figures, and the hand calculation served to screen the kinds and to show where the supply enters.

Attempts
--------

Each attempt is a reference of the kit's plan, run by ``make KIT=... reference``. A criterion in brackets is missed.

SKY130 (Mr and Rb: 3.970 mW, 1.713 mS):

=====================  ========================================  ===========================================  ============  ==================================  ===========================
attempt                parts                                     supply swing tt / ss_cold / ff_hot           worst power   lowest gm1                          power-up
=====================  ========================================  ===========================================  ============  ==================================  ===========================
beta multiplier        by hand only                              0 by first order                             [8.3 mW]      0.73 of tt by hand                  not drawn
vgs_r                  sense wn 1 l 0.5, drive wn 4 l 0.5        +2.7 / +2.1 / +3.5 %                         [10.593 mW]   [1.602 mS, ff, high, 125 C, 95 %]   [fails at five corners]
vgs_r_slow             sense wn 0.42 l 1, drive wn 4 l 1         [+5.9] / +4.3 / [+8.4] %                     3.444 mW      [1.608 mS, ff, high, 125 C, 95 %]   passes
=====================  ========================================  ===========================================  ============  ==================================  ===========================

``vgs_r`` rings: the fast ramp ends 11 % under the operating point at tt, 21 % at ss, -40 C, 40 % at ff, -40 C, and its operating point lands in a second state at ss, 125 C (M1 at 344 uA) and at ff with high passives at 125 C (399 uA into IN, 10.6 mW). ``vgs_r_slow`` halves the loop gain with a narrow, long sense device and a long drive device, starts everywhere and saves power, but its sense device's larger overdrive lets the supply through. Both miss gm1 for the same reason: Vgs/R is nearly flat with temperature on SKY130, because the threshold and the xhigh_po strip both fall, while M1's mobility falls as T^-1.81 (ute of nfet_01v8). Mr and Rb keep gm1 at 125 C because Rb loses about 22 % there (tc1 and tc2 of the strip) and Ib rises. No sizing of a Vgs/R reference changes that, so the gm1 criterion rules it out on SKY130.

SG13G2 (Mr and Rb: 3.274 mW, 2.142 mS):

=====================  ===================================================  ===========================================  ============  ==================================  ==========================
attempt                parts                                                supply swing tt / ss_cold / ff_hot           worst power   lowest gm1                          power-up
=====================  ===================================================  ===========================================  ============  ==================================  ==========================
beta multiplier        by hand only                                         0 by first order                             [5.0 mW]      0.89 of tt by hand                  not drawn
vgs_r                  sense wn 1, drive wn 4, Rs 60 kOhm                   [+6.4] / [+5.2] / [+8.6] %                   3.107 mW      2.272 mS                            passes
vgs_r_wide             sense wn 2, drive wn 4, Rs 60 kOhm                   [+5.9] / +5.0 / [+7.6] %                     2.984 mW      2.239 mS                            passes
vgs_r_stiff            sense wn 3, drive 4 copies of wn 4, Rs 100 kOhm      +3.8 / +3.4 / [+5.1] %                       2.873 mW      2.153 mS                            passes
=====================  ===================================================  ===========================================  ============  ==================================  ==========================

On SG13G2 every Vgs/R attempt beats Mr and Rb on power and gm1 and starts at every locked corner, and each step towards the 5 % (a wider sense device, a lower ny from more drive width, a larger Rs and so a smaller sense current) costs gm1: Vx falls (0.47, 0.39, 0.35 V at tt), its relative fall with temperature grows, and the current at ff with high passives at 125 C falls with it (189, 176, 163 uA). ``vgs_r_stiff`` misses the supply criterion at ff, 125 C by 0.1 % with 0.5 % of gm1 left, so the two criteria meet near there and no point was found that holds both.

Decision
--------

No candidate qualifies on either kit, so Mr and Rb stay on both, after the three recorded attempts above on each. The supply crossings keep their cost: the crossing pages ("Crossings of the amplifier on sky130" and "... on sg13g2", ``make KIT=... crossings``) run the committed sizes and, beside them, the candidate that came nearest (``vgs_r_slow`` on SKY130, ``vgs_r_stiff`` on SG13G2) at all 39 crossings in the four wiring cases, and list every row missed there. ``signoff/pending`` keeps the crossing study of the specification open until it runs after extraction.

The sizing script knows the kept reference (``kept`` in each plan, and a plan may solve its strip for M1's current at tt in place of the lowest A_R), and the regenerated sizes of both kits are those committed before, so no binding row moved.
