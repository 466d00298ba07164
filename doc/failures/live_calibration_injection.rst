Live calibration bits lost to the bench's own injection
=======================================================

Symptom
-------

With the rf_in shunt in, the live calibration case at tt received 3 of 3
bits at -50 dBm but 2 of 3 at -30 dBm: the 0 after the first 1 read as 1.
The detector output difference was still 1.7 mV above its quiet level at
that decision, against a threshold near 1.1 mV (schematic detector).

Cause
-----

The case stood in for the carrier with a differential step through the two
10 Mohm test inputs, half pushed into the replica output and half drawn out
of the detector output. A carrier moves the detector side alone. Pushed up
by some 100 mV, the replica's diode load turned off and its output came back
through the bleed alone, several times slower than the detector pole, which
left 8.7 mV after 3 us.

Fix
---

The case draws the detector's extra drain current out of atb_n alone and
leaves the replica side as it is. Its drive for the -30 dBm bits was then
raised to give about the 130 mV step that the detector bench gives at
129 mV on the gate. The case received 3 of 3 bits at -50 and -30 dBm at tt
(``signoff sim`` of live_calibration on the schematic detector).
