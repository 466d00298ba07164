Receive run slowed by the XSPICE step control
=============================================

Symptom
-------

With reltol=1e-5, which the detector gates need under the carrier, a whole
receive run took about 31 minutes at tt, past the sign-off's 30-minute run
limit. Every run log began with "Reducing trtol to 1 for xspice 'A' devices".

Cause
-----

ngspice lowers trtol from 7 to 1 whenever XSPICE devices are present (here
the SAR through d_cosim and its bridges). That makes the truncation-error
control seven times tighter on every analog node, so the carrier was
resolved with several times more points than its accuracy needs.

Fix
---

The receive deck sets ``option reltol=1e-5 xtrtol=7``, which keeps the tight
Newton tolerance and restores the default step control. The logic's events
follow the clock edges, which are breakpoints of the clock source already.
The cases below are the receive deck as assembled for tt by ``signoff sim
signoff/howl.toml receive``, cut to end at 106.5 us (2.5 us of carrier),
with the schematic core before the detector gain change, each run once on
this machine beside seven others. The gate drift is the mean detector-gate
differential over 105.5 to 106.5 us less that over 103 to 104 us, and the
step is the same difference on the detector outputs.

.. list-table::
   :header-rows: 1

   * - Options
     - Run time
     - Gate drift
     - Step
   * - reltol=1e-4 (trtol 1)
     - 355 s
     - 95.5 uV
     - 3.822 mV
   * - reltol=1e-4, method=gear
     - 456 s
     - 152 uV
     - 3.988 mV
   * - reltol=1e-5 (trtol 1)
     - 618 s
     - 14.4 uV
     - 3.465 mV
   * - reltol=1e-5, KLU
     - 577 s
     - 14.4 uV
     - 3.465 mV
   * - reltol=1e-5, xtrtol=7
     - 360 s
     - 9.6 uV
     - 3.434 mV
   * - reltol=1e-5, xtrtol=30
     - 262 s
     - 5.2 uV
     - 3.380 mV

xtrtol=7 stays within 1 % of the trtol=1 step at the cost of the old
reltol=1e-4 run. Raising reltol only at the carrier, by stopping the run and
resuming after ``option reltol=1e-5``, had no effect (87 uV of drift): the
tolerance is read when the analysis starts.

Later, with the CI runs near an hour, the whole receive deck of the CI at
2180808 (tt, 8 us of carrier) was run on this machine at four values
of xtrtol, against the step of the detector alone at the same gate
amplitude (3.733 mV). Each run shared the 8 cores with one to four other
simulations:

.. list-table::
   :header-rows: 1

   * - xtrtol
     - Points
     - Run time
     - Gate drift
     - Step against the detector alone
   * - 7
     - 336,551
     - 1182 s
     - 3.47 uV
     - +0.27 %
   * - 20
     - 237,446
     - 789 s
     - 2.68 uV
     - -0.39 %
   * - 50
     - 172,772
     - 636 s
     - 1.71 uV
     - -1.8 %
   * - 100
     - 129,583
     - 443 s
     - 3.12 uV
     - -4.5 %

The receive and strong decks now set xtrtol=20: a third off each carrier
run for a step within 0.4 % of the detector alone's. A maximum step of 40 or
50 ps with xtrtol at 200 or 50 was tried too; it holds the whole 54 us run
to that step, not only the carrier, and was stopped as slower.

