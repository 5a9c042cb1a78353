Bias and feedback divider
=========================

Two leaf cells sit beside the core. ``renlo_bias`` gives the core its NMOS sink gate NB and its PMOS cascode gate PC, and ``renlo_divider`` returns a third of the sensed output to the feedback input. Both are xschem schematics in ``xschem/``.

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
PC    output     gate of the PMOS cascodes under the core's W/L = 8/4 mirrors
====  =========  ===========================================================

Circuit
~~~~~~~

The core of the cell is a beta multiplier whose NMOS pair works in weak inversion. MB1 is a diode, and eight copies of it, MB2A to MB2H, share its gate with RB1 and RB2 in their sources, so the loop settles where the resistor drop equals n UT ln 8. The reference current is therefore PTAT divided by a poly resistance. Over the corners it moves from 0.73 to 1.35 times its typical value, because the resistor's rise at ss_cold partly offsets the fall of UT. A constant-gm loop would move roughly from 0.6 to 1.7 times by the square law.

MP1 and MP2 mirror the current, and MP3A and MP3B send twice its value into MNB. MNB is the reference device itself (W/L = 2/4 at 1 uA), so any L = 4 sink on NB carries W/2 uA.

PC comes from a PMOS stack on VIN. RO1 to RO8 drop a PTAT voltage of about 0.67 V, and MPC, a copy of the core's 8/2 cascode at a third of its current density, sits below them as a diode. Two reference devices in series, MNPC1 and MNPC2, sink the stack current from NB. A core cascode on PC then holds its mirror's drain about one RO drop below VIN. That drop grows from ss_cold to ff_hot as the mirror's saturation voltage does, so the margin stays inside its window over corners and supply. The same line cascodes MP1, MP2, MP3A and MP3B, which brings the line sensitivity of the bias to about 1 % from 2.3 V to 3.6 V. Their cascodes are wide enough that their Vsg stays below MPC's at any current, so the loop has no starved state.

The start-up senses NB. While NB is low, four long PMOS devices in series (MSP1 to MSP4) lift START, and MSU and MSUC pull PGATE and PC down so that current flows through the mirrors and cascodes. Once NB is up, MSN holds START under 0.1 V and both pull-downs carry a few pA or less. The pull-up then draws 0.14 uA at 3.3 V, which is included in the quiescent current below.

Sizes
~~~~~

==================  ====  ============  ===========================================
Devices             Type  W/L (um)      Reason
==================  ====  ============  ===========================================
MB1                 nfet  20/4          weak inversion at 0.5 uA
MB2A to MB2H        nfet  8 x 20/4      K = 8 from repeated copies
RB1, RB2            poly  2 x 0.35/80   161 kohm, sets 0.49 uA
MP1, MP2            pfet  4/8           mirror at 0.5 uA
MC1, MC2            pfet  20/4          cascodes on PC, clear of the L = 2 bins
MP3A, MP3B          pfet  2 x 4/8       twice the reference current into MNB
MC3A, MC3B          pfet  2 x 20/4      cascodes on PC
MNB                 nfet  2/4           the reference device, makes NB
RO1 to RO8          poly  8 x 0.35/189  1.51 Mohm, the PTAT offset of PC
MPC                 pfet  4.8/2         copy of the core cascode
MNPC1, MNPC2        nfet  2 x 2/4       stack sink of 0.44 uA on NB
MSP1 to MSP4        pfet  4 x 0.42/20   weak pull-up of START
MSN                 nfet  1/4           holds START low once NB is up
MSU, MSUC           nfet  0.42/4        pull PGATE and PC down at start-up
==================  ====  ============  ===========================================

RB and RO share one width, so their ratio, and with it the PC offset, tracks the bias over the corners.

Results
~~~~~~~

Each figure below is the end value of ``bench/block_bias.sp`` at the corner named, with a 10 us ramp. The deck loads NB with a reference device, a 2x unit sink and a 2.5 uA sink under a cascoded PMOS diode (8/4 mirror, 8/2 cascode on PC), as the core will. A 1 ms ramp gives the same end values. ss_cold uses the ss devices with high resistors and capacitors at 2.3 V and -40 C, and ff_hot the ff devices with low resistors and capacitors at 3.6 V and 105 C.

=====================================  ========  ========  ========
Figure (bench/block_bias.sp)           tt        ss_cold   ff_hot
=====================================  ========  ========  ========
ibias_ua, reference branch (MB1)       0.492     0.358     0.665
inb_ua, W/L = 2/4 on NB                0.985     0.716     1.333
inb_ua against tt                      1.00      0.73      1.35
v_pc_margin (V), mirror past its edge  0.327     0.233     0.413
v_cascode_margin (V)                   0.532     0.826     0.221
istart_ua, MSU at the end              2.0e-9    5.4e-14   1.5e-6
iq_ua, the block alone                 2.55      1.74      3.48
ton_us, 10 us ramp                     11.2      25.3      8.6
ton_us, 1 ms ramp                      537       889       359
=====================================  ========  ========  ========

The margins are VIN less the mirror's drain less the mirror's saturation voltage (the model's vdsat), and likewise for the cascode. ton_us is the time from the start of the ramp to 90 % of the final reference current. Without MSU and MSUC the bias stays at zero and the bench prints an error line.

The next table repeats the same deck at each corner's process and temperature with the supply set to 2.3 V, 3.3 V and 3.6 V.

=======  =======  ========  ===============  ========
Corner   VIN (V)  inb_ua    v_pc_margin (V)  ibias_ua
=======  =======  ========  ===============  ========
tt       2.3      0.978     0.313            0.489
tt       3.3      0.985     0.327            0.492
tt       3.6      0.987     0.329            0.493
ss_cold  2.3      0.716     0.233            0.358
ss_cold  3.3      0.722     0.242            0.361
ss_cold  3.6      0.723     0.244            0.362
ff_hot   2.3      1.323     0.384            0.660
ff_hot   3.3      1.331     0.410            0.664
ff_hot   3.6      1.333     0.413            0.665
=======  =======  ========  ===============  ========

A mismatch run of the same circuit at tt_mm and 3.3 V, seeds 1 to 20, gives a sigma of 5.4 % in the reference current, 8 % in the current of the 2/4 device on NB and 34 mV in v_pc_margin. At three sigma the PC margin leaves its 0.2 V to 0.45 V window. Nearly all of that spread comes from the drop across RO1 to RO8, which carries the mismatch of the reference current and of the stack sink. The mirror and the cascode both stay saturated there.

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

In the kit's models the pfet_g5v0d10v5 bins at L = 2 with W of 2 um or more carry a large impact-ionisation current. At ff_hot it adds 1.8 % to the drain current of an 8/2 device at a 1.5 V drop, and 5 % at 2 V, drawn from the well. The cascodes of this cell therefore use L = 4. MPC keeps L = 2 to match the core's cascode, and its drop is only its own Vsg.

PC assumes that the core's cascodes have their bodies at VIN, as MPC has. A cascode with its body at its source needs less Vsg, which widens the mirror's margin.
