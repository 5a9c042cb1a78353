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
X          stage 1 diode side               M1's half of the pair current, M3 diode, M3 and M4 gates, Cff, MSB, MBX
Z, BD      falling-edge assist              MSB, MZ, MZP, MZD, MZM, MBD, MBT, MBX, MBV
V1         stage 1 output                   M2's half and the M4 mirror, Cm, R_AZC, MR, MCPS, MBV, MNF gate
V1B        M7 gate                          MNF follower, MNFS, M7
CQ         R_AZC to Cq                      MRAZC, Cq
GR, GF     R_AZC control                    MR, MAM, MFL, RF, CF to V1, R_AZC gate
A, CP      I_R and its return               MI0, MAD, MSM, MAM2, MFL2, MCPD, MCPS
SEN, BL    load sense and bleeder gate      MSEN, MSD, MSM, MSB2, MIB, MBLD, MBLM gate
N8         stage 2 mirror diode             M7, M8, M9
VG         pass gate                        M9, M10, MFIX, MP, MSEN, wire load
PB         MFIX gate                        MPB, MNB, MFIX and MI0 gates
PIN        VOUT pin                         MP, MBLM, link
LOAD       load node and VSNS               load capacitor, link, divider top, Cm, wire load
VIN        supply                           supply resistance, PMOS sources and bodies
divider    the divider's seven inner nets   poly units with their capacitance to the substrate
========== ================================ =======================================================

Stage 1 is a macro model. The pair's current is split with the tail moving as a source follower of FB, and
M1's half returns to V1 through the M3 to M4 mirror. Every other device is stamped whole, with its full
matrix of intrinsic charge derivatives, because the pass device's dQd/dVg is tens of times its dQg/dVd and
reciprocal branches read the gain margin 0.6 dB to 1.7 dB high. VSS, REF and NB are AC ground. The
bleeder's MBLM sits on the pin side of the probe, as the pass device does. The extraction's wiring
capacitance between model nodes joins the network. The divider's poly capacitance must stay distributed:
lumped, it reads the margin 4 degrees low at 1 mA.

The loop is broken at the loop bench's probe, between the VOUT pin and the load node, and its return ratio
is taken with the same Tian formula. The margins come from python-control (``frd`` and
``stability_margins``). For the poles and zeros the pin is joined to the load and the loop is opened at the
input pair's transconductance. The poles are the generalized eigenvalues of the network's G and C matrices,
and the zeros those of the Rosenbrock pencil. The MQ pole and the AZC zero are the pole and the zero that
move CQ most, the dominant pole is the slowest of the rest, and the pair is the lowest complex pair that is
left, or else the two lowest real poles that no zero cancels. The MQ pole is picked by its share of CQ, not by
its place in the list, because where R_AZC is large the MQ doublet can be the slowest pole of all.

Agreement with the transistors
------------------------------

In the same run the model simulates the loop bench's deck at 1 mA and reads its margin with the same
python-control code. ``pm_error_deg`` is the magnitude of the difference, judged by the locked
``model_agreement`` row (at most 6 degrees at tt). The figures in this page are from the model bench on the
extracted core of run T (``signoff sim signoff/renlo.toml model --corner <corner>`` reruns it).

======== ============ ================ ===========
Corner   PM, model    PM, transistors  Error
======== ============ ================ ===========
tt       72.04 deg    72.53 deg        0.49 deg
ss_cold  76.41 deg    77.03 deg        0.62 deg
ff_hot   69.61 deg    70.16 deg        0.56 deg
======== ============ ================ ===========

Poles, zero and margin at each load
-----------------------------------

The table follows Table II of Yang, Huang and Chen, High-PSR-Bandwidth Capacitor-Free LDO Regulator with
50 uA Minimized Load Current Requirement, from the same runs. R_AZC's floor keeps it near 200 kohm at heavy
load, so the MQ pole and the AZC zero form a doublet near 0.1 to 0.2 MHz that nearly cancels.

======== ===== ========== ========== ========== ========== ======= ======== ===========
Corner   Load  P_don      P_MQ       Z_AZC      Pair f_n   Pair Q  PM       R_AZC
======== ===== ========== ========== ========== ========== ======= ======== ===========
tt       50u   78.3 Hz    413 kHz    541 kHz    2.64 MHz   0.50    80.4     60.9 kohm
tt       1m    65.5 Hz    147 kHz    147 kHz    16.5 MHz   0.57    72.0     225 kohm
tt       10m   80.8 Hz    150 kHz    147 kHz    35.6 MHz   1.06    51.6     225 kohm
ss_cold  50u   44.0 Hz    297 kHz    367 kHz    5.79 MHz   0.59    85.2     80.5 kohm
ss_cold  1m    82.8 Hz    120 kHz    118 kHz    17.9 MHz   0.51    76.4     251 kohm
ss_cold  10m   1.36 kHz   100 kHz    93.0 kHz   31.8 MHz   0.88    62.8     318 kohm
ff_hot   50u   177 Hz     556 kHz    703 kHz    3.51 MHz   0.82    72.7     52.6 kohm
ff_hot   1m    136 Hz     181 kHz    181 kHz    15.2 MHz   0.62    69.6     205 kohm
ff_hot   10m   124 Hz     185 kHz    181 kHz    36.5 MHz   1.12    49.8     205 kohm
======== ===== ========== ========== ========== ========== ======= ======== ===========

