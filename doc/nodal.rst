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

   python3 -m renlo.nodal [--corner tt|ss_cold|ff_hot] [--load 50u,1m,10m] [--no-cq] [--core NETLIST]

The command prints ``pm_deg``, ``gm_db``, ``ugf_hz`` and ``razc_kohm`` for each load. With ``--no-cq`` it
adds a row per load with the Cq branch (Cq and the R_AZC device) removed from the matrix. The operating
point itself is not changed. ``--core build/extracted/renlo_core.spice`` (written by ``signoff extract
signoff/renlo_core.toml renlo_core``) puts the extracted core in place of its schematic. Each device is then
found by its model and terminal nets and its fingers are summed, and the extraction's wiring capacitance
between the core's model nodes joins the network.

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
and M1's half returns to V1 through the M3 to M4 mirror. Every other device is stamped whole with gm, gds, gmbs, its
overlap and junction capacitances and its full matrix of intrinsic charge derivatives, so the pass device's
Cgd, Cgs and drain capacitance are those of the model card. R_AZC is 1/gds of MRAZC, whose gm is zero since
no current flows through it. VSS, REF, NB, the R_AZC gate GF and the sense branch's inner nodes are AC
ground. The load sink is ideal, so the load node has no conductance of its own. With an extracted core, its
wiring capacitance to nets that are not model nodes goes to AC ground.

Agreement with the loop bench
-----------------------------

The transistor figures come from the loop bench on the extracted core (``signoff sim signoff/renlo.toml
loop --corner tt --at iload=50u,1m,10m``). The model figures come from ``python3 -m renlo.nodal --corner tt
--core build/extracted/renlo_core.spice``, run on the same netlists with the sign-off's ngspice settings
(``ngbehavior=hsa``). Without that setting the kit's models read differently and the model differed from the
bench by 2.3 degrees at 1 mA. Without the extraction's wiring capacitance the model read 1.7 degrees high at
50 uA, mostly from the 0.22 pF between VSNS and V1 that adds to Cm.

===== ============ ============ ============ ============ ============= =============
Load  PM, model    PM, bench    GM, model    GM, bench    UGF, model    UGF, bench
===== ============ ============ ============ ============ ============= =============
50u   62.02 deg    62.24 deg    22.94 dB     23.05 dB     1.494 MHz     1.489 MHz
1m    80.34 deg    80.47 deg    26.62 dB     26.74 dB     7.013 MHz     6.946 MHz
10m   84.78 deg    85.09 deg    27.55 dB     27.75 dB     22.88 MHz     22.47 MHz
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

Each block of rows comes from ``python3 -m renlo.nodal --corner <corner> --no-cq --core
build/extracted/renlo_core.spice``.

======== ===== ========== ============= ========= ============ ============ ============
Corner   Load  PM, Cq     PM, no Cq     GM, Cq    GM, no Cq    UGF, Cq      R_AZC
======== ===== ========== ============= ========= ============ ============ ============
tt       50u   62.02 deg  46.16 deg     22.94 dB  22.12 dB     1.494 MHz    59.8 kohm
tt       1m    80.34 deg  80.33 deg     26.62 dB  26.61 dB     7.013 MHz    30.2 Mohm
tt       10m   84.78 deg  84.76 deg     27.55 dB  27.54 dB     22.88 MHz    10.4 Gohm
ss_cold  50u   52.97 deg  52.99 deg     28.84 dB  28.83 dB     1.187 MHz    4.60 Mohm
ss_cold  1m    84.97 deg  84.97 deg     30.80 dB  30.79 dB     6.557 MHz    771 Gohm
ss_cold  10m   93.43 deg  93.41 deg     31.70 dB  31.69 dB     18.05 MHz    2.8 Tohm
ff_hot   50u   54.91 deg  36.24 deg     20.02 dB  18.28 dB     1.710 MHz    45.7 kohm
ff_hot   1m    76.65 deg  76.62 deg     24.27 dB  24.26 dB     7.063 MHz    12.7 Mohm
ff_hot   10m   82.98 deg  82.96 deg     25.71 dB  25.69 dB     23.75 MHz    1.83 Gohm
======== ===== ========== ============= ========= ============ ============ ============

Cq of 4.5 pF adds 16 to 19 degrees at 50 uA at tt and ff_hot, where R_AZC is 46 to 60 kohm and its zero
sits just below the unity-gain frequency. Without it the 50 uA margin at ff_hot, 36.2 degrees, misses the
specification's 45. At ss_cold and 2.3 V R_AZC is open (4.6 Mohm) and the two columns agree, so the margin
there does not rest on it. From 1 mA up R_AZC is above 10 Mohm at every corner, so the Cq branch is out of
the loop.
