Bleed ratio lost across a model bin
===================================

Symptom
-------

In the first detector run at tt the bleed pfet_01v8 of w=3 l=8 carried
153 nA instead of the 300 nA expected from three units of w=1 l=8, so the
diode loads took most of the branch current and A_det read 1.64.

Cause
-----

The kit's pfet_01v8 models are binned in width, and w=1 and w=3 fall in
different bins. The operating point gave a threshold of 1.034 V for the w=3
device against 0.969 V for the unit, so a width ratio is not a current ratio
across the bin edge.

Fix
---

Every copy of the vbp unit in howl_det is built from w=1 l=8 devices with m,
in stacked pairs where more area is needed. The bleed then carried 293 nA
(``signoff sim signoff/howl.toml detector --corner tt``, schematic). The nfet
mirror from the bias diode into the pair keeps both devices in the same bin
(w of at least 7 um, l of 2.5 um).
