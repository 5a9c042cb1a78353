Supply rejection margin
=======================

Symptom
-------
With Cm of 5 pF the psrr bench met the specification's limit at 10 kHz and
1 mA at ss_cold by well under 1 dB, and an earlier bias version missed it at
ff_hot. Those runs were plain ngspice runs of an earlier circuit and were not
kept.

Cause
-----
V1 must follow VIN for M7's current to stay put, so the ripple current
through Cm, and through Cq while R_AZC conducts, has to come from stage 1.
PSRR at 10 kHz is then about gm1 / (3 x 2 pi x 10 kHz x C), with C the
capacitance from V1 to quiet nodes.

Fix
---
Cm was reduced to 4.5 pF. R_AZC is open at 1 mA (row ``razc_open``), so Cq no
longer counts at the PSRR row's load. The change raised the 10 kHz rejection
at ss_cold and typical and cost the 50 uA margin at ff_hot a little. R_AZC no longer opens since the robustness repairs (``cq-history.rst``); the rows
``psrr_10k`` and ``phase_margin`` of run T in the README give the present
figures.
