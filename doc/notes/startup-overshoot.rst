Start-up overshoot
==================

Symptom
-------
With the reference arriving as the supply passes 1.2 V on a 10 us ramp, the
startup bench read an overshoot of 790 mV at typical and 1 mA, 1242 mV at
50 uA, and 767 mV at ff_hot. The output followed VIN up to about 2.6 V
before the loop took hold. The specification allows 150 mV.

Cause
-----
At power-up V1 sits near VSS, so the stage-2 input device M7 is fully on and
pulls VG down, and the pass device conducts before the bias block has
started. The bias then reached only 40 % of its current by the end of the
ramp, and stage 1 could not lift V1 at the rate VIN rose.

Fixes, in order
---------------
1. A guard in stage 2 holds V1 and VG at VIN (MGU, MGV) while a detector
   node D is high. D is pulled up by PMOS devices gated by NB and pulled
   down by MGN on NB. This brought the peak under 10 mV at typical.
2. The first detector used a chain of two 0.42/20 devices. At ss_cold with
   a 3.6 V supply the chain out-pulled MGN in steady state, the guard stayed
   on, and the dcreg operating points sat at -63 V. The chain is now four
   devices long and MGN is 2/4, which holds D low at every corner and supply,
   but it releases at about 30 % of the bias current, and the overshoot came
   back (650 mV at typical).
3. The bias block was made faster: smaller gate area in the beta multiplier
   and a start-up injection that fades as the loop nears its final current.
   NB now reaches 90 % of its current before VIN passes 2.0 V. A 0.1 pF MIM
   from VIN to D (CGU) lifts D with a fast ramp before the chain can, which
   took the last case, 50 uA at ff_hot, from 229 mV to 113 mV.

The remaining overshoot, about 100 mV at typical on the 10 us ramp, is the
loop's tracking error while VIN still rises: stage 1 must charge Cm through
its tail current at the ramp rate. Figures are those of the startup bench in
the sign-off run named in the README.

Soft release of the guard
-------------------------
With Cq raised from 2 pF to 4.5 pF the overshoot came back: 187 mV at tt
with 50 uA and a 10 us ramp, and 159 mV with three units. The guard let go
as soon as NB was up, part way up the supply ramp, and from then on stage 1
had to charge Cm and Cq at the ramp rate out of its 5 uA tail. Its input
error for that current, times three, is the overshoot.

DB is now released slowly. MGP5, a weak 0.42/8 PMOS on PB, charges CDB (a
12 um by 12 um MIM to VSS) once D falls, so MGU and MGV let go of V1
and VG 10 to 13 us after NB is up (VIN - DB under 1 V at tt, ss_cold and
ff_hot, from the startup deck with a 10 us ramp), after the fastest ramp of the rows has
ended. In the sign-off run the overshoot is then at most 15 mV and the
start-up time at most 11.9 us (limit 50 us); at the crossings they are at
most 19.5 mV and 17.3 us, and ramps of 3 us, 30 us and 100 us give at most
74 mV and 20.4 us.
A slower ramp starts the loop early in the ramp, where the tracking error is
small.
