Output jump on a fast supply step
=================================

Symptom
-------
At 50 uA a supply rise from 2.3 V to 3.6 V in 2 us lifts the output by
1.07 V at ss_cold, 0.55 V at tt and 0.32 V at ff_hot on the extracted core.
The same rise in 10 us moves it by at most 150 mV, and in 20 us by at most
73 mV.

Cause
-----
V1 must follow VIN to hold stage 2's input, and stage 1's 5 uA tail has to
slew Cm and, through R_AZC, Cq at the supply's rate. While V1 lags, M7 pulls
VG down and the pass device sources more than the load takes. Without Cq, in a
schematic run with the earlier 2 uA I0, the 2 us rise lifted the output by
155 mV at ss_cold against 969 mV with it.

Fix
---
None yet. No row of the specification sets a supply step, and Cq carries the
light-load margin. The datasheet must state a supply slew limit of 0.13 V/us,
and the item stands in ``signoff/pending`` (line_step).
