Receive run on the extracted core past its time limit
=====================================================

Symptom
-------

Once howl.toml simulated the drawn detector and baseband, the receive bench
did not finish within its 45 minutes at any corner (``signoff sim
signoff/howl.toml receive --corner C`` at tt, ss_cold and ff_hot, with a
fourth run at -56 dBm beside them). The same bench on the schematic had
taken about 20 minutes at tt.

Cause
-----

Magic lists every finger and every unit of a drawn device as a transistor of
its own, and the shorted dummies too. The receiver went from 126 to 342
transistors, and every one of them is evaluated at each of the carrier's
points.

Fix
---

``make extract`` merges the parallel fingers of the extraction
(layout/merge_fingers.py): fingers of one model and size with the same gate,
body and channel nets become one device with m and mult set to their count,
their junction areas summed, and the dummies with all four terminals on one
net are left out. Every net and capacitor stays as extracted, and howl.toml
names the merged netlists as its extraction of the two blocks. The detector
bench at tt gave the same step on both netlists (5.0072 mV against
5.0071 mV) and a pole within 0.3 %. The receive deck cut to 2.5 us of carrier
took 390 s on the merged netlists, about what the schematic took.
