R_AZC control out of headroom
=============================

Symptom
-------
At ss_cold (2.3 V, -40 C) and 50 uA, GR and GF sat near VSS. MAM carried only
part of its current in saturation, and the floor sink MFL was in triode.
R_AZC was far above its value at ff_hot and typical, so it no longer set the
adaptive zero there.

Cause
-----
R_AZC's source is V1, a PMOS Vsg under VIN, and its replica MR hangs under
MLV, another PMOS diode. Two stacked PMOS diodes need nearly the whole 2.3 V
supply at ss and -40 C, so GR is left nothing, and R_AZC cannot conduct there
whatever its control does.

Fix
---
R_AZC stays on V1 and is open at 2.3 V when cold or typical, on purpose. A
clamp keeps the control in its intended region: MCLP (2/4 on PB) feeds MCLD,
a 0.5/4 PMOS diode to VSS with its body on its source, and MCL (8/2 NMOS
follower from VIN) sources current into GR once GR falls to the clamp level.

The operating bench writes every device's margin and current to
``margins.txt`` in its run folder. MAM and MFL keep 259 mV and 246 mV of
saturation margin at ss_cold
(``signoff sim signoff/renlo.toml operating --corner ss_cold``), and MAM keeps
226 mV at tt and 2.3 V (crossing tt_low of ``make crossings``). Where R_AZC
conducts the clamp carries at most 33 nA, at ff, 105 C and 2.3 V, where
R_AZC reads 57 kohm (crossing ff_hot_lo).

MCLD was first 1/4, with a lower clamp level. A review of the changed plan
then found MAM short of margin at tt and 2.3 V, where the clamp only begins to
act, and MCLD went to 0.5/4.

R_AZC at 50 uA (``razc_50u_kohm`` of the operating bench) reads 46 to 88 kohm
at tt, ff_hot and every crossing where it conducts (``make crossings``,
``doc/crossings.rst``). The row ``razc_window`` holds it to 30 to 90 kohm at
tt and ff_hot. A sweep of R_AZC alone in the nodal model at ff_hot and 50 uA,
run once from Python on the earlier 2/1 R_AZC, showed the margin falling as
R_AZC rises across that window.

At ss_cold and 50 uA R_AZC reads about 4.6 Gohm (``razc_50u_kohm`` of the
ss_cold operating run above), so it is open there. The model bench gives
53.0 degrees at 50 uA with and without Cq (``pm_50u_deg`` and
``pm_50u_without_cq_deg`` of
``signoff sim signoff/renlo.toml model --corner ss_cold``), so the loop does
not rest on R_AZC there.

Second fix
----------
The clamp above kept the control in its region but left R_AZC open at 2.3 V
when cold, where the light-load margin is lowest, and the robustness review
asked for R_AZC within its window there. The clamp, MLV and the SR replica
were removed. A native follower (MNF) now sits between V1 and M7's gate, so V1
rides one native Vgs above the level M7 needs, and MR is diode-connected on V1
itself, so R_AZC and its replica share a source and R_AZC follows I_R rather
than the supply. MCPS returns MR's current to V1 from a copy of the same
mirrors. R_AZC is judged at both supply ends and every corner by the row
``razc_window`` (``signoff sim signoff/renlo.toml operating --corner ss_cold
--at vdd=2.3``).

At 2.3 V and 10 mA at ss_cold, V1 still falls below MR's threshold, so MR
cannot carry the floor current and MFL leaves saturation. R_AZC is open there,
and MCPS's copy of the floor enters V1 without a return. This stands in
``signoff/pending`` under the row ``saturation``, with three recorded attempts
(``doc/attempts/saturation-*.patch``).
