Receive bench judged the wrong clock edges
==========================================

Symptom
-------

The first receive run at tt printed bits_ok = 0 while data followed the
carrier correctly.

Cause
-----

The bench clock had its rising edges at 2 us plus multiples of 4 us, while
the envelope put the bits between edges at multiples of 4 us. Each decision
fell in the middle of a bit.

Fix
---

The clock source rises at 4 us and every 4 us after it in every whole
receiver bench, so the rising edges at 108, 112 and 116 us decide the three
bits. The next receive run at tt printed bits_ok = 3 (schematic).
