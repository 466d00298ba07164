DC sweeps of the chain fall back to gmin stepping at every point
================================================================

Symptom
-------

Every point of a DC sweep of a deck with the baseband in it starts a
dynamic gmin stepping (for example the 361 points of the model's settling
transfer, 3 min 19 s alone at tt at 70 C), even where the swept source
changes nothing: a sweep of an unconnected source over 11 points in the
model's chain deck stepped 11 times.

Cause
-----

Not found. What was run, each on the model's chain deck or the baseband
bench's deck of the CI at 2180808, counting the steppings of a short sweep:

* reltol from 1e-3 to 1e-5, vntol and abstol at their defaults or tight,
  itl2 up to 1000, KLU, pivrel=1e-2, gmin=1e-13, gminsteps of 1, 3 and
  100, and the sign-off's start-up file without ngbehavior=hsa: every point
  still stepped; itl2=1000 only made each point slower.
* The baseband alone with its bias from an ideal source stepped too, and
  so did the chain without the comparator, so the high-gain stage with its
  cross-coupled loads is the common part.
* The trim DAC alone, its outputs on sources, stepped at every point as
  well; that one cleared when the half cell's cascode (nfet w=0.42 l=8,
  on the kit's bin edge at 8 um) was drawn at l=4, 6 or 7.9 or as two l=4
  devices in series. It is not the chain's cause: the chain still stepped
  with that change.
* A loop of operating points in place of the sweep stepped as often and
  took as long.

Fix
---

None at the cause. The benches read fewer points instead: the model's
settling transfer is swept in steps of one LSB rather than a fifth
(72 points, not 361), which moved the settling ratios of the ss_cold run by
4e-5, and the DAC mismatch bench reads its chain in a deck of its own
(see the note on that bench's memory).
