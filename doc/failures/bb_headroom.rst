Baseband second tail starved at ss_cold
=======================================

Symptom
-------

The first sizing used pfet_01v8 loads of w=10 l=0.5 in stage 1 and a stage 2
pair of w=4 l=1. A DC operating point of both stages at ss_cold (schematic,
1.62 V, 0 C, input 0.45 V below vdd) put the stage 1 outputs at 0.73 V and
left the stage 2 tail at 0.137 V, below the 0.2 V that a vbn unit needs.

Cause
-----

The pfet_01v8 threshold sets the stage 1 output common mode about 0.9 V
below vdd at that corner, and the stage 2 pair needs about 0.6 V of gate to
source voltage on top of the tail.

Fix
---

The stage 1 loads were made short and wide (w=16 and w=11.2, l=0.35), so
they sit deep in weak inversion and lift the stage 1 outputs to 0.80 V at
ss_cold. The same operating point then puts the stage 2 tail at 0.194 V,
still slightly under 0.2 V, and the baseband testbench
(``signoff sim signoff/howl.toml baseband --corner ss_cold --samples 0``,
schematic) gives idd_ua = 0.98 against 1.00 at tt.
