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

Over 50 uA away from typical
----------------------------
With the bias at 1.36 times its typical current at ff_hot, the quiescent
current was 51.0 uA there and 52.5 uA at ff, 105 C and 2.3 V. MFIX alone
drew 19.8 uA at ff_hot, because it follows NB.

MFIX is now 80/4 (10 uA at tt), and the light-load margin it gave up is
restored by a larger Cq (four units of Cm's size, 4.5 pF). With I0 later cut
to 1.25 uA, the iq bench at 50 uA reads 32.8 to 35.2 uA at tt, 26.3 to
29.2 uA at ss_cold and 41.3 to 43.2 uA at ff_hot between 3.6 V and 2.3 V, on
the extracted core (``signoff sim signoff/renlo.toml
iq --corner C --at vdd=2.3,3.6``). The row ``quiescent_corners`` holds every
corner at both supply ends to 50 uA. The spread of NB over corners was left
as it is, since every NB-derived current already scales with it.
