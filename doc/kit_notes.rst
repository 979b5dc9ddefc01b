Kit and tool notes
==================

These are the traps we met in the kits and tools while drawing and checking the primitives.
Each one cost a failed run, so check here before working around something that looks wrong.

Magic
-----

* ``box values`` takes snap units. After ``scalegrid 1 2`` we set ``snap internal``, or every coordinate doubles.
  A doubled layout still passes DRC, and only LVS shows W and L at twice the schematic's values.
* ``port make N input`` reads the word after the index as a label position, not a direction.
  It prints a complaint and still returns OK. We use ``port make N``, then ``port NAME class`` and ``use``.
* Painting a wider layer over a Magic contact type does not move the contact.
  To make a strip longer, move the contact (on SKY130 the ``xpc`` head of a resistor) rather than painting the body over it.
* A hierarchical extraction of a cell whose subcell holds a poly resistor names the resistor's bulk ``SUB``, even where the parent paints an n-well over it.
  The flattened extraction of the test cell (the one sign-off makes) gives the well's net.
* A coordinate that lies exactly between two grid points (a gate of an odd number of 5 nm steps has its middle there) can round either way, because its floating-point value sits a hair to one side of the half step.
  A gate contact centred on such a gate and its local-interconnect cover, each rounded on its own, ended 5 nm apart: li.5 flagged the enclosure of 0.075 um, and on a 7:1 mirror two poly contacts left a 5 nm sliver (licon.1 in Magic, npc.2 in the KLayout deck).
  The row code now places each gate contact on the grid first and takes its enclosures from the placed contact.
* The same happened to the pad and via over a strip head on SG13G2. A strip of 1.035 um is 207 grid steps, so the two edges of its 0.20 um pad (0.4175 and 0.6175 um, held as 83.5 and 123.49999999999999 steps) rounded apart, the pad came out 0.195 um wide and Magic drew no Via1 under it.
  Every shape centred on a width is now placed by ``elan::centred``, which snaps the low edge once and puts the high edge a whole size above it.
* ``select top cell`` followed by ``delete`` does not remove the instances of the loaded cell, because the top cell is not a child of the edit cell.
  A cell drawn again under its old name kept the subcell of its first drawing beside the new one, and a test that drew some 700 cells this way ended Magic 8.3.629 with a segmentation fault on SG13G2.
  ``elan::start_cell`` selects everything in a large box and deletes that instead.
* Magic 8.3.629 gives a finger whose drain and source both lie on the rail, as the dummies at the ends of a row do, no junction of its own.
  ``ext2spice`` then writes the node's totals on one terminal of one such finger and 0 on the others.
  On SKY130 the total is the node's whole diffusion, so in the junction tests of ``tests/primitives.tcl`` one dummy of ``mirror_n_w2_l0p5_3x4_d1`` carries ``as=3.38 ps=27.38``, all of VSS (``build/sky130/junctions/flat_mirror_n_w2_l0p5_3x4_d1.spice``).
  The SG13G2 extraction style gives diffusion no resistance class, and the same test's extraction gives the node's Metal1 instead, ``as=2.6439p ps=27.7u`` where VSS holds 4.4 um2 of diffusion.
  These fingers sit rail to rail with their bulk on that rail and carry no signal.
  The subcircuits write each region's share for them, and the tests compare the sum over each node with its drawn diffusion.
* ``ext2spice hierarchy off`` on a cell with two instances of one subcell gives the second instance's junctions wrong, as zeros or as sums over both instances, while the hierarchical netlist of the same extraction is right.
  The junction tests flatten a copy of the cell (``flatten -dotoplabels``) and extract the copy.
* ``select save`` writes its file in lambda when every edge lies on the lambda grid, and in internal units after a ``magscale 1 2`` line otherwise.
  A reader of such files must take the scale from each file.
* Magic's Tcl interpreter answers ``clock milliseconds`` with "invalid command name", so a script that times itself inside Magic calls ``::tcl::clock::milliseconds``.

SKY130
------

