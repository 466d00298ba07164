HOWL trim: calibration time, residual and untrimmed offset
* ----------------------------------------------------------------------------
* trim.sp  Whole receiver, residual offset after calibration
* ----------------------------------------------------------------------------

.include cells/howl_rx.spice
.include benches/howl_fixture.spice

* ----------------------------------------------------------------------------
* Supply, enable and bit clock
* ----------------------------------------------------------------------------

* en is high in the DC sweep below and rises at 2 us in the transient
VDD    vdd       0 {vdd}
VEN    en_drive  0 dc {vdd} pwl(0 0 2u 0 2.01u {vdd})
VCLK   clk_drive 0 dc 0 pulse(0 {vdd} 4u 5n 5n 1.995u 4u)

* threshold code 0, so data flips at the trimmed null itself
RTHR5  thr5 0 10k
RTHR4  thr4 0 10k
RTHR3  thr3 0 10k
RTHR2  thr2 0 10k
RTHR1  thr1 0 10k
RTHR0  thr0 0 10k

VEMF   emf 0 0

* ----------------------------------------------------------------------------
* Trip-point ramp into atb_p and atb_n
* ----------------------------------------------------------------------------

* Each side is driven through 10 Mohm from the mean of the two atb nodes plus
* or minus half the ramp, so no common-mode current flows. The ramp holds at
* zero until 100 us, goes down, sweeps up through the trip point for 100 us
* and back down for 100 us, one decision every 4 us.
VRAMP  ramp 0 dc 0 pwl(0 0 100u 0 110u {-ramp_span} 210u {ramp_span} 310u {-ramp_span})
BINJP  injp 0 v = (v(atb_p) + v(atb_n)) / 2 + v(ramp) / 2
BINJN  injn 0 v = (v(atb_p) + v(atb_n)) / 2 - v(ramp) / 2
RINJP  injp atb_p 10meg
RINJN  injn atb_n 10meg
.param ramp_span = 12m

* ----------------------------------------------------------------------------
* Receiver
* ----------------------------------------------------------------------------

XRX    vdd 0 rf_in en clk thr5 thr4 thr3 thr2 thr1 thr0 data cal_done cal_sat atb_p atb_n howl_rx
XFIX   emf en_drive clk_drive rf_in en clk data cal_done 0 howl_fixture
XSAT   cal_sat 0 howl_fixture_sat

.control
* untrimmed offset: code zero, comparator excluded
dc VRAMP -1 1 2m
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(ramp) v(atb_p) v(atb_n) v(xrx.o2p) v(xrx.o2n)

* The print step is also the largest time step. 50 ns gave the same
* residual, offset and calibration time as 10 ns at tt and ss_cold, in about
* 60 % of the run time.
tran 50n 314u
wrdata trim.txt v(vdd) v(en) v(clk) v(data) v(cal_done) v(cal_sat) v(ramp) v(atb_p) v(atb_n) v(xrx.sgn) v(xrx.m6) v(xrx.m5) v(xrx.m4) v(xrx.m3) v(xrx.m2) v(xrx.m1) v(xrx.m0) v(xrx.half)
.endc
.end
