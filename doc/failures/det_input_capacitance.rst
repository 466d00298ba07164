Detector input capacitance over its limit
=========================================

Symptom
-------

The first detector run at tt gave zin_c_ff = 319 at rf_in, against the limit
of 0.3 pF for that node.

Cause
-----

The detector was an nfet_01v8_lvt of w=30 l=2.5. In weak inversion its gate
capacitance was 0.30 pF, about half of the oxide capacitance, not the quarter
expected by hand. The bottom plate of the coupling capacitor and its
substrate load were also placed on rf_in.

Fix
---

The coupling capacitors now have their bottom plates on the gates and the
pair is w=25.5 l=2.5, which gives zin_c_ff = 279 at tt. The pair area is
set by this limit, so the pair sets most of the output offset
(``signoff sim signoff/howl.toml detector --corner tt``, schematic).
