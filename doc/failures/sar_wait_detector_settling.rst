Sign decided before the detector settled
========================================

Symptom
-------

One of ten mismatch samples of the trim bench at tt (sample 7) ended at a
code of -0.5 LSB, and data stayed at 1 over the whole trip-point ramp, so no
residual could be measured.

Cause
-----

After en rises, the detector bias node charges both 4 pF coupling caps from
a feed of 0.1 uA, which takes about 25 us. While it does, the detector pair's
mismatch moves the detector differential by millivolts (to -3.7 mV in that
sample before it settled at -0.8 mV). The sign was decided 4 periods after
the reset release, inside that transient, so it came out negative while the
settled offset was positive, and every magnitude trial was then cleared.

Fix
---

The Wait step of howl_sar lasts 8 periods. The sign is decided about 42 us
after en, and cal_done rises 76 us after en at tt. All ten samples then gave
a residual of at most 0.10 mV (``signoff sim signoff/howl.toml trim --corner
tt``, schematic). At ss_cold the wait was still too short, as the note on
detector gate bias slewing describes.
