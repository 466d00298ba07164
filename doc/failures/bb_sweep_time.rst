Baseband DC sweep run time
==========================

Symptom
-------

The first baseband testbench swept the input from -30 mV to 30 mV in 5 uV
steps in each direction and took 8 min 49 s at tt
(``signoff sim signoff/howl.toml baseband --corner tt --samples 0``).

Cause
-----

The trim DAC and comparator cells in their DC states fail plain Newton
iteration at about one sweep point in ten, and each of those points falls
back to gmin stepping. Tighter or looser tolerances and a higher iteration
limit did not change that count.

Fix
---

The sweeps now run from -20 mV to 20 mV in 20 uV steps, which takes about
90 s at tt. Both directions use the same grid, and the interpolated
crossings agree within 0.2 nV between 5 uV and 50 uV steps.
