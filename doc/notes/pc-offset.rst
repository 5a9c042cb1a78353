PC offset too large at hot corners
==================================

Symptom
-------
At ff, 105 C and 2.3 V, PC sat at 0.245 V and the stack sink MNPC1 was 5 to
8 mV from triode. At ff_hot the bias cascode MC2 had 78 mV of margin.

Cause
-----
The eight-unit resistor string under VIN dropped a PTAT voltage that grows
with the bias current at hot corners, while the Vsg of the PMOS diodes that
MC2 must stay under shrinks there. The drop was sized for the core's former
stage-1 cascodes, which no longer exist.

Fix
---
The string is six units long (about 0.52 V at tt). MC2 keeps 299 mV at
ff_hot and 276 mV at ff, 105 C with high passives, and MNPC1 keeps 224 mV
at ff, 105 C and 2.3 V (operating bench, ``signoff sim`` at those corners).
The mirrors under the cascodes keep over 100 mV at ss_cold. MNPC2, the lower
half of the stacked sink, works in triode by design and is listed as such
in the operating bench.
