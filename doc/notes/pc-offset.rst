PC offset too large at hot corners
==================================

Symptom
-------
At ff, 105 C and 2.3 V, PC sat so low that the stack sink MNPC1 was only a
few millivolts from triode. At ff_hot the bias cascode MC2 was also short of
the 100 mV that the row ``saturation`` asks for.

Cause
-----
The eight-unit resistor string under VIN dropped a PTAT voltage that grows
with the bias current at hot corners, while the Vsg of the PMOS diodes that
MC2 must stay under shrinks there. The drop was sized for the core's former
stage-1 cascodes, which no longer exist.

Fix
---
The string is six units long. The operating bench writes every device's
margin to ``margins.txt`` in its run folder. MC2 keeps 299 mV at ff_hot
(``signoff sim signoff/renlo.toml operating --corner ff_hot``) and 276 mV at
ff, 105 C with high passives, and MNPC1 keeps 224 mV at ff, 105 C and 2.3 V
(crossings ff_hot_rc_high and ff_hot_lo of ``make crossings``). The row
``saturation`` holds the mirrors under the cascodes to 100 mV at every
corner. MNPC2, the lower half of the stacked sink, works in triode by design
and is listed as such in the operating bench.
