Stage-1 output cascode in triode
================================

Symptom
-------
At ff_hot and 50 uA the stage-1 output cascode M4C was in triode, at 3.6 V
and also at ff, 105 C and 2.3 V. The loop still met its rows, so no sign-off
row showed it.

Cause
-----
PC held the cascodes' sources one resistor drop under VIN, but V1 is set by
stage 2's input M7 and sits a full PMOS Vsg under VIN, which is larger,
most of all at light load. M4C was left with too little drain-source voltage.
Even in saturation it added little gain, because the native M2's output
resistance, not M4's, sets stage 1's.

Fix
---
M3C and M4C were removed, so M4's drain is V1 and PC no longer leaves the
bias block. M4 now has 490 mV to 1.4 V of margin at every corner and both
load ends (``margins.txt`` of
``signoff sim signoff/renlo.toml operating --corner tt,ss_cold,ff_hot``). The
change alone left the phase margin at ff_hot and 50 uA almost where it was.
The operating bench and its row ``saturation`` now hold every saturated device of
the core and the bias block to 100 mV.
