Quiescent current
=================

Symptom
-------
With a 1:1 stage-2 mirror the supply current at 50 uA load and typical was
101 uA, so the quiescent current was 51 uA against a limit of 50.

Cause
-----
Stage 2 draws its current twice: once in the input device M7 and its diode
M8, and again in M9, which sinks the replica current and the fixed source
beside it. At 50 uA that was 2 x 17 uA.

Fix
---
M9 is four times M8, so M7 carries a quarter of the current. At light load,
where both are in weak inversion, the gain of stage 2 is still (I10 + Ifix) /
I10, independent of the mirror ratio. The iq bench reads 40 uA at typical.
