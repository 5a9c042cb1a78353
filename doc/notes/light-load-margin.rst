Light-load phase margin
=======================

Symptom
-------
The first cut had a pass device of 2000/0.5, a replica load M10 of 1:7, a
10 uA source beside M10 and a 1:1 stage-2 mirror. Its loop margin at 50 uA
and typical fell short of the specification's 45 degrees. The run was a
scratch Tian deck on the first netlist, with an ideal 1 uA bias in place of
the bias block, before the benches existed.

Cause
-----
At 50 uA the return ratio at the output crosses where the Miller loop closes,
near A2 gm3 / CL, and the main loop's zero beta gm1 / Cm sits only a little
below it. The pass device's gate capacitance put VG's pole close enough to
the crossover to take away more margin.

Fix
---
The pass device was halved to 1000/0.5 and M10 set to 1:12.5, which keeps
VG's pole where it was while the stage-2 gain (I10 + Ifix) / I10 rises. The
source beside M10 went to 15 uA. Cq and R_AZC were moved to V1 (see the note
on the Cq placement), which adds a lead near the crossover. With these the
scratch deck met 45 degrees at typical and ff_hot. The loop bench now covers
every load and corner in the row ``phase_margin``
(``signoff sim signoff/renlo.toml loop``).

Below the rated load
--------------------
With MFIX fixed, stage 2's gain grows as 1/I10 below 50 uA, and the loop
oscillated with no load. Three changes hold the margin from no load to 50 uA
(row ``phase_margin_light``, now binding). A bleeder on VOUT (MBLM, in the pass
cell), fed from the sense branch through a slow gate, keeps about 20 uA in the
pass device with no load and fades out as the load rises. Stage 1's tail went from 5 to 3.5 NB units,
which lowers the crossover against the output pole, and MFIX from 15 uA to
about 10 uA. Two first tries failed and have their own notes: an MFIX that
followed the sensed load current (``scaled-mfix.rst``), and a bleeder placed on
the sensed node (``bleeder-probe.rst``).
