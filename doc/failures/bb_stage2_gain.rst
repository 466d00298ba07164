Baseband stage 2 gain above 8
=============================

Symptom
-------

With a cross-coupled to diode ratio of 0.75, DC and AC runs of both stages
(schematic, tt, ss_cold and ff_hot) gave a stage 2 gain of 8.6 to 9.7,
over the limit of 8.

Cause
-----

Both the stage 2 pair and its loads were in weak inversion, where the gain
is about (1 + r)/(1 - r) times the ratio of the slope factors, 7 times 1.3
at a ratio r of 0.75. Narrower loads made it worse (11 to 15), because a
load in moderate inversion has less gm for its current.

Fix
---

The stage 2 ratio was set to 0.7 (w=20 diode, w=14 cross-coupled, l=0.5),
with the loads kept deep in weak inversion. The baseband testbench
(``signoff sim signoff/howl.toml baseband``, schematic, no mismatch) now
gives gain2 = 6.87 at tt, 7.12 at ss_cold and 6.38 at ff_hot.
