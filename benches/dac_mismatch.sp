HOWL trim DAC: bit currents of 40 mismatch copies
* ----------------------------------------------------------------------------
* dac_mismatch.sp  Trim DAC weights over independent mismatch draws
* ----------------------------------------------------------------------------

.include benches/howl_fixture.spice

* Every instance below draws its own mismatch, so the 40 DAC copies are
* independent samples. The draws follow the fixed seed of the header.
.param MC_MM_SWITCH=1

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

* The chain sets the stage 1 output voltage that the copies are held at.
* Its DAC sits at +8.5 LSB (sign, bit 3 and the half cell), the code of a
* calibration that found no offset with thr = 8. howl_bias feeds the chain
* and every copy.
XFIX   emf en_drive clk_drive rf_in en clk data cal_done 0 howl_fixture
XBIAS  vdd       0 en vbp vbn bias_ok                                     howl_bias
XDET   vdd_chain 0 vbp rf_in atb_n atb_p                                  howl_det
XBB    vdd_chain 0 vbn atb_p atb_n o1p o1n o2p o2n                        howl_bb
XDACL  vdd_chain 0 vbp lsgn lm6 lm5 lm4 lm3 lm2 lm1 lm0 lhalf o1p o1n     howl_dac
XCMP   vdd_chain 0 clk o2p o2n data o1p o1n                               howl_cmp
CLBOK  bias_ok   0 2f

* The chain has its own supply so that it can be switched off once read
VCHAIN vdd_chain 0 {vdd}

RLSGN  vdd_chain lsgn  2k
RLM3   vdd_chain lm3   2k
RLHALF vdd_chain lhalf 2k
RLM6   lm6       0     2k
RLM5   lm5       0     2k
RLM4   lm4       0     2k
RLM2   lm2       0     2k
RLM1   lm1       0     2k
RLM0   lm0       0     2k

* ----------------------------------------------------------------------------
* DAC copies
* ----------------------------------------------------------------------------

* Each copy has its own 0 V ammeter on either output, and every output sits
* at the hold voltage. The code lines are shared and driven through 2 kohm,
* as the logic drives them in the receiver.
VHOLDP holdp 0 0
VHOLDN holdn 0 0

VCSGN  csgn_d  0 0
VCM6   cm6_d   0 0
VCM5   cm5_d   0 0
VCM4   cm4_d   0 0
VCM3   cm3_d   0 0
VCM2   cm2_d   0 0
VCM1   cm1_d   0 0
VCM0   cm0_d   0 0
VCHALF chalf_d 0 0
RCSGN  csgn_d  csgn  2k
RCM6   cm6_d   cm6   2k
RCM5   cm5_d   cm5   2k
RCM4   cm4_d   cm4   2k
RCM3   cm3_d   cm3   2k
RCM2   cm2_d   cm2   2k
RCM1   cm1_d   cm1   2k
RCM0   cm0_d   cm0   2k
RCHALF chalf_d chalf 2k

