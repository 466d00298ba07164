CI time with the cores split between the sign-offs
==================================================

Symptom
-------

With the carrier runs and the DAC mismatch bench made cheaper,
``bash .ci/run`` on a clean clone at f10c1cb took 45.2 minutes on 8 cores
and 3.78 core-hours of CPU. For the last 8 minutes of the whole receiver's
spec check only the three strong runs were left, and the faults check took
another 8.

Cause
-----

Two. The drawn blocks' sign-offs ran beside the whole receiver's with a
core each and finished within some five minutes, after which those two
cores stood idle, so the whole receiver had six. And the sign-off starts
runs in the order of the rows, the locked rows first: the strong rows,
near the end of the project's rows, started 23 minutes into the run, after
the locked rows and most of the project's.

Fix
---

The drawn blocks' sign-offs run first, beside each other with the cores
shared out between them (about a minute with four each), and the whole
receiver's then runs on all 8 cores; the strong rows come first among the
project's rows. At 195db3b the run took 37.1 minutes, the strong runs
starting 16 minutes in. It took 4.07 core-hours, more than the 3.78 of the
split: with eight runs at once each runs slower (a receive run 19.4 minutes
against 15.4), so the CPU time grows while the wall time falls. Neither
meets the aim, which stays on the pending list (ci_time). A setting of
minutes = 40 on the strong bench, tried first, did not move its runs.
