Equaliser that did not equalise at ss_cold
==========================================

Symptom
-------

A first equaliser of one pfet_01v8 (w = 0.42, l = 0.5, gate low once the
latch had decided) across o2 and another across o1 left o2 at +0.30 V and
o1 at +83 mV through the whole clk-high half at ss_cold.

Cause
-----

At ss_cold o1 and o2 sit near 0.84 and 1.07 V, and the body on vdd raises
the pfet threshold to about 1 V. With 1.07 V from gate to source the
switch carried 0.11 uA, less than the stage current it had to overcome.

Fix
---

A transmission gate of nfet_01v8_lvt (w = 0.42, l = 0.15) and
pfet_01v8_lvt (w = 0.42, l = 0.35) across o1 only. The nfet conducts at
ss_cold and the pfet at ff_hot. With o1 balanced, stage 2 has a balanced
input and leaves its rail inside the clk-high half by itself, so a second
switch across o2 changed no decision and was left out.
