Search decided before the detector offset had arrived
=====================================================

Symptom
-------

One fixed-seed mismatch part at ss_cold calibrated to 39.5 LSB where
40.5 LSB was needed and left 0.26 mV against the limit of 0.25 mV, with
the detector outputs open as in use (review run: whole receiver, extracted
detector and baseband, a source in series with the stage 1 input for the
trip point). The trim bench had passed it, because its trip-point walk
tied both detector outputs to their mean through 10 Mohm from time zero.
That load held 6 % of the detector offset back in the same review, so the
bench calibrated a different offset from the one the part had in use.

With the walk made a pure current, a chain offset set by 7.79 nA into
the detector outputs from enable reproduced the miss on the previous
search at ss_cold (trim bench, schematic bias, DAC and comparator,
extracted core, nominal part). It lands 0.63 LSB above the bit 3 trial
level, the search dropped bit 3, ended at 39.5 LSB and left 0.275 mV.
7.75 nA ended at 39.5 LSB too (0.216 mV), 7.83 nA at 40.5 LSB (0.096 mV).

Cause
-----

The 8 pF search capacitor narrowed the differential pole of det and rep to
21.1 kHz at tt and 13.5 kHz at ss_cold, a time constant near 12 us at
ss_cold. The capacitor carries no common-mode charge, but the detector
offset is a difference of det and rep and has to charge it through that
pole. At ss_cold about 5 % of the offset had not arrived at the sign
decision and 1.7 % at the bit 3 trial, so a part whose settled offset lay
within that error above a trial level had the bit dropped, and a binary
search cannot take a dropped bit back. The error scales with the offset,
so larger offsets were exposed over a wider window and at earlier bits.
The model's search took the offset as settled at every decision, so its
residual share held none of this error.

Fix
---

The fix has three parts. The correction alone, with 8 pF, still leaves
3.65 LSB across the span at ss_cold, and 4 pF with the previous search
1.08 LSB (model bench, schematic detector), so the first two are both
kept.

* The logic decides bits 6 to 1 by one trial each, sets bit 0, then steps
  one LSB up or down by a majority of three decisions and takes the
  half-LSB finish by a majority of three at the corrected code. The
  correction takes back any trial decided wrongly by up to one LSB. The
  finish is read on the last decision's edge, so cal_done still rises 23
  edges after the release.
* The search capacitor is 4 pF, which widens the pole to 39 kHz at tt and
  25 kHz at ss_cold, enough that what is still missing at a trial stays
  within the correction at ss_cold.
* The model's search takes the share of the offset still missing at each
  decision from a settling run of the detector in the search state
  (benches/model_offset.sp), at the earliest clock phase of en.

The table gives the model bench on the schematic detector at each corner
(``signoff sim signoff/howl.toml model --schematic``, this release before
CI), with the offset lag unless the row says otherwise. The worst
noiseless residual across the trim span comes from the same bench.

.. list-table::
   :header-rows: 1

   * - Search
     - Share over 0.25 mV, tt, ss_cold, ff_hot
     - Worst residual across the span, ss_cold
   * - Binary, votes on bits 1 and 0, 8 pF (previous), offset taken as
       settled
     - 7.2, 5.6, 10.4 %
     - 0.51 LSB
   * - The same with the offset lag
     - 7.2, 11.5, 10.4 %
     - 4.64 LSB
   * - With the correction, 8 pF
     - 5.2, 6.3, 7.4 %
     - 3.65 LSB
   * - With the correction, 6 pF
     - 5.8, 5.0, 8.0 %
     - 1.38 LSB
   * - With the correction, 5 pF
     - 6.0, 5.2, 8.2 %
     - 0.63 LSB
   * - With the correction, 4 pF (built)
     - 6.2, 5.5, 8.7 %
     - 0.51 LSB

The wider pole lets more noise into every decision (161 against 145 uV at
tt), and the correction more than makes up for it: against the previous
search taken as settled on the same runs, the share falls at every corner.
These schematic runs read some 8 % more noise than the extracted core of
the CI run at b1c052e (145 against 130 uV at tt with 8 pF), so their
shares lie above the 5.7, 4.7 and 8.2 % that the pending list gave.

5 pF was drawn first. On its extracted core (an interrupted CI run of this
release) the model gave 5.1, 4.4 and 7.2 %, but 2.3 % of the offset still
missing at the first trial at ss_cold and a worst noiseless residual of
0.96 LSB across the span, so a part with an offset near 64 LSB lost more
than the correction takes back. The search capacitor is therefore 4 pF. At
6 pF and more such parts miss by more again.

On the extracted core (CI run at f93d1dd) the built search leaves 5.3, 4.9
and 7.6 % over 0.25 mV at tt, ss_cold and ff_hot, 1.3 % of the offset
still missing at the first trial at ss_cold and at most 0.517 LSB across
the span at every corner. The trim bench's ten seeds gave at most 0.109,
0.100 and 0.109 mV, and the case of 7.79 nA, now the row
residual_settling_window, ended at 40.5 LSB with 0.038 mV.
