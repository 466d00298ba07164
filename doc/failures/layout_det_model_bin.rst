Detector fingers across a model bin
===================================

Symptom
-------

The first extracted detector bench gave, at tt, a_det = 12.3 and an output
pole of 102 kHz, against 5.21 and 291 kHz for the schematic on the same bench
(``signoff sim signoff/howl_det.toml detector --corner tt``, with and without
``--schematic``). At ss_cold a_det read 62.

Cause
-----

XMD and XMR were drawn as six fingers of w=4.25 each. At l=2.5 the kit's
nfet_01v8_lvt changes model bin at w=7, so the fingers no longer shared a
bin with the pair mirror (w=7.7). The pair current changed, and with the
bleed taking a fixed current, the diode loads got much less current.
det_model_bin_ratio.rst describes the same effect for the pfet bleeds.

Fix
---

XMD and XMR are now two fingers of w=12.75 each, in a cross-coupled quad
with a shorted dummy at each row end. At tt the extracted bench then gave
a_det = 5.35, a pole of 265 kHz and a step of 5.01 mV (schematic: 5.21,
291 kHz, 4.89 mV).
