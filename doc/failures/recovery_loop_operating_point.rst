Recovery bench operating point at tt
====================================

Symptom
-------

The recovery bench finds each trim null with a high-gain loop of the bench
that moves the stage 1 input offset until stage 2 balances. With a loop
gain of 1e4 the first operating point failed at tt (gmin and source
stepping both failed) and ran on for minutes in transient stepping at
ff_hot.

Cause
-----

The loop multiplies the chain's gain of about 40 from the detector to o2,
so Newton's first steps swing the offset source by volts.

Fix
---

A loop gain of 1e3, which leaves stage 2 within about 10 uV of balance, a
null error under a thousandth of an LSB. The bench converges at all three
corners.
