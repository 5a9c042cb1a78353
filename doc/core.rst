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
BL    output     bleeder gate, to MBLM in the pass cell
V1    internal   stage 1's output, brought out for the benches
CQ    internal   Cq's top plate, brought out for the benches
====  =========  ==========================================================

Circuit
-------

Stage 1 is a native NMOS pair (M1 and M2, 20/2) on a 3.5 uA tail, loaded by a PMOS mirror (M3 and M4,
16/4). Cff, eight MIM units of Cm's size, returns the mirror node X to VSS. When the supply rises, Cff holds
X back, so M3 and M4 see the edge as gate drive and M4 supplies the charge that Cm and Cq need to follow
VIN. Its mirror pole also lowers the crossover at light load.

A falling supply leaves X above its level, and M3 starves. The falling-edge assist copies M3's current
(MSB) against a half-unit reference (MZ) and mirrors the shortfall up by 5 into MBX, MBV and MBT, which
pull X, V1 and the tail down. MZP's keep-alive holds the comparison node at MZD's threshold, so
the assist answers at once. In regulation the copy exceeds the reference, and MBX and MBV carry equal
standing currents that add no offset.

Stage 2 is supply-referred. A native follower (MNF, 40/1 on a 3 uA sink) moves V1 up by one native Vgs
above M7's gate, V1B. M7 (120/1) feeds a 1:4 NMOS mirror that pulls VG down against M10, a 70/0.5 diode
that copies the pass device at 1:14.3, and MFIX, a 74/4 source of about 14 uA at typical. The gain of
stage 2 at light load is (I10 + Ifix) / I10.

On a load step V1 must move as far as M7's gate needs to carry the new current, and Cm moves it only as the
output falls. M7 is therefore wide, so that its overdrive stays small at milliamp loads, and the follower's
3 uA keeps V1B's pole above the 10 mA crossover against M7's gate. The wide M3 and M4 keep M4 saturated at
ff_hot and light load, where V1 sits closest to VIN.

Cm (4.5 pF) runs from V1 to VSNS. Cq (4.5 pF) and R_AZC (5/1) run in series from V1 to VSS, which adds a
zero at 1/(R_AZC Cq) at light load. R_AZC's replica MR, the same size and body, is diode-connected on V1
itself and carries I_R: I0 (1.25 uA) less a copy of M_SEN's current, plus a floor of about 100 nA from MFL.
R_AZC's gate follows MR's through RF and CF, a 0.3 MHz filter whose capacitor returns to V1, so R_AZC holds
its state when V1 moves with the supply. MCPS returns MR's current to V1 from copies of the same mirrors
(MAM2, MFL2, MCPD). R_AZC grows with the load, and the floor keeps it below a few megohms at heavy load,
so Cq's node always has a DC path to V1. When V1 falls faster than Cq's node, R_AZC conducts in reverse.

The bleeder MBLM (80/2) sits in the pass cell on VOUT, the pin side of the loop probe. Its gate BL is the
diode MBLD, fed by a fiftieth of a unit (MIB) less a small copy of M_SEN's current (MSB2), so it carries
about 20 uA with no load and fades out as the load rises. It keeps the pass device's transconductance,
and with it the output pole, high enough for the no-load margin. MBLD runs at about 20 nA and MCBL, a
1.5 pF gate capacitor, holds BL, so the bleeder follows the load over tens of microseconds and never
answers VG at the loop's speed.

The power-on guard holds V1 and VG at VIN while NB is dead, so the pass device stays off. Once NB is up,
MGP5 charges CDB from PB and the guard lets go after the supply ramp has ended.

Operating points
----------------

Each figure is from the operating bench on the extracted core at the corner's own supply, in run T
(``signoff sim signoff/renlo.toml operating --corner <corner>`` reruns it).

==================================================  ============  ============  ============
Figure                                              tt            ss_cold       ff_hot
==================================================  ============  ============  ============
Least saturation margin, 50 uA, 1 mA, 10 mA (mV)    199           -38 (MFL)     124 (M4)
R_AZC at 50 uA (kohm)                               61            81            53
R_AZC at 1 mA (kohm)                                225           251           205
R_AZC at 10 mA (kohm)                               225           318           205
Stage-2 gain at 50 uA, (I10 + Ifix) / I10           3.87          1.97          5.94
Pass current over M_SEN's at 50 uA                  135           153           130
Pass current over M_SEN's at 10 mA                  773           772           721
Reference pull-down at the REF pin (nA)             48            30            72
==================================================  ============  ============  ============

The saturation margin is Vds - Vdsat of every device meant to be saturated in the core and the bias block.
The devices that leave saturation on purpose are listed with their reasons in ``renlo/operating.py``: the
power-on guard, the start-up devices, R_AZC, the falling-edge assist at its keep-alive, the lower half of the
PC stack sink, the sense mirror's output MSM at 1 mA and 10 mA, and MSB2 once the bleeder has faded. At
ss_cold and 10 mA MFL leaves saturation as well, which is not intended and stands in ``signoff/pending``
(``doc/notes/razc-control-headroom.rst``). At ss_cold the bleeder has not fully faded at 50 uA, so the pass
device carries more than the load and stage 2's gain there is lower.

Quiescent budget
----------------

Each block's share is the current of its devices with a terminal on VIN, at 50 uA, from the operating bench
above (run T). The divider's share is 1.8 V over its resistance at the corner (``doc/bias.rst``). The total is
from the iq bench, a settled start-up transient at 50 uA (``signoff sim signoff/renlo.toml iq --corner
<corner> --at vdd=2.3,3.6``, run T; 3.3 V is the corner's own supply at tt). The rest of the total is the
bleeder's current, where it has not faded at 50 uA, and the bleeder's control.

==============================================  ========  ========  ========
Share at 50 uA (uA)                             tt        ss_cold   ff_hot
==============================================  ========  ========  ========
Bias block                                      3.1       2.2       4.2
Stage 1                                         5.1       3.8       6.8
Stage 2 with its guard                          19.2      19.3      23.8
R_AZC control, sense and bleeder control        4.1       2.7       5.8
Divider                                         5.0       4.6       5.6
Iq bench at 2.3 V                               41.5      47.7      47.7
Iq bench at 3.3 V                               40.9
Iq bench at 3.6 V                               40.2      45.4      46.7
==============================================  ========  ========  ========

The worst case, 47.7 uA at ss_cold and at ff_hot with 2.3 V, leaves 2.3 uA under the 50 uA of the row
``quiescent_corners``.

Layout
------

The drawn core, its matching, its shielding and its current-density table are described in
``doc/layout.rst``.
