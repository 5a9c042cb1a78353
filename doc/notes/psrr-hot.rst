Supply rejection at 105 C
=========================

Symptom
-------
With Cq at 4.5 pF, PSRR at 10 kHz and 1 mA read 32.5 dB at ss, 105 C and
3.6 V, 33.1 dB there with low passives at 3.3 V, and 34.2 dB at tt, 105 C
with low passives, against the specification's 35 dB. The three sign-off
corners passed, so no CI row showed it.

Cause
-----
With I0 at 2 uA the sensed copy had not used I0 up by 1 mA when hot, so
R_AZC was still partly on (18 Mohm and less), and Cq loaded V1, which must
follow VIN for the pass device to reject the ripple.

Fix
---
I0 is 1.25 uA (MI0 10/4), which the copy uses up near 0.2 mA, and R_AZC and
MR are 5/1 to keep R_AZC at 46 to 88 kohm at 50 uA where it conducts. The
three cases read 36.5, 38.3 and 37.7 dB on the extracted core, and the row
``razc_open`` holds R_AZC at 1 mA to 10 Mohm or more (12.7 Mohm at ff_hot).
