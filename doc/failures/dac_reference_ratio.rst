Trim DAC reference ratio off by half
====================================

Symptom
-------

The DAC reference meant to carry 4.5 bias units (0.45 uA) carried 0.19 uA,
and the unit cell current was 0.52 nA against the 1.4 nA intended.

Cause
-----

The reference pfet was drawn as one device of w=4.5 against the unit of
w=1, and the reference diode as one nfet of w=80 against unit cells of w=1.
The kit's models are binned in width, so a width ratio across a bin edge is
not a current ratio.

Fix
---

Both reference devices are built from the unit geometry with m and mult
(four w=1 l=8 pfets, and 100 w=1 l=6 nfets against unit stacks of four
w=1 l=6 nfets). The LSB was then set by the count of reference nfets to
0.19 mV at the detector output, from DC sweeps of howl_bb with howl_dac at
codes 0, 16 and 64 at tt (schematic).
