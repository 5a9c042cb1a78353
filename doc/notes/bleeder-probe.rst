Bleeder hidden from the loop probe
==================================

Symptom
-------
With the first bleeder in place, the loop bench returned a return ratio near
unity at low frequency, where the regulator's DC gain is several hundred, and
phase margins that moved widely with the bleeder's size.

Cause
-----
The bleeder sank its current from VSNS, the load side of the probe, while its
control came from VG through the sense branch. Its path from VG to the output
therefore closed a second loop that the probe does not break, in parallel with
the pass device, with nearly the same gain. Tian's ratio at the probe then
measures the pass path with that loop closed, which is not the return ratio
that decides stability.

Fix
---
The bleeder (MBLM) sits in the pass cell with its drain on VOUT, on the pin
side of the probe, as the pass device does, so that the probe breaks both
paths. The model stamps it the same way and agrees with the loop bench at no
load (``signoff sim signoff/renlo.toml model --corner tt``).

Second symptom
--------------
With the bleeder on the pin side, the crossings showed the no-load margin
falling at -40 C, most at the fast process and 3.6 V, and a larger bleeder made
it worse. The bleeder's gate still followed VG through the sense branch at loop
speed, so its current was a second output path with its own lag, in parallel
with the pass device's. The gate now runs at about 20 nA into a 1.5 pF gate
capacitor (MCBL), so the bleeder follows the load over tens of microseconds and
is a fixed current at the loop's frequencies. The row ``phase_margin_light``
and the crossings in ``doc/crossings.rst`` judge it.
