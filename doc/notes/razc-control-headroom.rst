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
R_AZC stays on V1 and is open at 2.3 V when cold or typical, on purpose. A
clamp keeps the control in its intended region: MCLP (2/4 on PB) feeds MCLD,
a 0.5/4 PMOS diode to VSS with its body on its source, and MCL (8/2 NMOS
follower from VIN) sources current into GR once GR falls under 0.35 V to
0.45 V. MAM and MFL then keep 259 mV and 246 mV of saturation margin at
ss_cold, and 226 mV at tt and 2.3 V. Where R_AZC conducts the clamp carries
at most 33 nA (ff, 105 C and 2.3 V, where R_AZC reads 57 kohm).

MCLD was first 1/4, with the clamp near 0.28 V. A review of the changed plan
then found MAM at 78 mV of margin at tt and 2.3 V, where the clamp only
begins to act, and MCLD went to 0.5/4.

R_AZC at 50 uA reads 46 to 88 kohm at tt, ff_hot and every crossing where it
conducts (``doc/crossings.rst``); the row ``razc_window`` holds it to 30 to
90 kohm at tt and ff_hot. A sweep of R_AZC alone in the nodal model at ff_hot
and 50 uA, run once from Python on the earlier 2/1 R_AZC, gave 56.0 degrees at
30 kohm, 52.3 degrees at 60 kohm and 49.7 degrees at 75 kohm. At ss_cold
it reads 4.6 Mohm and the margin at 50 uA is 53.0 degrees with and without Cq
(``python3 -m renlo.nodal --corner ss_cold --no-cq --core
build/extracted/renlo_core.spice``, the nodal command of that tree, now the
model bench's ``pm_50u_without_cq_deg``), so the loop does not rest on R_AZC there.
