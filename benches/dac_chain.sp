HOWL trim DAC: stage 1 common mode of the chain at the listening code
* ----------------------------------------------------------------------------
* dac_chain.sp  Hold voltage of the trim DAC mismatch decks
* ----------------------------------------------------------------------------

.include benches/howl_fixture.spice

* ----------------------------------------------------------------------------
* Supply and bench drive
* ----------------------------------------------------------------------------
VDD    vdd       0  {vdd}
VEN    en_drive  0  {vdd}
VCLK   clk_drive 0  0
VEMF   emf       0  0
VCAL   cal_drive 0  0
RCAL   cal_drive cal_done 2k

* ----------------------------------------------------------------------------
* Receive chain at the listening code
* ----------------------------------------------------------------------------
* The chain sets the stage 1 common mode that the copies are held at. Its
* DAC sits at +6.5 LSB (sign, bits 2 and 1 and the half cell), the code of
* a calibration that found no offset with thr = 6.
XFIX   emf en_drive clk_drive rf_in en clk data cal_done 0 howl_fixture
XBIAS  vdd       0 en vbp vbn bias_ok                                     howl_bias
XDET   vdd_chain 0 vbp rf_in atb_n atb_p vdd_chain 0                      howl_det
XBB    vdd_chain 0 vbn atb_p atb_n o1p o1n o2p o2n                        howl_bb
XDACL  vdd_chain 0 vbp lsgn lm6 lm5 lm4 lm3 lm2 lm1 lm0 lhalf o1p o1n     howl_dac
XCMP   vdd_chain 0 clk o2p o2n data o1p o1n                               howl_cmp
CLBOK  bias_ok   0 2f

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

* the same tolerances as the copies' decks
option reltol=1e-6 vntol=1e-9 abstol=1e-13 itl1=1000 rshunt=1e13 klu

* After a calibration the trim nulls the chain, so both stage 1 outputs sit
* together at the hold voltage.
op
let dac_hold_v = (v(o1p) + v(o1n)) / 2
let chain_o1_mv = 1e3 * (v(o1p) - v(o1n))
print dac_hold_v chain_o1_mv
.endc

.end
