rf_in shunt too narrow for the isolation limit
==============================================

Symptom
-------

With XMSH drawn as two fingers of w=2.75 (5.5 um in all), the isolation
bench gave 28.4 dB at tt, 27.2 dB at ss_cold and 28.9 dB at ff_hot against
the limit of 30 dB (``signoff sim signoff/howl.toml isolation --corner C``,
extracted howl_det, L-match solved for that extraction).

Cause
-----

The shunt was sized as about 125 ohm for 30 dB. Behind the bench match,
rf_in sees about 80 + j547 ohm, and its own load is about 547 ohm of
capacitive reactance. Even an ideal 125 ohm gives only 29.3 dB across that
source (hand calculation with the match values), so the estimate had no
margin. The drawn fingers were also weaker than assumed: a DC sweep of the
two fingers alone, at 0 V drain and the corner's vdd on the gate, gave
141 ohm at tt and 160 ohm at ss_cold.

Fix
---

XMSH is now four fingers of w=2.75 (11 um), 70 ohm at tt and 80 ohm at
ss_cold on the same sweep. Its off capacitance adds some 5 fF, which the
L-match absorbs when it is solved again: rf_in read 57.87 kohm in parallel
with 323.3 fF at tt (detector bench, extracted), and the match now puts
11.72 mV on rf_in for 2 mV of EMF against 11.82 mV with the narrow shunt.
The isolation bench then gave 34.1 dB at tt, 32.9 dB at ss_cold and 34.6 dB
at ff_hot (extracted).
