Detector gate oxide over its rating below -10 dBm
=================================================

Symptom
-------

The strong-input bench prints the largest voltage across the detector
transistor XMD's gate oxide. At -10 dBm the drain-to-gate voltage reached
1.69 V at tt and 2.03 V at ff_hot, where the drain (det) sits near 1.2 V
while the gate swings to -0.88 V at the negative carrier peak. At -15 dBm
and ff_hot it was 1.65 V (``signoff sim signoff/howl.toml strong --corner
ff_hot --at input_dbm=-15``, extracted howl_det and howl_bb).

Cause
-----

Nothing limits the gate swing. The L-match raises the carrier about six
times onto rf_in, and the 4 pF coupling passes nearly all of it to the
gate, so the gate swings about 1.1 V each way at -10 dBm.

Fix
---

None yet. Interpolated in dB between the runs, the drain-to-gate voltage
passes 1.8 V at -8.4 dBm at tt and at -12.9 dBm at ff_hot, which is the
absolute maximum input until the gate swing is limited. A limiter at
rf_in must keep its capacitance within about 15 fF to cost no more than
0.2 dB at -50 dBm, with rf_in at 310.6 fF.
