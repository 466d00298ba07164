Trim DAC step short at the major carry
======================================

Symptom
-------

With one minimum switch per bit, bit 6 gave 63.15 units instead of 64, a
step error of -0.85 LSB at code 64 against the 0.35 LSB allowed.

Cause
-----

Every bit had the same w=0.42 switch, so bit 6 passed 64 times the unit
current through it. Its cell drain sat about 0.14 V lower than that of bit 0,
and the finite output resistance of the unit stack took 1.3 % off the bit.

Fix
---

The steering and dump switches scale with the bit (m and mult equal to the
unit count), so every unit sees the same switch drop. Bit 6 then gave 64.1
units (operating-point runs of a DAC deck at tt, schematic).
