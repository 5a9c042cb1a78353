Nodal model of the loop
=======================

``python3 -m renlo.nodal`` checks the compensation with a small-signal nodal network whose element values
come from the operating point of the transistors. The network is broken at the loop bench's probe, between
the VOUT pin and the load node, and its return ratio is taken with the same Tian formula and margin code
(``renlo.margins``) that the loop bench uses. Cm, Cq, R_AZC and the pass device's Cgd are elements of the
network, so the MQ pole and the adaptive zero of equation 1 in Yang, Huang and Chen, High-PSR-Bandwidth
Capacitor-Free LDO Regulator with 50 uA Minimized Load Current Requirement, Section 2, come out of the
matrix rather than out of the formula.

Usage
-----

.. code-block:: sh

   python3 -m renlo.nodal [--corner tt|ss_cold|ff_hot] [--load 50u,1m,10m] [--no-cq]

The command prints ``pm_deg``, ``gm_db``, ``ugf_hz`` and ``razc_kohm`` for each load. With ``--no-cq`` it
adds a row per load with the Cq branch (Cq and the R_AZC device) removed from the matrix. The operating
point itself is not changed.

How the network is fed
----------------------

Each load gets one operating-point deck in ``build/nodal/<corner>/<load>/op.sp``. The deck holds the kit's
library section for the corner's process with the corner's resistor and capacitor parameters swapped in,
loaded from ``$PDK_ROOT``. It also holds the block netlists that ``signoff/renlo.toml`` lists,
``spice/renlo.spice``, and the netlist part of ``bench/loop.sp`` with ``iload`` set, so the supply
resistance, the reference resistor, the 300 pF load and the sink are those of the loop bench. The corners
(process, supply, temperature, resistor and capacitor levels) are read from the limits file.

ngspice prints every value the network needs. These are gm, gds, gmbs, the overlap and junction
capacitances and the 16 intrinsic charge derivatives of each device, the capacitance of each MIM
instance, the resistance and poly capacitance of the link and of each divider unit, the load capacitor,
the wire loads and the supply resistance. Capacitances are read back from the instances, so they carry the
corner's ``sw_cap_mim_ca``. A value that does not print stops the command with an error, and so does an
output voltage more than 0.1 V from 1.8 V.

What the network holds
----------------------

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

Stage 1 is a macro model. The pair's current is split with the tail moving as a source follower of FB,
and M1's half returns to V1 through the mirror. The mirror's diode conductance and gain include the
degeneration by each cascode's source node. Every other device is stamped whole with gm, gds, gmbs, its
overlap and junction capacitances and its full matrix of intrinsic charge derivatives, so the pass device's
Cgd, Cgs and drain capacitance are those of the model card. R_AZC is 1/gds of MRAZC, whose gm is zero since
no current flows through it. VSS, REF, NB, PC, the R_AZC gate GF and the sense branch's inner nodes are AC
ground. The load sink is ideal, so the load node has no conductance of its own.

Agreement with the loop bench
-----------------------------

The transistor figures come from the loop bench in the sign-off run named in the README
(``signoff run signoff/renlo.toml``, tt). The model figures come from ``python3 -m renlo.nodal --corner tt``,
run on the same netlists with the sign-off's ngspice settings (``ngbehavior=hsa``). Without that setting the
kit's models read differently and the model differed from the bench by 2.3 degrees at 1 mA.

===== ============ ============ ============ ============ ============= =============
Load  PM, model    PM, bench    GM, model    GM, bench    UGF, model    UGF, bench
===== ============ ============ ============ ============ ============= =============
50u   59.59 deg    59.43 deg    23.09 dB     23.21 dB     1.960 MHz     1.949 MHz
1m    80.59 deg    80.63 deg    26.96 dB     26.99 dB     7.498 MHz     7.418 MHz
10m   85.16 deg    85.37 deg    27.95 dB     28.01 dB     23.39 MHz     23.16 MHz
===== ============ ============ ============ ============ ============= =============

Four elements set the agreement. Removing each from the network at tt, on the first-cut netlist with Cm of
5 pF, moved the model away from the bench as follows.

* The divider's poly capacitance to the substrate, about 26 fF a unit, lags FB by up to 40 degrees at
  4 MHz. Lumping the divider into two resistors reads the phase margin 4.1 degrees low at 1 mA.
* MFIX's gate PB follows VG through MFIX's Cgd. Holding PB at AC ground reads the margin 1.3 degrees high
  at 50 uA.
* Reciprocal gate branches in place of the intrinsic charge matrix read the gain margin 0.6 to 1.7 dB
  high, since the pass device's dQd/dVg is tens of times its dQg/dVd.
* The 0.5 ohm supply resistance degenerates the pass device. Without it the margin at 10 mA reads
  0.4 degrees low.

Margins by corner
-----------------

Each block of rows comes from ``python3 -m renlo.nodal --corner <corner> --no-cq``, on the netlists that
``make netlists`` builds from ``xschem/``.

======== ===== ========== ============= ========= ============ ============ ============
Corner   Load  PM, Cq     PM, no Cq     GM, Cq    GM, no Cq    UGF, Cq      R_AZC
======== ===== ========== ============= ========= ============ ============ ============
tt       50u   59.59 deg  49.40 deg     23.09 dB  22.35 dB     1.960 MHz    59.5 kohm
tt       1m    80.59 deg  80.57 deg     26.96 dB  26.96 dB     7.498 MHz    30.1 Mohm
tt       10m   85.16 deg  85.15 deg     27.95 dB  27.95 dB     23.39 MHz    9.19 Gohm
ss_cold  50u   58.19 deg  56.52 deg     29.17 dB  29.14 dB     1.427 MHz    750 kohm
ss_cold  1m    85.06 deg  85.06 deg     31.26 dB  31.25 dB     6.810 MHz    188 Mohm
ss_cold  10m   93.55 deg  93.55 deg     32.09 dB  32.09 dB     18.38 MHz    527 Gohm
ff_hot   50u   49.44 deg  38.31 deg     20.05 dB  18.67 dB     2.369 MHz    52.1 kohm
ff_hot   1m    76.89 deg  76.86 deg     24.49 dB  24.48 dB     7.745 MHz    13.3 Mohm
ff_hot   10m   83.41 deg  83.40 deg     26.08 dB  26.07 dB     24.35 MHz    1.65 Gohm
======== ===== ========== ============= ========= ============ ============ ============

Cq adds about 10 degrees at 50 uA at tt and ff_hot, where R_AZC is 52 to 60 kohm and its zero sits just
below the unity-gain frequency. Without it the 50 uA margin at ff_hot, 38.3 degrees, misses the
specification's 45. At ss_cold R_AZC is already 750 kohm at 50 uA and Cq adds 1.7 degrees. From 1 mA up
R_AZC is above 10 Mohm at every corner, so the Cq branch is out of the loop and the two columns agree.
