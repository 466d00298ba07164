Bit after a strong bit still read 1 with the equaliser
======================================================

Symptom
-------

With the stage 1 equaliser in place, the strong bench at ss_cold still read
the 0 after a -10 dBm bit as 1. A chain deck driven by the detector-output
differential recorded from that run (ideal common mode, extracted baseband,
schematic DAC and comparator) showed o2 at +3.8 mV just ahead of the
decision, while o1 already read -2.6 mV, the right sign.

Cause
-----

The equaliser releases the chain when clk falls, 2 us after the carrier
stops. The detector output, through its own pole of about 0.8 us at
ss_cold, is then still some 7 mV above its quiet level and falls through the
threshold only in the last half microsecond before the decision. Stage 2
rails again after the release and, with 53 fF on each output, cannot follow
the input back across zero in time.

Fix
---

The stage 2 pole capacitors are 19 fF (w = l = 3). In the same chain deck
o2 read +3.8, -2.7, -4.1 and -6.1 mV at the decision with 53, 26, 19 and
9 fF, and -7.8 mV with none. A second equaliser across o2 changed nothing.
The noise bandwidth is set by the detector pole, so the threshold over noise
did not move (6.04 at ss_cold, 70 C, CI run at 2180808), and the strong
bench received both bits at every corner in that run.