XDAC0   vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp0 dacn0 howl_dac
VP0     dacp0 holdp 0
VN0     dacn0 holdn 0
XDAC1   vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp1 dacn1 howl_dac
VP1     dacp1 holdp 0
VN1     dacn1 holdn 0
XDAC2   vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp2 dacn2 howl_dac
VP2     dacp2 holdp 0
VN2     dacn2 holdn 0
XDAC3   vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp3 dacn3 howl_dac
VP3     dacp3 holdp 0
VN3     dacn3 holdn 0
XDAC4   vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp4 dacn4 howl_dac
VP4     dacp4 holdp 0
VN4     dacn4 holdn 0
XDAC5   vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp5 dacn5 howl_dac
VP5     dacp5 holdp 0
VN5     dacn5 holdn 0
XDAC6   vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp6 dacn6 howl_dac
VP6     dacp6 holdp 0
VN6     dacn6 holdn 0
XDAC7   vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp7 dacn7 howl_dac
VP7     dacp7 holdp 0
VN7     dacn7 holdn 0
XDAC8   vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp8 dacn8 howl_dac
VP8     dacp8 holdp 0
VN8     dacn8 holdn 0
XDAC9   vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp9 dacn9 howl_dac
VP9     dacp9 holdp 0
VN9     dacn9 holdn 0
XDAC10  vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp10 dacn10 howl_dac
VP10    dacp10 holdp 0
VN10    dacn10 holdn 0
XDAC11  vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp11 dacn11 howl_dac
VP11    dacp11 holdp 0
VN11    dacn11 holdn 0
XDAC12  vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp12 dacn12 howl_dac
VP12    dacp12 holdp 0
VN12    dacn12 holdn 0
XDAC13  vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp13 dacn13 howl_dac
VP13    dacp13 holdp 0
VN13    dacn13 holdn 0
XDAC14  vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp14 dacn14 howl_dac
VP14    dacp14 holdp 0
VN14    dacn14 holdn 0
XDAC15  vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp15 dacn15 howl_dac
VP15    dacp15 holdp 0
VN15    dacn15 holdn 0
XDAC16  vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp16 dacn16 howl_dac
VP16    dacp16 holdp 0
VN16    dacn16 holdn 0
XDAC17  vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp17 dacn17 howl_dac
VP17    dacp17 holdp 0
VN17    dacn17 holdn 0
XDAC18  vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp18 dacn18 howl_dac
VP18    dacp18 holdp 0
VN18    dacn18 holdn 0
XDAC19  vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp19 dacn19 howl_dac
VP19    dacp19 holdp 0
VN19    dacn19 holdn 0
XDAC20  vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp20 dacn20 howl_dac
VP20    dacp20 holdp 0
VN20    dacn20 holdn 0
XDAC21  vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp21 dacn21 howl_dac
VP21    dacp21 holdp 0
VN21    dacn21 holdn 0
XDAC22  vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp22 dacn22 howl_dac
VP22    dacp22 holdp 0
VN22    dacn22 holdn 0
XDAC23  vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp23 dacn23 howl_dac
VP23    dacp23 holdp 0
VN23    dacn23 holdn 0
XDAC24  vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp24 dacn24 howl_dac
VP24    dacp24 holdp 0
VN24    dacn24 holdn 0
XDAC25  vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp25 dacn25 howl_dac
VP25    dacp25 holdp 0
VN25    dacn25 holdn 0
XDAC26  vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp26 dacn26 howl_dac
VP26    dacp26 holdp 0
VN26    dacn26 holdn 0
XDAC27  vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp27 dacn27 howl_dac
VP27    dacp27 holdp 0
VN27    dacn27 holdn 0
XDAC28  vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp28 dacn28 howl_dac
VP28    dacp28 holdp 0
VN28    dacn28 holdn 0
XDAC29  vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp29 dacn29 howl_dac
VP29    dacp29 holdp 0
VN29    dacn29 holdn 0
XDAC30  vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp30 dacn30 howl_dac
VP30    dacp30 holdp 0
VN30    dacn30 holdn 0
XDAC31  vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp31 dacn31 howl_dac
VP31    dacp31 holdp 0
VN31    dacn31 holdn 0
XDAC32  vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp32 dacn32 howl_dac
VP32    dacp32 holdp 0
VN32    dacn32 holdn 0
XDAC33  vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp33 dacn33 howl_dac
VP33    dacp33 holdp 0
VN33    dacn33 holdn 0
XDAC34  vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp34 dacn34 howl_dac
VP34    dacp34 holdp 0
VN34    dacn34 holdn 0
XDAC35  vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp35 dacn35 howl_dac
VP35    dacp35 holdp 0
VN35    dacn35 holdn 0
XDAC36  vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp36 dacn36 howl_dac
VP36    dacp36 holdp 0
VN36    dacn36 holdn 0
XDAC37  vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp37 dacn37 howl_dac
VP37    dacp37 holdp 0
VN37    dacn37 holdn 0
XDAC38  vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp38 dacn38 howl_dac
VP38    dacp38 holdp 0
VN38    dacn38 holdn 0
XDAC39  vdd 0 vbp csgn cm6 cm5 cm4 cm3 cm2 cm1 cm0 chalf dacp39 dacn39 howl_dac
VP39    dacp39 holdp 0
VN39    dacn39 holdn 0

.save v(vdd) v(o1p) v(o1n)
+ i(vp0) i(vn0) i(vp1) i(vn1) i(vp2) i(vn2) i(vp3) i(vn3) i(vp4) i(vn4) i(vp5) i(vn5) i(vp6) i(vn6) i(vp7) i(vn7)
+ i(vp8) i(vn8) i(vp9) i(vn9) i(vp10) i(vn10) i(vp11) i(vn11) i(vp12) i(vn12) i(vp13) i(vn13) i(vp14) i(vn14) i(vp15) i(vn15)
+ i(vp16) i(vn16) i(vp17) i(vn17) i(vp18) i(vn18) i(vp19) i(vn19) i(vp20) i(vn20) i(vp21) i(vn21) i(vp22) i(vn22) i(vp23) i(vn23)
+ i(vp24) i(vn24) i(vp25) i(vn25) i(vp26) i(vn26) i(vp27) i(vn27) i(vp28) i(vn28) i(vp29) i(vn29) i(vp30) i(vn30) i(vp31) i(vn31)
+ i(vp32) i(vn32) i(vp33) i(vn33) i(vp34) i(vn34) i(vp35) i(vn35) i(vp36) i(vn36) i(vp37) i(vn37) i(vp38) i(vn38) i(vp39) i(vn39)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* The bit currents are read to about 1e-5 of bit 6, so the DC solution is
* made tighter than the run's. Without rshunt some solutions from scratch
* fell back to gmin stepping after 1000 iterations. Its 0.1 pA a node moved
* no bit by more than 0.001 LSB and the zero step by 0.002 LSB at tt.
option reltol=1e-6 vntol=1e-9 abstol=1e-13 itl1=1000 rshunt=1e13 klu

