Regulator model
===============

``renlo/model.py`` is the ``model`` bench of ``signoff/renlo.toml``. It runs under ``signoff`` at each corner,
includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` in its own decks and works in ``$SIGNOFF_DIR``, so the
model sees the corner, the extracted core and the schematic blocks exactly as every other bench does. It
writes nothing outside its run folder and reads no other bench's results.

How the model is fed
--------------------

One operating-point deck holds the loop bench's circuit (``bench/loop.sp``, its supply resistance,
reference resistor, 300 pF load and sink) and runs ``op`` at 50 uA, 1 mA and 10 mA, then at 1 mA with the
supply at 2.3 V and 3.6 V. ngspice prints gm, gds, gmbs, the overlap and junction capacitances and the 16
intrinsic charge derivatives of every device of the network, the capacitance of each MIM unit, the
resistance and poly capacitance of the link and of each divider unit, the wire loads and the supply
resistance. In the extraction the devices are renumbered, so each schematic device is found by its model and
terminal nets and its fingers are summed (``renlo/netlist.py``). A value that does not print stops the
bench, and so does an output more than 0.1 V from 1.8 V.

The network
-----------

``renlo/nodal.py`` builds a nodal network of conductances, capacitances, transconductances and
transcapacitances from those values.

========== ================================ =======================================================
Node       Net                              Elements
========== ================================ =======================================================
FB         divider tap, M1 gate             divider units, M1 Cgs against the moving tail, Cgb, Cgd
X          stage 1 diode side               M1's half of the pair current, M3 diode, M3 and M4 gates
V1         stage 1 output, M7 gate          M2's half and the M4 mirror, output conductance, Cm, R_AZC
CQ         R_AZC to Cq                      MRAZC, Cq
N8         stage 2 mirror diode             M7, M8, M9
VG         pass gate                        M9, M10, MFIX, MP, MSEN, wire load
PB         MFIX gate                        MPB, MNB, MFIX and MI0 gates
PIN        VOUT pin                         MP, link
LOAD       load node and VSNS               load capacitor, link, divider top, Cm, wire load
VIN        supply                           supply resistance, PMOS sources and bodies
divider    the divider's seven inner nets   poly units with their capacitance to the substrate
========== ================================ =======================================================

Stage 1 is a macro model. The pair's current is split with the tail moving as a source follower of FB, and
M1's half returns to V1 through the M3 to M4 mirror. Every other device is stamped whole, with its full
matrix of intrinsic charge derivatives, because the pass device's dQd/dVg is tens of times its dQg/dVd and
reciprocal branches read the gain margin 0.6 dB to 1.7 dB high. VSS, REF, NB, the R_AZC gate GF and the
sense branch's inner nodes are AC ground. The extraction's wiring capacitance between model nodes joins the
network. The divider's poly capacitance must stay distributed: lumped, it reads the margin 4 degrees low at
1 mA.

The loop is broken at the loop bench's probe, between the VOUT pin and the load node, and its return ratio
is taken with the same Tian formula. The margins come from python-control (``frd`` and
``stability_margins``). For the poles and zeros the pin is joined to the load and the loop is opened at the
input pair's transconductance. The poles are the generalized eigenvalues of the network's G and C matrices,
and the zeros those of the Rosenbrock pencil. The MQ pole and the AZC zero are the pole and the zero that
move CQ most, the dominant pole is the slowest of the rest, and the pair is the lowest complex pair that is
left, or else the two lowest real poles that no zero cancels. The MQ pole is picked by its share of CQ, not by
its place in the list, because at 10 mA, with R_AZC at gigaohms, the MQ doublet is the slowest pole of all;
taking the slowest pole as dominant labelled it 3.2 Hz there until the pick was changed.

Agreement with the transistors
------------------------------

In the same run the model simulates the loop bench's deck at 1 mA and reads its margin with the same
python-control code. ``pm_error_deg`` is the magnitude of the difference, judged by the locked
``model_agreement`` row (at most 6 degrees at tt). The figures below are from the sign-off run of this tree
(``make signoff``, folder ``build/signoff/renlo/spec/model/<corner>``).

======== ============ ================ ===========
Corner   PM, model    PM, transistors  Error
======== ============ ================ ===========
tt       80.35 deg    80.48 deg        0.13 deg
ss_cold  84.99 deg    84.95 deg        0.04 deg
ff_hot   76.65 deg    76.94 deg        0.29 deg
======== ============ ================ ===========

Poles, zero and margin at each load
-----------------------------------

The table follows Table II of Yang, Huang and Chen, High-PSR-Bandwidth Capacitor-Free LDO Regulator with
50 uA Minimized Load Current Requirement, from the same run. From 1 mA up R_AZC is above 10 Mohm, so the
MQ pole and the AZC zero form a doublet a few hertz to a few kilohertz wide that leaves the loop alone.

======== ===== ========== ========== ========== ========== ======= ======== ===========
Corner   Load  P_don      P_MQ       Z_AZC      Pair f_n   Pair Q  PM       R_AZC
======== ===== ========== ========== ========== ========== ======= ======== ===========
tt       50u   23.3 Hz    428 kHz    556 kHz    3.45 MHz   0.55    62.1     59.8 kohm
tt       1m    62.5 Hz    1.12 kHz   1.10 kHz   11.0 MHz   0.49    80.3     30 Mohm
tt       10m   113 Hz     3.2 Hz     3.2 Hz     16.3 MHz   0.49    84.8     10 Gohm
ss_cold  50u   38.2 Hz    6.4 Hz     6.5 Hz     1.77 MHz   0.50    53.0     4.6 Gohm
ff_hot   50u   30.1 Hz    630 kHz    818 kHz    3.59 MHz   0.69    55.0     45.7 kohm
ff_hot   1m    101 Hz     3.0 kHz    2.9 kHz    13.4 MHz   0.49    76.7     12.7 Mohm
ff_hot   10m   163 Hz     20 Hz      20 Hz      18.9 MHz   0.50    83.0     1.83 Gohm
======== ===== ========== ========== ========== ========== ======= ======== ===========

``pm_50u_without_cq_deg`` is the 50 uA margin with the Cq branch removed from the matrix: 46.2 degrees at
tt, 53.0 at ss_cold and 36.3 at ff_hot. Cq carries 16 to 19 degrees at tt and ff_hot, where R_AZC is 46 to
60 kohm. At ss_cold R_AZC is open and the margin does not rest on it.

The project row ``model_phase_margin`` holds the model's 50 uA margin to at least 45 degrees at every
corner. The planted fault ``tests/faults/cm_two_units.patch`` draws Cm as two units in the schematic and the
layout alike, so LVS stays clean, and it fails both this row (32.2 degrees at ss_cold) and the loop bench's
``phase_margin`` (32.4 degrees at ss_cold).

Budgets
-------

The model prints each budget with its parts. The mismatch coefficients are read from the model files that
the corner's header includes (``sw_mm_vth0_*`` per device model, over the square root of W L mult, and the
poly resistor's body and head coefficients). The kit models threshold mismatch only.

================================================ ========== ========== ==========
Figure (from the same run)                        tt         ss_cold    ff_hot
================================================ ========== ========== ==========
Input offset, pair thresholds, 3 sigma (mV)       4.03       4.03       4.03
Input offset, mirror thresholds, 3 sigma (mV)     2.62       2.57       2.64
Input offset, total, 3 sigma (mV)                 4.80       4.78       4.81
Divider mismatch at the output, 3 sigma (mV)      3.43       3.42       3.43
Load regulation 50 uA to 10 mA, model (mV)        2.48       2.50       3.53
Load regulation, operating points (mV)            1.71       1.69       2.46
Line regulation 2.3 V to 3.6 V, model (mV)        0.12       0.11       0.17
Line regulation, operating points (mV)            0.08       0.08       0.10
Reference pull-down (nA)                          48         30         72
Its drop at the output (mV)                       2.88       1.81       4.32
Systematic output error at 1 mA (mV)              -2.15      -1.53      -2.79
Total error (mV)                                  19.5       18.9       21.3
Total error against 1.8 V (%)                     1.08       1.05       1.19
================================================ ========== ========== ==========

The offset budget is within the specification's 12 mV. The offset bench's 20 samples give -5.67 mV to
6.21 mV (mean -/+ 3 sigma) at ff_hot, about 20 % above the model's 4.8 mV. Twenty samples fix sigma to
about 16 % only, and the bench's mean adds to its span. The total error is the systematic error plus the load
and line spread and 3 sigma of the offset (times 3) and of the divider, against the 3 % window of 54 mV. The
model's span at ff_hot, 1.7787 V to 1.8157 V, sits beside the ``vout_low`` and ``vout_high`` rows' figures
there, 1.7777 V and 1.8156 V, and at ss_cold, 1.7811 V to 1.8158 V, beside 1.7803 V and 1.8163 V.

Noise
-----

The model runs ``.noise`` on the transistors at 1 mA (10 Hz to 100 kHz, with per-device summaries) and names
each contribution by its schematic device, adding the extraction's fingers in power.

======== ============ ================================================================
Corner   Total        Largest three
======== ============ ================================================================
tt       54.9 uVrms   M2 26.3 uV (22.9 %), M1 26.3 uV (22.9 %), reference resistor 17.2 uV (9.8 %)
ss_cold  49.1 uVrms   M2 23.0 uV (21.9 %), M1 22.9 uV (21.9 %), reference resistor 15.2 uV (9.6 %)
ff_hot   60.6 uVrms   M2 29.7 uV (23.9 %), M1 29.6 uV (23.9 %), reference resistor 19.4 uV (10.2 %)
======== ============ ================================================================

The 20 kohm reference source is the bench's, not Renlo's, so your own reference sets that share.

Long records
------------

``make records`` runs the model with ``--records`` at tt, ss_cold and ff_hot through ``signoff sim`` and
writes, into ``build/records/<corner>``, the phase margin against load from 0 to 20 mA, the phase margin
against output capacitance from 100 pF to 1 nF at 50 uA, 1 mA and 10 mA, and PSRR from 10 Hz to 100 MHz.
Every figure from them is a model figure. At 1 mA and tt the model's PSRR is 36.79 dB at 10 kHz and
0.43 dB at 1 MHz, against the psrr bench's 36.80 dB and 0.45 dB.

python-control serves the margins. ``renlo/margins.py`` stays for the loop bench, because python-control
has no Tian formula and gives no gain margin where the phase never reaches -180 degrees.
``renlo/rawfile.py`` stays because spicelib 1.6.4 reads a truncated binary raw file and a garbled Flags
line without an error.
