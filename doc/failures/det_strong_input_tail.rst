A strong bit corrupted the next
===============================

Symptom
-------

With the first bit at -10 dBm, the whole receiver at tt received 1, 0 as
1, 1 (``signoff sim signoff/howl.toml strong --corner tt``, extracted
howl_det and howl_bb, 4 us of carrier in that run). The detector gate
swung from -0.85 to +1.32 V under the carrier, and the mean gate
differential over the last microsecond before the second decision was
still 103 uV.

Cause
-----

A short deck of howl_bias, the extracted howl_det and howl_bb behind the
bench L-match, run with the same bit at tt and not kept, showed the
sequence after the carrier stops. The gate inverts the channel at the
carrier peaks, and the extra channel charge is left on the isolated gate,
which reads about 10 mV high 0.25 us after the carrier stops. It decays
with Rb x C, 0.7 us. The detector amplifies it, so the detector
differential fell from 430 mV under the carrier to 72 mV within 0.25 us,
but then only to 8.6 mV after 2 us. Stage 1 stayed saturated until then,
and stage 2, whose output had sat at 815 mV, slews back at about 0.4 V/us.
At the decision 4 us after the carrier stopped, stage 2 still held 350 mV,
so the 0 read 1.

Fix
---

Rb is now two bars of l = 33 rather than 75 each, so Rb x C is 0.31 us
(tau_us of the detector bench at tt, extracted). In the same short deck
the detector differential is 6.5 mV 1.5 us after the carrier stops and
stage 2 holds 15 mV at the decision, at -10 and at 0 dBm. The input loss
is set mostly by the bars' distributed capacitance, so rf_in moved only
from 83.4 to 57.9 kohm in parallel with 310.6 fF. With the L-match solved
again, the peak on rf_in for 2 mV of EMF fell from 12.13 to 11.95 mV
(benches/lmatch.py) and the gate ratio rose by 0.03 %, a cost of 0.13 dB
at -50 dBm. The detector step at 12.9 mV on the gate is unchanged
(5.007 mV). The receive bench at -50 dBm and tt (``signoff sim
signoff/howl.toml receive --corner tt``, extracted core) gave a gate
amplitude of 11.06 mV and a step of 3.75 mV, against 11.22 mV and 3.87 mV
in the CI run at bfa1730, and received 1, 0, 1.

The strong bench now carries the carrier for the last 2.5 us of bit 1,
which the 0.31 us gates settle well within, and ``make strong`` steps it at
tt with howl_det and howl_bb extracted. The table below gives that run.

.. list-table::
   :header-rows: 1

   * - Input
     - Bits
     - Gate differential under the carrier
     - Gate differential ahead of the 0
     - Gate peaks
     - Drain to gate peak
   * - -30 dBm
     - 1, 0
     - 28 uV
     - 0.5 uV
     - 0.24 to 0.47 V
     - 1.03 V
   * - -20 dBm
     - 1, 0
     - 27 uV
     - 0.7 uV
     - -0.05 to 0.67 V
     - 1.17 V
   * - -10 dBm
     - 1, 0
     - -313 uV
     - 1.0 uV
     - -0.84 to 1.31 V
     - 1.69 V
   * - 0 dBm
     - 1, 0
     - -416 uV
     - 1.1 uV
     - -1.70 to 2.29 V
     - 2.51 V

At ff_hot the bench receives 1, 0 at -10 dBm. At ss_cold it still receives
them as 1, 1 at -10, -20 and -30 dBm, with the gate differential ahead of
the 0 at 4.0, 2.5 and 1.8 uV (``signoff sim signoff/howl.toml strong
--corner ss_cold``, with ``--at input_dbm=-20`` and ``-30`` for the
others). The gate is no longer the cause there. The detector differential
decays with the output pole, about 0.84 us at ss_cold against 0.57 us at
tt (both read from the tails of these runs), and 2 us after the carrier
stops it is still 8.5, 7.0 and 6.1 mV, against 3.2 mV at tt and -10 dBm.
The receive bench at -50 dBm still receives 1, 0, 1 at ss_cold on the
shorter Rb (``signoff sim signoff/howl.toml receive --corner ss_cold``,
step 4.61 mV, gate drift 3.0 uV).

Open at ss_cold
---------------

A copy of the strong bench that also saved o1 and o2, run at ss_cold and
-30 dBm on the merged receiver, shows the remainder. Under the carrier
stage 2 rails, with o2p at 1.62 V and o2 at +883 mV. Stage 1 leaves
saturation about 2.3 us after the carrier stops, as the detector
differential falls to a few millivolts, and o2p then slews back at about
0.4 V/us, because the cross-coupled pfet on the railed side carries 0.7 of
the current that its diode twin carries and leaves only 0.3 of the half tail
current to discharge the node. At the decision of the 0, o2 still holds
+244 mV and the 0 reads 1. The same bench received 1, 0 at -45 dBm and
missed it at -40 dBm at ss_cold.

Three further attempts were simulated on copies of the project, each with
the schematic and its extraction changed alike, and not kept.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Input at ss_cold
     - Result
   * - Detector output capacitors halved (15.27 um square)
     - -10 dBm
     - 1, 1
   * - Stage 2 output capacitors halved (3.54 um square)
     - -10 dBm
     - 1, 1
   * - pfet_01v8_lvt diode clamps (w = 1, l = 0.35) across o1 and across o2
     - -30 dBm
     - 1, 1, with o2 held at +483 mV under the carrier and +13 mV at the
       decision

The clamps came closest, so a baseband whose outputs cannot rail, for
example a clamp of lower threshold with its body on its source, is the next
step. The row strong_input_bits stays on the pending list until then.