At ss_cold and 50 uA the opened loop holds one right-half-plane pole, from the local loop of the sense
branch through MAM2 and MCPS back into V1; the closed loop is stable, with the margin above.
``pm_50u_without_cq_deg`` is the 50 uA margin with the Cq branch removed from the matrix: 62.1 degrees at
tt, 70.9 at ss_cold and 51.1 at ff_hot, so Cq carries 14 to 22 degrees there.

The project row ``model_phase_margin`` holds the model's 50 uA margin to at least 45 degrees at every
corner. The planted fault ``tests/faults/cm_one_unit.patch`` draws Cm as one unit in the schematic and the
layout alike, so LVS stays clean, and it fails both this row and the loop bench's ``phase_margin`` (run T).

Budgets
-------

The model prints each budget with its parts. The mismatch coefficients are read from the model files that
the corner's header includes (``sw_mm_vth0_*`` per device model, over the square root of W L mult, and the
poly resistor's body and head coefficients). The kit models threshold mismatch only. The replica term is
the current that MR takes from V1 against the copy that MCPS returns.

================================================ ========== ========== ==========
Figure (model bench, run T)                       tt         ss_cold    ff_hot
================================================ ========== ========== ==========
Input offset, pair thresholds, 3 sigma (mV)       4.03       4.03       4.03
Input offset, mirror thresholds, 3 sigma (mV)     2.88       2.77       2.93
Input offset, R_AZC replica's return, 3 sigma     0.50       0.48       0.52
Input offset, total, 3 sigma (mV)                 4.97       4.91       5.01
Divider mismatch at the output, 3 sigma (mV)      3.43       3.42       3.43
Load regulation 50 uA to 10 mA, model (mV)        5.11       3.94       10.64
Load regulation, operating points (mV)            3.20       3.54       6.60
Line regulation 2.3 V to 3.6 V, model (mV)        1.35       2.74       2.35
Line regulation, operating points (mV)            1.41       1.21       2.09
Reference pull-down (nA)                          48         30         72
Total error (mV)                                  21.9       21.9       29.0
Total error against 1.8 V (%)                     1.22       1.22       1.61
================================================ ========== ========== ==========

The offset budget is within the specification's 12 mV, and the offset bench's 20 samples give -5.1 mV to
6.5 mV (mean -/+ 3 sigma, run T). The total error is the systematic error plus the load and line spread and
3 sigma of the offset (times 3) and of the divider, against the 3 % window of 54 mV. The model's load and
line figures differ from the operating points' by up to 4 mV, most in load regulation at ff_hot. At ss_cold
the bleeder fades over the 50 uA point, and the output resistance at 50 uA reads negative in the
small-signal network.

Noise
-----

The model runs ``.noise`` on the transistors at 1 mA (10 Hz to 100 kHz, with per-device summaries) and names
each contribution by its schematic device, adding the extraction's fingers in power.

======== ============ ================================================================
Corner   Total        Largest three
======== ============ ================================================================
tt       59.4 uVrms   M2 28.5 uV (23.0 %), M1 28.4 uV (22.9 %), reference resistor 17.3 uV (8.5 %)
ss_cold  53.3 uVrms   M2 25.0 uV (21.9 %), M1 24.9 uV (21.7 %), reference resistor 15.3 uV (8.2 %)
ff_hot   65.2 uVrms   M2 32.0 uV (24.1 %), M1 31.9 uV (23.9 %), reference resistor 19.4 uV (8.9 %)
======== ============ ================================================================

The 20 kohm reference source is the bench's, not Renlo's, so your own reference sets that share.

Long records
------------

``make records`` runs the model with ``--records`` at tt, ss_cold and ff_hot through ``signoff sim`` and
writes, into ``build/records/<corner>``, the phase margin against load from 0 to 20 mA, the phase margin
against output capacitance from 100 pF to 1 nF at 50 uA, 1 mA and 10 mA, and PSRR from 10 Hz to 100 MHz.
Every figure from them is a model figure.

python-control serves the margins. ``renlo/margins.py`` stays for the loop bench, because python-control
has no Tian formula and gives no gain margin where the phase never reaches -180 degrees.
``renlo/rawfile.py`` stays because spicelib 1.6.4 reads a truncated binary raw file and a garbled Flags
line without an error.
