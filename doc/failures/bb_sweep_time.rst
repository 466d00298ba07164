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

A whole mismatch run of the bench at three corners still took 28 min with 5
cores, because ss_cold needed about 4 min a run. Removing the cells one at a
time from a copy of the ss_cold deck showed that the trim DAC alone sends
almost every point (683 of about 820) into gmin stepping, and that the bare
amplifier needs none. The bench now sweeps coarsely (0.5 mV steps over
+/-20 mV, both ways) to find the balance, then finely (5 uV steps over
+/-0.2 mV, both ways) through it for the hysteresis. A hysteresis wider than
the fine window shows as a failing figure from the coarse sweeps. One run at
ss_cold then took 24 s, with the same offset and hysteresis as before
(``signoff sim signoff/howl.toml baseband --corner ss_cold --samples 0``,
schematic).

Later
-----

With the cascoded, segmented trim DAC the same bench took 138 s a run at
ss_cold under the sign-off's start-up file, against 10 s with ngspice's
defaults: with ngbehavior=hsa every sweep point with the DAC attached falls
back to gmin stepping, and removing the cascodes, the decoder or the lvt
sign switches one at a time did not change that. The coarse sweep now spans
+/-10 mV in 1 mV steps (four sigma of the baseband offset) and the fine one
+/-0.1 mV in 10 uV steps, 39 s a run at ss_cold with the same offset and
hysteresis.
