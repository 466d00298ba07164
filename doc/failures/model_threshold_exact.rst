Model threshold taken as exactly 8 LSB
======================================

Symptom
-------

The model's threshold over noise, error rates, false-bit rate and
sensitivity took the decision threshold as exactly 8 LSB, while the same
model drew a residual of 1.2 to 1.5 LSB rms for a search with decision
noise. A calibrated part's threshold is 8 LSB less its own residual, so the
printed false-bit rate of 1e-9 to 1e-7 stood for a part without noise in
its calibration (the review of the signed-off receiver, finding F2). The
0 C end of the temperature range was never printed.

Cause
-----

The residual with decision noise was added as a separate figure for the
residual row and never fed back into the threshold that the same search
sets. The thresholds of a population of parts are a spread, and an error
rate averaged over that spread is ruled by its low tail.

Fix
---

The model runs the search of howl_sar twice on the same offsets and the
same decision noise, with thr = 0 for the residual and thr = 8 for the
threshold, each trial on the DAC weights of one mismatch copy. The
threshold of a part is the signal it needs to read 1 at its final code. The
bench prints the first percentile of threshold over noise, and the false-bit
rate, bit error rate, wake-word error and sensitivity averaged over the
calibrations, beside the nominal figures. Printed rows hold the first three
at 0 C and 70 C at every corner. The locked row threshold_to_noise keeps
its nominal figure of 8 LSB over the noise.

At tt the first percentile is 3.6 at 0 C and 3.8 at 70 C, under the 4 of the
nominal row, and the false-bit rate averaged over calibrations is 7e-4 and
2e-5 against 5e-9 nominal (model bench at tt with the nominal DAC weights
for every trial, extracted detector and baseband). Most of the average
comes from the 0.1 % of calibrations whose search ends at full scale and
whose threshold is shortened (finding F6), and the rest from the low tail
of the residual. These are estimates, and the decision noise behind them is
the next thing to cut.
