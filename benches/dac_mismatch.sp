HOWL trim DAC: cell currents of 40 mismatch copies
* ----------------------------------------------------------------------------
* dac_mismatch.sp  Trim DAC cells over mismatch copies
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
* draws.
XS0     vdd  0  vbp  hold  dac_split_copy
XS1     vdd  0  vbp  hold  dac_split_copy
XS2     vdd  0  vbp  hold  dac_split_copy
XS3     vdd  0  vbp  hold  dac_split_copy
XS4     vdd  0  vbp  hold  dac_split_copy
XS5     vdd  0  vbp  hold  dac_split_copy
XS6     vdd  0  vbp  hold  dac_split_copy
XS7     vdd  0  vbp  hold  dac_split_copy
XS8     vdd  0  vbp  hold  dac_split_copy
XS9     vdd  0  vbp  hold  dac_split_copy
XS10    vdd  0  vbp  hold  dac_split_copy
XS11    vdd  0  vbp  hold  dac_split_copy
XS12    vdd  0  vbp  hold  dac_split_copy
XS13    vdd  0  vbp  hold  dac_split_copy
XS14    vdd  0  vbp  hold  dac_split_copy
XS15    vdd  0  vbp  hold  dac_split_copy
XS16    vdd  0  vbp  hold  dac_split_copy
XS17    vdd  0  vbp  hold  dac_split_copy
XS18    vdd  0  vbp  hold  dac_split_copy
XS19    vdd  0  vbp  hold  dac_split_copy
XS20    vdd  0  vbp  hold  dac_split_copy
XS21    vdd  0  vbp  hold  dac_split_copy
XS22    vdd  0  vbp  hold  dac_split_copy
XS23    vdd  0  vbp  hold  dac_split_copy
XS24    vdd  0  vbp  hold  dac_split_copy
XS25    vdd  0  vbp  hold  dac_split_copy
XS26    vdd  0  vbp  hold  dac_split_copy
XS27    vdd  0  vbp  hold  dac_split_copy
XS28    vdd  0  vbp  hold  dac_split_copy
XS29    vdd  0  vbp  hold  dac_split_copy
XS30    vdd  0  vbp  hold  dac_split_copy
XS31    vdd  0  vbp  hold  dac_split_copy
XS32    vdd  0  vbp  hold  dac_split_copy
XS33    vdd  0  vbp  hold  dac_split_copy
XS34    vdd  0  vbp  hold  dac_split_copy
XS35    vdd  0  vbp  hold  dac_split_copy
XS36    vdd  0  vbp  hold  dac_split_copy
XS37    vdd  0  vbp  hold  dac_split_copy
XS38    vdd  0  vbp  hold  dac_split_copy
XS39    vdd  0  vbp  hold  dac_split_copy

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
* howl_bias feeds every copy, as on the chip
VDD    vdd       0  {vdd}
VEN    en        0  {vdd}
VHOLD  hold      0  {hold_v}
XBIAS  vdd       0  en vbp vbn bias_ok  howl_bias
CLBOK  bias_ok   0  2f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* The cell currents are read to about 1e-5 of a segment, so the DC solution is
* made tighter than the run's. Without rshunt some solutions from scratch
* fell back to gmin stepping after 1000 iterations.
option reltol=1e-6 vntol=1e-9 abstol=1e-13 itl1=1000 rshunt=1e13 klu

* Every code line of a split copy is high, so one operating point reads
* every cell at full scale.
op
let config = 0
wrdata dac_mismatch.txt config all
.endc

.end
