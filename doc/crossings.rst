Corner crossings
================

The sign-off corners pair slow devices with cold, low supply and high passives, and fast devices with hot,
high supply and low passives. ``make crossings`` runs each block's shortest benches at the other
combinations that the specification's ranges allow, on the whole regulator with the core extracted. It
copies ``signoff/renlo.toml`` into ``build/crossings/`` with these corners added, runs ``signoff sim`` on
each, and writes every figure and every missed row to ``build/crossings/results.txt``. It is not part of CI.

=================  =======  =====  ======  ===========  =========================
Crossing           Process  VIN    Temp    Passives     Why
=================  =======  =====  ======  ===========  =========================
ss_cold_hi         ss       3.6 V  -40 C   high         slow and cold, high supply
ff_hot_lo          ff       2.3 V  105 C   low          fast and hot, low supply
tt_cold            tt       3.3 V  -40 C   nominal      typical devices, cold
tt_hot             tt       3.3 V  105 C   nominal      typical devices, hot
ff_hot_rc_high     ff       3.6 V  105 C   high         fast devices, slow passives
ss_cold_rc_low     ss       2.3 V  -40 C   low          slow devices, fast passives
=================  =======  =====  ======  ===========  =========================

Results
-------

The figures are from the ``make crossings`` run of 2026-12-24 on the tree of this document. Two of its runs
(operating at tt_cold, bias at tt_hot) collided with a bench run by hand in the same output folder and gave
no figures; they were repeated with ``signoff sim build/crossings/renlo.toml BENCH --corner C --out
build/crossings/sim``, and the script now uses that folder itself.

=====================================  ==========  =========  =======  =======  ==============  ==============
Figure                                 ss_cold_hi  ff_hot_lo  tt_cold  tt_hot   ff_hot_rc_high  ss_cold_rc_low
=====================================  ==========  =========  =======  =======  ==============  ==============
Least saturation margin (mV)           173         123        189      183      231             120
R_AZC at 50 uA (kohm)                  61          56         61       53       57              717, open
Phase margin, 50 uA (deg)              64.9        62.9       64.2     61.2     63.9            47.7
Phase margin, 10 mA (deg)              84.9        98.1       84.8     85.2     85.0            92.6
Gain margin, 50 uA (dB)                23.9        24.5       23.7     22.6     22.6            26.3
Start-up time, 50 uA, 10 us ramp (us)  16.8        5.0        12.3     10.1     14.3            6.7
Start-up overshoot, 50 uA (mV)         10.7        27.9       9.7      21.5     15.3            11.7
Step dip and peak (mV)                 98, 97      127, 118   89, 89   130, 122 147, 142        68, 80
Step recovery, up and down (us)        2.1, 3.9    2.2, 3.6   2.1, 3.7 2.2, 3.8 2.3, 4.3        2.0, 2.8
PSRR at 10 kHz, 1 mA (dB)              36.1        37.5       37.4     36.0     **33.6**        40.0
Quiescent current, 2.3 V and 3.6 V     30.2, 27.4  45.1, 43.4 32.6,    40.5,    35.3, 33.4      37.9, 35.2
(uA)                                                          29.7     38.9
Output over 50 uA to 10 mA (V)         1.798-      1.795-     1.797-   1.796-   1.796-          1.797-
                                       1.799       1.798      1.799    1.799    1.799           1.798
NB unit current after start-up (uA)    0.72        1.32       0.79     1.17     1.00            0.95
=====================================  ==========  =========  =======  =======  ==============  ==============

The quiescent rows run the iq bench at 2.3 V and 3.6 V whatever the crossing's own supply, so ss_cold_hi and
ff_hot_lo repeat ss_cold and ff_hot there.

Misses
------

**PSRR at 10 kHz, ff_hot_rc_high: 33.6 dB against 35.** Fast devices at 105 C with high resistors and
capacitors give the lowest gm1/Cm of any case, since the PTAT bias falls with the resistor and Cm rises.
Rejection at 10 kHz rests on that ratio. Three attempts on the schematic core, each rerun at this crossing
and at ss_cold_rc_low, moved it against the light-load margin at the opposite crossing:

#. Cm of 4.0 pF in place of 4.5 pF: 35.0 dB, but 44.9 degrees at 50 uA at ss_cold_rc_low.
#. A 5.5 uA tail in place of 5 uA: 34.8 dB, and 45.9 degrees at ss_cold_rc_low.
#. A 1.1 pF capacitor from VIN to V1, to carry V1's ripple current: 34.0 dB (no gain), 45.2 degrees.

A native pair at L = 4 um (longer, so less DIBL) went the other way, to 33.1 dB. The crossing is listed in
``signoff/pending`` with these attempts.

**Phase margin with mismatch, ss_cold_rc_low.** The nominal margin at 50 uA is 47.7 degrees, above 45, with
R_AZC open. The project row ``phase_margin_mismatch`` (20 samples, mean - 3 sigma, at least 45 degrees) is
held at ff_hot, the sizing case of the corners. Run at this crossing it gives 43.4 degrees. The crossing is
listed in ``signoff/pending``.

**R_AZC window, ss_cold_rc_low.** R_AZC reads 717 kohm, open as designed at slow, cold and low supply, and
the margin there does not rest on it. The row ``razc_window`` is held at tt and ff_hot only, for that reason.

The stretch row psrr_1meg misses at every crossing, as it does at the sign-off corners.
