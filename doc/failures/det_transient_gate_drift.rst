Detector step inflated by transient tolerance
=============================================

Symptom
-------

The first detector testbench printed step_mv = 4.32 at tt with a 50 ps
maximum step. The same deck gave 10.9 mV at 20 ps and 8.9 mV at 10 ps, and the
trapezoidal and gear methods agreed with each other at every step. In the 20 ps
run the mean of v(xdut.gd) - v(xdut.gr) climbed to 1.8 mV under the carrier,
although the gates have no DC path except their equal Rb to one bias node.

Cause
-----

With the default reltol of 1e-3 the solver accepts errors of about 0.4 mV on
the 0.36 V gate nodes at every point. Under the 916 MHz carrier these errors
leave a net charge on the detector gate, which is isolated by 4 pF and
150 kohm, and the detector amplifies the resulting DC shift by A_det.

Fix
---

The testbench sets reltol=1e-5 before the transient. step_mv then reads
3.928 at both 50 ps and 20 ps (runs of the deck assembled for tt by
``signoff sim signoff/howl.toml detector --corner tt``, schematic).
