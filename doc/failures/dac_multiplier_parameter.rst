Trim DAC bits that did not scale
================================

Symptom
-------

In the first DAC run at tt, bit 6 alone sank the same 0.52 nA as bit 0.

Cause
-----

The unit cell subcircuit took its multiplicity as a parameter named mult and
passed it on as m={mult}. In this ngspice the name mult on a subcircuit
instance is taken by the simulator, so every cell was built once. The kit's
own transistor subcircuits also use mult, and only for the mismatch scaling,
so m alone multiplies the current but keeps the mismatch of one device.

Fix
---

The cell parameter is named units, and every device of a cell carries both
mult={units} and m={units}. Bit 6 then sank 64 units. Operating-point runs of
a DAC deck at tt, schematic.
