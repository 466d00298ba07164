DAC mismatch bench out of memory at tt
======================================

Symptom
-------

In the CI run at 2180808 the trim DAC mismatch bench at tt was killed by
the kernel's out-of-memory killer 78 s after it started, its ngspice at
11 GB, so its printed DNL and zero-step rows have no figure at tt. The same
deck finished at ss_cold and ff_hot in that run, and at tt in about 9 min
when run alone before the run.

Cause
-----

Not found. At tt its operating points over 40 split and 40 whole DAC copies
fell back to gmin stepping under the sign-off's start-up file, with KLU
selected in the deck; at ss_cold they converged without it. The memory
grew during that stepping.

Fix
---

None yet; the item is on the pending list. Fewer copies, the default
solver, or a start that converges without gmin stepping are the candidates.
