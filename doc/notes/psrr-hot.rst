Supply rejection at 105 C
=========================

Symptom
-------
With Cq at 4.5 pF, PSRR at 10 kHz and 1 mA missed the specification's 35 dB
at three hot cases outside the sign-off corners: ss, 105 C and 3.6 V, the
same with low passives at 3.3 V, and tt, 105 C with low passives. They were
run by hand with ``signoff sim``. The three sign-off corners passed, so no CI
row showed it.

Cause
-----
With I0 at 2 uA the sensed copy had not used I0 up by 1 mA when hot, so
R_AZC was still partly on, and Cq loaded V1, which must follow VIN for the
pass device to reject the ripple.

Fix
---
I0 is 1.25 uA (MI0 10/4), which the copy uses up well below 1 mA, and R_AZC
and MR are 5/1 to keep R_AZC inside the row ``razc_window`` at 50 uA where it
conducts. The first of the three cases is the crossing ss_hot of
``make crossings``. The robustness repairs then gave Cq's node a DC path, so
R_AZC no longer opens at 1 mA (``cq-history.rst``), and Cff now carries Cq's
supply current; PSRR at 10 kHz and 1 mA is at least 40.0 dB (row
``psrr_10k``, run T).
