HOWL model: chain settling of the MSB trial, with and without the equaliser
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
* Code step, clocked as the logic does
* ----------------------------------------------------------------------------
* Code -0 rails stage 2. clk rises at 1 us, the comparator decides and the
* equaliser shorts the stage 1 outputs until clk falls at 3 us, when the
* MSB trial +64 overcorrects the offset by 2 LSB. The trial is read at
* 5 us, just before the next rising edge.
alter Iatb dc = $offset_iatb
alter @Vsgn[pwl] = [ 0 0 3u 0 3.005u $vhigh ]
alter @Vm6[pwl] = [ 0 0 3u 0 3.005u $vhigh ]
alter @Vclk[pwl] = [ 0 0 1u 0 1.005u $vhigh 3u $vhigh 3.005u 0 5u 0 5.005u $vhigh ]
save v(o2p) v(o2n) v(o1p) v(o1n)
tran 5n 5.2u 0 5n
wrdata settle.txt v(o2p) v(o2n) v(o1p) v(o1n)

* ----------------------------------------------------------------------------
* Same step without the equaliser
* ----------------------------------------------------------------------------
* clk stays low, so the comparator stays in reset and the equaliser open,
* and the trial starts from the railed stage 2 of code -0.
alter @Vclk[pwl] = [ 0 0 6u 0 ]
tran 5n 5.2u 0 5n
wrdata settle_open.txt v(o2p) v(o2n) v(o1p) v(o1n)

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
