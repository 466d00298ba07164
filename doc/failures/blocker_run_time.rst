Blocker runs past the receive bench's time limit
================================================

Symptom
-------

The first run of ``make blocker`` stopped every one of its three cases at
the receive bench's limit of 45 minutes, with no figure, while a CI-style
load of other runs shared the machine.

Cause
-----

The blocker's carrier started at 10 ns or 20 us, so the carrier run, which
holds the found code from its start, simulated two RF tones over 34 to
44 us of its 54 us instead of one tone over the 12 us of the bits. The run
time follows the RF span, at some 30 points a carrier cycle.

Fix
---

The carrier run's blocker starts at 34 us in both cases, 6 us ahead of the
first bit, where the detector pole (0.5 us) and the baseband have long
settled. A blocker present from enable acts on the search through the
calibration run, which injects its step, so the carrier run needs it only
ahead of the bits. The target runs the bench from a configuration of its
own that doubles every time-out, because the two-tone runs still take
longer than a receive run: the three first levels took about an hour each
with seven runs on the machine.
