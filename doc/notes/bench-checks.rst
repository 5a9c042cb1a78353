Bench checks that could not fail
================================

Symptom
-------
The psrr bench, like the other operating-point benches, compared the bias
current with half its nominal value and printed "Error" when it was low, but
went on and printed its figures.

Fix
---
Every such check now ends the run with ``quit 1`` after its message, so a
dead bias voids the run and the row that uses it fails.

Device names
------------
The loop bench read R_AZC's conductance by its instance name, which an
extracted core does not keep, and the nodal model named every device the
same way. R_AZC is now read by the operating bench and the nodal model
through ``renlo/netlist.py``, which finds each schematic device in the
simulated netlist by its model and terminal nets and sums its fingers.
``tests/test_netlist.py`` checks that lookup on an extracted-style netlist in
``tests/cases/``.
