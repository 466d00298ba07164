Baseband output pole close to its limit under mismatch
======================================================

Symptom
-------

With a cap_mim_m3_1 of w=6 l=6 on each stage 2 output, three mismatch
samples at tt
(``signoff sim signoff/howl.toml baseband --corner tt --samples 3``,
schematic) gave pole2_khz from 766 to 852 against the 700 kHz limit.

Cause
-----

Mismatch between the loads moves the effective cross-coupled ratio at the
balance point, which raises the gain and lowers the pole of some samples.

Fix
---

The capacitors were reduced to w=5 l=5 (53 fF each). Without mismatch the
same bench now gives pole2_khz = 1046 at tt, 967 at ss_cold and 1122 at
ff_hot.
