Load step at 2.3 V and 105 C
============================

Symptom
-------
With typical transistors at 2.3 V and 105 C the load-step dip read 338.6 mV
on the extracted core, against the specification's 300 mV. With slow
transistors and high passives it read 380.9 mV, and with fast transistors and
low passives 294.0 mV (``signoff sim signoff/renlo.toml step`` on the earlier
core, row ``step_dip_hot_low``). The sign-off corners never join 2.3 V with
105 C, and the crossings moved typical transistors one condition at a time, so
no run showed it.

Cause
-----
On a load step the output falls until Cm and stage 1 have moved V1, and with
it M7's gate V1B, far enough for M7 to carry the new current. Stage 2 is close
to unity gain at large signal, so V1 must move about as far as the pass device's
gate. A single regulator stepped from 50 uA on the earlier extracted core, at
0.6 us into the edge where the dip is deepest, gave these moves:

=========================  ===================  ===================
Move at the dip (mV)       tt, 3.3 V, 27 C      tt, 2.3 V, 105 C
=========================  ===================  ===================
Output                     254                  337
V1                         228                  285
V1B                        197                  243
VG                         279                  322
=========================  ===================  ===================

Two effects add up at 2.3 V and 105 C:

- M7 (60/1) leaves weak inversion at milliamp loads, and its overdrive grows
  as the mobility falls when hot, so V1B must move further.
- The pass device works at 0.5 V of Vds, so for the same load M10 carries more
  current than at 3.3 V, and stage 2's light-load gain (I10 + Ifix) / I10 falls.
  On the schematic it read 2.78 against 3.52 at tt and 3.3 V, and the loop's
  crossover at 50 uA fell from 1.03 MHz to 0.59 MHz (loop bench). At 2.3 V and
  27 C the crossover was 0.62 MHz, so the supply sets most of the drop.

Fix
---
- M7 is 120/1, which halves its overdrive at milliamp loads and leaves its
  weak-inversion gain at light load unchanged.
- MNFS sinks three NB units, which keeps V1B's pole, MNF's transconductance
  against M7's larger gate, above the 10 mA crossover.
- M10 is 70/0.5, a 1:14.3 copy of the pass device, which raises stage 2's
  light-load gain and the crossover.
- M3, M4 and MSB are 16/4 and MNF is 40/1. The wider M7 and the larger follower
  current lift V1 toward VIN, and these sizes keep M4 saturated at ff_hot and
  light load.
- MFIX is drawn in five fingers and M7 in nine, so that the core stays under
  30,000 um2. MNFS is drawn in two fingers of 3 um. As one finger of 6 um it
  reached into the channel of gain2's small NMOS row, the extraction joined its
  drain to VSS, and the loop bench found no crossover.

Run T meets ``step_dip_hot_low`` at every corner: 267.7 mV at tt, 295.1 mV with
slow transistors and 236.6 mV with fast ones. The dip at the sign-off corners
fell to 212 mV at most. The worst phase margin is 50.6 degrees at ff_hot and
10 mA, where the wider M7 raises stage 2's gain, and 60.8 degrees with no load.
``phase_margin_mismatch`` is met at every corner. Among the crossings (run X,
``doc/crossings.rst``), fast transistors with high passives at 2.3 V and 105 C
still read 311.1 mV. Three attempts on that case met the dip but each broke
another row, and they are recorded in ``doc/attempts/step-dip-hot-*.patch``.

Tried first
-----------
Each was run on a copy of the tree with ``signoff sim``, at tt, 2.3 V and 105 C
for the dip and at ff_hot for the margin.

- A stage-1 tail of five NB units cut the dip to 257 mV on the schematic but
  took about 10 degrees from the no-load margin at every corner, down to
  39.9 degrees at ff, -40 C and 2.3 V with high passives.
- A pass device of 1250/0.5 with a 1.25/0.5 sense device left the bleeder on at
  50 uA, and the quiescent current rose to 47.2 uA at tt on the schematic.
- M10 at 60/0.5 with M7 at 90/1 met the dip on the extraction (262.9 mV), but
  the no-load margin at ff_hot fell to 40.4 degrees at mean - 3 sigma. The
  spread follows the bleeder's current, which sets the pass current with no
  load.
- A follower sink of four NB units raised the quiescent current to 50.2 uA at
  ss_cold and 2.3 V on the schematic.