* The directional enclosures li.5 and the metal enclosures of vias fail at the corners of a guard ring when the contact and via bands run through the corners, so the bands stop short of them.
* Where the n-well ends on a row cell's side, the n-tap under the VDD rail must stop short of the side by the well's enclosure, and p-diffusion must keep ``nwell_pdiff`` from the side, which is more than half the diffusion spacing.
* Magic's latch-up rules (LU.2, LU.3 at 15 um) fail a large ring around one small device, so the guard ring's inner box is at most 25 um.
* Magic extracts a ``res_xhigh_po`` strip with ``l`` equal to the drawn body plus 0.16 um, and the subcircuit must say the same.
  The model then takes 0.0592 um off that length and 0.056 um off the width, and another 0.0672 um off widths under 0.69 um.
  A 0.35 um strip with a 0.5 um body is therefore 4.65 kOhm, about half again what 2 kOhm per square times body over width gives.
* The implant around a narrow ``xhigh_po`` strip is widened to 1.27 um, so Magic's rule rpm.3 + rpm.6 + nsd.5a needs 0.785 um from the strip to N+ diffusion, not the 0.525 um that its message names.
  The KLayout deck does not flag this, so only Magic's DRC catches it.
* The fixed-width ``res_xhigh_po`` models move about 15 % at the ``res`` corners (``polyres.error_pct`` from -15.6 to +15.0 % in the sign-off run of this issue).
* The device corners sf and fs do not name the same thing in the two kits.
  In SKY130's continuous models (``continuous/parameters_fet_sf.spice``) sf moves the nfet_01v8 threshold by -27 mV and its mobility by +5 %, and the pfet_01v8 threshold by 37 mV the slow way and its mobility by -10 %: a fast NMOS with a slow PMOS.
  In SG13G2 (``models/cornerMOSlv.lib``, section ``mos_sf``) the NMOS parameters lie between tt and ss and the PMOS ones between tt and ff: a slow NMOS with a fast PMOS.
  The operating points of ``make KIT=... reference`` agree: at -40 C, sf moves the threshold of M1 by -36 mV and that of Mb by +55 mV on SKY130, and by +23 mV and -24 mV on SG13G2.
  A crossing named sf is therefore a different case on each kit, and the crossing pages name the corner as the kit names it.

SG13G2
------

* The implant rules need 0.33 um from a gate to a tap of the other implant (pSD.j or pSD.i plus pSD.c1), more than the 0.21 um diffusion spacing.
  The kit files hold this as ``tap_gate_space``.
* Metal2's minimum area of 0.144 um2 makes a 0.20 um wide pad 0.72 um long, so the inverter's IN and OUT pads are as tall as the room between its bias tracks allows.
* Magic's via1 is drawn 0.20 um (cut plus Metal2 enclosure), so the enclosure rules count from the drawn via.
* The latch-up rules LU.a and LU.b fail a ring of more than about 20 um around one small device, and pSD.l (enclosed area 0.25 um2) fails rings under about 1 um inside.
* Metal1 has a minimum area of 0.09 um2 (M1.d), and substrate-tie contacts must lie no more than 6 um apart along a ring (LU.d1).
* Magic writes the body of an rppd strip as PolyRes (128/0) and its heads as GatPoly (5/0), but leaves out EXTBlock (111/0), although its tech file defines that layer.
  Without it the LVS extraction finds no resistor at all. ``scripts/extblock.py`` adds EXTBlock over each strip, 0.18 um outside its poly (Rppd.d), after Magic writes the GDS.
* Magic's SalBlock over rppd covers the body only, and rule Rppd.c wants every contact exactly 0.20 um from it (no nearer and no farther).
  Each head therefore carries one row of contacts 0.20 um from the body.
* The rppd model widens the strip by 0.006 um twice, once in the subcircuit and again through ``xw`` of ``r3_cmc``, so the body resistance is 260 Ohm per square over ``w + 0.012`` um, with 35 Ohm um over ``w`` for each head.
* In ngspice, load ``psp103_nqs.osdi`` as well as ``psp103.osdi``, or every MOS model card warns about the unknown type ``pspnqs103va``.
* The operating point of a long series chain of rppd strips can start from a singular matrix (``check node ...``) and then converge by gmin stepping.
  Our ngspice runner accepts that warning, but fails a run where gmin or source stepping fails.

ngspice and the models
----------------------

* BSIM4 (SKY130) and PSP (SG13G2) both give a large drain-to-gate transcapacitance (``cdg`` about a third of ``cgg``).
  The textbook impedance of a gate-resistor active inductor, (1 + s Rg Cgs) / (gm + s Cgs), reads 20 to 30 % under the simulated rise.
  Taking (1 + s Rg Cgg) / (gm + gds + s (Cgg - Cdg)) brings it within about 12 % at the middle test cells.
  Neither holds for the largest test cell, whose 2.4 MOhm (SKY130) or 165 kOhm (SG13G2) strip has enough capacitance of its own to set the response.
