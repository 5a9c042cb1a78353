R_AZC control out of headroom
=============================

Symptom
-------
At ss_cold (2.3 V, -40 C) and 50 uA, GR and GF sat at 18 mV. MAM carried
0.19 uA of its 1.01 uA in triode, and the floor sink MFL was in triode at
14 nA. R_AZC read 750 kohm, against 52 kohm at ff_hot and 60 kohm at typical.

Cause
-----
R_AZC's source is V1, a PMOS Vsg under VIN, and its replica MR hangs under
MLV, another PMOS diode. Two stacked PMOS diodes need about 2.2 V at ss and
-40 C, so a 2.3 V supply leaves GR nothing, and R_AZC cannot conduct there
whatever its control does.

Fix
---
R_AZC stays on V1 and is open at ss and low supply on purpose. A clamp keeps
the control in its intended region: MCLP (2/4 on PB) feeds MCLD, a 1/4 PMOS
diode to VSS with its body on its source, and MCL (8/2 NMOS follower from VIN)
sources current into GR once GR falls under about 0.28 V. MAM and MFL then
keep 136 mV and 161 mV of saturation margin at ss_cold, and the clamp carries
no current at tt, ff_hot and the crossings where R_AZC conducts (0.1 uA at
ff, 105 C and 2.3 V, where R_AZC reads 56 kohm).

R_AZC at 50 uA reads 48 to 61 kohm at tt, ff_hot, ss at 3.6 V, tt at -40 C
and 105 C, and ff at 2.3 V, which is the window the light-load margin rests
on (row ``razc_window``, 30 to 90 kohm at tt and ff_hot). At ss_cold it reads
440 kohm and the margin at 50 uA is 53.6 degrees with and without Cq
(``python3 -m renlo.nodal --corner ss_cold --no-cq``), so the loop does not
rest on R_AZC there.
