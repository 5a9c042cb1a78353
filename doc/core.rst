Compensation core
=================

``renlo_core`` holds both gain stages and the compensation: ``renlo_ota`` (stage 1), ``renlo_gain2``
(stage 2 with the power-on guard) and ``renlo_comp`` (Cm, Cq, R_AZC, the load sense and R_AZC's control).
It is drawn in Magic by ``layout/`` and every sign-off row simulates it from its extraction. The pass
device, the bias block and the divider stay schematic.

Ports
-----

====  =========  ==========================================================
Port  Direction  Use
====  =========  ==========================================================
VIN   supply     2.3 V to 3.6 V
VSS   ground     quiet ground
REF   input      0.6 V reference, gate of the native M2
FB    input      divider tap, gate of the native M1
VSNS  input      sensed output, the bottom plate of Cm
VG    output     pass-device gate
NB    input      bias line, gate of L = 4 NMOS sinks of W/2 uA each
====  =========  ==========================================================

Circuit
-------

Stage 1 is a native NMOS pair (M1 and M2, 20/2) on a 5 uA tail, loaded by a PMOS mirror (M3 and M4, 8/4).
It has no output cascode, so V1 may sit a full PMOS Vsg under VIN, where stage 2's input puts it. Stage 2
is supply-referred: M7 (60/1) on V1 feeds a 1:4 NMOS mirror that pulls VG down against M10, an 80/0.5
diode that copies the pass device at 1:12.5, and MFIX, an 80/4 source of 10 uA at typical. The gain of
stage 2 at light load is (I10 + Ifix) / I10, which rises from the pass device's current at 50 uA.

Cm (4.5 pF) runs from V1 to VSNS. Cq (4.5 pF) and R_AZC run in series from V1 to VSS, which adds a zero at
1/(R_AZC Cq) near the light-load crossover. R_AZC is a 5/1 PMOS in triode with its source and body on V1.
Its gate GF follows GR through a 0.3 MHz filter (RF, CF). GR is the gate of MR, a replica of R_AZC with its
source at SR, which MLV holds near V1's level. MR carries I0 (1.25 uA) less a copy of M_SEN's current, plus
a 0.1 uA floor, so R_AZC grows with the load and is open by 1 mA at every corner, where the loop no longer
needs it and Cq would otherwise load V1 against supply ripple.

At 2.3 V, when cold or typical, V1 sits too low for R_AZC to conduct, and the stack MLV and MR runs out of
headroom.
The clamp MCLP, MCLD and MCL then holds GR at 0.35 V to 0.45 V, so that MAM and MFL stay saturated, and
R_AZC is open. The margin there does not rest on it (``doc/model.rst``, ``doc/crossings.rst``).

The power-on guard holds V1 and VG at VIN while NB is dead, so the pass device stays off. Once NB is up,
MGP5 charges CDB from PB and the guard lets go 10 to 13 us later, after a 10 us supply ramp has ended.

Operating points
----------------

Each figure is from the operating bench on the extracted core at the corner's own supply
(``signoff sim signoff/renlo.toml operating --corner <corner>``) unless the row says otherwise.

==================================================  ============  ============  ============
Figure                                              tt            ss_cold       ff_hot
==================================================  ============  ============  ============
Least saturation margin, 50 uA, 1 mA, 10 mA (mV)    187           174           190
R_AZC at 50 uA (kohm)                               60            4600, open    46
R_AZC at 1 mA (Mohm)                                30            771           13
Stage-2 gain at 50 uA, (I10 + Ifix) / I10           3.97          2.17          5.80
Pass current over M_SEN's at 50 uA                  133           142           130
Pass current over M_SEN's at 10 mA                  766           763           715
Reference pull-down at the REF pin (nA)             48            30            72
==================================================  ============  ============  ============

The saturation margin is Vds - Vdsat of every device meant to be saturated in the core and the bias block.
The power-on guard, the start-up devices, R_AZC, the lower half of the PC stack sink and, at 10 mA, the
sense mirror's output MSM at 1 mA and 10 mA (which leaves saturation once the copy exceeds I0) are listed as exceptions in
``renlo/operating.py``. The reference pull-down flows through the reference's 20 kohm source and moves the
output by up to 4.3 mV at ff_hot.

Quiescent budget
----------------

Each block's share is the current of its devices with a terminal on VIN, at 50 uA, from the operating bench
above. The divider's share is 1.8 V over its resistance at the corner (``doc/bias.rst``). The total is from
the iq bench, a settled start-up transient at 50 uA (``signoff sim signoff/renlo.toml iq --corner <corner>
--at vdd=2.3,3.3,3.6``).

==============================================  ========  ========  ========
Share at 50 uA (uA)                             tt        ss_cold   ff_hot
==============================================  ========  ========  ========
Bias block                                      3.1       2.2       4.2
Stage 1                                         5.4       4.1       7.0
Stage 2 with its guard                          17.1      16.7      21.2
R_AZC control and sense                         3.0       2.1       4.1
Divider                                         5.0       4.6       5.6
Iq bench at 2.3 V                               35.2      29.2      43.2
Iq bench at 3.3 V                               33.1      26.7      41.5
Iq bench at 3.6 V                               32.8      26.3      41.3
==============================================  ========  ========  ========

Every NB-derived current follows the bias over corners, 0.73 times its typical value at ss_cold and 1.36
times at ff_hot. The worst case, 43.2 uA at ff_hot and 2.3 V, leaves 6.8 uA under the 50 uA of the row
``quiescent_corners``.

Layout
------

.. image:: layout.png

The three blocks sit side by side above a metal3 channel that carries VIN, VG, PB, NB, VSS and V1, with V1
at the bottom beside VSS. Each block pin drops on metal2 to its track, and the core's ports are the columns
that run on to the bottom edge. The native pair is a common-centroid row with dummies, the mirrors are
interleaved with dummies, and the four Cm and four Cq units share one MIM array with Cq in the middle rows
and a ring of dummy strips. The core is 212.4 um by 128.8 um, 27,356 um2. ``make picture`` draws
``doc/layout.png`` from the GDS with ``layout/png.py``.
