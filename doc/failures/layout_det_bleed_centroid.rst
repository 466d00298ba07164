Detector bleeds drawn apart
===========================

Symptom
-------

In the first drawing of howl_det the detector bleed (XMSD1, XMSD2) sat at
x = -39 um in the four feed rows and the replica bleed (XMSR1, XMSR2) at
x = +39 um, a mirrored pair 78 um apart with the feed (XMBF) between them.
The bleeds carry about 0.40 of the 0.47 uA in each branch, so their
mismatch reaches the diode loads about 5.7 times larger, and so does any
gradient across the 78 um.

Cause
-----

The feed rows were drawn for symmetry, with each bleed kept whole on its
own side, and matching of the bleeds was not checked.

Fix
---

The bleed units now swap sides from one row to the next (SD BF SR over
SR BF SD) in both halves of the stack. Each bleed half has two cells, one
on each side and in adjacent rows, so the centroids of XMSD1 and XMSR1
both sit at x = 0 and y = 64.0 um, those of XMSD2 and XMSR2 at x = 0 and
y = 57.6 um, at the feed's centre. The separation of the two bleeds fell
from 78 um to 0 (cell origins in build/layout/howl_det.mag). The mid
nodes cross in m4 and the lower half's det and rep outputs reach their
trunks through a mirrored pair of m4 crossings. The schematic is unchanged,
because the fingers are the same.

The detector bench over 10 seeds at tt (``signoff sim signoff/howl.toml
detector --corner tt --samples 10``, extracted howl_det) gave an offset of
6.10 mV standard deviation before, 4.92 mV with the bleeds interleaved and
4.91 mV with the shorter gate resistor bars as well. SPICE draws mismatch
per device and ignores placement, and the extraction numbers the devices
differently, so the two sets are different draws of the same statistics
and the difference is not significant with 10 samples. The runs show that
the drawing is connected as the schematic and that the offset spread has
not grown. What the interleave removes, a gradient across the bleeds, is
not simulated.
