SKY130 amplifier design study
=============================

The SKY130 amplifier meets every binding row on the schematic with room, so its study is about the sizing check and the design targets.
The check wants the ac gain within 20 % of the product K/gm7, and each simple mirror gives away a few percent of its drawn ratio.
We therefore moved the mirrors to longer channels and lower current densities, and spent the noise margin on the accuracy of the mirrors.
The committed point and all its figures are in the report "Amplifier sizing on sky130" (``make KIT=sky130 size``).

Points tried
------------

Every point has K = 2 (input 4:8 in two copies, middle 8:8, output 6:6) and the bias and reference of the committed sizes.
The sizing script solved each of them for its own plan.
The first, third and fourth rows are full seven-corner sizing runs, and the other rows are solver runs of the same script over tt, ss at -40 and 125 C and ff at 125 C, whose figures are the worst of those four corners.
Gain / A_R is the ac gain at tt over the product, and the other columns carry the wiring allowance of the design targets.

.. list-table::
   :header-rows: 1

   * - Point
     - Change from the row above
     - Gain / A_R at tt
     - Bandwidth (GHz)
     - Noise (pA/rtHz)
     - Power (mW)
   * - A
     - every device at L = 0.15 um, Rf = 14 A_R
     - 0.51
     - 1.70
     - 27.9
     - 3.57
   * - B
     - input mirror at 0.3 um, middle and output mirrors and M7 at 0.5 um, middle and output fingers 4 and 3 um wide
     - 0.67
     - 1.37
     - 26.5
     - 3.77
   * - C
     - middle mirror in two copies at 0.3 um, Rf = 25 A_R
     - 0.76
     - 1.51
     - 24.2
     - 3.69
   * - D
     - input fingers 3 um wide, output mirror 4 um at 0.3 um, Rf = 40 A_R
     - 0.79
     - 1.55
     - 26.5
     - 3.68
   * - E
     - Rf = 50 A_R, OUT at 0.62 V at ss, -40 C
     - 0.83
     - 1.28
     - 26.3
     - 2.79
   * - F
     - three copies of M7 at 0.4 um, A_R of 600 Ohm, Rg at 7/gm7, OUT at 0.6 V
     - 0.81
     - 1.51
     - 26.8
     - 3.60
   * - G
     - two copies of M7, A_R of 650 Ohm, OUT at 0.58 V
     - 0.81
     - 1.64
     - 26.8
     - 3.59

Longer channels lift the mirrors' intrinsic gain, and wider fingers at the same current bring each mirror's two drains closer in voltage, so the DC ratio error of each stage falls from about 7 % to 1 to 3 %.
A higher output level puts M6 at the drain voltage of M5, and a larger Rf takes the Rf loading of the gain from 0.85 to 0.95 of A_R.
Each of these costs bandwidth, through the larger gates at n2, n4 and OUT or through the lower current that a wider M7 asks for at the same A_R.
Point E shows the limit: the check passes with room, but the bandwidth falls to 1.28 GHz.
The active inductor buys the bandwidth back (points F and G), at the price of peaking, which reached 3.4 dB at ss, -40 C in point G with the wiring allowance.

The committed point follows G with Rg at 6/gm7 and an A_R of 705 Ohm, which trades most of G's bandwidth margin for less peaking and less power.
It meets every design target, each narrowly: 1.508 GHz at ss, 125 C, 26.5 pA/rtHz and 3.37 mW at ff, 125 C, with the gain at 0.81 of A_R at tt.
Its peaking stays under 1.8 dB with the wiring allowance, but the bare schematic that sign-off runs peaks by 4.7 dB at ss, -40 C, over the 3 dB stretch row, so the layout's own capacitance will decide it.
