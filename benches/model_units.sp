HOWL model: trim cell currents of 16 mismatch copies
* ----------------------------------------------------------------------------
* model_units.sp  Unit current spread of the trim DAC cells
* ----------------------------------------------------------------------------

.include benches/model_dac_copies.spice

* Every instance draws its own mismatch, in netlist order from the fixed
* seed of the header, so the copies are independent samples.
.param MC_MM_SWITCH=1

* stage 1 common mode at the listening code, set by benches/model.py
.param hold_v = 1.1

* ----------------------------------------------------------------------------
* Copies
* ----------------------------------------------------------------------------
* ahead of the bias, so that no other device moves their draws
XS0     vdd_bench  0  vbp  hold  dac_split_copy
XS1     vdd_bench  0  vbp  hold  dac_split_copy
XS2     vdd_bench  0  vbp  hold  dac_split_copy
XS3     vdd_bench  0  vbp  hold  dac_split_copy
XS4     vdd_bench  0  vbp  hold  dac_split_copy
XS5     vdd_bench  0  vbp  hold  dac_split_copy
XS6     vdd_bench  0  vbp  hold  dac_split_copy
XS7     vdd_bench  0  vbp  hold  dac_split_copy
XS8     vdd_bench  0  vbp  hold  dac_split_copy
XS9     vdd_bench  0  vbp  hold  dac_split_copy
XS10    vdd_bench  0  vbp  hold  dac_split_copy
XS11    vdd_bench  0  vbp  hold  dac_split_copy
XS12    vdd_bench  0  vbp  hold  dac_split_copy
XS13    vdd_bench  0  vbp  hold  dac_split_copy
XS14    vdd_bench  0  vbp  hold  dac_split_copy
XS15    vdd_bench  0  vbp  hold  dac_split_copy

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vsupply    vdd_dut    0          {vdd}
Vbench     vdd_bench  0          {vdd}
Vhold      hold       0          {hold_v}
.include benches/bench_bias.spice

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option reltol=1e-6 vntol=1e-9 abstol=1e-13 itl1=1000 rshunt=1e13 klu

op
let config = 0
wrdata dac_units.txt config all
.endc

.end