* A ``meas`` TARG counts its crossings from time zero, not from the trigger, so the polarity of an inverter chain decides whether the target is ``rise=1`` or ``fall=1``.
* A ``.control`` block cannot read ``.param vdd``. The inverter bench takes its threshold from ``v(vdd)[0] / 2``.
* PSP on SG13G2 with a 10 ps maximum step over 400 ns took about a minute for each inverter run. A 20 ps step over 200 ns moves the smallest inverter's delay by under 0.1 ps and takes a few seconds.
* The slow rows of eight need windows of 479 ns (SKY130) and 822 ns (SG13G2), and one transient over two such windows with a 20 ps step made the whole delay deck several times slower, minutes on SG13G2.
  A coarser step moved the smallest inverter's delay by several percent and left the slow rows' delays nearly unchanged.
  The deck therefore measures the fast cells in a 200 ns transient at 20 ps and the slow cells in a second transient of 10000 steps.
* Vectors made by ``let`` belong to the plot of the analysis that was current, so after a second ``tran`` the first run's delays are out of reach.
  The delay deck copies each delay into a variable (``set delay3 = "$&delay3"``) and prints all of them, in the order of the cells, after the last run.
* A current-starved load shows about twice its mid-swing gate capacitance at a rail operating point, because mid-swing its channels sit on nodes that only the limiters feed and that follow the gate.
  C V / I with the capacitance averaged over the two rails reads 16 % (SG13G2) to 26 % (SKY130) above the simulated delay of the middle inverter.
* Tcl's ``auto_execok`` keeps its answer, so a test that hides ngspice from PATH must clear ``auto_execs`` first.
* The body of a SKY130 ``res_xhigh_po`` strip is a behavioural resistor whose value depends on its own voltage, and ngspice gives such an element no thermal noise.
  Only the two heads are noisy, so a lone strip of w 0.35 and l 5 reads about 2 nV/rtHz against 25 nV/rtHz from 4kT R.
  The amplifier's noise bench adds the body noise back as a current across each strip from a noisy stand-in resistor (``tia::body_noise``), whose value is the body's share of a twin strip of the kit model at the bench's corner.
  The rppd model of SG13G2 is noisy and needs no stand-in.
* An element line may name a net inside a subcircuit by its flattened name (``xdut.n2``), and ngspice connects it there.
  The amplifier's design runs put their wiring allowance on inner nets this way, and the noise bench reaches the strips of Rg and Rb.
* After an ``ac`` analysis the current plot is the AC one, where ``i(V)`` of an operating point reads as a complex zero (``argument out of range for divide``).
  Go back with ``setplot op1`` before reading the operating point again.
* ngspice integrates a noise sweep into ``inoise_total`` and ``onoise_total`` only up to the last frequency of the sweep, not to the stop frequency.
  A logarithmic sweep of 20 points a decade from 1 MHz stops at 1.41 GHz for a 1.5 GHz band and at 4.47 GHz for a 5 GHz band, so an average over the band reads about 3 % low on a lone resistor and 6 % low on the SG13G2 amplifier, whose noise rises towards the band edge.
  The noise average sweeps linearly, about 2.5 MHz a step, so that the band edge is the last point.
* ngspice numbers a new plot from a count that other analyses share, so the plots of a noise analysis are not always ``noise1`` and ``noise2``.
  After an operating point and two ac sweeps the integrated noise landed in ``noise3``, and a deck that read it from ``noise2`` found no ``inoise_total``.
  Right after ``noise`` the current plot is the integrated one, so the noise average reads it there.
* A noise analysis with a summary interval (``noise v(out) Iph lin 2001 1e6 5e9 1``) leaves the integrated output noise of every device in the plot of integrated noise.
  BSIM4 devices appear as ``onoise_total.m.PATH`` with generators after a dot (``.id``), SKY130 resistors as ``onoise_total_r.PATH`` with ``_thermal`` and ``_1overf`` after it, and the compiled PSP and r3_cmc devices of SG13G2 as ``onoise_total_n.PATH`` with generators after an underscore, some of them named with spaces.
