Trim DAC DNL at the major carry over mismatch
=============================================

Symptom
-------

With nominal devices the model bench prints a DNL of 0.05 to 0.08 LSB for
codes up to 64. Over 40 mismatch copies the DAC mismatch deck
(``signoff sim signoff/howl.toml dac_mismatch``, schematic, after the dummy
drains were added) printed the figures below. Every copy was monotonic.

=======  ===========  ===================  =====================
Corner   Worst (LSB)  Carry 63 to 64, rms  Copies over 0.35 LSB
=======  ===========  ===================  =====================
tt       0.411        0.204 LSB            2
ss_cold  0.453        0.223 LSB            3
ff_hot   0.355        0.180 LSB            2
=======  ===========  ===================  =====================

Cause
-----

The worst step is the carry into code 64, where bit 6 (64 units) replaces
bits 0 to 5 (63 units). Its spread is that of 127 independent units, so an
rms of 0.2 LSB means a unit current spread of about 1.8 % for the 24 um2
stack. The budget of 0.35 LSB is then 1.75 sigma, and some 8 % of parts
exceed it.

Fix
---

Not fixed. The DNL over the copies is now printed at every corner beside
the nominal figure. Holding the carry to 0.35 LSB at 3 sigma would need a
unit spread near 1 %, about three times the unit area.
