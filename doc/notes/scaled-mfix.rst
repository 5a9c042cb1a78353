MFIX following the sensed load
==============================

Symptom
-------
MFIX was made to follow a copy of the sensed load current, limited to its old
value, so that stage 2's gain would stay near its 50 uA value at light load.
On scratch copies of the loop bench the margin at 50 uA fell at every corner
and the crossover dropped, instead of the margin rising below 50 uA.

Cause
-----
The sensed current is a copy of the pass current, which VG sets. A source
beside M10 that follows it instantly is a second diode load on VG, with a
transconductance of Ifix / I10 times M10's own. Stage 2's gain (I10 + Ifix) /
(I10 + Ifix) then falls to one at every frequency.

Fix
---
MFIX stays fixed, at about 10 uA, and the no-load margin is held by a bleeder
on the output instead (``light-load-margin.rst``). A tracking MFIX would need
its control filtered far below the crossover, which adds a slow doublet.
