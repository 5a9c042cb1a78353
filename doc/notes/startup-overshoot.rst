Start-up overshoot
==================

Symptom
-------
With the reference arriving as the supply passes 1.2 V on a 10 us ramp, the
startup bench read an overshoot of several hundred millivolts at typical,
worse at 50 uA, and as large at ff_hot. The output followed VIN up well past
its level before the loop took hold. The specification allows 150 mV.

Cause
-----
At power-up V1 sits near VSS, so the stage-2 input device M7 is fully on and
pulls VG down, and the pass device conducts before the bias block has
started. The bias then reached only part of its current by the end of the
ramp, and stage 1 could not lift V1 at the rate VIN rose.

Fixes, in order
---------------
1. A guard in stage 2 holds V1 and VG at VIN (MGU, MGV) while a detector
   node D is high. D is pulled up by PMOS devices gated by NB and pulled
   down by MGN on NB. This brought the peak at typical down to a few
   millivolts.
2. The first detector used a chain of two 0.42/20 devices. At ss_cold with
   a 3.6 V supply the chain out-pulled MGN in steady state, the guard stayed
   on, and the dcreg operating points were far from regulation. The chain is
   now four devices long and MGN is 2/4, which holds D low at every corner
   and supply, but it releases when the bias has reached only a small part of
   its current, and the overshoot came back.
3. The bias block was made faster: smaller gate area in the beta multiplier
   and a start-up injection that fades as the loop nears its final current.
   NB now reaches most of its current well before the end of the ramp. A
   0.1 pF MIM from VIN to D (CGU) lifts D with a fast ramp before the chain
   can, which brought the last failing case, 50 uA at ff_hot, under the
   limit.

The overshoot left after these fixes was the loop's tracking error while VIN
still rises: stage 1 must charge Cm through its tail current at the ramp
rate.

Soft release of the guard
-------------------------
With Cq raised from 2 pF to 4.5 pF the overshoot came back at tt with 50 uA
and a 10 us ramp, and three units of Cq were not much better. The guard let
go as soon as NB was up, part way up the supply ramp, and from then on stage 1
had to charge Cm and Cq at the ramp rate out of its tail. Its input error for
that current, times three, is the overshoot.

DB is now released slowly. MGP5, a weak 0.42/8 PMOS on PB, charges CDB (a
12 um by 12 um MIM to VSS) once D falls, so MGU and MGV let go of V1 and VG
some microseconds after NB is up, after the fastest ramp of the rows has
ended. With Cff in place the overshoot is at most 54.0 mV and the start-up
time at most 15.0 us against 150 mV and 50 us (rows ``startup_peak`` and
``startup_time``, run T in the README). Other ramps can be run with
``signoff sim signoff/renlo.toml startup --corner tt,ss_cold,ff_hot --at
iload=50u,10m --at tramp=3u,30u,100u``. A slower ramp
starts the loop early in the ramp, where the tracking error is small.
