HOWL strong input: calibrated code loaded, then 1 0 with a strong first bit
* ----------------------------------------------------------------------------
* strong.sp  Whole receiver from a loaded code, a strong bit and a 0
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

* emf_peak, set by the bench script from the power available from the
* 50 ohm source, is sqrt(8 R P). The rising clk edges at 44 and 48 us decide
* bit 1 and bit 0. The carrier fills only the last 2.5 us of bit 1, from
* 41.5 us with 50 ns envelope edges, because the carrier time sets the run
* time. By then the gates (0.3 us) and the detector outputs have settled
* under it. The loaded code is applied at 14 us.
.param emf_peak = 2m
VENV   env 0 pwl(0 0 41.5u 0 41.55u 1 44u 1 44.05u 0)
BRF    emf 0 v = {emf_peak} * v(env) * sin(2 * pi * 916e6 * time)

* ----------------------------------------------------------------------------
* Receiver
* ----------------------------------------------------------------------------

XRX    vdd 0 rf_in en clk thr5 thr4 thr3 thr2 thr1 thr0 load code7 code6 code5 code4
+      code3 code2 code1 code0 data cal_done cal_sat atb_p atb_n rf_open howl_rx
XFIX   emf en_drive clk_drive rf_in en clk data cal_done 0 howl_fixture
XSAT   cal_sat 0 howl_fixture_sat

.control
save v(vdd) v(en) v(clk) v(data) v(cal_done) v(cal_sat) v(env) v(atb_p) v(atb_n) v(xrx.xdet.gd) v(xrx.xdet.gr) v(xrx.sgn) v(xrx.m6) v(xrx.m5) v(xrx.m4) v(xrx.m3) v(xrx.m2) v(xrx.m1) v(xrx.m0) v(xrx.half)

* The same tolerances as the receive bench, for the same reasons: the
* isolated detector gates drift under the carrier at a looser reltol, and
* xtrtol sets the points per carrier cycle.
option reltol=1e-5 xtrtol=20
tran 10n 50u

* ----------------------------------------------------------------------------
* Gate differential, residue and peak gate voltages on the raw points
* ----------------------------------------------------------------------------

* Quiet is the microsecond before the carrier, under it the last microsecond
* of bit 1, after it the last microsecond of bit 0, just ahead of its
* decision. The quiet detector output level is the clock period before the
* carrier. Each meas is preset and checked.
let gate_diff = v(xrx.xdet.gd) - v(xrx.xdet.gr)
let out_diff = v(atb_p) - v(atb_n)
let drain_gate = v(atb_n) - v(xrx.xdet.gd)
let gate_quiet = 1
let gate_under = 1
let gate_after = 1
let out_quiet = 1
let out_after = 1
let gate_high = -10
let gate_low = 10
let drain_gate_high = -10
meas tran gate_quiet      avg gate_diff      from=40.5u to=41.5u
meas tran gate_under      avg gate_diff      from=43u   to=44u
meas tran gate_after      avg gate_diff      from=47u   to=48u
meas tran out_quiet       avg out_diff       from=36u   to=40u
meas tran out_after       avg out_diff       from=47u   to=48u
meas tran gate_high       max v(xrx.xdet.gd) from=40.5u to=50u
meas tran gate_low        min v(xrx.xdet.gd) from=40.5u to=50u
meas tran drain_gate_high max drain_gate     from=40.5u to=50u
if gate_quiet = 1 or gate_under = 1 or gate_after = 1 or out_quiet = 1 or out_after = 1 or gate_high = -10 or gate_low = 10 or drain_gate_high = -10
  let failed = 1
  print failed
  echo "strong: a measure failed"
else
  let gate_under_uv = 1e6 * (gate_under - gate_quiet)
  let gate_after_uv = 1e6 * (gate_after - gate_quiet)
  let gate_max_v = gate_high
  let gate_min_v = gate_low
  let drain_gate_max_v = drain_gate_high
  let residue_v = out_after - out_quiet
  let quiet_atb_v = out_quiet
  print gate_under_uv gate_after_uv gate_max_v gate_min_v drain_gate_max_v residue_v quiet_atb_v
end

linearize v(vdd) v(en) v(clk) v(data) v(cal_done) v(cal_sat) v(env) v(atb_p) v(atb_n) v(xrx.sgn) v(xrx.m6) v(xrx.m5) v(xrx.m4) v(xrx.m3) v(xrx.m2) v(xrx.m1) v(xrx.m0) v(xrx.half)
set wr_singlescale
set wr_vecnames
wrdata strong.txt v(vdd) v(en) v(clk) v(data) v(cal_done) v(cal_sat) v(env) v(atb_p) v(atb_n) v(xrx.sgn) v(xrx.m6) v(xrx.m5) v(xrx.m4) v(xrx.m3) v(xrx.m2) v(xrx.m1) v(xrx.m0) v(xrx.half)
.endc
.end
