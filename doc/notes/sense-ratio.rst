Load-sense ratio
================

Symptom
-------
The documents called M_SEN a 1:1000 copy of the pass device. It carries
1/130 to 1/143 of the pass current at 50 uA and 1/715 to 1/766 at 10 mA
(figures ``sense_ratio_50u`` and ``sense_ratio_10m`` of
``signoff sim signoff/renlo.toml operating --corner tt,ss_cold,ff_hot``), so
I0, then 2 uA, was used up below 1 mA and not at a few milliamperes.

Cause
-----
M_SEN is a single 1 um finger at L = 0.5 um, and its drain sits on the NMOS
diode MSD rather than at VOUT. It therefore sees a larger drain-source
voltage than the pass device, and at light load, where both are in weak
inversion, drain-induced barrier lowering and the narrow-width effect give it
several times its share.

Fix
---
The copy only has to rise with the load and use up I0 below 1 mA, where the
margin no longer needs R_AZC (77 to 94 degrees at 1 mA and 10 mA,
``signoff sim signoff/renlo.toml loop --corner tt,ss_cold,ff_hot
--at iload=1m,10m``), so it was kept and is documented as it is. I0 was later
cut from 2 uA to 1.25 uA. Since the robustness repairs a floor current keeps
R_AZC near 200 kohm at heavy load (``cq-history.rst``). The schematic
comment and the design review table give the measured ratio.
