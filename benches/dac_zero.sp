HOWL trim DAC: step between codes +0 and -0 of 20 mismatch copies
* ----------------------------------------------------------------------------
* dac_zero.sp  Whole trim DAC copies at codes +0 and -0
* ----------------------------------------------------------------------------

.include benches/model_dac_copies.spice

* Every instance draws its own mismatch, in netlist order from the fixed
* seed of the header, so the copies are independent samples.
.param MC_MM_SWITCH=1

* stage 1 common mode at the listening code, from benches/dac_chain.sp and
* set by benches/dac.py
.param hold_v = 1.1

* ----------------------------------------------------------------------------
* Copies
* ----------------------------------------------------------------------------
* The copies come ahead of the bias, so that no other device moves their
* draws. Their step is leakage through the sign switches and their dummies,
* some 1e-8 LSB at the worst of twenty copies in the CI at 195db3b, so
* twenty copies show its spread.
XZ0     vdd  0  vbp  csgn  hold  dac_zero_copy
XZ1     vdd  0  vbp  csgn  hold  dac_zero_copy
XZ2     vdd  0  vbp  csgn  hold  dac_zero_copy
XZ3     vdd  0  vbp  csgn  hold  dac_zero_copy
XZ4     vdd  0  vbp  csgn  hold  dac_zero_copy
XZ5     vdd  0  vbp  csgn  hold  dac_zero_copy
XZ6     vdd  0  vbp  csgn  hold  dac_zero_copy
XZ7     vdd  0  vbp  csgn  hold  dac_zero_copy
XZ8     vdd  0  vbp  csgn  hold  dac_zero_copy
XZ9     vdd  0  vbp  csgn  hold  dac_zero_copy
XZ10    vdd  0  vbp  csgn  hold  dac_zero_copy
XZ11    vdd  0  vbp  csgn  hold  dac_zero_copy
XZ12    vdd  0  vbp  csgn  hold  dac_zero_copy
XZ13    vdd  0  vbp  csgn  hold  dac_zero_copy
XZ14    vdd  0  vbp  csgn  hold  dac_zero_copy
XZ15    vdd  0  vbp  csgn  hold  dac_zero_copy
XZ16    vdd  0  vbp  csgn  hold  dac_zero_copy
XZ17    vdd  0  vbp  csgn  hold  dac_zero_copy
XZ18    vdd  0  vbp  csgn  hold  dac_zero_copy
XZ19    vdd  0  vbp  csgn  hold  dac_zero_copy

* ----------------------------------------------------------------------------
* Supply, bias and sign
* ----------------------------------------------------------------------------
VDD    vdd       0  {vdd}
VEN    en        0  {vdd}
VHOLD  hold      0  {hold_v}
XBIAS  vdd       0  en vbp vbn bias_ok  howl_bias
CLBOK  bias_ok   0  2f
VCSGN  csgn_d    0  {vdd}
RCSGN  csgn_d    csgn  2k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* the same tolerances as benches/dac_mismatch.sp
option reltol=1e-6 vntol=1e-9 abstol=1e-13 itl1=1000 rshunt=1e13 klu

* code +0 (sign high), then code -0
op
let config = 0
wrdata dac_zero.txt config all
unset wr_vecnames
set appendwrite

alter vcsgn dc = 0
op
let config = 1
wrdata dac_zero.txt config all
.endc

.end
