Stage-1 output cascode in triode
================================

Symptom
-------
At ff_hot and 50 uA the stage-1 output cascode M4C had a Vds - Vdsat of
-244 mV at 3.6 V and -164 mV at ff, 105 C and 2.3 V. The loop still met its
rows, so no sign-off row showed it.

Cause
-----
PC held the cascodes' sources one resistor drop (about 0.7 V) under VIN, but
V1 is set by stage 2's input M7 and sits a full PMOS Vsg under VIN, about
0.83 V at ff_hot and more at light load. M4C was left with a few hundred mV
at best. Even in saturation it added little gain, because the native M2's
output resistance, not M4's, sets stage 1's.

Fix
---
M3C and M4C were removed, so M4's drain is V1 and PC no longer leaves the
bias block. M4 now has 490 mV to 1.4 V of margin at every corner and both
load ends (operating bench, ``signoff sim signoff/renlo.toml operating``).
The margin at ff_hot and 50 uA moved from 49.4 to 49.6 degrees with this
change alone. The operating bench and its row ``saturation`` now hold every
saturated device of the core and the bias block to 100 mV.
