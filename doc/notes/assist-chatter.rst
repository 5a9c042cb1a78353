Falling-edge assist chattering
==============================

Symptom
-------
With its first sizes (a mirror gain of 40 and a keep-alive near 80 nA), the
falling-edge assist fired late on a 5 us falling supply edge and then drove V1
in bursts. VG swung widely during the edge, and the line step at 50 uA missed the
150 mV row at ss_cold and typical.

Cause
-----
Idle, the comparison node Z sat near VIN, so a starving M3 first had to pull Z
down by a PMOS threshold on a sub-microamp current before any boost flowed.
Once it did, a gain of 40 overshot, X and V1 ran ahead of the supply, M3 took
its current back and the assist let go.

Fix
---
The gain is 5, and MZP's keep-alive holds Z at MZD's
threshold, so the boost answers at once and grows with the shortfall. The
keep-alive leaves a standing current in each of MBX and MBV, which are equal, so it adds
no offset and gives M4 room to fall on a falling edge. The line step with 5 us
edges is met at every corner and load (row ``line_step``).

On the extracted core the wiring on Z and BD (about 0.1 pF) slowed the assist
again, and the line step at ss_cold and 50 uA missed its row. MSB now copies
all of M3's current against a half unit, with twice the keep-alive and half the
mirror gain, so that the currents at Z are twice as large while the standing
current in MBX and MBV stays the same. A larger keep-alive alone was tried on
the extraction and turned the assist on in regulation at ff_hot, where MSB's
copy falls below the reference and the keep-alive together.
