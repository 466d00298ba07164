Detector gate bias slewing through the calibration wait
=======================================================

Symptom
-------

With the Wait step at 8 periods, two of ten mismatch samples of the trim
bench at ss_cold (samples 7 and 9) still ended with data stuck at 1 over the
whole trip-point ramp. In sample 9 the detector differential swung to -46 mV
at 38 us before it settled at -6.7 mV near 50 us, and the sign was decided in
that swing.

Cause
-----

The gate bias node of howl_det was fed by one bias unit (0.1 uA, 0.08 uA at
ss_cold). At start-up that feed alone charges both 4 pF coupling caps through
Rb to the gate voltage, about 3 pC, which takes some 40 us at ss_cold. The
first budget counted only the Rb x C time constant (0.65 us) and not this
slew.

Fix
---

The feed and the bias diode carry four units (m=8 on each half of both
stacked pairs), so the slew takes about a quarter of the time, and the pair
current is unchanged (det_v 1.286 V, a_det 4.11 at tt). The detector draws
0.3 uA more. All ten samples at ss_cold then gave a residual of at most
0.095 mV (``signoff sim signoff/howl.toml trim --corner ss_cold``,
schematic).
