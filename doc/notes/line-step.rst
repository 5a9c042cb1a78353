Output jump on a fast supply step
=================================

Symptom
-------
The line-step bench (``bench/linestep.sp``) steps the supply from 2.3 V to
3.6 V and back through 0.5 ohm, holding 80 us after each edge. It prints the
largest deviation of the output from its settled level (``dev_mv``), the
output's highest and lowest values, and the largest rise of Cq's node above
V1. In the earlier circuit, with 5 us edges the output moved by more than the
150 mV of the row ``line_step`` at 50 uA and 1 mA, worst at ss_cold, and with
1 us edges it rose above 3 V and fell below 0.7 V.

Cause
-----
V1 sits about one PMOS Vsg under VIN and must follow every supply edge. Stage 2
is in weak inversion at light load, so a lag of a few millivolts at M7 turns the
pass device far on or off, and the pass device cannot sink. Stage 1 moves V1
with its tail alone, and on an edge it must recharge Cm, whose other plate
stays at VSNS, and Cq through R_AZC. In the earlier circuit R_AZC's gate was
filtered to VSS, so R_AZC turned on during a rising edge and Cq drew its
charge from V1 just then.

Fix
---
Three earlier attempts, which returned Cq's bottom plates to VIN, were not
adopted, since the specification returns Cq to a quiet ground. The repair
keeps Cq on VSS:

- Cff, eight Cm-sized units from the mirror node X to VSS, holds X back on a
  rising edge, so M4 supplies the charge that Cm and Cq need.
- The falling-edge assist sinks current from X, V1 and the tail in proportion
  to M3's shortfall when a falling supply starves M3
  (``doc/notes/assist-chatter.rst``).
- R_AZC's gate filter returns to V1, so R_AZC holds its state when V1 moves.

With 5 us edges the row ``line_step`` is met at every corner and load (run T,
``signoff sim signoff/renlo.toml linestep --corner <corner> --at
iload=50u,1m,10m --at tedge=5u``). With 1 us edges the output still leaves the
1.62 V to 1.95 V window (rows ``line_overshoot`` and ``line_undershoot``), most
on the falling edge at 1 mA and 10 mA, where 1.3 V/us asks stage 1 and the
assist for more current than they give and the output collapses. Three
attempts on each row are recorded in ``doc/attempts``, and both rows stand in
``signoff/pending``. The datasheet limits the supply slew to 0.26 V/us.
