Model square law from the output transfer
=========================================

Symptom
-------

The first cut of the model bench took n Ut from a polynomial fit of the
detector output difference against a DC offset on the detector gate, as
y = a1 x + a2 x^2. The fit gave a negative a2, so n Ut = a1 / (2 a2)
had no meaning, and the diode load turned off for gate offsets beyond a few
millivolts.

Cause
-----

The bleed carries about 85 % of the branch current, so the diode load sees
only the rest and follows a log law. Its compression bends the DC transfer
the other way from the detector's exponential. Under the carrier the output
pole holds det still at 916 MHz, so only the detector's own curvature
converts the carrier.

Fix
---

n Ut is fitted to the detector drain current against its gate with det held
at its quiescent voltage through a 1 ohm path to a source, and the output
transfer is kept to about 3 mV of gate offset, where it gives only A_det
(5.350 against 5.346 from .ac at tt). The model leaves the load's
compression out, so its step reads 2.4 to 7.7 % above the transistor step
through the L-match (model bench in the CI run at bfa1730).
