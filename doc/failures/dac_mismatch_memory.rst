DAC mismatch bench out of memory at tt
======================================

Symptom
-------

In the CI run at 2180808 the trim DAC mismatch bench at tt was killed by
the kernel's out-of-memory killer 78 s after it started, its ngspice at
11 GB, so its printed DNL and zero-step rows have no figure at tt. The same
deck finished at ss_cold and ff_hot in that run, some 10 minutes each.

Cause
-----

Memory: the deck held 40 split and 40 whole DAC copies, about 14,000
devices with mismatch, and ngspice keeps some 140 MB of model data for each
copy. Run alone at ss_cold it peaked at 11.2 GB, so the three corners that
the sign-off started together could not all fit in the machine's 23 GB.
Time: run alone at ss_cold, the copies without the chain took 414 s, and
split into their two kinds, the 40 split copies converged in one operating
point of 69 s while the 40 whole copies took 159 s, both of their operating
points falling back to gmin stepping. (Those three runs had the half
cell's cascode drawn as two w=0.42 l=4 devices in series, a trial that is
not in the design; the split copies of the design converge alike.)

Fix
---

benches/dac.py runs three decks one after the other: the chain alone for
the hold voltage (benches/dac_chain.sp, about 1 s), the 40 split copies
(benches/dac_mismatch.sp, one operating point without gmin stepping, 58 s
and some 5.6 GB at tt) and 20 whole copies at codes +0 and -0
(benches/dac_zero.sp, 20 s at tt), so a corner holds no more than the
split deck's 5.6 GB at any time. Run by ``signoff sim signoff/howl.toml dac_mismatch
--corner tt``, the bench took some 85 s and printed a carry DNL at 3 sigma
of 0.256 LSB at tt, the first figure at that corner.
