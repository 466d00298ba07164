* ----------------------------------------------------------------------------
* howl_rx.spice  HOWL wake-up receiver, top level
* ----------------------------------------------------------------------------

.subckt howl_rx vdd vss rf_in en clk thr5 thr4 thr3 thr2 thr1 thr0 load code7 code6
+ code5 code4 code3 code2 code1 code0 data cal_done cal_sat atb_p atb_n rf_open

* ----------------------------------------------------------------------------
* Analog blocks
* ----------------------------------------------------------------------------

XBIAS vdd vss en vbp vbn bias_ok                         howl_bias
XDET  vdd vss vbp rf_in atb_n atb_p cal_done shunt       howl_det
XBB   vdd vss vbn atb_p atb_n o1p o1n o2p o2n            howl_bb
XDAC  vdd vss vbp sgn m6 m5 m4 m3 m2 m1 m0 half o1p o1n  howl_dac
XCMP  vdd vss clk o2p o2n data o1p o1n                   howl_cmp

* wire estimates on the long analog nets
CWVBP vbp   vss 50f
CWVBN vbn   vss 50f
CWDN  atb_n vss 10f
CWDP  atb_p vss 10f
CWO1P o1p   vss 5f
CWO1N o1n   vss 5f
CWO2P o2p   vss 5f
CWO2N o2n   vss 5f

* ----------------------------------------------------------------------------
* Calibration logic
* ----------------------------------------------------------------------------

* The SAR is synthesised logic in silicon. Here its RTL runs through d_cosim,
* so its inputs see a logic gate load and its outputs drive through a
* resistance like a standard cell output. The vectors are listed MSB first,
* as the Verilator wrapper reads them.
ALIN  [rf_open code7 code6 code5 code4 code3 code2 code1 code0 load
+      thr5 thr4 thr3 thr2 thr1 thr0 data bias_ok en clk]
+     [d_open d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_load
+      d_thr5 d_thr4 d_thr3 d_thr2 d_thr1 d_thr0 d_cmp d_bias_ok d_en d_clk] howl_logic_in
ASAR  [d_open d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_load
+      d_thr5 d_thr4 d_thr3 d_thr2 d_thr1 d_thr0 d_cmp d_bias_ok d_en d_clk]
+     [d_shunt d_sat d_cal d_half d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_m0 d_sgn] howl_sar_model
ALOUT [d_shunt d_sat d_cal d_half d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_m0 d_sgn]
+     [o_shunt o_sat o_cal o_half o_m6 o_m5 o_m4 o_m3 o_m2 o_m1 o_m0 o_sgn] howl_logic_out

RDSH   o_shunt shunt   2k
RDSAT  o_sat  cal_sat  2k
RDCAL  o_cal  cal_done 2k
RDHALF o_half half     2k
RDM6   o_m6   m6       2k
RDM5   o_m5   m5       2k
RDM4   o_m4   m4       2k
RDM3   o_m3   m3       2k
RDM2   o_m2   m2       2k
RDM1   o_m1   m1       2k
RDM0   o_m0   m0       2k
RDSGN  o_sgn  sgn      2k

CLCMP  data    vss 2f
CLBOK  bias_ok vss 2f
CLEN   en      vss 2f
CLCLK  clk     vss 2f
CLOPEN rf_open vss 2f
CWSH   shunt   vss 10f
CWSAT  cal_sat vss 5f
CWHALF half    vss 5f
CWM6   m6      vss 5f
CWM5   m5      vss 5f
CWM4   m4      vss 5f
CWM3   m3      vss 5f
CWM2   m2      vss 5f
CWM1   m1      vss 5f
CWM0   m0      vss 5f
CWSGN  sgn     vss 5f

.model howl_logic_in  adc_bridge (in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1n fall_delay=1n)
.model howl_logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n)
.model howl_sar_model d_cosim (simulation="$ROOT/build/cosim/howl_sar_cosim.so")

.ends howl_rx
