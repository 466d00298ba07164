Multiplied devices kept the mismatch of one unit
================================================

Symptom
-------

An operating-point run of 300 mismatch samples at tt (seeds 201 to 500, the
deck assembled by ``signoff sim signoff/howl.toml detector --corner tt
--samples 20`` with its analyses cut to one operating point, schematic) gave
an output offset sigma of 5.19 mV against the limit of 5 mV. The hand
estimate was 4.2 mV.

Cause
-----

The kit divides the threshold mismatch by sqrt(l*w*mult), and mult is a
parameter of the kit subcircuit of its own. An instance with m=6 alone gets
six times the current but the mismatch of one unit. In a test with a
pfet_01v8 of w=1 l=8 over six seeds, m=6 alone spread the current by about
3.5% either way, and m=6 mult=6 by about 1%. The bleed halves (m=6) therefore
counted as single 8 um2 devices.

Fix
---

Every multiplied device in howl_det carries mult equal to m. The same 300
samples then gave a sigma of 4.35 mV, with the nominal figures unchanged.
Other blocks that rely on m for matching need the same parameter.