* The drain current and saturation voltage of an operating point are ``id`` and ``vdsat`` in BSIM4 (SKY130) but ``ids`` and ``vdss`` in PSP (SG13G2).
* Magic's Tcl has no ``clock`` command.
* An instance with fewer nodes than its subcircuit has ports makes ngspice refuse the whole deck (``Too few parameters for subcircuit type``), so no cell of that deck gets a figure.
  Some runs then exit with an error code and others exit cleanly after ``Error: incomplete or empty netlist``, and the runner fails on both.
  The delay bench once wired every inverter row as a pair in this way, and rows of three and five now keep test cells of their own.
* ``format %g`` keeps six significant digits, so cell names built with it gave two inductors whose Rg differs in the seventh digit one name, and the second drawing replaced the first.
  ``elan::tag`` writes a number as Tcl's shortest form that reads back to the same double.
* An operating point that ngspice finds only on its second way prints ``Warning: Dynamic gmin stepping failed`` and then ``Note: True gmin stepping completed``, and its figures are good.
  The runner used to fail every run that printed a failed stepping line; it now fails one only when no later stepping of the same search completes before the next figure or the end.
  The Vgs/R reference candidates met this at several crossings.
* A device's current is no vector of a transient unless the deck saves it first: ``save @m.xdut.xinput1.xa4.msky130_fd_pr__nfet_01v8[id]`` on SKY130, ``@n.PATH.nsg13_lv_nmos[ids]`` on SG13G2.
  After ``save`` the node voltages are no longer kept unless ``all`` is saved as well.
* An operating point of a loop reference can land on a second state.
  The Vgs/R candidate on SKY130 at ff, high passives, 125 C and the nominal supply came out at 399 uA into IN and 10.6 mW, where 95 % and 105 % supply gave 125 and 129 uA; the power-up bench is the check that shows which state a start reaches.
* SKY130 mirrors at L = 0.15 or 0.3 um lose 10 to 15 % of their current gain to drain-induced barrier lowering and output conductance, both in DC (drain voltages of the two sides differ) and in small signal (the output drain swings).
  Three such mirrors in a row put the amplifier's gain 30 to 50 % under the product K / gm7, which the 20 % sizing check does not allow.
* The SKY130 MOS subcircuits set ``as``, ``ad``, ``ps`` and ``pd`` to 0 unless the device line gives them, and pass them on to BSIM4, so a device without them has no source or drain junction at all.
  The models read these numbers through their ``.option scale=1u``, so the subcircuits write them bare in um2 and um.
  With ``permod = 1`` the perimeters include the gate edge, as the subcircuits write them.
* The SG13G2 subcircuits (``sg13_lv_nmos`` and ``sg13_lv_pmos`` in ``sg13g2_moslv_mod.lib``) estimate all four figures from ``w`` and ``ng`` when ``as`` is 0 or missing, with 0.34 um of diffusion at an open end (``z1``) and 0.38 um between two gates (``z2``).
  For ``ng=1`` the estimate gives the finger an open end on each side, which is more junction than a finger in a shared row has.
  A written ``as`` switches the estimate off for all four, and the model then takes ``as``, ``ad``, ``ps`` and ``pd`` as given with no correction for ``ng``.
  An extracted dummy whose ``as`` is 0 (see the Magic note above) falls back to the estimate.
* Tcl's ``string is double`` accepts ``NaN`` and ``Inf`` in any case, and ngspice prints ``-nan`` when an integration goes wrong (a wiring search made for the architecture met it in the noise of two points with no wiring).
  ``ngspice::figures`` and ``tia::worst`` therefore refuse any figure that contains ``nan``, and a point whose run prints one fails.

Sign-off
--------

* ``signoff`` needs ``PYTHON_EXE`` for the KLayout DRC. Without it the run crashes, leaves ``drc.traceback``, and the next run refuses the folder as holding files it did not write.
* Its LVS refuses a cell whose schematic holds no device, so a bare guard ring cannot be a test cell; each ring test cell holds the smallest diode of its kind.
* Its LVS leaves resistor bodies out of the comparison, so our own tests compare the resistors that Magic extracts from each drawn polyres and active inductor with the subcircuit (``*_as_drawn`` cases), and the fault ``polyres_strip_long`` shows that they catch a strip drawn 0.1 um long.
* A stretch row whose bench runs print no value at any corner is only a note (``stretch row inverter_delay, not measured: 3 of 3 runs gave no value``), and the spec group still passes.
  A broken deck of a stretch bench is therefore caught by the hand calculations, which run the resistor, inductor and delay benches at tt and fail unless each prints a figure for every cell it holds.
