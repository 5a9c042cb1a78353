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
ss_hot             ss       3.6 V  105 C   nominal      slow devices, hot
tt_low             tt       2.3 V  27 C    nominal      typical devices, lowest supply
=================  =======  =====  ======  ===========  =========================

Results
-------

The figures are from the ``make crossings`` run of 2026-12-24 on the tree of this document
(``build/crossings/results.txt``, every run gave its figures).

=====================================  ==========  =========  =======  =======  ==============  ==============  =======  =======
Figure                                 ss_cold_hi  ff_hot_lo  tt_cold  tt_hot   ff_hot_rc_high  ss_cold_rc_low  ss_hot   tt_low
=====================================  ==========  =========  =======  =======  ==============  ==============  =======  =======
Least saturation margin (mV)           173         190        189      183      231             149             154      187
R_AZC at 50 uA (kohm)                  78          57         88       51       61              open            47       open
R_AZC at 1 mA (Mohm)                   58          26         52       20       22              1500            19       112
Phase margin, 50 uA (deg)              62.4        62.9       60.5     61.5     63.3            **47.7**        59.3     52.6
Phase margin, 10 mA (deg)              84.9        98.1       84.9     85.2     85.1            92.6            84.4     95.7
Gain margin, 50 uA (dB)                23.8        24.5       23.5     22.7     22.6            26.4            22.2     26.5
Start-up time, 50 uA, 10 us ramp (us)  16.6        4.7        12.3     9.6      14.4            6.6             10.5     7.7
Start-up overshoot, 50 uA (mV)         4.8         19.5       5.1      16.1     9.2             7.0             18.9     7.7
Step dip (mV)                          89          120        80       124      136             68              120      95
Step peak (mV)                         96          118        89       122      142             79              116      114
Step recovery, up and down (us)        2.1, 3.1    2.2, 4.0   2.1, 2.9 2.2, 4.1 2.3, 4.7        2.0, 2.8        2.1, 4.0 2.2, 3.2
PSRR at 10 kHz, 1 mA (dB)              36.1        37.5       37.4     36.0     **33.7**        40.0            36.5     36.7
Quiescent current at 2.3 V (uA)        29.2        43.2       31.5     38.9     33.9            36.6            40.1     35.2
Quiescent current at 3.6 V (uA)        26.3        41.3       28.4     37.1     31.9            33.7            38.3     32.8
Lowest output, 50 uA to 10 mA (V)      1.7977      1.7947     1.7972   1.7961   1.7963          1.7968          1.7964   1.7961
Highest output, 50 uA to 10 mA (V)     1.7989      1.7981     1.7985   1.7986   1.7988          1.7984          1.7988   1.7984
NB unit current after start-up (uA)    0.72        1.32       0.79     1.17     1.00            0.95            1.21     0.97
=====================================  ==========  =========  =======  =======  ==============  ==============  =======  =======

The quiescent rows run the iq bench at 2.3 V and 3.6 V whatever the crossing's own supply, so ss_cold_hi,
ff_hot_lo and tt_low repeat ss_cold, ff_hot and tt there. R_AZC is open at 2.3 V when cold or typical
(ss_cold_rc_low, tt_low), as at ss_cold, because V1 sits too low for it; the row ``razc_window`` is held at
tt and ff_hot only for that reason.

Misses
------

**PSRR at 10 kHz, ff_hot_rc_high: 33.7 dB against 35.** Fast devices at 105 C with high resistors and
capacitors give the lowest gm1/Cm of any case, since the PTAT bias falls with the resistor and Cm rises.
Rejection at 10 kHz rests on that ratio. Three attempts on the schematic core, each rerun at this crossing
and at ss_cold_rc_low, moved it against the light-load margin at the opposite crossing:

#. Cm of 4.0 pF in place of 4.5 pF: 35.0 dB, but 44.9 degrees at 50 uA at ss_cold_rc_low.
#. A 5.5 uA tail in place of 5 uA: 34.8 dB, and 45.9 degrees at ss_cold_rc_low.
#. A 1.1 pF capacitor from VIN to V1, to carry V1's ripple current: 34.0 dB (no gain), 45.2 degrees.

A native pair at L = 4 um (longer, so less DIBL) went the other way, to 33.1 dB. Typical devices at 105 C
and 3.6 V with high passives, a case beyond the table run by hand with ``signoff sim``, give 34.2 dB for
the same reason. The crossing is listed in ``signoff/pending`` with these attempts.

**Phase margin with mismatch, ss_cold_rc_low.** The nominal margin at 50 uA is 47.7 degrees, above 45, with
R_AZC open. The project row ``phase_margin_mismatch`` (20 samples, mean - 3 sigma, at least 45 degrees) is
held at ff_hot, the sizing case of the corners. Run at this crossing it gives 43.4 degrees (samples from
45.6 to 50.8 degrees). The crossing is listed in ``signoff/pending``.

**R_AZC window, ss_cold_rc_low and tt_low.** R_AZC is open there by design, and the margin there does not
rest on it, so these are not faults. The row ``razc_window`` is held at tt and ff_hot only.

The stretch row psrr_1meg misses at every crossing, as it does at the sign-off corners.
