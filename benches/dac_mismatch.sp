HOWL trim DAC: cell currents of 40 mismatch copies
* ----------------------------------------------------------------------------
* dac_mismatch.sp  Trim DAC cells and zero step over mismatch copies
* ----------------------------------------------------------------------------

.include benches/howl_fixture.spice
.include benches/model_dac_copies.spice

* Every instance draws its own mismatch, in netlist order from the fixed
* seed of the header, so the copies are independent samples.
.param MC_MM_SWITCH=1

* ----------------------------------------------------------------------------
* Copies
* ----------------------------------------------------------------------------
* The copies come ahead of every other device, so an edit to the chain
* below leaves their draws alone.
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
XZ20    vdd  0  vbp  csgn  hold  dac_zero_copy
XZ21    vdd  0  vbp  csgn  hold  dac_zero_copy
XZ22    vdd  0  vbp  csgn  hold  dac_zero_copy
XZ23    vdd  0  vbp  csgn  hold  dac_zero_copy
XZ24    vdd  0  vbp  csgn  hold  dac_zero_copy
XZ25    vdd  0  vbp  csgn  hold  dac_zero_copy
XZ26    vdd  0  vbp  csgn  hold  dac_zero_copy
XZ27    vdd  0  vbp  csgn  hold  dac_zero_copy
XZ28    vdd  0  vbp  csgn  hold  dac_zero_copy
XZ29    vdd  0  vbp  csgn  hold  dac_zero_copy
XZ30    vdd  0  vbp  csgn  hold  dac_zero_copy
XZ31    vdd  0  vbp  csgn  hold  dac_zero_copy
XZ32    vdd  0  vbp  csgn  hold  dac_zero_copy
XZ33    vdd  0  vbp  csgn  hold  dac_zero_copy
XZ34    vdd  0  vbp  csgn  hold  dac_zero_copy
XZ35    vdd  0  vbp  csgn  hold  dac_zero_copy
XZ36    vdd  0  vbp  csgn  hold  dac_zero_copy
XZ37    vdd  0  vbp  csgn  hold  dac_zero_copy
XZ38    vdd  0  vbp  csgn  hold  dac_zero_copy
XZ39    vdd  0  vbp  csgn  hold  dac_zero_copy

* ----------------------------------------------------------------------------
* Supply and bench drive
* ----------------------------------------------------------------------------
VDD    vdd       0  {vdd}
VEN    en_drive  0  {vdd}
VCLK   clk_drive 0  0
VEMF   emf       0  0
VCAL   cal_drive 0  0
RCAL   cal_drive cal_done 2k
VHOLD  hold      0  0
VCSGN  csgn_d    0  0
RCSGN  csgn_d    csgn  2k

* ----------------------------------------------------------------------------
* Receive chain at the listening code
* ----------------------------------------------------------------------------
* The chain sets the stage 1 common mode that the copies are held at. Its
* DAC sits at +6.5 LSB (sign, bits 2 and 1 and the half cell), the code of
* a calibration that found no offset with thr = 6. howl_bias feeds the
* chain and every copy.
XFIX   emf en_drive clk_drive rf_in en clk data cal_done 0 howl_fixture
XBIAS  vdd       0 en vbp vbn bias_ok                                     howl_bias
XDET   vdd_chain 0 vbp rf_in atb_n atb_p                                  howl_det
XBB    vdd_chain 0 vbn atb_p atb_n o1p o1n o2p o2n                        howl_bb
XDACL  vdd_chain 0 vbp lsgn lm6 lm5 lm4 lm3 lm2 lm1 lm0 lhalf o1p o1n     howl_dac
XCMP   vdd_chain 0 clk o2p o2n data o1p o1n                               howl_cmp
CLBOK  bias_ok   0 2f

* the chain has a supply of its own so that it can be switched off once read
VCHAIN vdd_chain 0 {vdd}

RLSGN  vdd_chain lsgn  2k
RLM2   vdd_chain lm2   2k
RLM1   vdd_chain lm1   2k
RLHALF vdd_chain lhalf 2k
RLM6   lm6       0     2k
RLM5   lm5       0     2k
RLM4   lm4       0     2k
RLM3   lm3       0     2k
RLM0   lm0       0     2k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* The cell currents are read to about 1e-5 of a segment, so the DC solution is
* made tighter than the run's. Without rshunt some solutions from scratch
* fell back to gmin stepping after 1000 iterations.
option reltol=1e-6 vntol=1e-9 abstol=1e-13 itl1=1000 rshunt=1e13 klu

* ----------------------------------------------------------------------------
* Stage 1 operating point
* ----------------------------------------------------------------------------
* After a calibration the trim nulls the chain, so both stage 1 outputs sit
* together at the hold voltage.
op
let dac_hold_v = (v(o1p) + v(o1n)) / 2
let chain_o1_mv = 1e3 * (v(o1p) - v(o1n))
let supply = v(vdd)
print dac_hold_v chain_o1_mv
set hold = $&dac_hold_v
set supply = $&supply
alter vhold dc = $hold

* At ff_hot the chain pushed every solution past 1000 Newton iterations,
* against some 140 for the copies alone, so it is switched off once read.
alter vchain dc = 0

* ----------------------------------------------------------------------------
* Cells at full scale, zero copies at +0 and then -0
* ----------------------------------------------------------------------------
alter vcsgn dc = $supply
op
let config = 0
wrdata dac_mismatch.txt config all
unset wr_vecnames
set appendwrite

alter vcsgn dc = 0
op
let config = 1
wrdata dac_mismatch.txt config all
.endc

.end
