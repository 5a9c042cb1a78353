Output jump on a fast supply step
=================================

Symptom
-------
The line-step bench (``bench/linestep.sp``) steps the supply from 2.3 V to
3.6 V and back through 0.5 ohm, holding 80 us after each edge, and prints the
largest deviation of the output from its settled level (``dev_mv``). On the
extracted core the committed design misses 150 mV with 5 us edges at 50 uA
and 1 mA. Each figure in the table is from
``signoff sim signoff/renlo.toml linestep --corner <corner> --at iload=<load> --at tedge=<edge>``.

=======  =======  ========  ========  ========
Corner   Edge     50 uA     1 mA      10 mA
=======  =======  ========  ========  ========
tt       5 us     161.7     111.0     72.8
ss_cold  5 us     342.7     196.9     83.2
ff_hot   5 us     136.4     73.6      63.6
tt       1 us     1274.5    1336.0    780.3
ss_cold  1 us     1524.8    1488.4    1012.3
ff_hot   1 us     889.0     1015.9    523.8
=======  =======  ========  ========  ========

Deviations are in mV. At ss_cold and 50 uA, the worst case, slower edges give
150.3 mV in 10 us, 142.3 mV in 10.5 us, 97.3 mV in 15 us and 73.1 mV in
20 us. The datasheet must therefore limit the supply slew rate to 0.12 V/us
(1.3 V in 10.5 us) for the committed design.

Cause
-----
V1 sits one PMOS Vsg under VIN and must follow every supply edge. If it lags,
M7 conducts harder, the 1:4 mirror pulls VG down and the pass device sources
more than the load takes. Stage 1 moves V1 with its tail alone (4.1 uA at
ss_cold), and on an edge it must recharge Cm, whose other plate stays at
VSNS, and Cq through R_AZC, whose other plate is on VSS.

The node waveforms at ss_cold, 50 uA and 5 us edges show the sequence. The
voltages are from the extracted core and the currents from the same case with
``--schematic``, which reads 321.7 mV. At 2.3 V R_AZC is open and CQ rests at
V1's level. During the rise GF lags VIN through its filter, R_AZC turns on
while CQ is 0.46 V below V1, and Cq draws up to 3.8 uA. M2 falls to 0.13 uA,
so stage 1 slews. M7 rises from 3.2 uA to 4.3 uA, the pass current reaches
128 uA and the output peaks at 2.14 V. The pass device cannot sink, so the
excess charge leaves only through the load at 50 uA / 300 pF, which makes
50 uA the worst load. On the falling edge stage 1 must pull the same charge
out of V1, and the output sits 150 mV to 180 mV low for the length of the
edge.

Cm alone still needs Cm dVIN/dt from stage 1, which costs 64 mV to 83 mV with
5 us edges (10 mA, where R_AZC is open at every corner). With 1 us edges this
current is 5.9 uA, more than the tail, so stage 1 slews on both edges whatever
Cq does.

Fix
---
The committed design is unchanged. Three changes were simulated from copies of
the leaf schematics, with every block netlisted from schematic (``--schematic``
and a configuration whose ``[library]`` schematic pattern points at the
copies' netlists):

- A1 moves the bottom plates of the four Cq units from VSS to VIN, so that CQ
  follows the supply and Cq draws nothing from stage 1 on an edge.
- A2 is A1 with 4.5 pF (four units of Cm's size) from the mirror node X to
  VSS. On an edge M3 charges this capacitor, and M4 copies that current into
  V1, so stage 1 no longer supplies Cm dVIN/dt through its input pair.
- A3 is A1 with 2.25 pF (two units) from X to VSS.

=============================================  ==========  ==========  ==========  ==========
Figure (schematic)                             Committed   A1          A2          A3
=============================================  ==========  ==========  ==========  ==========
Line step, 5 us edges, worst (mV)              321.7       76.9        49.6        49.1
Line step, 1 us edges, worst (mV)              1518.3      927.3       906.2       907.8
Phase margin, 50 uA, ss_cold / ff_hot (deg)    53.5/56.8   53.5/56.8   60.9/68.9   54.5/63.0
Phase margin, 10 mA, ss_cold / ff_hot (deg)    93.5/83.6   93.5/83.6   93.1/83.2   93.1/83.2
Phase margin, 50 uA, ss_cold_rc_low (deg)      48.3        48.3        55.6        49.1
PSRR at 10 kHz, 1 mA, worst corner (dB)        36.4        36.4        63.2        42.0
PSRR at 10 kHz, 1 mA, ff_hot_rc_high (dB)      34.1        34.4        63.3        40.1
PSRR at 10 kHz, 50 uA, worst corner (dB)       31.6        36.5        64.8        42.3
Start-up peak, 10 us ramp, worst (mV)          12.9        13.3        156.9       108.9
Load-step dip, worst (mV)                      99.4        99.2        119.9       113.6
Added MIM area (um2)                           0           0           2250        1125
=============================================  ==========  ==========  ==========  ==========

The line-step rows are the worst of tt, ss_cold and ff_hot at 50 uA, 1 mA and
10 mA, ss_cold in every column. The phase margins are from the loop bench and
the PSRR rows from the psrr bench at ``--at iload=50u,100u,1m,10m``. The
start-up row is the startup bench at ``--at tramp=10u --at iload=50u,10m``
(the 1 ms ramp was not run), ff_hot at 50 uA in every column, and the dip is
the step bench. The two crossings were run as extra corners of the same
configuration.

A1 removes Cq's share at no cost that these benches show, and it lifts PSRR at
50 uA, where R_AZC conducts, by 6 dB at tt and ff_hot. Its slew limit at
ss_cold is 0.33 V/us (1.3 V in 4 us gives 116 mV, in 3.5 us 150.6 mV). A3 also
takes about half of Cm's share and gains 6 dB of PSRR at 10 kHz, which clears
the ff_hot_rc_high crossing, at the price of 96 mV more start-up overshoot and
14 mV more load-step dip. Its slew limit at ss_cold is 0.43 V/us (122.5 mV in
3 us, 175.5 mV in 2.5 us). A2 cancels Cm's share fully, but its start-up peak
misses the 150 mV of ``startup_peak``. No attempt meets 150 mV with 1 us
edges, because the falling edge still asks stage 1 for more than its tail, and
at 10 mA a few millivolts of lag at VG take enough pass current away to pull
300 pF down by almost 1 V.

None of the attempts is adopted. The specification returns Cq from the Miller path
to a quiet ground, and every attempt puts it on the supply. A review of A1 also
found a case that the bench cannot show: after a start at 2.3 V, where R_AZC
is open, the Cq node sits about 0.65 V above V1, and a later supply step would
dump that charge into V1 (``doc/design_review.rst``). The row stays open in
``signoff/pending``, and the datasheet limits the supply slew to 0.12 V/us.

