Supply ripple near the loop's crossover
=======================================

Symptom
-------
The supply rejection v(vout)/v(vin) of the psrr bench rises above 0 dB in a
band of about one decade at every corner and load, so that supply ripple
there is amplified. Swept from 10 kHz to 20 MHz on the extracted core
(run B), the band runs from 0.42 to 1.78 MHz at tt and 50 uA and from 1.19
to 5.02 MHz at 1 mA. The worst point is -3.62 dB at ff_hot, 50 uA and
1.06 MHz. The band does not lie above the loop's crossover. The crossover is
1.49 MHz at 50 uA and 6.95 MHz at 1 mA (tt, run D), so at 1 mA the band lies
wholly below it.

The 10 kHz figure is set by the same path. It reads 36.8 dB at tt and 1 mA,
which is the specification's row, and 31.1 dB at 50 uA.

Cause
-----
Stage 2's input device M7 has its source on VIN and its gate on V1. Cm ties
V1 to the regulated output, and while R_AZC conducts at light load, Cq ties
it to VSS. For M7's current to stay put, V1 must follow VIN, and the current
that moves Cm (and Cq) with the supply must come from stage 1. Stage 1
gives gm1 times a third of the output error, so the output ripple is about
3 ω C / gm1, with C equal to Cm (4.56 pF) at 1 mA and to Cm plus Cq at
50 uA. With gm1 at 66 uS this gives 37.7 dB and 31.7 dB at 10 kHz and tt,
within 1 dB of the transistors.

The estimate reaches 0 dB at 0.77 MHz (0.38 MHz with Cq), and the band
begins at 1.19 MHz (0.42 MHz). From there to about the crossover the loop can
no longer hold V1 on VIN, while the gain from M7's gate-source voltage
through stage 2 and MP into the 300 pF is still above unity. At the worst
point V1 lags VIN by 18 to 32 degrees and N8 carries 0.33 to 0.67 of the
supply ripple. At 50 uA stage 2's gain gm9/gm10 is 3.9 at tt, so VG swings
2.2 to 3.2 times the supply ripple and lags by 68 to 83 degrees, and MP
turns VG's difference from VIN into 1.3 to 1.5 times the ripple at the
output (1.15 times at 1 mA).

``python3 -m renlo.ripple`` splits the model's closed-loop response into one
term per element that joins VIN to another node. Each term is the current
that the element injects when VIN moves, times the closed loop's transfer
from where that current lands to the output, and the terms sum to the
response within 1e-6. The share is a term's projection on the total, so the
shares sum to 1 and a cancelling term reads negative. Terms are grouped by
device, with MP's gm and gds apart from its capacitances.

======== ===== ========= ========= ====== =========== ====== ====== ====== =======
Corner   Load  Frequency PSRR (dB) M7     MP gm/gds   M10    MFIX   MPB    M3/M4
======== ===== ========= ========= ====== =========== ====== ====== ====== =======
tt       50 uA 10 kHz    31.09     +1.002 +0.272      -0.263 -0.457 +0.456 -0.009
tt       50 uA 0.87 MHz  -2.77     +1.008 +0.276      -0.265 -0.427 +0.414 -0.012
tt       1 mA  10 kHz    36.79     +1.030 +0.873      -0.851 -0.101 +0.101 -0.050
tt       1 mA  2.4 MHz   -1.14     +0.997 +0.848      -0.825 -0.064 +0.051 -0.014
ff_hot   50 uA 10 kHz    32.20     +1.004 +0.193      -0.185 -0.498 +0.495 -0.010
ff_hot   50 uA 1.1 MHz   -4.03     +1.010 +0.198      -0.187 -0.452 +0.432 -0.012
ff_hot   1 mA  10 kHz    37.11     +1.105 +0.911      -0.887 -0.145 +0.144 -0.128
ff_hot   1 mA  2.7 MHz   -1.15     +0.998 +0.831      -0.806 -0.082 +0.065 -0.015
======== ===== ========= ========= ====== =========== ====== ====== ====== =======

M7 carries the whole ripple at 10 kHz and in the band. MP's own source
term is cancelled by M10, which pulls VG along with VIN, and MFIX's by MPB,
which does the same for its gate PB. MP's capacitances, MSEN, MI0 and the
wiring together stay under 0.011 of the total. These model figures come from
run A at the model's worst frequency of each case. The model agrees with the
transistors (run B) as follows, each cell giving the transistors' figure
first and the model's second.

======== ===== =================== =================== =================================
Corner   Load  10 kHz (dB)         1 MHz (dB)          Worst point (dB)
======== ===== =================== =================== =================================
tt       50 uA 31.10, 31.09        -2.29, -2.70        -2.42 at 0.84 MHz, -2.77 at 0.89 MHz
tt       1 mA  36.80, 36.79        0.44, 0.43          -1.17 at 2.38 MHz, -1.14 at 2.38 MHz
ff_hot   50 uA 32.22, 32.20        -3.61, -3.99        -3.62 at 1.06 MHz, -4.03 at 1.12 MHz
ff_hot   1 mA  37.12, 37.11        0.94, 0.92          -1.21 at 2.82 MHz, -1.15 at 2.67 MHz
======== ===== =================== =================== =================================

The model leaves out the bias block and stage 2's start-up guard and holds
their nets at AC ground. Its agreement with the transistors, within 0.02 dB
at 10 kHz and 0.41 dB at the worst point, bounds what those paths add.

