Quiescent current
=================

Symptom
-------
With a 1:1 stage-2 mirror the quiescent current at 50 uA load and typical was
just above the 50 uA limit.

Cause
-----
Stage 2 draws its current twice: once in the input device M7 and its diode
M8, and again in M9, which sinks the replica current and the fixed source
beside it.

Fix
---
M9 is four times M8, so M7 carries a quarter of the current. At light load,
where both are in weak inversion, the gain of stage 2 is still (I10 + Ifix) /
I10, independent of the mirror ratio. The iq bench then met the limit at
typical.

Over 50 uA away from typical
----------------------------
The bias runs well above its typical current at ff_hot, and the quiescent
current then missed 50 uA there and at ff, 105 C and 2.3 V. MFIX drew the
largest share of the excess, because it follows NB.

MFIX is now 80/4, and the light-load margin it gave up is restored by a
larger Cq (four units of Cm's size, 4.5 pF). With I0 later cut to 1.25 uA, the
iq bench at 50 uA reads 32.8 to 35.2 uA at tt, 26.3 to 29.2 uA at ss_cold and
41.3 to 43.2 uA at ff_hot between 3.6 V and 2.3 V, on the extracted core
(``signoff sim signoff/renlo.toml iq --corner tt,ss_cold,ff_hot
--at vdd=2.3,3.6``). The row ``quiescent_corners`` holds every corner at both
supply ends to 50 uA. The spread of NB over corners was left as it is, since
every NB-derived current already scales with it.
