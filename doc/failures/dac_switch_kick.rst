Trim code change kicked stage 1 the wrong way
=============================================

Symptom
-------

With an equaliser across the stage 1 outputs, every MSB trial at ss_cold
still began with stage 1 swinging some 67 mV towards the offset and stage 2
railing towards it (+0.44 V) within 0.5 us of the code change. At the
decision 2 us later o2 read +40 mV against a settled -2.6 mV, the same wrong
decision as without the equaliser (chain transient on the schematic, offset
of 63.5 LSB in series with the stage 1 input).

Cause
-----

The steering switches of each bit were scaled with the bit (m = 64 on bit
6). Their gate charge and overlap moved node sum by 0.17 V when m6 rose,
and the sign switch, a standard nfet in weak inversion at o1's level, let
that charge into o1p over a few hundred nanoseconds.

Fix
---

One switch pair a bit whatever its weight, so bit 6 toggles one minimum
gate. The earlier reason for scaling the switches (note dac_switch_drop) is
met by the cascode of note dac_cascode_gate_line, which keeps every stack
drain at the same voltage. The sign switches are nfet_01v8_lvt, w = 1, so
sum stays within a few millivolts of o1.
