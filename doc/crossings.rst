Corner crossings
================

The sign-off corners pair slow devices with cold, low supply and high passives, and fast devices with hot,
high supply and low passives. ``make crossings`` runs the regulator at every other combination of process
(ss, ff), temperature (-40 C, 105 C), supply (2.3 V, 3.6 V) and passives (low, high), at typical
transistors and passives with each supply end joined to each temperature end, and at four typical crossings
that move one condition at a time (tt cold, tt hot, tt at 2.3 V and tt at 3.6 V). At each crossing it runs the loop with no load and
at 50 uA with 20 mismatch samples (seed 1), the line step with 5 us edges at 50 uA, the load step from both
starts and the operating bench once. It copies ``signoff/renlo.toml`` into ``build/crossings/`` with the
crossings added as corners, runs ``signoff sim`` on each, writes every figure and every row's verdict to
``build/crossings/results.txt``, and writes the table below. It is not part of CI.

Results
-------

Run X is ``make crossings CROSSINGS_FLAGS=--schematic`` of 2026-12-24 on the tree of this document, with
the core simulated from its netlist (``spice/renlo_core.spice``) rather than its extraction. Every run gave
its figures. The line step sets its own supply, so both supply ends of a crossing give the same figure. The
worse-load mismatch column is the row ``phase_margin_mismatch`` at that crossing, the worse of no load and
50 uA. The saturation margin is at the crossing's supply, over 50 uA, 1 mA and 10 mA.

.. include:: crossings-table.rst

Misses
------

Every miss below stands in ``signoff/pending``.

- **Margin spread with no load at fast and cold with 2.3 V.** The nominal margin with no load is at least
  48.5 degrees at every crossing (``phase_margin_light`` is met throughout), but mean - 3 sigma of 20
  samples reads 29.8 and 31.4 degrees at ff_cold_2v3 with high and low passives. Every other crossing keeps
  at least 46.7 degrees. Its cause has not been isolated.
- **Load step at hot with high passives.** step_dip reads 306.1 to 362.5 mV against 300 mV at
  ss_hot_2v3_rc_high, ff_hot_2v3_rc_high and ff_hot_3v6_rc_high. Its cause has not been analysed.
- **R_AZC above its window at fast and cold with high passives.** razc_window reads 114 to 117 kohm at
  ff_cold with high passives at 3.6 V. Its cause has not been analysed.
- **Saturation at 2.3 V.** MFL, R_AZC's floor sink, leaves saturation at 10 mA at every crossing at 2.3 V
  except ff_hot_2v3_rc_high, down to -135.2 mV, because V1 sits below MR's threshold there (91.6 mV at
  ff_hot_2v3_rc_low, against 100 mV). R_AZC is open there, and MCPS's copy of the floor enters V1
  unreturned.
- **R_AZC at 1 mA.** razc_open misses at every crossing by design, as at the sign-off corners
  (``doc/notes/cq-history.rst``).