Remedy
------
The remedy to try next is to draw Cm's ripple current from the supply
through stage 1's mirror, with a capacitor Cff from X, the M3 diode node, to
VSS. When VIN moves, Cff holds X back, so M3 and M4 see the ripple as
gate-source voltage and M4 drives s Cff v(vin) into V1. With Cff equal to Cm
this cancels Cm's term below the mirror pole gm3 / (2 π Cff), about
0.66 MHz with gm3 at 19 uS. Cff adds no current and no DC error. The trial
placed four Cq-sized cap_mim_m3_1 units (25 um by 22.5 um, 4.56 pF at tt)
from X to VSS in scratch copies of the benches on the extracted core (runs
C to F).

======================================= =============== ===============
Figure                                  As built        With Cff
======================================= =============== ===============
PSRR at 10 kHz, 1 mA, tt                36.80 dB        54.20 dB
PSRR at 10 kHz, 1 mA, ss_cold           35.92 dB        56.35 dB
PSRR at 10 kHz, 1 mA, ff_hot            37.12 dB        48.02 dB
PSRR at 10 kHz, 1 mA, ff_hot_rc_high    33.67 dB        49.87 dB
PSRR at 10 kHz, 50 uA, tt               31.10 dB        36.53 dB
PSRR at 1 MHz, 1 mA, tt                 0.45 dB         -0.92 dB
Worst PSRR, 50 uA and 1 mA, 3 corners   -3.62 dB        -3.59 dB
Phase margin at 50 uA, tt               62.24 deg       73.70 deg
Phase margin at 50 uA, ss_cold          53.09 deg       60.86 deg
Phase margin at 50 uA, ff_hot           55.13 deg       66.90 deg
Least phase margin at 1 and 10 mA       76.93 deg       78.67 deg
Gain margin at 50 uA, ff_hot            20.28 dB        20.30 dB
Step dip, ff_hot                        104.6 mV        125.8 mV
Step peak, ss_cold                      106.5 mV        112.3 mV
Start-up peak, worst of 12 cases        15.2 mV         145.3 mV
Start-up time, worst of 12 cases        11.9 us         13.0 us
======================================= =============== ===============

The phase margin rises because the mirror pole slows M1's half of the pair,
which lowers the crossover at 50 uA from 1.49 to 1.25 MHz. Step recovery is
unchanged within 0.9 us. The start-up peak is the cost that blocks the
change as it stands: with Cff it reads 145.3 mV at ff_hot, 50 uA and a
10 us ramp, against the specification's 150 mV, and at least 75 mV in every
case. The 1 MHz figure at 1 mA falls by 0.6 to 1.4 dB. The four units take
2,250 um2 of plate. The upper left of the present outline, above renlo_ota
and renlo_gain2, holds no device and looks large enough for them, so the
core need not grow past its 27,356 um2.

The band above 0 dB stays. Cff supplies Cm's current only below the mirror
pole, and the band is set by the loop's bandwidth against the 300 pF. By
the estimate above, the stretch row of 20 dB at 1 MHz would need gm1 / Cm
about ten times larger, which no change tried here approaches.

Before the change can land, you must still show:

- a start-up peak under the limit at the crossings, with the guard also
  covering X or with a smaller Cff (the mechanism of the peak was not
  analysed);
- the mismatch margin at ff_hot and the ss_cold_rc_low crossing, and the
  100 uA margin row;
- Cff drawn in the core, clean in DRC and LVS, and extracted;
- the cancellation at 50 uA where R_AZC conducts, since Cff matches Cm
  alone and leaves Cq's term (36.5 dB at tt).

Runs
----
Every run uses ``build/ripple/scratch.toml``, a copy of
``signoff/renlo.toml`` with the model bench, the scratch benches below and a
corner ff_hot_rc_high (ff, 3.6 V, 105 C, high passives). ``psrr_nodes`` is
``bench/psrr.sp`` with a sweep from 10 kHz to 20 MHz at 40 points per decade
that writes v(vin), v(vout), v(xdut.vg), v(xdut.xcore.v1),
v(xdut.xcore.xota_x) and v(xdut.xcore.xgain2_n8). The ``_cff`` benches add
the four units from xdut.xcore.xota_x to VSS to the psrr, loop, step and
startup benches. Every signoff command ends in ``-j 1 --samples 0``.

=== ======================================================================================== ===============================
Run Command                                                                                  Folders in build/ripple
=== ======================================================================================== ===============================
A   ``signoff sim build/ripple/scratch.toml model --corner C --out build/ripple/sim_C``,     sim_C, rank_C
    then ``python3 -m renlo.ripple build/ripple/sim_C/spec/model/C --out build/ripple/rank_C
    --freq 1e4,8.7e5,1.1e6,2.4e6,2.7e6 --rows 12``, for C of tt and ff_hot
B   ``signoff sim build/ripple/scratch.toml psrr_nodes --corner C --at iload=50u,1m          nodes_C
    --out build/ripple/nodes_C``, for C of tt, ss_cold and ff_hot (ff_hot_rc_high at
    1 mA only), with the model's side from the scratch script
    ``build/ripple/explore/compare.py``
C   as B with ``psrr_cff``                                                                   cff_C
D   ``loop`` and ``loop_cff`` with ``--at iload=50u,1m,10m``, for C of tt, ss_cold and       loop_C, loopcff_C
    ff_hot
E   ``step`` and ``step_cff``, for C of tt, ss_cold and ff_hot                               step_C, stepcff_C
F   ``startup`` and ``startup_cff`` with ``--at tramp=10u,1m --at iload=50u,10m``, for C     startup_all_C, startupcff_all_C
    of tt, ss_cold and ff_hot
=== ======================================================================================== ===============================
