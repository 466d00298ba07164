********************************************************************************
* howl_det.spice  Square-law envelope detector with matched replica
********************************************************************************

.subckt howl_det vdd vss vbp rf_in det rep cal_done shunt

* ------------------------------------------------------------------------------
* Gate bias
* ------------------------------------------------------------------------------
* Devices are written as the fingers, bars and units that layout/howl_det.tcl
* draws, so the schematic sits in the same model bins as the layout.
* The feed and the diode are stacked pairs, the same ratios at four times the
* area, because every error in the pair current reaches the diode loads four
* times over. The feed carries five units, not one: at start-up it alone
* charges both 4 pF couplings to the gate voltage, and with one unit that
* took some 40 us at ss_cold, longer than the calibration wait. Five rather
* than four raise the pair current, and with it A_det, by a quarter, so the
* bits keep 2 dB over the threshold at ff_hot.
XMBF1   bf      vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=1    l=8    ad=0.29  as=0.29  pd=2.58  ps=2.58  m=10 mult=10 $ five-unit feed, upper half
XMBF2   bias    vbp     bf      vdd     sky130_fd_pr__pfet_01v8     w=1    l=8    ad=0.29  as=0.29  pd=2.58  ps=2.58  m=10 mult=10 $ five-unit feed, lower half
XMBD1   bias    bias    bd      vss     sky130_fd_pr__nfet_01v8_lvt w=7.7  l=2.5  ad=2.23  as=2.23  pd=15.98 ps=15.98 m=8 mult=8 $ pair mirror, upper half
XMBD2   bd      bias    vss     vss     sky130_fd_pr__nfet_01v8_lvt w=7.7  l=2.5  ad=2.23  as=2.23  pd=15.98 ps=15.98 m=8 mult=8 $ pair mirror, lower half

* Rb is short because a strong bit leaves charge on the detector gate. At
* -10 dBm the gate inverts at the carrier peaks, and the extra channel charge
* stays on the gate as some 10 mV when the carrier stops. With Rb x C at
* 0.7 us that tail kept the baseband saturated through the next bit's
* decision. The bars' distributed capacitance, not Rb itself, sets most of
* the loss that rf_in sees, so the shorter bars cost only 0.13 dB at -50 dBm.
XRBD1   bias    bdm     vss     sky130_fd_pr__res_high_po_0p35 l=33                                                           $ Rb of 67 kohm at tt in two bars, tau 0.3 us
XRBD2   bdm     gd      vss     sky130_fd_pr__res_high_po_0p35 l=33                                                           $ second bar, joint at its midpoint
XRBR1   bias    brm     vss     sky130_fd_pr__res_high_po_0p35 l=33                                                           $ Rb twin, interleaved with the detector's
XRBR2   brm     gr      vss     sky130_fd_pr__res_high_po_0p35 l=33                                                           $ second bar, joint at its midpoint

* ------------------------------------------------------------------------------
* Coupling
* ------------------------------------------------------------------------------
* Bottom plates go on the gates, which keeps their substrate load off rf_in,
* and both gates carry the same plate load.
XCCD    rf_in   gd      sky130_fd_pr__cap_mim_m3_1 w=16.58 l=30 m=4                                                       $ 4 pF coupling, four units
XCCR    vss     gr      sky130_fd_pr__cap_mim_m3_1 w=16.58 l=30 m=4                                                       $ 4 pF matched dummy

* ------------------------------------------------------------------------------
* Input shunt
* ------------------------------------------------------------------------------
* shunt is high from reset until cal_done unless the mode pin keeps rf_in
* open. rf_in has no DC path on chip and sits at the board's 0 V, so the
* switch carries no DC. Off, it turns on at a negative peak below about
* -0.4 V, as the pad's own ESD diode would clamp at -0.6 V.
XMSH    rf_in   shunt   vss     vss     sky130_fd_pr__nfet_01v8     w=2.75 l=0.15 ad=0.80  as=0.80  pd=6.08  ps=6.08  m=4 mult=4 $ four fingers, 70 ohm at tt, 32 dB at ss_cold

