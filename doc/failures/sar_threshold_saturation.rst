Threshold lost near full scale
==============================

Symptom
-------

With thr = 8, a calibration whose search ended at a positive code of 120 or
more applied less than 8 LSB of threshold, down to 0.5 LSB at 127, and
nothing on the ports showed it (the review of the signed-off receiver,
finding F6).

Cause
-----

Finish applies t = 2 c + d + 2 thr in half-LSB units and holds the magnitude
at 127 whenever (abs(t) - 1)/2 exceeds it. Near positive full scale the
threshold is added past the end of the span and the excess is dropped. A
search that ends at magnitude 127 can also leave an offset beyond the span
uncorrected, which was equally silent.

Fix
---

howl_sar has a registered output sat, the port cal_sat of howl_rx, set in
Finish together with cal_done when the finish magnitude was held at 127 or
the searched magnitude was 127. It is cleared by the asynchronous reset and
stays put once the clock gate closes. The threshold itself is still
shortened near full scale, and cal_sat high tells the host that the
decision threshold may be less than thr LSB above the offset.

sar_bench checks the flag against its reference model in every calibration,
with written-out cases for searched codes 120 to 127 at thr = 8 on both
signs, 119 at thr = 8, and 126 and 127 at thr = 0. The listen bench at tt
(``signoff sim signoff/howl.toml listen --corner tt``, detector and
baseband extracted, the other blocks as schematics) reads cal_sat = 0.
