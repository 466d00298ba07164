Wrong MSB decision after stage 2 rails
======================================

Symptom
-------

In the sign-off run at commit f285682 the trim bench at ss_cold, sample 4,
printed a residual of 0.329 mV against the limit of 0.25 mV, with an offset
before trim of -10.45 mV and a final code of +64.5. Every other sample of
the 30 stayed within 0.10 mV. The dummy drains added to the trim DAC shift
the mismatch draw of every later device, so this sample is a new draw, and
its offset sat about 62.7 LSB from zero, just under the MSB trial.

Cause
-----

A copy of the trim bench that also saved o1 and o2 showed the search. At
code zero the offset of some 60 LSB rails stage 2 (o2 at +873 mV). The MSB
trial then overcorrects by only 1.3 LSB, so o2 must swing through zero to
-11.6 mV, but the cross-coupled load on the railed side returns 0.7 of the
current that its diode twin carries, and o2 slews back at about 0.4 V/us.
At the decision 2 us after the code change o2 still read +155 mV, so the
search kept bit 6, cleared every lower bit and ended 1.8 LSB past the
offset. The strong-input case at ss_cold (note det_strong_input_tail) has
the same cause.

Fix
---

howl_cmp has two pfet_01v8_lvt diodes (w = 1, l = 0.35) across its inputs,
which hold the swing of o2 near 0.48 V at ss_cold. Sample 4 then ends at
+61.5 with a residual of 0.076 mV, and o2 reads +7.6 mV at the decision
on its way to -11.6 mV, so the margin is small. The variants below were
run on copies of the project at ss_cold, samples 1 to 4, and with the
baseband bench at ff_hot, whose two-stage gain must stay at 30 or more.

.. list-table::
   :header-rows: 1

   * - Clamp
     - o2 at code zero
     - Sample 4 residual
     - Gain at ff_hot
   * - none
     - +873 mV
     - 0.329 mV
     - 40.2
   * - pfet_01v8, w = 1, l = 0.35
     - +856 mV
     - 0.430 mV
     - 40.2
   * - pfet_01v8_lvt, w = 1, l = 0.35, body on vdd (kept)
     - +477 mV
     - 0.076 mV
     - 32.2
   * - pfet_01v8_lvt, w = 1, l = 0.35, body on source
     - +406 mV
     - 0.076 mV
     - 10.3
   * - pfet_01v8_lvt, w = 1, l = 0.5, body on source
     - +478 mV
     - 0.076 mV
     - 25.0
   * - pfet_01v8_lvt, w = 1, l = 0.7, body on source
     - +528 mV
     - not finished
     - 32.9

A diode that clamps low enough at ss_cold leaks enough at ff_hot to load
stage 2 near balance, so the kept clamp trades about a fifth of the ff_hot
gain for the recovery. A search that gives a railed stage 2 more time, or
a baseband that cannot rail, would remove the trade.

Later
-----

The clamp is gone. The tail was not stage 2 alone: the MSB switches' gate
charge also kicked stage 1 towards the offset at every code change (note
dac_switch_kick). A transmission gate across the stage 1 outputs, closed
once the latch has decided and opened when clk falls, now starts every trial
from balance (notes cmp_equaliser_pfet and dac_cascode_gate_line), and the
recovery bench holds the settling error at the decision to 0.25 LSB at
every corner.