* ------------------------------------------------------------------------------
* Detector and replica
* ------------------------------------------------------------------------------
XMD     det     gd      vss     vss     sky130_fd_pr__nfet_01v8_lvt w=12.75 l=2.5 ad=3.70  as=3.70  pd=26.08 ps=26.08 m=2 mult=2 $ 0.47 uA, weak inversion
XMR     rep     gr      vss     vss     sky130_fd_pr__nfet_01v8_lvt w=12.75 l=2.5 ad=3.70  as=3.70  pd=26.08 ps=26.08 m=2 mult=2 $ matched replica

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* Short, wide diodes sit deep in weak inversion, which keeps det above 0.9 V
* at ss_cold and lets the bleed carry most of the branch current.
XMLD    det     det     vdd     vdd     sky130_fd_pr__pfet_01v8     w=10   l=0.25 ad=2.90  as=2.90  pd=20.58 ps=20.58 m=24 mult=24 $ diode load
XMLR    rep     rep     vdd     vdd     sky130_fd_pr__pfet_01v8     w=10   l=0.25 ad=2.90  as=2.90  pd=20.58 ps=20.58 m=24 mult=24 $ diode load

* Each bleed is two stacked eight-unit copies, four units in all, which
* leaves about 0.07 uA in the diode and quadruples the area that sets the
* bleed's mismatch.
XMSD1   sd      vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=1    l=8    ad=0.29  as=0.29  pd=2.58  ps=2.58  m=8 mult=8 $ bleed, upper half
XMSD2   det     vbp     sd      vdd     sky130_fd_pr__pfet_01v8     w=1    l=8    ad=0.29  as=0.29  pd=2.58  ps=2.58  m=8 mult=8 $ bleed, lower half
XMSR1   sr      vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=1    l=8    ad=0.29  as=0.29  pd=2.58  ps=2.58  m=8 mult=8 $ bleed, upper half
XMSR2   rep     vbp     sr      vdd     sky130_fd_pr__pfet_01v8     w=1    l=8    ad=0.29  as=0.29  pd=2.58  ps=2.58  m=8 mult=8 $ bleed, lower half

* ------------------------------------------------------------------------------
* Output pole
* ------------------------------------------------------------------------------
* MIM rather than MOS, so the pole holds over the 1.0 V to 1.6 V output range
* and the capacitors can sit over the pair.
XCOD    det     vss     sky130_fd_pr__cap_mim_m3_1 w=21.6 l=21.6                                                          $ sets 300 kHz pole
XCOR    rep     vss     sky130_fd_pr__cap_mim_m3_1 w=21.6 l=21.6                                                          $ sets 300 kHz pole

* ------------------------------------------------------------------------------
* Search pole
* ------------------------------------------------------------------------------
* From reset until cal_done the pfets put 4 pF between det and rep, which
* narrows the differential pole to 39 kHz at tt and 25 kHz at ss_cold and
* cuts the noise of every search decision. The capacitor carries no
* common-mode charge, so the start-up slew of det and rep is unchanged, but
* the detector offset between them must charge it. At 4 pF the part of the
* offset still to arrive at a trial stays within the search's one-LSB
* correction at ss_cold across the whole span, which 5 pF missed near
* 64 LSB. Its two halves are turned opposite ways, so each side carries one
* bottom plate.
XMXD    det     cal_done cxd    vdd     sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.44  as=0.44  pd=3.58  ps=3.58  m=1 mult=1 $ 5 kohm at ss_cold, zero well above the pole
XMXR    rep     cal_done cxr    vdd     sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.44  as=0.44  pd=3.58  ps=3.58  m=1 mult=1 $ matched, so the release is common mode
XCXA    cxd     cxr     sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=2                                                          $ 2 pF, bottom plate on the replica side
XCXB    cxr     cxd     sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=2                                                          $ 2 pF, bottom plate on the detector side

.ends howl_det
