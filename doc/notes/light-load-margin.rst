Light-load phase margin
=======================

Symptom
-------
The first cut had a pass device of 2000/0.5, a replica load M10 of 1:7, a
10 uA source beside M10 and a 1:1 stage-2 mirror. Its loop margin at 50 uA
and typical was 38.8 degrees, against the specification's 45. The run was a
scratch Tian deck on the first netlist, with an ideal 1 uA bias in place of
the bias block, before the benches existed.

Cause
-----
At 50 uA the return ratio at the output crosses where the Miller loop closes,
near A2 gm3 / CL, and the main loop's zero beta gm1 / Cm sits only a factor of
two to three below it. The pass device's gate capacitance put VG's pole near
12 MHz, close enough to take another 10 degrees.

Fix
---
The pass device was halved to 1000/0.5 and M10 set to 1:12.5, which keeps
VG's pole where it was while the stage-2 gain (I10 + Ifix) / I10 rises. The
source beside M10 went to 15 uA. Cq and R_AZC were moved to V1 (see the note
on the Cq placement), which adds a lead near the crossover. With these the
scratch deck read 58.9 degrees at typical and 48.2 degrees at ff_hot, and the
loop bench now covers every load and corner.
