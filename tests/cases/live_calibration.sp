HOWL case: calibration with a carrier on the channel
* ----------------------------------------------------------------------------
* live_calibration.sp  Calibration under a sender, then 1 0 1
* ----------------------------------------------------------------------------

* A sender on the air while the search runs. During the search rf_in is
* shorted to vss, so the sender reaches the detector gates through the
* isolation of the rf_isolation row, taken here at that row's limit of 30 dB,
* and its step, square law at that level, falls by the square of the
* isolation. After cal_done the bits 1, 0, 1 arrive at full strength. Both
* are injected as the detector's extra drain current, drawn out of atb_n
* through its 10 Mohm test input, because 100 us of carrier would take
* hours. A carrier moves the detector side alone, so the replica side is
* left as it is.
*
* On the schematic at tt a drive of 110 mV gave a step of 4.5 mV, the
* receive bench's at -50 dBm. The detector bench gave 130 mV at -30 dBm
* (129 mV peak on the gate), which the injection, compressed by the diode
* load as the detector is, reached at about 150 times that drive (102 mV at
* 80 times, 145 mV at 200 times). input_dbm comes from the row.

.include cells/howl_rx.spice
.include benches/howl_fixture.spice
.include benches/howl_timing.spice

VDD    vdd       0 {vdd}
VEN    en_drive  0 pwl(0 0 2u 0 2.01u {vdd})
VCLK   clk_drive 0 pulse(0 {vdd} 4u 5n 5n 1.995u 4u)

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

VEMF   emf 0 0

* Sender from 1 us until a period before cal_done, then the bits from
* 10 us after it
.param isolation_db = 30
.param drive_50     = 110m
.param bits_drive   = {input_dbm > -40 ? drive_50 * 150 : drive_50}
.param live_drive   = {drive_50 * pwr(10, (input_dbm + 50 - isolation_db) / 10)}
.param bits_start   = {cal_done_t + 10u}
VENV   env  0 pwl(0 0 {bits_start} 0 {bits_start + 50n} 1 {bits_start + 4u} 1 {bits_start + 4.05u} 0
+                {bits_start + 8u} 0 {bits_start + 8.05u} 1 {bits_start + 12u} 1 {bits_start + 12.05u} 0)
VLIVE  live 0 pwl(0 0 1u 0 1.05u 1 {cal_done_t - 4u} 1 {cal_done_t - 3.95u} 0)
BSTEP  ramp 0 v = {bits_drive} * v(env) + {live_drive} * v(live)
BINJN  injn 0 v = v(atb_n) - v(ramp)
RINJN  injn atb_n 10meg

XRX    vdd 0 rf_in en clk thr5 thr4 thr3 thr2 thr1 thr0 load code7 code6 code5 code4
+      code3 code2 code1 code0 data cal_done cal_sat atb_p atb_n rf_open howl_rx
XFIX   emf en_drive clk_drive rf_in en clk data cal_done 0 howl_fixture
XSAT   cal_sat 0 howl_fixture_sat

.control
let tstop = cal_done_t + 24e-6
set tstop = $&tstop
tran 10n $tstop
set wr_singlescale
set wr_vecnames
wrdata receive.txt v(vdd) v(en) v(clk) v(data) v(cal_done) v(cal_sat) v(env) v(atb_p) v(atb_n) v(xrx.sgn) v(xrx.m6) v(xrx.m5) v(xrx.m4) v(xrx.m3) v(xrx.m2) v(xrx.m1) v(xrx.m0) v(xrx.half)
.endc
.end
