Load-step deviation of the other sign
=====================================

Symptom
-------
At ss_cold with 2 us edges the output rebounded well under its level after
the load was released. The step bench read only the dip in the high-load
window and the peak in the low-load window, so it did not see it.

Cause
-----
The bench assumed that each edge moves the output one way only.

Fix
---
``dip_mv`` and ``peak_mv`` are now the largest deviation below and above the
settled level in either window, where the settled level is the output just
before the next edge or at the end of the run.
``tests/test_step_measure.py`` runs the bench on a stand-in regulator whose
output follows a set waveform, with the larger dip and peak in either window
and a rebound after release.
