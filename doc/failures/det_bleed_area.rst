Larger detector bleeds bought almost nothing
============================================

Symptom
-------

The detector bleeds redrawn as strings of four sixteen-unit levels, four
times their area at the same W/L, cut the chain offset sigma by only 1.5
to 2 % at the three corners (200 copies, the same draws with the bleeds'
mismatch set back to the old area, schematic and extracted), for 37 % more
detector area (13,594 to 18,597 um2) and sixteen feed rows instead of four.

Cause
-----

The bleeds set 1.79 mV of the detector's 6.55 mV at ss_cold, and the
detector and replica transistors 6.24 mV (note det_replica_strings). Shares
add in squares, so halving the bleeds' share moves the total by about
0.2 mV.

Fix
---

The bleeds were not changed. The span was widened instead: the trim LSB is
a third larger, with the threshold code at 6, and the DAC's three top bits
are segmented so that the larger LSB keeps the residual at the worst carry
within 0.25 mV.
