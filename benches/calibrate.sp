HOWL calibration: search with the input quiet, code and quiet level read
* ----------------------------------------------------------------------------
* calibrate.sp  Whole receiver, calibration ahead of a carrier run
* ----------------------------------------------------------------------------

.include cells/howl_rx.spice
.include benches/howl_fixture.spice
.include benches/howl_timing.spice

* ----------------------------------------------------------------------------
* Supply, enable and bit clock
* ----------------------------------------------------------------------------

VDD    vdd       0 {vdd}
VEN    en_drive  0 pwl(0 0 2u 0 2.01u {vdd})
VCLK   clk_drive 0 pulse(0 {vdd} 4u 5n 5n 1.995u 4u)

* threshold code 6
RTHR5  thr5 0   10k
RTHR4  thr4 0   10k
RTHR3  thr3 0   10k
RTHR2  thr2 vdd 10k
RTHR1  thr1 vdd 10k
RTHR0  thr0 0   10k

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

* quiet input, the carrier source at rest behind its 50 ohm
VEMF   emf 0 0

* A steady blocker present from enable, for the blocker target only: its
* detector step as extra drain current out of atb_n through the 10 Mohm test
* input, as in the live calibration case. No current flows at 0.
.param blocker_drive = 0
BBLOCK blk 0 v = v(atb_n) - {blocker_drive}
RBLOCK blk atb_n 10meg

* ----------------------------------------------------------------------------
* Receiver
* ----------------------------------------------------------------------------

XRX    vdd 0 rf_in en clk thr5 thr4 thr3 thr2 thr1 thr0 load code7 code6 code5 code4
+      code3 code2 code1 code0 data cal_done cal_sat atb_p atb_n rf_open howl_rx
XFIX   emf en_drive clk_drive rf_in en clk data cal_done 0 howl_fixture
XSAT   cal_sat 0 howl_fixture_sat

.control
save v(vdd) v(en) v(clk) v(data) v(cal_done) v(cal_sat) v(atb_p) v(atb_n) v(xrx.sgn) v(xrx.m6) v(xrx.m5) v(xrx.m4) v(xrx.m3) v(xrx.m2) v(xrx.m1) v(xrx.m0) v(xrx.half)

* The trim bench's tolerances and step: the sign-off's reltol of 1e-4 and
* 50 ns. The run ends 10 us after cal_done.
let tstop = cal_done_t + 10e-6
let quiet_from = cal_done_t + 6e-6
set tstop = $&tstop
set quiet_from = $&quiet_from
tran 50n $tstop

* ----------------------------------------------------------------------------
* Quiet level on the raw points
* ----------------------------------------------------------------------------

* One whole clock period, 6 us after cal_done, preset and checked
let out_diff = v(atb_p) - v(atb_n)
let out_quiet = 1
meas tran out_quiet avg out_diff from=$quiet_from to=$tstop
if out_quiet = 1
  let failed = 1
  print failed
  echo "calibrate: a measure failed"
else
  let quiet_atb_v = out_quiet
  let quiet_from_s = $quiet_from
  print quiet_atb_v quiet_from_s
end

set wr_singlescale
set wr_vecnames
wrdata calibrate.txt v(vdd) v(en) v(clk) v(data) v(cal_done) v(cal_sat) v(atb_p) v(atb_n) v(xrx.sgn) v(xrx.m6) v(xrx.m5) v(xrx.m4) v(xrx.m3) v(xrx.m2) v(xrx.m1) v(xrx.m0) v(xrx.half)
.endc
.end
