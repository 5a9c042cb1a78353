Cq's charge without a DC path
=============================

Symptom
-------
R_AZC read tens of megohms to about 10^15 ohm from 1 mA up, so Cq's node kept
whatever charge its history left it. The step bench, which starts from a DC
point where Cq sits at V1's level, could not see the state after a long hold
at 10 mA, and after a falling supply edge at ss_cold the node sat about 0.4 V
above V1, which forward-biases R_AZC's drain into its well.

Cause
-----
R_AZC was opened above about 1 mA on purpose, to keep Cq off V1 at the PSRR
row's load, and nothing else joined Cq's node to the circuit.

Fix
---
R_AZC's replica carries a floor current of about 100 nA at every load, so R_AZC
stays below a few megohms and Cq's node relaxes to V1 within microseconds.
When V1 falls faster than the node, R_AZC conducts in reverse. Cff now keeps
Cq's supply current out of the PSRR row. The rows ``cq_forward``,
``cq_forward_step`` and ``cq_forward_sequence`` judge the node's rise above V1
in the line-step, step and start-up-then-step benches, and the step bench
takes the worse of a start at 50 uA and a start at 10 mA. The row
``razc_open``, which asked for R_AZC above 10 Mohm at 1 mA, now stands in
``signoff/pending``.
