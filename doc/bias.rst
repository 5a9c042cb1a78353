Bias and feedback divider
=========================

Two leaf cells sit beside the core. ``renlo_bias`` gives the core its NMOS sink gate NB, and ``renlo_divider`` returns a third of the sensed output to the feedback input. Both are xschem schematics in ``xschem/``.

Bias
----

Ports
~~~~~

====  =========  ===========================================================
Port  Direction  Use
====  =========  ===========================================================
VIN   supply     2.3 V to 3.6 V
VSS   ground     quiet ground
NB    output     gate of L = 4 NMOS sinks, which carry W/2 uA each
PC    output     gate of the block's own PMOS cascodes; it no longer reaches the core
====  =========  ===========================================================

Circuit
~~~~~~~

The core of the cell is a beta multiplier whose NMOS pair works in weak inversion. MB1 is a diode, and eight copies of it, MB2A to MB2H, share its gate NGATE with RB1 and RB2 in their sources, so the loop settles where the resistor drop equals n UT ln 8. The reference current is therefore PTAT divided by a poly resistance. Over the corners it moves from 0.73 to 1.36 times its typical value, because the resistor's rise at ss_cold partly offsets the fall of UT. A constant-gm loop would move roughly from 0.6 to 1.7 times by the square law. The NMOS devices are 10/2, which keeps the W/L of 5 at a quarter of the gate area of 20/4, so that NGATE charges four times faster during start-up.

MP1 and MP2 mirror the current, and MP3A and MP3B send twice its value into MNB. MNB is the reference device itself (W/L = 2/4 at 1 uA), so any L = 4 sink on NB carries W/2 uA.

PC comes from a PMOS stack on VIN. RO1 to RO6 drop a PTAT voltage of about 0.52 V, and MPC, an 8/4 cascode copy at a third of its current density, sits below them as a diode. Two reference devices in series, MNPC1 and MNPC2, sink the stack current from NB, and MNPC2, the lower one, works in triode under MNPC1. PC cascodes MP1, MP2, MP3A and MP3B through the 8/4 devices MC1, MC2, MC3A and MC3B, which brings the line sensitivity of the bias to about 1 % from 2.3 V to 3.6 V. The string was eight units long while PC also fed the core's stage-1 cascodes. With those gone, six units keep the diode-side cascode MC2 and the stack sink MNPC1 over 100 mV from triode at ff_hot and at ff, 105 C and 2.3 V (``doc/notes/pc-offset.rst``).

At low current the RO drop is small and PC leaves these mirrors little headroom, so the loop can stall in a starved state. The start-up therefore does two things. It injects current into NGATE, and it holds PC at VSS until the loop carries a good part of its final current.

START is pulled up by MSP1 to MSP8, eight long PMOS devices in series with their gates on VSS, and by CSU, a MIM capacitor of about 0.1 pF from VIN. The chain sets START on slow ramps but is too slow for a 10 us ramp, and the capacitor covers the fast ones. MSN, a copy of MB1 on NGATE, pulls START down once the core carries more than the pull-up. While START is high, MSU draws current through the PMOS diode MSD, and MSM returns a quarter of it into NGATE. The injection lifts the core itself, and since MSN sees the injected current too, the start-up only tops the core up to its threshold. NB therefore never runs far past its final value. MSUC holds PC at VSS while START is high. It is 2/1 so that a START that is only partly down still holds PC, because PC released early starves the mirrors and the loop then overshoots once the supply gives it headroom.

Once the bias is up, START sits under 0.05 V at every corner and supply. MSU and MSUC then carry less than 0.1 nA, and MSM's gate follows VIN. The pull-up chain draws 0.19 uA at 3.3 V through MSN, which is included in the quiescent current below.

Leaving out MSU and MSUC leaves no start-up. The block then stays in its zero state, and the regulator does not start at tt with a 10 us ramp and 1 mA. MSU is needed as well as MSUC, because with PC held down alone the NB unit current reaches 90 % only 11 us after VIN passes 2.0 V at tt, and never at ss_cold.

Sizes
~~~~~

==================  ====  ============  ===========================================
Devices             Type  W/L (um)      Reason
==================  ====  ============  ===========================================
MB1                 nfet  10/2          weak inversion at 0.5 uA, small NGATE load
MB2A to MB2H        nfet  8 x 10/2      K = 8 from repeated copies
RB1, RB2            poly  2 x 0.35/80   161 kohm, sets 0.49 uA
MP1, MP2            pfet  4/8           mirror at 0.5 uA
MC1, MC2            pfet  8/4           cascodes on PC, clear of the L = 2 bins
MP3A, MP3B          pfet  2 x 4/8       twice the reference current into MNB
MC3A, MC3B          pfet  2 x 8/4       cascodes on PC
MNB                 nfet  2/4           the reference device, makes NB
RO1 to RO6          poly  6 x 0.35/196  1.18 Mohm, the PTAT offset of PC
MPC                 pfet  4.8/4         copy of an 8/4 cascode
MNPC1, MNPC2        nfet  2 x 2/4       stack sink of 0.44 uA on NB
MSP1 to MSP8        pfet  8 x 0.42/20   weak pull-up of START
CSU                 MIM   7 x 7         couples START to VIN on fast ramps
MSN                 nfet  10/2          copy of MB1, pulls START down
MSU                 nfet  0.42/8        start-up current while START is high
MSD, MSM            pfet  2/4, 0.5/4    return a quarter of it into NGATE
MSUC                nfet  2/1           holds PC at VSS while START is high
==================  ====  ============  ===========================================

