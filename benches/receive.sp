HOWL receive: calibrated code loaded, then 1 0 1 at -50 dBm
* ----------------------------------------------------------------------------
* receive.sp  Whole receiver from a loaded code, three bits
* ----------------------------------------------------------------------------

.include cells/howl_rx.spice
.include benches/howl_fixture.spice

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

* Code found by benches/calibrate.sp, which the bench script sets line by
* line (code7 the sign), loaded at the reset release
RLOAD  load  vdd 10k
RCODE7 code7 0   10k
RCODE6 code6 0   10k
RCODE5 code5 0   10k
RCODE4 code4 0   10k
RCODE3 code3 0   10k
RCODE2 code2 0   10k
RCODE1 code1 0   10k
RCODE0 code0 0   10k

* ----------------------------------------------------------------------------
* Carrier
* ----------------------------------------------------------------------------

* -50 dBm available from 50 ohm is 2 mV peak EMF (emf_peak, which the bench
* script sets for other powers) at 916 MHz (carrier_hz, which it sets for
* the other channels), behind the fixture's L-match. The envelope
* has 50 ns edges, bit 1 from 40 to 44 us, bit 0, bit 1 from 48 to 52 us,
* so the rising clk edges at 44, 48 and 52 us decide them. The loaded code
* is applied at 14 us, and the bias, the detector gates and the baseband
* have settled by 40 us.
.param emf_peak = 2m
.param carrier_hz = 916e6
VENV   env 0 pwl(0 0 40u 0 40.05u 1 44u 1 44.05u 0 48u 0 48.05u 1 52u 1 52.05u 0)

* A CW blocker 2 MHz above, for the blocker target only, from 34 us with a
* 50 ns edge; none at blocker_peak = 0
.param blocker_peak = 0
VBENV  benv 0 pwl(0 0 34u 0 34.05u 1)
BRF    emf 0 v = {emf_peak} * v(env) * sin(2 * pi * {carrier_hz} * time)
+            + {blocker_peak} * v(benv) * sin(2 * pi * ({carrier_hz} + 2e6) * time)

* ----------------------------------------------------------------------------
* Receiver
* ----------------------------------------------------------------------------

XRX    vdd 0 rf_in en clk thr5 thr4 thr3 thr2 thr1 thr0 load code7 code6 code5 code4
+      code3 code2 code1 code0 data cal_done cal_sat atb_p atb_n rf_open howl_rx
XFIX   emf en_drive clk_drive rf_in en clk data cal_done 0 howl_fixture
XSAT   cal_sat 0 howl_fixture_sat

.control
* Only what the measurements read is kept, because every vector of the
* carrier's 300,000 points would hold over a gigabyte.
save v(vdd) v(en) v(clk) v(data) v(cal_done) v(cal_sat) v(env) v(atb_p) v(atb_n) v(xrx.xdet.gd) v(xrx.xdet.gr) v(xrx.sgn) v(xrx.m6) v(xrx.m5) v(xrx.m4) v(xrx.m3) v(xrx.m2) v(xrx.m1) v(xrx.m0) v(xrx.half)

* At the default tolerance the solver's error charges the isolated detector
* gates under the carrier, a false step of a millivolt and more. reltol=1e-5
* keeps the gate differential within microvolts. ngspice drops trtol to 1
* when XSPICE devices are present, which made the run take half an hour.
* xtrtol sets the truncation error allowed per step, which alone sets the
* points per carrier cycle: on the tt run of the CI at 2180808, 7 gave
* 336,551 points in 1182 s and a step 0.27 % above the detector alone's, 20
* gave 237,446 points in 789 s and 0.39 % below, and 50 gave 1.8 % below and
* 100 4.5 % below. The logic's events follow the clock edges, which are
* breakpoints of the clock source already.
option reltol=1e-5 xtrtol=20
tran 10n 54u

* ----------------------------------------------------------------------------
* Step, gate drift and quiet level on the raw points
* ----------------------------------------------------------------------------
* The last whole microsecond of each bit 1 against the microsecond before
* its carrier starts, and the quiet level over the clock period before the
* first bit. A failed meas keeps its old value, so each is preset and
* checked.
let gate_diff = v(xrx.xdet.gd) - v(xrx.xdet.gr)
let out_diff = v(atb_p) - v(atb_n)
let gate_q1 = 1
let gate_q2 = 1
let gate_c1 = 1
let gate_c2 = 1
let out_q1 = 1
let out_q2 = 1
let out_c1 = 1
let out_c2 = 1
let gate_pp1 = 0
let gate_pp2 = 0
let out_quiet = 1
meas tran gate_q1   avg gate_diff       from=39u to=40u
meas tran gate_q2   avg gate_diff       from=47u to=48u
meas tran gate_c1   avg gate_diff       from=43u to=44u
meas tran gate_c2   avg gate_diff       from=51u to=52u
meas tran out_q1    avg out_diff        from=39u to=40u
meas tran out_q2    avg out_diff        from=47u to=48u
meas tran out_c1    avg out_diff        from=43u to=44u
meas tran out_c2    avg out_diff        from=51u to=52u
meas tran gate_pp1  pp  v(xrx.xdet.gd)  from=43u to=44u
meas tran gate_pp2  pp  v(xrx.xdet.gd)  from=51u to=52u
meas tran out_quiet avg out_diff        from=36u to=40u
if gate_q1 = 1 or gate_q2 = 1 or gate_c1 = 1 or gate_c2 = 1 or out_q1 = 1 or out_q2 = 1 or out_c1 = 1 or out_c2 = 1 or gate_pp1 <= 0 or gate_pp2 <= 0 or out_quiet = 1
  let failed = 1
  print failed
  echo "receive: a measure failed"
else
  let gate_drift_v = (gate_c1 + gate_c2 - gate_q1 - gate_q2) / 2
  let step_v = (out_c1 + out_c2 - out_q1 - out_q2) / 2
  let gate_peak_v = (gate_pp1 + gate_pp2) / 4
  let quiet_atb_v = out_quiet
  print gate_drift_v step_v gate_peak_v quiet_atb_v
end

* the carrier makes some 240,000 points, so the table is resampled at 10 ns
linearize v(vdd) v(en) v(clk) v(data) v(cal_done) v(cal_sat) v(env) v(atb_p) v(atb_n) v(xrx.sgn) v(xrx.m6) v(xrx.m5) v(xrx.m4) v(xrx.m3) v(xrx.m2) v(xrx.m1) v(xrx.m0) v(xrx.half)
set wr_singlescale
set wr_vecnames
wrdata receive.txt v(vdd) v(en) v(clk) v(data) v(cal_done) v(cal_sat) v(env) v(atb_p) v(atb_n) v(xrx.sgn) v(xrx.m6) v(xrx.m5) v(xrx.m4) v(xrx.m3) v(xrx.m2) v(xrx.m1) v(xrx.m0) v(xrx.half)
.endc
.end
