Cq placement
============

Symptom
-------
Cq and R_AZC were first placed at the source of a PMOS cascode under the
stage-2 input device, the node that the plan's review proposed because it
carries the Miller signal. In the scratch Tian deck at typical and 50 uA the
margin was 36.3 degrees with Cq and 44.1 degrees with Cq disconnected. The
technique cost 8 degrees.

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
path, as in the reference paper's Section 2. The cascode was removed. On the
present circuit the sign-off's loop bench gives 59.4 degrees at typical and
49.4 degrees at ff_hot for 50 uA. The nodal model, which agrees with the bench
within 0.2 degrees, gives 49.4 and 38.3 degrees with the Cq branch removed
(``python3 -m renlo.nodal --no-cq``, the nodal command of that tree; the model
bench now prints the same figure as ``pm_50u_without_cq_deg``).
R_AZC's body is tied to its source, V1, so that its threshold matches the
replica MR, whose source sits at V1's light-load level.
