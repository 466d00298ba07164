Block benches on an ideal bias
==============================

Symptom
-------

The detector, baseband and model benches biased every block from an ideal
100 nA reference at every corner, while howl_bias gives 0.0995 uA at tt,
0.0815 uA at ss_cold and 0.128 uA at ff_hot. The baseband bench drove its
input at vdd - 0.45 V, 1.35 V at tt and 1.17 V at ss_cold, while the
detector outputs sit at 1.294 V and 1.030 V. The startup bench loaded vbp
with 44 unit gates, where the receiver has 56 (the review of the
signed-off receiver, finding F3).

Cause
-----

The block benches were written before the bias was characterised, each
with its own reference, and were never moved onto howl_bias. The startup
bench counted the detector's gates before its feed grew to five units.

Fix
---

benches/bench_bias.spice places howl_bias on the bench supply, enabled from
the start, with a unit pfet copy whose current every bench prints
(ibias_ua). The detector and baseband decks and every model deck include
it, and each fails when the bias sits in its zero-current state. The
baseband bench takes its input common mode from a quiet howl_det on the
same lines, and the startup bench loads vbp with 56 unit gates and vbn with
10.

At tt the model bench gave the same figures within 0.1 % on both biases
(unit current 0.0999 uA ideal, 0.0995 uA real), except the offset spread of
its 24 copies, 5.98 against 6.98 mV. The bias devices now draw their
mismatch first in the same seed sequence, so the copies are a different
sample, and a sigma from 24 copies is uncertain by about 15 %. At 0 C and
70 C the real bias runs at 0.092 and 0.111 uA, which moved the LSB by under
1 % and threshold over noise from 5.55 to 5.62 at 0 C and from 5.93 to 5.85
at 70 C. These runs (``signoff sim signoff/howl.toml model --corner tt``,
extracted detector and baseband) took the DAC weights of the nominal chain
for every trial. The detector bench step moved from 6.40 to 6.30 mV at
ss_cold on the real bias and is unchanged at tt and ff_hot. The start-up
time rose from 9.2 to 11.1 us at tt with the 12 more gates.
