HOWL model: arrival of a detector offset through the search pole after enable
* ----------------------------------------------------------------------------
* model_offset.sp  Detector offset settling from enable, search state
* ----------------------------------------------------------------------------

.include benches/howl_fixture.spice
.include benches/model_chain.spice

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* set by benches/model.py
set vhigh = 1.8

* Offset current
*
* Iatb steps with en, as a mismatch of the detector branch currents comes
* up with the bias, and sets about 9 mV between det and rep. The run
* without it holds the start-up of the matched chain, which is taken off.
alter @Ven[pwl] = [ 0 0 2u 0 2.01u $vhigh ]
alter @Iatb[pwl] = [ 0 0 2u 0 3u 10n ]
save v(det) v(rep)
tran 50n 150u 0 50n
wrdata offset_settle.txt v(det) v(rep)

alter @Iatb[pwl] = [ 0 0 150u 0 ]
tran 50n 150u 0 50n
wrdata offset_start.txt v(det) v(rep)
.endc

.end
