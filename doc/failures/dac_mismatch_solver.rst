Trim DAC mismatch deck slow to solve
====================================

Symptom
-------

The first run of the DAC mismatch deck at tt took 8 minutes 20 seconds for
19 operating points, and every one of them fell back to gmin stepping.

Cause
-----

The deck holds 40 copies of howl_dac beside the receive chain, about 3400
transistors, so one Newton iteration costs some 30 ms. An operating point
of the chain alone needs about 200 iterations, more than the default limit
of 100 (itl1), and every operating point of the copies then ran gmin
stepping. A DC sweep through the settings, each point starting from the
last, was no cure. With four copies and no chain it needed about 260
iterations a point against 66 for a solution from scratch. Loading the 40 copies with
their mismatch parameters alone takes about 20 seconds.

Fix
---

The deck solves each setting from scratch with itl1=1000 and rshunt=1e13.
Without rshunt two of the 18 settings still fell back to gmin stepping after
1000 iterations. With it no setting did, and each took about 150
iterations. The shunts moved no bit by more than 0.001 LSB and the zero step
by 0.002 LSB at tt. The deck runs in about 2 minutes at tt and ss_cold on
this machine beside other runs.