* ----------------------------------------------------------------------------
* Stage 1 operating point
* ----------------------------------------------------------------------------

* Both outputs of every copy are held at the stage 1 common mode. After a
* calibration the trim nulls the chain, so the two outputs sit together.
op
let dac_hold_v = (v(o1p) + v(o1n)) / 2
let chain_o1_mv = 1e3 * (v(o1p) - v(o1n))
let supply = v(vdd)
print dac_hold_v chain_o1_mv
set hold = $&dac_hold_v
set supply = $&supply
alter vholdp dc = $hold
alter vholdn dc = $hold

* At ff_hot the chain pushed every solution past 1000 Newton iterations,
* against some 140 for the copies alone, so it is switched off once read.
alter vchain dc = 0

* ----------------------------------------------------------------------------
* Code zero, each bit alone and the half cell alone, both signs
* ----------------------------------------------------------------------------

* sign +, code zero
alter vcsgn dc = $supply
op
let config = 0
wrdata dac_mismatch.txt config all
unset wr_vecnames
set appendwrite

* sign +, bit 0 alone
alter vcm0 dc = $supply
op
let config = 1
wrdata dac_mismatch.txt config all
alter vcm0 dc = 0

* sign +, bit 1 alone
alter vcm1 dc = $supply
op
let config = 2
wrdata dac_mismatch.txt config all
alter vcm1 dc = 0

* sign +, bit 2 alone
alter vcm2 dc = $supply
op
let config = 3
wrdata dac_mismatch.txt config all
alter vcm2 dc = 0

* sign +, bit 3 alone
alter vcm3 dc = $supply
op
let config = 4
wrdata dac_mismatch.txt config all
alter vcm3 dc = 0

* sign +, bit 4 alone
alter vcm4 dc = $supply
op
let config = 5
wrdata dac_mismatch.txt config all
alter vcm4 dc = 0

* sign +, bit 5 alone
alter vcm5 dc = $supply
op
let config = 6
wrdata dac_mismatch.txt config all
alter vcm5 dc = 0

* sign +, bit 6 alone
alter vcm6 dc = $supply
op
let config = 7
wrdata dac_mismatch.txt config all
alter vcm6 dc = 0

* sign +, half cell alone
alter vchalf dc = $supply
op
let config = 8
wrdata dac_mismatch.txt config all
alter vchalf dc = 0

* sign -, code zero
alter vcsgn dc = 0
op
let config = 9
wrdata dac_mismatch.txt config all

* sign -, bit 0 alone
alter vcm0 dc = $supply
op
let config = 10
wrdata dac_mismatch.txt config all
alter vcm0 dc = 0

* sign -, bit 1 alone
alter vcm1 dc = $supply
op
let config = 11
wrdata dac_mismatch.txt config all
alter vcm1 dc = 0

* sign -, bit 2 alone
alter vcm2 dc = $supply
op
let config = 12
wrdata dac_mismatch.txt config all
alter vcm2 dc = 0

* sign -, bit 3 alone
alter vcm3 dc = $supply
op
let config = 13
wrdata dac_mismatch.txt config all
alter vcm3 dc = 0

* sign -, bit 4 alone
alter vcm4 dc = $supply
op
let config = 14
wrdata dac_mismatch.txt config all
alter vcm4 dc = 0

* sign -, bit 5 alone
alter vcm5 dc = $supply
op
let config = 15
wrdata dac_mismatch.txt config all
alter vcm5 dc = 0

* sign -, bit 6 alone
alter vcm6 dc = $supply
op
let config = 16
wrdata dac_mismatch.txt config all
alter vcm6 dc = 0

* sign -, half cell alone
alter vchalf dc = $supply
op
let config = 17
wrdata dac_mismatch.txt config all
alter vchalf dc = 0
.endc

.end
