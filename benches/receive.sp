HOWL receive: calibration, then 1 0 1 at -50 dBm
* ----------------------------------------------------------------------------
* receive.sp  Whole receiver, calibration then three bits
* ----------------------------------------------------------------------------

.include cells/howl_rx.spice
.include benches/howl_fixture.spice

* ----------------------------------------------------------------------------
* Supply, enable and bit clock
* ----------------------------------------------------------------------------

VDD    vdd       0 {vdd}
VEN    en_drive  0 pwl(0 0 2u 0 2.01u {vdd})
VCLK   clk_drive 0 pulse(0 {vdd} 4u 5n 5n 1.995u 4u)

* threshold code 8
RTHR5  thr5 0   10k
RTHR4  thr4 0   10k
RTHR3  thr3 vdd 10k
RTHR2  thr2 0   10k
RTHR1  thr1 0   10k
RTHR0  thr0 0   10k

* ----------------------------------------------------------------------------
* Carrier
* ----------------------------------------------------------------------------

* -50 dBm available from 50 ohm is 2 mV peak EMF, behind the fixture's
* L-match (0.981 pF shunt at the source, 110.36 nH with 42.34 ohm in series,
* Q = 15 at 916 MHz), which was solved once for the rf_in admittance at tt
* and gives 12.9 mV peak on rf_in. The envelope has 50 ns
* edges, bit 1 from 104 to 108 us, bit 0, bit 1 from 112 to 116 us, so the
* rising clk edges at 108, 112 and 116 us decide them.
VENV   env 0 pwl(0 0 104u 0 104.05u 1 108u 1 108.05u 0 112u 0 112.05u 1 116u 1 116.05u 0)
BRF    emf 0 v = 2m * v(env) * sin(2 * pi * 916e6 * time)

* ----------------------------------------------------------------------------
* Receiver
* ----------------------------------------------------------------------------

XRX    vdd 0 rf_in en clk thr5 thr4 thr3 thr2 thr1 thr0 data cal_done atb_p atb_n howl_rx
XFIX   emf en_drive clk_drive rf_in en clk data cal_done 0 howl_fixture

.control
tran 10n 118u

* the carrier makes some 300,000 points, so the table is resampled at 10 ns
linearize v(vdd) v(en) v(clk) v(data) v(cal_done) v(env) v(atb_p) v(atb_n) v(xrx.sgn) v(xrx.m6) v(xrx.m5) v(xrx.m4) v(xrx.m3) v(xrx.m2) v(xrx.m1) v(xrx.m0) v(xrx.half)
set wr_singlescale
set wr_vecnames
wrdata receive.txt v(vdd) v(en) v(clk) v(data) v(cal_done) v(env) v(atb_p) v(atb_n) v(xrx.sgn) v(xrx.m6) v(xrx.m5) v(xrx.m4) v(xrx.m3) v(xrx.m2) v(xrx.m1) v(xrx.m0) v(xrx.half)
.endc
.end
