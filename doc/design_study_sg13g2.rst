SG13G2 amplifier design study
=============================

The SG13G2 amplifier misses its bandwidth and noise rows on the schematic, and no sizing of the three-mirror topology that we tried comes near them.
This page records the three attempts that the architecture asks for, the point we kept, and what limits it.
The committed sizes and every figure of the kept point come from ``make KIT=sg13g2 size`` and its report, "Amplifier sizing on sg13g2".
The three attempts were searched with a flat ngspice driver outside the repository (every finger written out as a device line, the same photodiode, load and wiring allowance as the sizing runs), and their tables below are seven-corner reruns of each attempt's final point with that driver.

Design targets and rows
-----------------------

Before layout the schematic must hold, at its worst corner, 5.5 GHz of bandwidth, 34 pA/rtHz of input noise and 2.6 mW of power, with 30 fF of wiring at IN, 10 fF at every other net and the 100 fF load.
The rows themselves are 5 GHz, 40 pA/rtHz and 3 mW.

Attempts
--------

Each attempt was a local search on a cost that weighs the shortfall against the targets, with bandwidth and power weighted four times as much as noise.
Attempt 1 judged all seven corners at each step. Attempts 2 and 3 judged ss and ff at -40 and 125 C, which held every worst case of attempt 1.

.. list-table:: Worst corner of each attempt (flat driver, seven-corner rerun)
   :header-rows: 1

   * - Attempt
     - Lever
     - Bandwidth (GHz)
     - Noise (pA/rtHz)
     - Power (mW)
     - Gain / A_R
   * - 1
     - high overdrive in M3 to M6 (gm/Id of M3 and M5 held under 8)
     - 2.18 (ss, 125 C)
     - 55.4 (ss, 125 C)
     - 2.61 (ff, 125 C)
     - 0.47 to 0.54
   * - 2
     - M7 at L of 0.3 um or more with Rg of 300 Ohm or less
     - 2.06 (ss, 125 C)
     - 54.2 (ss, 125 C)
     - 2.61 (ff, 125 C)
     - 0.49 to 0.56
   * - 3
     - current gain in the first mirror (W2/W1 of 1.5 or more)
     - 2.41 (ss, 125 C)
     - 55.1 (ss, 125 C)
     - 2.60 (ff, 125 C)
     - 0.43 to 0.49

High overdrive kept the inner poles fast but lowered gm at each diode against the gds of the device that drives it, so the mirror chain lost gain.
The long M7 halved Rg's share of the noise (20 % to 11 % at ss, 125 C), but M7, M4, M3 and M2 took up the difference and its larger drain damped the peaking.
Early gain cut the share of M2 and M3, and the search then gave current back in the second mirror to stay inside the power budget, which moved the noise onto M4.
Sending more signal through a smaller Rf (800 Ohm) raised the worst bandwidth of attempt 3 to 3.60 GHz but cost gain (38.9 dBOhm), power (3.02 mW) and the gain check (0.19 of A_R).

The kept point
--------------

The kept point comes from the search of attempt 3, with more gain after the first mirror and more current in M7.
Its mirrors are 4:6 (two copies), 6:4 and 2:6 (two copies), M7 has 16 fingers of 0.2 um, and Rf, Rg and Rb are near 4.7 kOhm, 1 kOhm and 4.5 kOhm.
The sizing script then solves the load width and Rb at all seven corners.
In that report it holds the transimpedance row with room (47.5 dBOhm at worst), meets the power row but misses the 2.6 mW target at ff, 125 C (2.78 mW), reaches 2.36 GHz at ss, 125 C against 5.5 GHz, and reads 52.3 pA/rtHz there against 34 pA/rtHz.

What limits it
--------------

Bandwidth is set by the input node.
At ss, 125 C gm1 is about 2.5 mS against about 265 fF at IN, and the input voltage per unit current is down to 0.62 of its low-frequency value at 2 GHz.
The active inductor at OUT peaks enough to make up for that only up to about 2 GHz.
More current in M1 raises the input pole, but it also lowers A_R = 1/(I1 (gm/Id)7) and costs power and noise: a trial with about 560 uA in M1 reached 2.81 GHz at ss, 125 C, while the gain fell to 36.1 dBOhm at ff, -40 C and the noise rose to 96.6 pA/rtHz.

Noise at 125 C comes from the output side referred back through the slow input node.
At ss, 125 C the shares were M4 27 %, Rg 14 %, M7 14 %, M5 13 %, M3 9 %, M2 8 % and M6 8 %, with M1, Mb and Rf together at 7 %.
Because the average runs to 5 GHz, a faster input node is the main lever on noise as well.

The 20 % gain check fails on this kit at every corner.
Each diode node loses current into the gds of its own device and of the device that drives it, and M3 and M4 run at different source-drain voltages.
The low-voltage NMOS stays under a gm/gds of about 25 at every length from 0.13 to 0.5 um (tt, 27 C, 0.5 V on the drain), so a longer channel does not recover the loss.
The mirror chain alone passes 0.54 to 0.58 of the ideal current, and Rf loading comes on top.

The bandwidth, noise and gain-check rows stay in signoff/pending with these figures.
