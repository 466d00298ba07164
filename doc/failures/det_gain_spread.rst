Detector gain spread from the bias chain
========================================

Symptom
-------

A mismatch run of 20 samples at tt
(``signoff sim signoff/howl.toml detector --corner tt --samples 20``,
schematic) gave a_det from 3.14 to 5.44 (sigma 0.61) and idd_ua with a sigma
of 58 nA, while the nominal a_det was 4.08.

Cause
-----

The diode load carries the pair current less the bleed, about a quarter of
it, so a relative error in the pair current or in the bleed reaches the diode
current, and so the gain, four times over. The unit feed (one pfet_01v8 of
w=1 l=8) and the bias diode (one nfet_01v8_lvt of w=7.7 l=2.5) were the
smallest devices in that chain and set most of the spread.

Fix
---

The feed, the bias diode and both bleeds are stacked pairs of the same
devices with m and mult, which keeps every current ratio and gives each four
times the area. The same run then gave a_det from 3.64 to 4.77 (sigma 0.28)
and an idd_ua sigma of 35 nA. The remaining spread comes mainly from the pair
itself, whose area is held by the input capacitance limit.
