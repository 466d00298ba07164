Bias start-up read through a trapezoidal ammeter error
======================================================

Symptom
-------

The first startup run at tt printed start_en_us = 95 although vbp, vbn and
the core nodes of howl_bias had settled within 20 us of en. In a run of the en
case alone the unit pfet current drifted from 119 nA at 20 us to 108 nA at
179 us, while its gate, source and drain stayed constant to 0.1 mV. In the
deck with both cases the same current dropped to 99.5 nA at the 100 us
breakpoint of the supply ramp.

Cause
-----

Trapezoidal integration left a slowly decaying error in the branch current of
the 0 V source after the start-up kick, which pulls vbp from vdd to below 0.5 V
within 0.6 us. The error vanished at the 100 us breakpoint, where the
integrator restarts.

Fix
---

The startup testbench sets ``method=gear`` before its transient. The unit
current then settles to 99.46 nA by 20 us and start_us reads 4.47 us at tt
(``signoff sim signoff/howl.toml startup --corner tt``, schematic).
