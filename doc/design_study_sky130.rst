SKY130 amplifier design study
=============================

The SKY130 amplifier is sized by the sizing script from a plan (the mirrors, lengths and widths, and the targets for A_R, the output level, Rf and Rg's rise), and this study chooses the plan.
Two things made the earlier SKY130 point fall short once they were judged.
The primitives now write the junction areas of every finger, which the SKY130 models otherwise take as zero, and the wiring allowance is judged in four cases instead of at its full value.
With both, the sizes committed before the study read 1.433 GHz at ss, 125 C, against 1.508 GHz without the junction areas, under the 1.5 GHz row.
They also peaked by 5.0 dB at ss, -40 C with 100 uA into IN, and drew 3.970 mW at ff with low passives at 125 C and 105 % supply, over the 3.8 mW target.
These figures are the first two entries of the final table in the search record ("Search record of the sky130 design study").

How a point is judged
---------------------

``make KIT=sky130 study`` runs the study, and ``make KIT=sky130 study-table`` runs the final point of every attempt again and writes the search record.
Every point is a set of changes to the plan.
The sizing script solves it: the load's finger width puts OUT at 0.58 V at ss, -40 C, the reference's strip sets the lowest A_R over the seven corners to the target, Rf is a multiple of A_R and Rg a multiple of 1/gm7 at tt.
The solved sizes are then run at the seven locked corners and at two screening crossings, ss with low passives at 125 C (the worst crossing for bandwidth) and ff with low passives at 125 C and 105 % supply (the worst for power).
Each run goes through the four wiring cases, and each figure is the worst of the four cases and of 0 and 100 uA into IN.
The grids are fixed and no point is drawn at random, so a rerun gives the same record, and the 68 points of the seven grids are the whole search.

A point is kept by the rule of the architecture (Design study).
Points that hold every binding row come first, then those that also hold the noise and power targets, then the sizing check, then peaking within 3 dB.
Within the best class the widest bandwidth is wanted, and of the points within 2 % of it the one with the least peaking is kept.
Where the best class holds every binding row but not peaking, bandwidth beyond the row is never bought with peaking, so the point with the least peaking is kept.
Each attempt starts from the point that the attempt before it kept.

Attempts
--------

The first attempt searched the active inductor, with Rg's rise from 3 to 6 over 1/gm7 and M7 from 0.3 to 0.5 um long, on the mirrors committed before (0.3 um, widths of 3 and 4 um).
No point reached 1.5 GHz (1.435 GHz at best, at the old rise of 6 and 0.4 um).
Shorter M7 costs current at the same A_R, and the lower rises trade bandwidth for peaking almost one for one, so the attempt kept its starting point.

The second attempt shortened the mirrors.
Middle and output mirrors at 0.2 um and the input mirror at 0.25 um took the bandwidth to 1.616 GHz, but at the same A_R the current rose and the power at the 105 % crossing reached 4.207 mW, over the 4 mW row.

The third attempt cut the current gain K of the chain from 2 to 1.5 (input mirror 4:6 in place of 4:8), which takes a quarter of the current out of M2 to M7.
At a lowest A_R of 670 Ohm the block held every binding row and both targets (1.508 GHz, 3.585 mW, 30.0 pA/rtHz), and K of 1 put the noise over its target.

The fourth attempt narrowed the mirror fingers at that current.
Fingers of 2 um on all three mirrors gave 1.631 GHz at the same power, but with more peaking, and under the rule the attempt kept its starting widths.

The fifth attempt spent a little more current (a lowest A_R of 620 Ohm, 3.773 mW at the 105 % crossing) on a lower rise of Rg.
Peaking fell by about 1.4 dB for each unit of rise, and at a rise of 4.5 the block held every binding row at 1.503 GHz with 3.21 dB of peaking.

The sixth attempt came back to the widths with that lower rise.
With 2 um fingers the bandwidth that the narrow mirrors free pays for a rise of 4.0, and the block held every binding row, both targets and peaking (1.514 GHz, 2.76 dB).
The seventh attempt refined the rise in steps of 0.05.
Its widest point held 1.560 GHz at 2.97 dB and 3.766 mW, and the rule kept the point with the least peaking within 2 % of it.

The kept point
--------------

The kept plan has an input mirror of 4:6 in two copies at 2 um and 0.25 um, middle and output mirrors of 2 um fingers at 0.2 um, the load as before (16 fingers at 0.4 um in two copies, its finger width solved), a lowest A_R of 620 Ohm, Rf at 50 A_R and Rg at a rise of 4.05.
Its figures at every corner and in every wiring case are in the sizing report ("Amplifier sizing on sky130").
In the study it read 1.533 GHz at ss with low passives at 125 C, 2.87 dB of peaking at ss, -40 C, 28.8 pA/rtHz and 3.734 mW, both at the 105 % crossing.

At the 39 crossings of the crossing page ("Crossings of the amplifier on sky130") the kept point misses the bandwidth row only at 95 % supply, at the seven crossings of slow or sf devices and tt (1.263 GHz at sf, -40 C), because Mr and Rb follow the supply, and peaks over 3 dB at four crossings at -40 C (4.04 dB at ff with high passives, -40 C and 105 % supply).

The 1.65 GHz target is not reached, by about 0.12 GHz.
The search found more bandwidth only with more peaking (1.635 GHz at 3.63 dB in the sixth attempt) or with more power than the 3.8 mW target allows, because at this reference the bias current at the 105 % crossing runs about 19 % above the one at ff, 125 C and the nominal supply (3.734 against 3.145 mW in the sizing report).
The bandwidth margin of the kept point is therefore small, and the layout must draw IN, n2, n4 and OUT lean for the row to hold after extraction.

The sizing check is recorded unmet.
It reads -32.4 % at ff, -40 C for the kept point, and already read -22.1 % at ss, -40 C for the sizes before the study, with 0.3 um mirrors.
Each diode node of the chain passes on only gm/(gm + gds of the diode + gds of its driver) of its current, and at the lengths that the bandwidth allows the three mirrors lose 20 to 30 % together.
Three attempts on distinct levers show the trade: the inductor attempt kept 0.3 um mirrors and reached no more than 1.435 GHz, the mirror attempt lifted the bandwidth only by shortening the mirrors, which took the check from -22 to -40 %, and the width attempts moved the check by a few percent against the bandwidth.
Holding the check needs mirrors at 0.3 um or longer, where no point of the search held the bandwidth row, so the bandwidth row wins (Design study).
