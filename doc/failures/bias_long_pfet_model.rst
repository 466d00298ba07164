Current sense devices longer than the model bins
================================================

Symptom
-------

The first startup run stopped with "could not find a valid modelname" on the
sense device XMSP of howl_bias, a pfet_01v8 of w=1 l=32.

Cause
-----

The kit's pfet_01v8 and nfet_01v8 models are binned up to a length of
20.2 um, so the quarter-current pfet (l=32) and the eighth-current nfet
(l=64) had no model.

Fix
---

The quarter copy is two pfet_01v8 of w=1 l=16 in series and the eighth copy
is four nfet_01v8 of w=1 l=16 in series. The startup testbench then ran at tt
(``signoff sim signoff/howl.toml startup --corner tt``, schematic).
