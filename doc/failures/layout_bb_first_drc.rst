Baseband layout with 59 DRC errors on its first run
===================================================

Symptom
-------

The first run of layout/howl_bb.tcl (``make build/layout/howl_bb.gds``)
reported 59 errors in Magic's DRC. The same run also left eight devices
unplaced, one of each generated definition.

Cause
-----

Three rules were broken. The via2 landing on the drain track of each
stage 2 finger (w=1) came 0.13 um from the source track below it, under
the 0.14 um of met2.2. The upper poly contacts of the l=0.35 loads were
left unjoined, and each m1 island alone is under the 0.083 um2 of met1.6.
The via3 to each MIM top plate sat 0.54 um from the capm edge, under the
1.34 um of capm.11, and 0.34 um from the bottom plate, under the 0.4 um of
met3.3d. The missing devices came from the box, which Magic's generator
leaves inside the new definition, so the first placement of each one was
refused.

Fix
---

The stage 2 drain via2 is placed 50 nm above its track, the upper contacts
of every load get an m1 bar like the lower ones, and the via3 is moved to
1.6 um above the top plate edge on an m4 stub. The script selects the top
cell again after each new definition. The next run reported no DRC errors
and placed all 28 devices, and ``signoff run signoff/howl_bb.toml`` passed
drc and lvs.
