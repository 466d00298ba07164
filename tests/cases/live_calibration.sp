HOWL case: calibration with a carrier on the channel
* ----------------------------------------------------------------------------
* live_calibration.sp  Calibration under a sender, then 1 0 1
* ----------------------------------------------------------------------------

* A -50 dBm carrier raises atb_p - atb_n by about 4.5 mV once the detector
* pole has settled (receive bench, tt). Here that step is injected through
* the 10 Mohm test inputs while the search runs, standing in for a sender on
* the air, and again during the bits 1, 0, 1. The carrier itself is not
* simulated, because 80 us of it would take hours.

.include cells/howl_rx.spice
.include benches/howl_fixture.spice

VDD    vdd       0 {vdd}
VEN    en_drive  0 pwl(0 0 2u 0 2.01u {vdd})
VCLK   clk_drive 0 pulse(0 {vdd} 4u 5n 5n 1.995u 4u)

RTHR5  thr5 0   10k
RTHR4  thr4 0   10k
RTHR3  thr3 0   10k
RTHR2  thr2 vdd 10k
RTHR1  thr1 vdd 10k
RTHR0  thr0 0   10k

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

* sender on from 1 us to 90 us, then the bits from 104 to 116 us
VENV   env  0 pwl(0 0 104u 0 104.05u 1 108u 1 108.05u 0 112u 0 112.05u 1 116u 1 116.05u 0)
VLIVE  live 0 pwl(0 0 1u 0 1.05u 1 90u 1 90.05u 0)
BSTEP  ramp 0 v = {step_drive} * max(v(env), v(live))
BINJP  injp 0 v = (v(atb_p) + v(atb_n)) / 2 + v(ramp) / 2
BINJN  injn 0 v = (v(atb_p) + v(atb_n)) / 2 - v(ramp) / 2
RINJP  injp atb_p 10meg
RINJN  injn atb_n 10meg
.param step_drive = 110m

XRX    vdd 0 rf_in en clk thr5 thr4 thr3 thr2 thr1 thr0 load code7 code6 code5 code4
+      code3 code2 code1 code0 data cal_done cal_sat atb_p atb_n howl_rx
XFIX   emf en_drive clk_drive rf_in en clk data cal_done 0 howl_fixture
XSAT   cal_sat 0 howl_fixture_sat

.control
tran 10n 118u
set wr_singlescale
set wr_vecnames
wrdata receive.txt v(vdd) v(en) v(clk) v(data) v(cal_done) v(cal_sat) v(env) v(atb_p) v(atb_n) v(xrx.sgn) v(xrx.m6) v(xrx.m5) v(xrx.m4) v(xrx.m3) v(xrx.m2) v(xrx.m1) v(xrx.m0) v(xrx.half)
.endc
.end
