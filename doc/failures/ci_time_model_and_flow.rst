CI time with the model and the logic flow
=========================================

Symptom
-------

With the model bench and the logic flow added, ``bash .ci/run`` on a clean
clone at commit 0306614 took 35.3 minutes on 8 cores, against the aim of 30.
The whole receiver's spec check took 30.1 minutes and its faults check 4.6.

Cause
-----

The three receive runs took 26 minutes each with every core busy, against
17 to 21 minutes with fewer runs beside them. The trim bench, 33 runs of a
314 us transient, took most of the other cores: its print step of 10 ns is
also ngspice's largest time step. The logic flow is reached last, after the
receive runs, and its router took 4.4 minutes on two threads at the end.
The faults check then waited on three model runs of about 2.5 minutes.

Fix
---

The trim deck prints every 50 ns. At tt and ss_cold, nominal, it gave the
same residual, offset before trim, calibration time and flip spread as at
10 ns, in 1.1 to 1.3 minutes against 1.9 to 2.1 (``signoff sim`` runs of the
trim bench). The model bench runs its carrier transient beside its other
decks, which took its tt run from about 2.5 to 1.6 minutes with the same
figures, and the flow's router takes every core, which took it from 4.4 to
3.7 minutes with the same slacks and power.

The next ``bash .ci/run`` on a clean clone, at commit bfa1730, took 24.1
minutes: 20.9 for the spec check and 2.6 for the faults check. Every figure
of its 33 trim runs matched the run at 0306614 to the digits printed.
