HOWL listen: supply current after calibration, input quiet
* ----------------------------------------------------------------------------
* listen.sp  Whole receiver, listening current at rest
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

* ----------------------------------------------------------------------------
* Receiver
* ----------------------------------------------------------------------------

XRX    vdd 0 rf_in en clk thr5 thr4 thr3 thr2 thr1 thr0 load code7 code6 code5 code4
+      code3 code2 code1 code0 data cal_done cal_sat atb_p atb_n rf_open howl_rx
XFIX   emf en_drive clk_drive rf_in en clk data cal_done 0 howl_fixture
XSAT   cal_sat 0 howl_fixture_sat

.control
* one period for the code to settle, then the ten measured periods and a
* spare one
let tstop = cal_done_t + 13 * 4e-6 + 2e-6
set tstop = $&tstop
tran 10n $tstop
set wr_singlescale
set wr_vecnames
wrdata listen.txt v(vdd) v(en) v(clk) v(cal_done) v(cal_sat) i(vdd)
.endc
.end
