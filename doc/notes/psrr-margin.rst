Supply rejection margin
=======================

Symptom
-------
With Cm of 5 pF the psrr bench read 35.6 dB at 10 kHz and 1 mA at ss_cold,
0.6 dB above the specification's limit, and an earlier bias version gave
34.9 dB at ff_hot.

Cause
-----
V1 must follow VIN for M7's current to stay put, so the ripple current
through Cm, and through Cq while R_AZC conducts, has to come from stage 1.
PSRR at 10 kHz is then about gm1 / (3 x 2 pi x 10 kHz x C), with C the
capacitance from V1 to quiet nodes.

Fix
---
Cm was reduced to 4.5 pF. R_AZC opens above about 1 mA, so Cq no longer
counts at the PSRR row's load. The bench then read 36.5 dB at ss_cold and
37.3 dB at typical, and the 50 uA margin at ff_hot fell from 50.6 to 49.3
degrees, in plain ngspice runs of the benches. The sign-off run named in the
README, with the final bias block, reads 36.4 dB at ss_cold and 49.4 degrees.
