Load-sense ratio
================

Symptom
-------
The documents called M_SEN a 1:1000 copy of the pass device. It carries
1/130 to 1/145 of the pass current at 50 uA and 1/725 to 1/780 at 10 mA
(operating bench, figures ``sense_ratio_50u`` and ``sense_ratio_10m`` at
tt, ss_cold and ff_hot), so I0 is used up between 0.5 mA and 1 mA, not at
2 mA to 3 mA.

Cause
-----
M_SEN is a single 1 um finger at L = 0.5 um, and its drain sits on the NMOS
diode MSD near 0.7 V rather than at VOUT. It therefore sees about 0.85 V more
drop than the pass device, and at light load, where both are in weak
inversion, drain-induced barrier lowering and the narrow-width effect give it
several times its share.

Fix
---
The copy only has to rise with the load and use up I0 below 1 mA, where the
margin no longer needs R_AZC (77 to 94 degrees at 1 mA and 10 mA), so it was
kept and is documented as it is. I0 was later cut from 2 uA to 1.25 uA, which
the copy uses up near 0.2 mA, so that R_AZC is open at 1 mA at every corner
(12.7 Mohm and more, row ``razc_open``). The schematic comment and the design review
table give the measured ratio.
