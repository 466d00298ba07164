HOWL model: transistor detector step through the L-match
* ----------------------------------------------------------------------------
* model_step.sp  Detector step under the carrier, loaded by the baseband
* ----------------------------------------------------------------------------

.include benches/howl_fixture.spice

* peak EMF of the carrier, set by benches/model.py for -50 dBm available
.param emf_peak = 2m

Vsupply    vdd_dut    0          {vdd}
Vbench     vdd_bench  0          {vdd}
.include benches/bench_bias.spice

* carrier from time zero, the quiet level being the operating point there
Vemf       emf        0          dc 0 sin(0 {emf_peak} 916e6 0)
Xfixture   emf        0          0          rf_in      0          0          0          0          0          howl_fixture
Xdut       vdd_dut    0          vbp        rf_in      det        rep        vdd_dut    0          howl_det
Xbaseband  vdd_bench  0          vbn        rep        det        o1p        o1n        o2p        o2n        howl_bb

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* The gates are isolated by Cc and Rb, so the solver's error charges them
* under the carrier unless reltol is tight.
option reltol=1e-5
save v(rep) v(det) v(xdut.gd) v(xdut.gr)
tran 50p 4u 0 50p
wrdata step.txt v(rep) v(det) v(xdut.gd) v(xdut.gr)
.endc

.end
