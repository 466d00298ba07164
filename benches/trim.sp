HOWL trim: calibration time, residual and untrimmed offset
* ----------------------------------------------------------------------------
* trim.sp  Whole receiver, residual offset after calibration
* ----------------------------------------------------------------------------

.include cells/howl_rx.spice
.include benches/howl_fixture.spice
.include benches/howl_timing.spice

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

* rf_in shorted during the search, the default mode
RROPEN rf_open 0 10k

* no code loaded, the search runs
RLOAD  load  0 10k
RCODE7 code7 0 10k
RCODE6 code6 0 10k
RCODE5 code5 0 10k
RCODE4 code4 0 10k
RCODE3 code3 0 10k
RCODE2 code2 0 10k
RCODE1 code1 0 10k
RCODE0 code0 0 10k

VEMF   emf 0 0

* ----------------------------------------------------------------------------
* Chain offset
* ----------------------------------------------------------------------------

* chain_offset_na adds a differential current into atb_p and out of atb_n
* from the enable on, as a mismatch of the detector branch currents would,
* so a chosen offset settles through the detector and its search pole like
* the part's own. Zero leaves the part's mismatch alone.
.param chain_offset_na = 0
VOFS   offset_on 0 dc 1 pwl(0 0 2u 0 3u 1)
BOFSP  0 atb_p i = {chain_offset_na} * 1n * v(offset_on)
BOFSN  atb_n 0 i = {chain_offset_na} * 1n * v(offset_on)

* ----------------------------------------------------------------------------
* Trip-point search into atb_p and atb_n
* ----------------------------------------------------------------------------

* The injection is a differential current, ramp + walk over 20 Mohm, with no
* conductance of its own, so the detector outputs are as open during the
* calibration as in use and the calibration sees the part's own offset and
* settling. ramp is the DC sweep's source. From 8 us after cal_done walk
* integrates a slope whose sign follows data, so the injection moves toward
* the trip point and then steps across it each decision, up and down. For
* 16 us the slope is four times 0.24 mV/us (fast), 3.84 mV a decision, then
* 0.24 mV/us, 0.96 mV a decision, that is 0.19 nA and 0.048 nA a decision
* of injection. At the detector outputs the slow step is 0.073 mV or less
* (flip_step_mv in the CI run at f93d1dd), so each crossing in the slow part
* brackets the trip point within one step. The four fast decisions
* cover 16 slow steps, and the nine slow ones after them bring back an
* overshoot of up to four and cross twice.
VRAMP  ramp  0 dc 0
VARM   armed 0 pwl(0 0 {cal_done_t + 8u} 0 {cal_done_t + 8.01u} 1)
VFAST  fast  0 pwl(0 {walk_fast} {cal_done_t + 24u} {walk_fast} {cal_done_t + 24.01u} 1)
BWALK  0 walk i = {walk_slope} * 1p * v(armed) * v(fast) * (v(data) > {vdd / 2} ? -1 : 1)
CWALK  walk  0 1p
RWALK  walk  0 1e15
BINJP  0 atb_p i = (v(ramp) + v(walk)) / 20meg
BINJN  atb_n 0 i = (v(ramp) + v(walk)) / 20meg
.param walk_slope = 240
.param walk_fast = 4

* ----------------------------------------------------------------------------
* Receiver
* ----------------------------------------------------------------------------

XRX    vdd 0 rf_in en clk thr5 thr4 thr3 thr2 thr1 thr0 load code7 code6 code5 code4
+      code3 code2 code1 code0 data cal_done cal_sat atb_p atb_n rf_open howl_rx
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
let tstop = cal_done_t + 62e-6
set tstop = $&tstop
tran 50n $tstop
wrdata trim.txt v(vdd) v(en) v(clk) v(data) v(cal_done) v(cal_sat) v(walk) v(fast) v(atb_p) v(atb_n) v(xrx.sgn) v(xrx.m6) v(xrx.m5) v(xrx.m4) v(xrx.m3) v(xrx.m2) v(xrx.m1) v(xrx.m0) v(xrx.half)
.endc
.end
