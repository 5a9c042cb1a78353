Supply ripple near the loop's crossover
=======================================

Symptom
-------
The supply rejection v(vout)/v(vin) of the psrr bench rises above 0 dB in a
band of about one decade at every corner and load, so that supply ripple
there is amplified. The bench writes the rejection curve from 10 Hz to
100 MHz at 20 points per decade to ``psrr.raw`` (run B below). On the
extracted core the band runs from about 0.45 to 1.8 MHz at tt and 50 uA and
from about 1.3 to 5 MHz at 1 mA. The deepest point is -3.6 dB at ff_hot,
50 uA and 1 MHz. The band does not lie above the loop's crossover. The
crossover is 1.49 MHz at 50 uA and 6.95 MHz at 1 mA (tt, run C), so at 1 mA
the band lies wholly below it.

The 10 kHz figure is set by the same path. It reads 36.8 dB at tt and 1 mA,
which is the specification's row, and 31.1 dB at 50 uA (run B).

Cause
-----
Stage 2's input device M7 has its source on VIN and its gate on V1. Cm ties
V1 to the regulated output, and while R_AZC conducts at light load, Cq ties
it to VSS. For M7's current to stay put, V1 must follow VIN, and the current
that moves Cm (and Cq) with the supply must come from stage 1. Stage 1
gives gm1 times a third of the output error, so the output ripple is about
3 ω C / gm1, with C equal to Cm at 1 mA and to Cm plus Cq at 50 uA. With
gm1 from the operating point, this estimate comes close to the psrr bench at
10 kHz and tt.

The estimate reaches 0 dB somewhat below the start of the band, at both
loads. From there to about the crossover the loop can no longer hold V1 on
VIN, while the gain from M7's gate-source voltage through stage 2 and MP into
the 300 pF is still above unity. Node probes in a scratch copy of the psrr
bench, which was not kept, showed that at the deepest point V1 lags VIN and
N8 carries part of the supply ripple. At 50 uA stage 2's gain is about 4 at
tt (``stage2_gain_50u`` of
``signoff sim signoff/renlo.toml operating --corner tt``), so VG swings
several times the supply ripple with a large lag, and MP turns VG's
difference from VIN into more than the ripple at the output.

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
wiring together stay at or under 0.011 of the total. These model figures come
from run A at the model's worst frequency of each case. The model agrees with
the transistors (run B) as follows, each cell giving the transistors' figure
first and the model's second (run A with ``--freq 1e4,1e6``).

======== ===== =================== ===================
Corner   Load  10 kHz (dB)         1 MHz (dB)
======== ===== =================== ===================
tt       50 uA 31.10, 31.09        -2.29, -2.70
tt       1 mA  36.80, 36.79        0.45, 0.43
ff_hot   50 uA 32.22, 32.20        -3.61, -3.99
ff_hot   1 mA  37.12, 37.11        0.95, 0.93
======== ===== =================== ===================

The model leaves out the bias block and stage 2's start-up guard and holds
their nets at AC ground. Its agreement with the transistors, within 0.02 dB
at 10 kHz and 0.41 dB at 1 MHz, bounds what those paths add.

Remedy
------
The remedy to try next is to draw Cm's ripple current from the supply
through stage 1's mirror, with a capacitor Cff from X, the M3 diode node, to
VSS. When VIN moves, Cff holds X back, so M3 and M4 see the ripple as
gate-source voltage and M4 drives s Cff v(vin) into V1. With Cff equal to Cm
this cancels Cm's term below the mirror pole gm3 / (2 π Cff). Cff adds no
current and no DC error. The trial placed four cap_mim_m3_1 units of Cq's
size (25 um by 22.5 um) from X to VSS in scratch copies of the psrr, loop,
step and startup benches on the extracted core. The copies were not kept, so
the outcome is given in words.

With Cff, PSRR at 10 kHz and 1 mA rose by more than 10 dB at every sign-off
corner and at the ff_hot_rc_high crossing, which then met the row. At 50 uA,
where Cq's term remains, it rose by only a few decibels. The phase margin at
50 uA rose at every corner, because the mirror pole slows M1's half of the
pair and lowers the crossover. The margins at 1 mA and 10 mA and the gain
margin barely moved, and step recovery changed little. The step dip and peak
grew somewhat. The 1 MHz figure at 1 mA fell slightly, and the deepest point
of the band did not move. The start-up peak is the cost that blocks the
change as it stands. With Cff it came close to the specification's 150 mV at
ff_hot, 50 uA and a 10 us ramp, and it was far above the present figure in every
case. The four units take 2,250 um2 of plate. The upper left of the present
outline, above renlo_ota and renlo_gain2, held no device and looked large
enough for them. Cff was later adopted with eight units, drawn over the OTA,
to fix the supply edges (``line-step.rst``); PSRR at 10 kHz and 1 mA is now at
least 40.0 dB (row ``psrr_10k``, run T).

The band above 0 dB stays. Cff supplies Cm's current only below the mirror
pole, and the band is set by the loop's bandwidth against the 300 pF. Since
``psrr_1meg`` reads near 0 dB, the estimate above asks for gm1 / Cm ten times
larger to reach the stretch row's 20 dB, which no change tried here
approaches.

Before the change can land, you must still show:

- a start-up peak under the limit at the crossings, with the guard also
  covering X or with a smaller Cff (the mechanism of the peak was not
  analysed);
- the mismatch margin at ff_hot and the ss_cold_rc_low crossing, and the
  100 uA margin row;
- Cff drawn in the core, clean in DRC and LVS, and extracted;
- the cancellation at 50 uA where R_AZC conducts, since Cff matches Cm
  alone and leaves Cq's term.

Runs
----
Every run uses ``signoff/renlo.toml`` on the extracted core, with C the
corner.

=== ========================================================================================
Run Command
=== ========================================================================================
A   ``signoff sim signoff/renlo.toml model --corner C --out build/ripple/sim_C``, then
    ``python3 -m renlo.ripple build/ripple/sim_C/spec/model/C --out build/ripple/rank_C
    --freq 1e4,8.7e5,1.1e6,2.4e6,2.7e6 --rows 12``, for C of tt and ff_hot
B   ``signoff sim signoff/renlo.toml psrr --corner tt,ss_cold,ff_hot --at iload=50u,1m``
    (figures ``psrr_10k_db`` and ``psrr_1meg_db``, curve ``psrr.raw``)
C   ``signoff sim signoff/renlo.toml loop --corner tt --at iload=50u,1m`` (figure ``ugf_hz``)
=== ========================================================================================
