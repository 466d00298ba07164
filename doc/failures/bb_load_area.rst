Larger stage 1 loads cost headroom or gain
==========================================

Symptom
-------

The stage 1 loads (XM4 to XM7) set 1.88 mV of the baseband's 2.34 mV input
offset sigma at ss_cold (200 copies, schematic). Each way of doubling their
area lost either the headroom of the second tail or the gain margin at
ff_hot. The table below gives the operating point of howl_bb behind a quiet
howl_det, with the trim DAC at code zero and the comparator in reset, at
ss_cold, with the odd-mode capacitance and resistance of o1 at 100 kHz
(scratch decks, schematic, not kept). The o1 capacitance includes the trim
DAC's 56 fF.

.. list-table::
   :header-rows: 1

   * - Loads
     - o1
     - Second tail
     - o1 capacitance
     - o1 resistance
   * - Today, w=1.6 l=0.35, 10 and 7 fingers
     - 849 mV
     - 238 mV
     - 127.6 fF
     - 1.336 Mohm
   * - w=2.24 l=0.49, same W/L and bin
     - 809 mV
     - 205 mV
     - 157.4 fF
     - 1.351 Mohm
   * - w=1.6 l=0.35, 20 and 14 fingers
     - 886 mV
     - 269 mV
     - 142.1 fF
     - 1.268 Mohm
   * - w=2.9 l=0.385
     - 847 mV
     - 236 mV
     - 157.2 fF
     - 1.308 Mohm

Cause
-----

The loads run between weak and moderate inversion. At the same W/L a longer
finger has a higher threshold, which lowers o1 by 40 mV and the second
tail by 33 mV. More fingers at the same length move the loads deeper into weak
inversion, which lifts o1 but raises their transconductance per current,
so the stage 1 resistance falls by 5 % at ss_cold and 7 % at ff_hot, where
the two-stage gain is 32.2 against its limit of 30. Doubling the stage 2
pair to win the tail back added another 21 fF to o1.

Fix
---

The stage 1 loads are unchanged. Doubling them would cut the chain sigma
at ss_cold by only about 0.13 mV, because the detector pair sets most of
it (det_replica_strings.rst).
