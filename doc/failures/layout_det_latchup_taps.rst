Latch-up tap distance in the first drawing
==========================================

Symptom
-------

The sign-off DRC (Magic's full rules) failed LU.3 (p+ diffusion more than
15 um from an n-tap) on the diode loads. After the detector array was
redrawn with longer fingers, it failed LU.2 (n+ diffusion more than 15 um
from a p-tap) in the middle of the upper array row.

Cause
-----

The diode row sat about 25 um below the only n-tap, a strip along the top of
the n-well. The ring round the detector array is 31.6 um wide because of the
mirror under the array, so the middle of a 12.75 um finger row was 15.6 um
from it.

Fix
---

A second n-tap strip runs above the diode row, joined to vdd, and a p-tap
bar runs between the two rows of the array. Magic's DRC in
layout/howl_det.tcl reports zero errors.
