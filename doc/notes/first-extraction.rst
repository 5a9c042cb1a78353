Misses on the first extraction of the repaired core
===================================================

Symptom
-------
The repaired circuit met its rows on the schematic, but the first sign-off on
the redrawn, extracted core missed three of them: ``line_step`` at ss_cold and
50 uA, ``step_dip`` at ss_cold by a few millivolts over 300 mV, and
``cq_forward`` at ff_hot and 10 mA with 1 us edges by a few millivolts over
300 mV. The model bench also stopped, because it could not read R_AZC's
filter resistor RF from the extraction.

Cause
-----
Removing the extraction's capacitors one group at a time, on a copy of its
netlist, located each miss. The wiring on the assist's nodes Z and BD, about
0.1 pF, slowed the assist on a falling supply edge. The wiring on V1 and the
MIM coupling lines together took the last few millivolts of the load-step dip.
The CQ rise came from R_AZC's floor current, which sets how far CQ must rise
above V1 before R_AZC conducts in reverse. The extraction splits RF into the
25 segments of its snake, each the kit's fixed-width cell, joined by unnamed
nets, where the model looked for one resistor between GF and GR.

Fix
---
The assist runs at twice the current at Z with half the gain
(``assist-chatter.rst``), MFIX grew from 53/4 to 74/4 for more pull-down on
VG, and the floor doubled to about 100 nA. The model reads RF as a chain of
segments, each with its own inner nodes (``renlo/nodal.py``, tested in
``tests/test_nodal.py``). Run T meets all three rows on the extraction.
