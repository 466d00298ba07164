Trim DAC step between codes +0 and -0
=====================================

Symptom
-------

At magnitude zero the trim DAC still moved the selected stage 1 output.
The DAC mismatch deck (``signoff sim signoff/howl.toml dac_mismatch``,
schematic, 40 copies held at the stage 1 common mode) read the step between
code +0 and code -0 in the table below. It was the same in every copy, so it
was systematic and not mismatch.

=======  ==============  ===============  =====================
Corner   Mean step (nA)  Mean step (LSB)  Worst copy step (LSB)
=======  ==============  ===============  =====================
tt       0.288           0.254            0.266
ss_cold  0.223           0.247            0.260
ff_hot   0.384           0.254            0.265
=======  ==============  ===============  =====================

Cause
-----

Every unit switch drain (XMON), the half cell's XMHON and the sources of
both sign switches sit on node sum, about 130 minimum drains in all. Their
current to the substrate flows from whichever output the sign switch joins
to sum, so it adds to one output at sign + and to the other at sign -.
The step was 0.260, 0.262 and 0.275 nA for each volt of the
output (0.85 V at ss_cold, 1.11 V at tt, 1.40 V at ff_hot), close to twice
131 junctions of 1e-12 S, with almost no rise from 0 C to 70 C. This points to
the conductance that ngspice places across every junction (gmin) rather
than the kit's junction current, though no run with a smaller gmin was
made. A real junction leakage
grows with the drain count in the same way, so the fix is the same.

Fix
---

A second node, sumd, carries a copy of every drain on sum. Each copy is the
same device held off, with its source on the same cell node as the switch
it copies, and a second pair of sign switches joins sumd to the output that
is not selected. Both outputs then carry the same leakage at every code and
corner, for ten more devices. The same deck then read the step below.

=======  ==============  ===============  =====================
Corner   Mean step (nA)  Mean step (LSB)  Worst copy step (LSB)
=======  ==============  ===============  =====================
tt       0.0002          0.0002           0.0054
ss_cold  0.0002          0.0002           0.0077
ff_hot   0.0002          0.0001           0.0047
=======  ==============  ===============  =====================

The added devices shift the mismatch draws of every later instance, so the
DNL figures of the two runs come from different samples.

The trim bench at tt with nominal devices (``signoff sim signoff/howl.toml
trim --corner tt --samples 0``, detector and baseband extracted) then printed an offset
before trim of -0.00001 mV and a residual of 0.101 mV at code -0.5, against
0.121 mV in the crossed-corner run before the fix.
