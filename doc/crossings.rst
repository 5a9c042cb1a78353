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

Run X is ``make crossings`` of 2026-12-25 on the tree of this document, with the core simulated from its
capacitance-only extraction. Every run gave its figures. The line step sets its own supply, so both supply
ends of a crossing give the same figure. The worse-load mismatch column is the row
``phase_margin_mismatch`` at that crossing, the worse of no load and 50 uA. The saturation margin is at the
crossing's supply, over 50 uA, 1 mA and 10 mA. The loop runs with no load and at 50 uA only, so the
crossings do not judge the margin at 1 mA and 10 mA.

.. include:: crossings-table.rst

Misses
------

Every miss below stands in ``signoff/pending``.

- **Load step at fast, hot and 2.3 V with high passives.** step_dip reads 311.1 mV against 300 mV at
  ff_hot_2v3_rc_high. Every other crossing keeps the dip at 295.1 mV or less, tt_hot_2v3 at 267.7 mV and
  ss_hot_3v6_rc_high at 259.8 mV, and the same crossing with low passives reads 236.6 mV. Its cause at high
  passives has not been isolated beyond that of ``doc/notes/hot-low-supply-step.rst``. Three recorded attempts
  met the dip but each broke another row (``doc/attempts/step-dip-hot-*.patch``).
- **Margin spread with no load when cold.** The nominal margin with no load is at least 48.5 degrees at
  every crossing (``phase_margin_light`` is met throughout), but mean - 3 sigma of 20 samples reads 29.4 and
  29.7 degrees at ff_cold_2v3, 33.5 and 37.1 degrees at ff_cold_3v6 (low and high passives) and 41.7 degrees
  at tt_cold_2v3. The spread follows the bleeder's current, which sets the pass current with no load. Every
  other crossing keeps at least 46.3 degrees.
- **R_AZC above its window at fast and cold with high passives.** razc_window reads 113.8 and 116.8 kohm at
  ff_cold_2v3_rc_high and ff_cold_3v6_rc_high, against 90 kohm. Its cause has not been analysed.
- **Saturation at 2.3 V and cold.** MFL, R_AZC's floor sink, leaves saturation at 10 mA at ss_cold_2v3
  (-55.5 mV and -38.1 mV) and keeps less than 100 mV at tt_cold_2v3 (25.7 mV) and ff_cold_2v3_rc_low
  (93.3 mV), because V1 sits close to MR's threshold there.
- **R_AZC at 1 mA.** razc_open misses at every crossing by design, as at the sign-off corners
  (``doc/notes/cq-history.rst``).
