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
     - loop bench, rows phase_margin and gain_margin at every load and corner; the model bench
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
     - the model bench against the loop bench, row model_agreement (``doc/model.rst``)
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
     - loop bench at ss_cold; with and without Cq in ``doc/model.rst``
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
       (``python3 -m renlo.nodal --no-cq``, the nodal command of that tree, which agrees with the loop bench within 0.2 degrees).
     - loop bench; the model bench's ``pm_50u_without_cq_deg``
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

Review of the schematic core before layout
------------------------------------------

A review of the schematic regulator read its netlists and operating points and ran the benches at more
loads, corners and crossings than the sign-off rows ask for. Its cases were rerun before any change. Each
row names the run that shows the fix, on the schematic unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The stage-1 output cascode M4C is in triode at ff_hot and 50 uA (Vds - Vdsat of -244 mV at 3.6 V and
       -164 mV at ff, 105 C and 2.3 V), because V1 sits a PMOS Vsg under VIN.
     - serious
     - The stage-1 cascodes were removed (``doc/notes/stage1-cascode.rst``). Every saturated device of the
       core and the bias block keeps at least 100 mV; start-up, guard, triode and comparator devices are
       listed as exceptions in ``renlo/operating.py``.
     - operating bench and row ``saturation`` (at least 100 mV) at tt, ss_cold and ff_hot, 50 uA and 10 mA;
       the same bench at the crossings (``doc/crossings.rst``)
   * - 2
     - R_AZC's control collapses at ss_cold and 2.3 V: GR and GF at 18 mV, MAM and MFL in triode, R_AZC
       750 kohm, set by V1 rather than by the replica.
     - serious
     - R_AZC stays on V1 and is open at ss and low supply, where V1 is too low for it. A clamp (MCLP, MCLD,
       MCL) holds GR at or above 0.35 V to 0.45 V, so MAM and MFL stay saturated. The margin there does not
       rest on R_AZC: 53.0 degrees at ss_cold and 50 uA with and without Cq on the extracted core. Where it
       does rest on it, R_AZC reads 46 to 88 kohm at 50 uA (``doc/notes/razc-control-headroom.rst``).
     - rows ``razc_window`` (30 to 90 kohm at tt and ff_hot) and ``saturation``;
       the model bench's ``pm_50u_without_cq_deg`` at ss_cold
   * - 3
     - M_SEN is not a 1:1000 copy: 1:130 at 50 uA to 1:775 at 10 mA, with 0.85 V more drop than the pass
       device, and I0 is used up between 0.5 mA and 1 mA.
     - moderate
     - Kept and documented as it is, since the copy need only rise with the load and open R_AZC below 1 mA
       (``doc/notes/sense-ratio.rst``, schematic comment).
     - operating bench figures ``sense_ratio_50u`` and ``sense_ratio_10m``
   * - 4
     - Quiescent current over 50 uA away from typical: 51.0 uA at ff_hot, 52.5 uA at ff, 105 C and 2.3 V.
     - serious
     - MFIX went from 120/4 to 80/4 and Cq from 2 pF to 4.5 pF, which restores the light-load margin. The
       budget for each corner is in ``doc/core.rst``. NB's spread over corners was kept.
     - row ``quiescent_corners`` (iq bench at 2.3 V and 3.6 V, every corner, at most 50 uA); psrr at ss_cold
       and the loop at ff_hot and 50 uA with 20 samples in the sign-off run
   * - 5
     - The PC generator nears collapse at ff, 105 C and 2.3 V (MNPC1 5 to 8 mV from triode), and the bias
       cascode MC2 has 78 mV at ff_hot.
     - moderate
     - The PC string is six units rather than eight (``doc/notes/pc-offset.rst``). MNPC2 is the lower half
       of a stacked sink and works in triode by design.
     - row ``saturation``; operating bench at the crossings
   * - 6
     - The margin at ff_hot and 50 uA is 49.4 degrees nominal, and mean - 3 sigma of 20 samples 45.2 degrees,
       with nothing left for extraction.
     - serious
     - Cq of 4.5 pF gives 56.3 degrees nominal on the schematic. With the later I0 and R_AZC sizes the
       extracted core gives 55.1 degrees, and mean - 3 sigma of 20 samples is 50.7 degrees.
     - row ``phase_margin_mismatch`` (20 fixed-seed samples, mean - 3 sigma, at least 45 degrees at ff_hot,
       the sizing case)
   * - 7
     - The step bench misses the output's rebound after the load is released (1.7437 V at ss_cold).
     - moderate
     - ``dip_mv`` and ``peak_mv`` are the largest deviations of each sign in either window
       (``doc/notes/step-measurement.rst``).
     - ``tests/test_step_measure.py`` (unequal deviations in both orders, and a rebound)
   * - 8
     - ``bench/psrr.sp`` prints "Error" on a dead bias and goes on.
     - minor
     - Every bias check in the benches ends the run with a non-zero exit (``doc/notes/bench-checks.rst``).
     - a deliberately broken copy of the psrr bench failed its run in ``signoff sim``
   * - 9
     - Documents claim a stage-2 gain of about 4.7, a reference pull-down of about 25 nA and a 1:1000 sense
       copy, and several devices have no written reason for their size.
     - minor
     - Restated from the operating bench: stage-2 gain 4.0 at tt, 2.1 at ss_cold and 5.9 at ff_hot with
       MFIX at 80/4; the pull-down 48, 30 and 72 nA (up to 4.3 mV at the output); the sense ratio of row 3.
       The schematics give reasons for MAD, MAM, MSD, MSM, MGN2, MGP5, MGU, MGV and MRAZC.
     - operating bench figures ``stage2_gain_50u`` and ``ref_pulldown_50u_na``
   * - 10
     - Benches and the nodal model that read a device by its instance name stop once the core is extracted.
     - serious
     - Device values are read through ``renlo/netlist.py``, which finds a device in the simulated netlist by
       its model and terminal nets and sums its fingers. No bench reads a core device by name.
     - ``tests/test_netlist.py`` on an extracted-style netlist; the sign-off run on the extracted core
   * - 11
     - Cq of 4.5 pF brought the start-up overshoot back to 187 mV at tt, 50 uA and a 10 us ramp, since stage 1
       had to charge Cm and Cq at the ramp rate once the guard let go.
     - serious
     - The guard lets go 10 to 13 us after NB is up, through CDB charged from PB
       (``doc/notes/startup-overshoot.rst``).
     - startup_peak and startup_time at every corner; the startup bench at the crossings
   * - 12
     - At the corner crossings PSRR at 10 kHz is 33.6 dB at ff, 105 C, 3.6 V with high passives, and the
       50 uA margin with mismatch is 43.4 degrees at ss, -40 C, 2.3 V with low passives.
     - moderate
     - Not fixed. The two pull against each other through gm1/Cm; three attempts are recorded in
       ``doc/crossings.rst``, and both stand in ``signoff/pending``.
     - ``make crossings``


