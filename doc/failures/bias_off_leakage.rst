Bias leakage with en low at ff_hot
==================================

Symptom
-------

With en low the bias drew 21 nA at ff_hot (idd_off_na = 20.9 from
``signoff sim signoff/howl.toml startup --corner ff_hot``, schematic), against
0.3 nA at tt.

Cause
-----

The enable inverter, the sense inverter and the bias_ok driver used
minimum-length devices (l=0.15). At the fast corner and 70 C their off
current dominates the power-down current.

Fix
---

These six devices were lengthened to l=0.5. The same run then printed
idd_off_na = 0.15 at ff_hot, and start_us moved from 4.02 us to 3.99 us.