RB and RO share one width, so their ratio, and with it the PC offset, tracks the bias over the corners.

Results
~~~~~~~

Each figure below is from ``bench/block_bias.sp``, the sign-off's ``bias`` bench (``signoff sim
signoff/renlo.toml bias --corner <corner>``), at the corner named, with a 10 us ramp unless the row says
otherwise. The deck loads NB with a reference device, a 2x unit sink and a 2.5 uA sink, as the core does.
The saturation margins of the block's own mirrors and cascodes are held by the operating bench and its row
``saturation`` in the whole regulator.

=====================================  ========  ========  ========
Figure (bench/block_bias.sp)           tt        ss_cold   ff_hot
=====================================  ========  ========  ========
ibias_ua, reference branch (MB1)       0.489     0.355     0.664
inb_ua, W/L = 2/4 on NB                0.980     0.711     1.330
inb_ua against tt                      1.00      0.73      1.36
istart_ua, MSU at the end              1.6e-10   8.7e-15   1.2e-7
istartc_ua, MSUC at the end            4.5e-7    4.0e-10   5.1e-5
iq_ua, the block alone                 2.59      1.80      3.48
ton_us, 10 us ramp                     -0.15     -0.11     -0.57
overshoot_pct, 10 us ramp              5.6       6.1       4.3
ton_us, 1 ms ramp                      -189      -241      -192
overshoot_pct, 1 ms ramp               0.06      0.06      0.04
=====================================  ========  ========  ========

ton_us is the time from VIN passing 2.0 V to the last rise of the NB unit current through 90 % of its end
value, so a negative figure means that the bias is up before VIN reaches 2.0 V. overshoot_pct is the peak
of the NB unit current over the whole run against its end value. Without MSU and MSUC the bias stays at zero
and the bench stops with an error.

Divider
-------

Ports
~~~~~

====  =========  ===================================
Port  Direction  Use
====  =========  ===================================
VSNS  input      sensed output
FB    output     VSNS / 3, to the feedback input
VSS   ground     quiet ground and the resistor bodies
====  =========  ===================================

Circuit
~~~~~~~

R1 to R9 are equal res_high_po units 1.41 um wide and 172.5 um long, six above FB and three below, so the ratio depends on neither the sheet resistance nor the temperature. The kit models the resistor as a 325 ohm/sq body and a contact head of about 220 ohm. An operating point of one unit at tt gives 40.01 kohm, and the string draws 5.0 uA at 1.8 V. The 1.41 um width keeps the three-sigma ratio error near 0.2 %, where 0.35 um units would give about 0.8 %. Dummies at both ends are drawn in the layout only.

Results
~~~~~~~

=======================================  =========  =========  =========
Figure (operating point, VSNS = 1.8 V)   tt         ss_cold    ff_hot
=======================================  =========  =========  =========
FB / VSNS                                0.333333   0.333333   0.333333
Total resistance (kohm)                  360.1      395.2      323.8
Current (uA)                             5.00       4.55       5.56
=======================================  =========  =========  =========

A sweep of temperature from -40 C to 105 C at tt leaves the ratio unchanged to six digits, while the total resistance rises by 513 ppm/K. A mismatch run at tt_mm with seeds 1 to 20 gives a three-sigma ratio error of 0.27 %, or 4.8 mV at a 1.8 V output. Over 300 seeds the same run gives 0.21 %, or 3.7 mV.

Notes
-----

The bench integrates with Gear's method. With the trapezoidal rule the supply current at ss_cold rings by about 0.3 uA long after the node voltages settle, which would falsify iq_ua.

The bench takes its supply, its ramp time and its temperature from the run's header, like the project's other benches, and holds no values of its own for them.

In the kit's models the pfet_g5v0d10v5 bins at L = 2 with W of 2 um or more carry a large impact-ionisation current. At ff_hot it adds 1.8 % to the drain current of an 8/2 device at a 1.5 V drop, and 5 % at 2 V, drawn from the well. The PMOS devices of this cell therefore use L = 4 or more, and MPC matches the 8/4 cascodes.

MPC and the block's cascodes all have their bodies at VIN, so MPC's Vsg matches theirs.