Review of the changed core plan
-------------------------------

The repairs above changed the core: no stage-1 cascode, Cq of 4.5 pF, a clamp on R_AZC's control, a slow
release of the power-on guard and a shorter PC string. A reviewer who had no part in them read the
specification and the changed plan and worked cases on a transistor model of their own, with an ideal
PTAT bias. Each finding was then rerun on the project's circuit with ``signoff sim`` at the case named; the
figures below are from those runs unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - PSRR at 10 kHz and 1 mA at 105 C: R_AZC is still partly on at 1 mA (18 Mohm and less), and Cq loads V1.
       On the project's circuit 32.5 dB at ss, 105 C, 3.6 V, 33.1 dB with low passives at 3.3 V and 34.2 dB
       at tt, 105 C with low passives.
     - serious
     - I0 is 1.25 uA (MI0 10/4) in place of 2 uA, so the sensed copy uses it up near 0.2 mA, and R_AZC and MR
       are 5/1 to keep R_AZC near its light-load value (46 to 87 kohm at 50 uA wherever it conducts). The
       three cases read 36.5, 38.3 and 37.7 dB on the extracted core.
     - row ``razc_open`` (R_AZC at 1 mA at least 10 Mohm at every corner); psrr at ss_hot in ``make crossings``
   * - 2
     - PSRR at 10 kHz at 105 C with high passives rests on gm1/Cm and has no margin.
     - serious
     - Not fixed. Raising gm1/Cm costs the light-load margin at ss, -40 C, 2.3 V with low passives, where R_AZC
       is open. The attempts are in ``doc/crossings.rst``.
     - ``make crossings``; pending (crossing_psrr_10k)
   * - 3
     - The guard's slow release, worked with the plan's 20 nA, would take 30 to 42 us and push the start-up
       time to the 50 us limit.
     - serious
     - Not reproduced. The plan's current was wrong: the guard lets go 10 to 13 us after NB is up. Start-up with 3 us,
       30 us and 100 us ramps at tt, ss_cold, ff_hot and ss, -40 C, 3.6 V takes at most 20.4 us, with at most
       74 mV of overshoot. The schematic comment no longer gives a current.
     - startup_time and startup_peak (10 us and 1 ms ramps); the startup bench at the crossings
   * - 4
     - CDB returns to VSS, so DB lags VIN on a fast supply rise and the guard partly turns on.
     - moderate
     - VIN - DB reaches 0.78 V at ff_hot and 0.88 V at tt on a 1.3 V rise in 2 us, and at most 52 mV in
       20 us. Returning CDB to VIN, tried on the schematic, left the output's lowest point unchanged (159.8 mV
       and 159.9 mV below its level at ff_hot and 10 mA), so it was kept on VSS. Supply slew is covered by
       row 5.
     - a scratch line-step deck in ``signoff sim``, not committed
   * - 5
     - Cq slows V1 on a supply step: at 50 uA a rise of 1.3 V in 2 us lifts the output by 1.07 V at ss_cold,
       0.55 V at tt and 0.32 V at ff_hot on the extracted core.
     - moderate
     - No row of the specification sets a line step, and Cq carries the light-load margin. The same step in
       10 us moves the output by at most 150 mV and in 20 us by at most 73 mV, so a supply slew of at most
       0.13 V/us is to be stated in the datasheet. Listed in ``signoff/pending`` (line_step).
     - pending
   * - 6
     - The loop figures did not reproduce: crossover 0.43 to 1.1 MHz and 63 degrees at ff_hot and 50 uA, with
       66 degrees without Cq.
     - moderate
     - The reviewer broke the loop at FB. The project's probe sits at the output, as the plan asks, and returns
       the main loop and the Miller loop together, whose crossover is the Miller loop's. The nodal model breaks
       at the same point and agrees with the loop bench on the extracted core within 0.3 degrees (``doc/model.rst``).
     - loop bench; ``doc/model.rst``
   * - 7
     - MAM has 80 mV of saturation margin at tt, 27 C, 2.3 V and 50 uA (78 mV on the project's circuit), where
       the clamp starts to act.
     - minor
     - MCLD is 0.5/4 in place of 1/4, which lifts the clamp to 0.35 V to 0.45 V; MAM then keeps 226 mV. R_AZC
       is then open at 2.3 V at tt, where the margin at 50 uA is 52.6 degrees on the extracted core.
     - operating bench at tt_low in ``make crossings``; row ``saturation``

Review of a proposed change: Cq returned to VIN
-----------------------------------------------

The line-step row missed on the extracted core, and a schematic trial that moved Cq's bottom plates from VSS
to VIN met it (``doc/notes/line-step.rst``). Before any layout work, a reviewer who had no part in the change
read the specification and the changed plan and worked cases by hand and numpy arithmetic, with no
simulation. The change was not adopted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Start from a dead supply at 2.3 V, ss, -40 C or 27 C and 50 uA, then step VIN to 3.6 V in 5 us. R_AZC is
       open at 2.3 V, so after the guard lets go the Cq node stays about 0.65 V above V1 for tens of
       milliseconds. On the step R_AZC conducts again and about 2.9 pC enters V1, which cuts the pass device
       off for about 0.6 us and dips the output by about 100 mV, close to the 150 mV row. A line-step bench
       that starts from an operating point cannot show it.
     - moderate
     - Not built, since the change was not adopted. The fix would hold GF low for a few tens of microseconds
       after the guard lets go, so that R_AZC equalizes Cq once V1 has settled.
     - a start-up transient followed by a supply step, not yet written
   * - 2
     - The specification returns Cq from the Miller path to a quiet ground. The supply is the node that the
       PSRR row disturbs, so the change departs from the stated technique, though it is sound in small
       signal (V1 follows VIN, so the branch carries no ripple current).
     - moderate
     - Cq stays on VSS. The line-step row stays open in ``signoff/pending`` with the three attempts, and the
       datasheet states a supply slew limit.
     - pending (renlo:spec:line_step)

The reviewer found no fault in the margins, the 10 kHz and light-load supply rejection, the load step,
mismatch or the drawn array, and noted that at 10 kHz and 1 mA the rejection is set by Cm alone, about
20 log(gm1 / (3 omega Cm)), which is 35.4 dB at gm1 of 50 uS and 33.5 dB at 40 uS.

Review of the robustness repairs
--------------------------------

A review of the drawn core found that the regulator held its rows only in the conditions those rows
name: supply edges drove the output above the 1.95 V rating of the domain's 1.8 V devices, the loop
oscillated with no load, Cq's node had no DC path while R_AZC was open, and R_AZC was open at 2.3 V
and -40 C. The repairs below were planned first. The changed plan then went to a reviewer who had no
part in it, who read the specification and the plan only and worked the cases by hand and with short
operating-point runs of single devices. The first table lists the repairs, the second the reviewer's
findings. Figures come from run T (``make signoff``, build/signoff/renlo) unless a row names another run.

.. list-table:: Repairs
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Supply edges of 1.3 V in 1 us or 5 us. Stage 1 moved V1, and with it Cm and Cq, on its 5 uA
       tail alone, and a weak-inversion stage 2 turns a few millivolts of lag at M7 into the pass
       device fully on or off.
     - serious
     - Cff (eight Cm-sized units from X to VSS) lets M4 supply Cm's charge on a rising edge. A
       falling-edge assist sinks current from X, V1 and the tail in proportion to M3's shortfall, with
       a keep-alive current so that it answers at once. R_AZC's gate filter returns to V1. The line
       step with 5 us edges is met. With 1 us edges the output still leaves the 1.62 V to 1.95 V
       window, and three recorded attempts (a comparator-driven shunt, a feed-forward to M7's gate, a
       larger tail) did not close it (``doc/attempts``, ``doc/notes/line-step.rst``).
     - line_step; line_overshoot and line_undershoot, pending; line_step_fast (stretch);
       fault cff_to_vin
   * - R2
     - R_AZC reads above 10 Mohm from 1 mA, so Cq's charge depended on history and could sit 0.4 V
       above V1, forward-biasing R_AZC's drain into its well.
     - serious
     - R_AZC's replica MR now sits on V1 itself and carries a floor current, so R_AZC never opens past
       a few Mohm and CQ relaxes to V1 within microseconds. When V1 falls faster than CQ, R_AZC
       conducts in reverse. The step bench runs two regulators, one from the 50 uA point and one
       from the 10 mA point, and a new bench starts at 2.3 V from a dead supply before it steps the
       supply and the load. The row razc_open, which asked for R_AZC above 10 Mohm at 1 mA, now
       conflicts with the DC path and stands in pending.
     - cq_forward, cq_forward_step, cq_forward_sequence, step rows, sequence_line, sequence_load;
       razc_open pending
   * - R3
     - At 2.3 V and -40 C, V1 sat below R_AZC's threshold, so R_AZC was open where the light-load
       margin was lowest.
     - serious
     - A native follower between V1 and M7 lifts V1 by one native Vgs. MR on V1 makes R_AZC follow
       I_R and not the supply, and MCPS returns MR's current to V1.
     - razc_window at every corner and both supply ends; crossings in ``doc/crossings.rst``
   * - R4
     - Below 50 uA stage 2's gain grew as 1/I, and the loop oscillated with no load.
     - serious
     - A bleeder on VOUT, fed from the sense branch through a slow gate, keeps about 20 uA in the pass
       device with no load and fades out as the load rises. It sits on the pin side of the loop probe so
       that the probe sees its path, and its gate follows the load over tens of microseconds, so it is
       no second output path at loop frequencies (``doc/notes/bleeder-probe.rst``). Stage 1's tail falls
       from 5 to 3.5 NB units and MFIX from 15 to about 10 uA.
     - phase_margin_light (binding), noload_ripple, noload_current
   * - R5
     - The mismatch margin was held at ff_hot only.
     - moderate
     - The row runs at every corner, with no load and at 50 uA. With the first, fast bleeder it missed
       with no load at every corner, and neither a larger bleeder, a better-matched bleeder reference nor
       removing the assist's tail output closed it. The slow bleeder holds it on the extracted core. On
       the schematic it still missed with no load at ss_cold, and three attempts made there are
       recorded (``doc/attempts``); the crossings show the same spread (``doc/crossings.rst``).
     - phase_margin_mismatch; crossings outside CI
   * - R6
     - Load step at 2.3 V and 105 C: 338.6 mV at tt.
     - serious
     - M7 120/1 on a 3 uA follower, M10 at 1:14.3, M3 and M4 16/4
       (``doc/notes/hot-low-supply-step.rst``).
     - step_dip_hot_low; crossings

.. list-table:: Findings of the review
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Cff four times Cm pushes more than Cm's share into V1 and could cost PSRR and the 5 us line
       step where R_AZC is open.
     - serious
     - Not taken as stated. On the transistors Cff raised PSRR at 10 kHz and 1 mA by 5 to 8 dB and
       met the 5 us line step at every corner, because at light load Cq is attached and at heavy load
       the assist and the loop absorb the excess. Cff was kept at eight units.
     - psrr_10k, line_step
   * - 2
     - A weak-inversion R_AZC has too little gate range at 2.3 V and -40 C and spreads with
       temperature.
     - serious
     - R_AZC stays a 5/1 device in moderate inversion. The follower gives V1 the headroom, and MR on
       V1 removes the replica's level error.
     - razc_window at every corner and supply end
   * - 3
     - A weak-inversion R_AZC stops being a resistor in large signal.
     - serious
     - Same fix as 2. R_AZC passes V/R in moderate inversion.
     - step rows from both starts, line_step
   * - 4
     - The reverse-conduction clamp may not hold CQ within 300 mV of V1 at 105 C with a nanoamp
       floor.
     - serious
     - The floor is about 100 nA, so R_AZC conducts in reverse well before its drain diode would.
     - cq_forward at 1 us and 5 us edges, cq_forward_step, cq_forward_sequence
   * - 5
     - The assist's output on V1 can drive V1 ahead of VIN and fight the shunt.
     - serious
     - The assist's gain was cut from 40 to 5, and its keep-alive matches MBX and MBV so that it adds
       no offset. The shunt was not adopted.
     - line_step; the shunt attempts in ``doc/attempts``
   * - 6
     - A bleeder or an MFIX that follows the sensed current instantly acts as a second diode load on
       VG and collapses stage 2's gain.
     - moderate
     - Confirmed on the transistors for MFIX, which stays fixed, and for the bleeder, whose first, fast
       gate cost the no-load margin at the cold crossings. The bleeder sits on the pin side of the probe
       and its gate is slow (``doc/notes/bleeder-probe.rst``).
     - phase_margin, phase_margin_light, model_agreement
   * - 7
     - Cff's mirror doublet costs margin at 10 mA and raises the start-up peak.
     - moderate
     - The margin at 10 mA holds at 60 degrees or more. The start-up peak is within its row without
       a soft start.
     - phase_margin at 10 mA, startup_peak
   * - 8
     - A skewed comparator's threshold is poorly set and can chatter.
     - moderate
     - The shunt was not adopted.
     - doc/attempts
   * - 9
     - The assist's own loop can ring, and it idles at a rail.
     - moderate
     - Gain 5 and a keep-alive current, as above (``doc/notes/assist-chatter.rst``).
     - line_step, noload_ripple
   * - 10
     - The new branches may break the quiescent budget.
     - moderate
     - The budget holds at every corner and supply end.
     - quiescent, quiescent_corners, noload_current
   * - 11
     - Twenty samples reach only about 1.9 sigma, and only the margin is checked.
     - minor
     - The mismatch rows judge mean and 3 sigma, as before. The DC thresholds of the assist and the
       bleeder are not yet judged with mismatch.
     - phase_margin_mismatch; the rest not yet covered
