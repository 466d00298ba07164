MSB trial short by 0.2 LSB at its decision
==========================================

Symptom
-------

With one switch a bit and the equaliser, the recovery bench at ss_cold
still read every MSB trial 0.16 to 0.20 LSB short at its decision, referred
to the detector output, whatever the overcorrection, and 0.21 to 0.27 LSB
once the unit stacks were doubled to 48 um2. Bit 5 trials were short by
0.03 to 0.07 LSB.

Cause
-----

A bit's current leaves through the switch to o1 (near 0.84 V at ss_cold) or
through the dump switch to vdd. The switch to o1 sat out of saturation, so
the node between switch and stack (cell) moved about 50 mV with the code.
That step reached the stack's drain, its internal nodes and, through the
overlap of 64 stacks, the gate line, which settles through the reference
diode in some 4 us. Holding the gate line with an ideal source removed a
third of the error; longer switches (l = 1 and 2) made it slightly worse.

Fix
---

A cascode in every bit (w = 0.42, l = 4, m equal to the unit count, so
every bit runs the same current density), its gate on a line one diode
(XMRC) above the gate line in the reference branch. The stack drains sit
near 0.1 V above the gate line whatever the switches do. The recovery bench
then read 0.083, 0.027 and 0.014 LSB at ss_cold, tt and ff_hot, with the
stacks at 48 um2.
