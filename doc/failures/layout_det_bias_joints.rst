Gate resistor joints lowered the input resistance
=================================================

Symptom
-------

With XRBD and XRBR drawn as six bars of l=25 each in series, the extracted
detector bench gave rf_in = 58.7 kohm in parallel with 311 fF at 916 MHz,
against 96.8 kohm with 256 fF for the schematic. The L-match is designed
for the input resistance, and the square-law step at a given input power
scales with it.

Cause
-----

Each joint between two bars (end contacts, m1 stubs, an m2 jumper) carries
about 1.5 fF to vss and to nearby nets. At 916 MHz that is about 116 kohm,
comparable with the 28 kohm of one bar. Seen from the gate, the resistor
then has a lower impedance than its DC value. With the joint capacitances
removed from the extracted netlist, rf_in read 90 kohm. In ideal chains
of 0p35 bars (150 um in all, 1.5 fF a joint), six bars gave 60 kohm, four
69 kohm, two 88 kohm and one 113 kohm.

Fix
---

Each resistor is now two bars of l=75, interleaved D R R D, and its one
joint is at its midpoint. The extracted bench gives rf_in = 83.5 kohm in
parallel with 313 fF at tt. The remaining difference from the schematic
comes from the extracted model and the wiring. Magic names the bars
res_high_po_0p35, whose model has no body capacitance, while the schematic's
res_high_po includes some.
