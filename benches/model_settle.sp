HOWL model: chain settling after a code step from a railed stage 2
* ----------------------------------------------------------------------------
* model_settle.sp  MSB trial decided 2 us after its code change
* ----------------------------------------------------------------------------

.include benches/howl_fixture.spice
.include benches/model_chain.spice

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Set by benches/model.py: the logic high, the Iatb that puts the chain's
* offset 62 LSB from code zero, and the Iatb window of the trial code's
* transfer.
set vhigh = 1.8
set offset_iatb = 0
set window_low = 0
set window_high = 0
set window_step = 0

* ----------------------------------------------------------------------------
* Code step
* ----------------------------------------------------------------------------
* Code -0 rails stage 2 until 1 us, when the MSB trial +64 overcorrects the
* offset by 2 LSB. The decision on it would come at 3 us.
alter Iatb dc = $offset_iatb
alter @Vsgn[pwl] = [ 0 0 1u 0 1.001u $vhigh ]
alter @Vm6[pwl] = [ 0 0 1u 0 1.001u $vhigh ]
save v(o2p) v(o2n)
tran 5n 3.2u 0 5n
wrdata settle.txt v(o2p) v(o2n)

* ----------------------------------------------------------------------------
* Transfer at the trial code
* ----------------------------------------------------------------------------
* From short of the offset to beyond the level that the start would have
* under the trial code, so that any level between the settled and the
* start one can be referred to the detector output.
option reltol=1e-5 vntol=1e-8 abstol=1e-14
alter Vsgn dc = $vhigh
alter Vm6 dc = $vhigh
save all
dc Iatb $window_low $window_high $window_step
wrdata settle_transfer.txt v(rep) v(det) v(o2p) v(o2n)
.endc

.end
