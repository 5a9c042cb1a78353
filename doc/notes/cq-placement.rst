Cq placement
============

Symptom
-------
Cq and R_AZC were first placed at the source of a PMOS cascode under the
stage-2 input device, the node that the plan's review proposed because it
carries the Miller signal. In the scratch Tian deck at typical and 50 uA the
margin was lower with Cq connected than with Cq disconnected, so the
technique cost margin instead of adding it.

Cause
-----
At that node Cq only diverts part of stage 2's signal current to ground above
1/((1/gmcf + R_AZC) Cq). That lowers the gain of stages 2 and 3 at high
frequency, and with it the crossover of the Miller loop, which is what keeps
the light-load pair damped. It adds lag and no lead.

Fix
---
Cq and R_AZC now run in series from V1, the node where Cm lands, to VSS. Seen
from the output, Cm, R_AZC and Cq form a path to ground with a zero at
1/(R_AZC Cq) below a pole at 1/(R_AZC Cm Cq/(Cm + Cq)), a lead on the Miller
path, as in the reference paper's Section 2. The cascode was removed.

The model bench prints the margin at 50 uA with the Cq branch (``pm_50u_deg``)
and without it (``pm_50u_without_cq_deg``). With
``signoff sim signoff/renlo.toml model --corner tt,ss_cold,ff_hot`` they read
62.1 and 46.2 degrees at tt, 55.0 and 36.3 degrees at ff_hot, and 53.0 degrees
both ways at ss_cold, where R_AZC is open. The model's agreement with the
loop bench is held by the row ``model_agreement``.

R_AZC's body is tied to its source, V1, so that its threshold matches the
replica MR, whose source sits at V1's light-load level.
