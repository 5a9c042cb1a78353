Design review
=============

The plan was reviewed before design work by reading and hand or numpy arithmetic, and a second reading
of the plan added five cases. Each case that held is listed here with its severity, the fix taken and the
run or test that covers it. Figures come from ``signoff run signoff/renlo.toml`` on the schematic unless
the row names another run. A row that is not covered yet says so and stands in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Cm landed on the source of a common-gate device integrates on V1's 0.1 pF, and the Miller loop
       has right-half-plane pairs at every load.
     - serious
     - Cm lands on V1 directly.
     - loop bench, rows phase_margin and gain_margin at every load and corner; ``python3 -m renlo.nodal``
   * - 2
     - The pass device's Cgd cannot act as the inner Miller capacitor against 300 pF, and a fixed VG
       load leaves VG's pole under the Miller loop's crossover at 1 mA to 10 mA.
     - serious
     - VG's load is M10, a diode-connected 1:12.5 replica of the pass device, so VG's pole follows the load.
     - loop bench, phase_margin and gain_margin
   * - 3
     - The light-load pair sets the margin, worst at 50 uA and ff_hot.
     - serious
     - 50 uA at ff_hot is the sizing case. Stage 2 has a 15 uA source beside M10, the pass device is
       1000/0.5, and Cq with R_AZC adds a lead at light load.
     - phase_margin at 50 uA, ff_hot (49.4 degrees, the worst of all loads and corners)
   * - 4
     - The output probe and the model must see the same loop, and some loops miss the probe.
     - serious
     - The nodal model is broken at the loop bench's probe and uses the same Tian code. R_AZC's gate is
       filtered near 0.3 MHz. Stage 2 has no sensed boost, so no loop lies outside the probe.
     - ``python3 -m renlo.nodal`` against the loop bench at typical (``doc/nodal.rst``). The row
       model_agreement is pending until the model bench exists.
   * - 5
     - PSRR at 10 kHz falls under 35 dB at ss_cold when Cq on a VIN-following node is counted.
     - serious
     - Cm is 4.5 pF, and R_AZC opens above about 1 mA, so Cq does not load V1 at the row's load.
     - psrr_10k at every corner (36.4 dB at ss_cold, the worst corner)
   * - 6
     - Short native input devices turn drain asymmetry into offset and line error.
     - serious
     - M1 and M2 are 20/2, and M7 is sized so that V1 sits near the mirror diode's level at light load.
     - input_offset, vout_low and vout_high with 20 mismatch samples, low_supply
   * - 7
     - The start-up bench could not reach the overshoot it exists for. With the reference present early,
       the first cut's output followed the supply to 2.6 V.
     - serious
     - The bench runs both reference timings and prints the worse. Stage 2 holds V1 and VG at VIN until
       NB is up (power-on guard, ``doc/notes/startup-overshoot.rst``).
     - startup_peak, startup_time, regulates and regulates_tt; the planted fault no_startup
   * - 8
     - The load-step dip is set by how fast stage 2 pulls VG down in weak inversion.
     - serious
     - Stage 2 has no tail, so M7's current, and with it M9's pull-down, is not capped by a bias current
       and grows as V1 falls.
     - step_dip, step_peak, step_recover_up, step_recover_down
   * - 9
     - R_AZC at 10 mA sits near threshold and drifts with temperature.
     - moderate
     - A replica PMOS, MR, with the same body connection as R_AZC and its source at V1's light-load
       level, is fed I0 less the sensed current and drives R_AZC's gate.
     - loop bench prints razc_kohm at every load and corner
   * - 10
     - MQ's level limits where R_AZC can sit.
     - moderate
     - R_AZC sits at V1 with its body on its source. At ss_cold and 2.3 V it reads about 0.8 Mohm at
       50 uA, and the margin there does not rest on it.
     - loop bench at ss_cold; with and without Cq in ``doc/nodal.rst``
   * - 11
     - An open VSNS sends VOUT to VIN, and an open REF leaves the native gates floating.
     - moderate
     - A 10 kohm res_high_po link from VOUT to VSNS and a 25 nA pull-down on REF inside renlo.
     - project row vsns_open (VOUT at most 1.95 V at typical)
   * - 12
     - Nothing shows that the start-up turns off or flags the zero-current state.
     - minor
     - The startup bench prints ibias_ua and istart_ua, and every operating-point bench fails with an
       error below half the nominal bias current.
     - startup bench at every corner
   * - 13
     - The divider's mismatch line holds only for wide units.
     - minor
     - Nine units of 1.41 um by 172.5 um.
     - vout_low and vout_high with mismatch
   * - 14
     - The CI run count was low.
     - minor
     - The configuration makes 223 bench runs and one fault run; the whole sign-off takes about 2.5 minutes on 8 cores.
     - the CI log

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Outcome
     - Fix or reason for none
     - Covered by
   * - 1
     - A plain diode load leaves stage 2 a gain of 1 at 50 uA, too little Miller-loop gain for 45 degrees.
     - fixed
     - A 15 uA source beside M10 gives a stage-2 gain of about 4.7 at 50 uA. N is 12.5 rather than 7,
       with the pass device halved so that VG's pole stays where a 2000/0.5 device with N of 7 put it.
     - phase_margin at 50 uA, ff_hot
   * - 2
     - MQ at the stage-1 cascode source is outside the Miller loop, so Cq cannot damp the pair.
     - fixed
     - The suggested stage-2 cascode source was simulated and lost 8 degrees at 50 uA, so Cq and
       R_AZC run from V1 to VSS (``doc/notes/cq-placement.rst``). With Cq disconnected the margin at
       50 uA falls from 59.6 to 49.4 degrees at typical and from 49.4 to 38.3 degrees at ff_hot
       (``python3 -m renlo.nodal --no-cq``, which agrees with the loop bench within 0.2 degrees).
     - loop bench; ``python3 -m renlo.nodal --no-cq``
   * - 3
     - Subtracting the sensed current from a fixed one cannot set R_AZC over bias spread.
     - fixed
     - The copy (1:1 of M_SEN's current) uses up the 2 uA I0 by about 2 mA at typical and 3 mA at
       ff_hot, and a 0.1 uA floor is never subtracted. Above about 1 mA V1 falls below the replica's
       source, so R_AZC opens on purpose. Margins at 1 mA and 10 mA are above 75 degrees without it.
     - loop bench prints razc_kohm at every load and corner
   * - 4
     - No row holds the extracted core to its margin, load-step and PSRR limits.
     - not built yet
     - The drawn core's configuration must run the loop, step and psrr benches on the whole regulator
       with the extracted core at tt, ss_cold and ff_hot against the locked limits.
     - pending (renlo_core_analog)
   * - 5
     - Two signed figures have only an upper limit.
     - fixed for droop_pct; pm_error_deg not built yet
     - droop_pct is the magnitude of the change. pm_error_deg must be the magnitude of the model's
       error when the model bench is built.
     - ``tests/test_dropout_measure.py`` (unequal outputs in both orders); pending (model)
