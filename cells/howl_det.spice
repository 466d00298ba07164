********************************************************************************
* howl_det.spice  Square-law envelope detector with matched replica
********************************************************************************

.subckt howl_det vdd vss vbp rf_in det rep

* ------------------------------------------------------------------------------
* Gate bias
* ------------------------------------------------------------------------------
* The feed and the diode are stacked pairs, the same ratios at four times the
* area, because every error in the pair current reaches the diode loads four
* times over. The feed carries four units, not one: at start-up it alone
* charges both 4 pF couplings to the gate voltage, and with one unit that
* took some 40 us at ss_cold, longer than the calibration wait.
XMBF1   bf      vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=1    l=8    ad=0.29  as=0.29  pd=2.58  ps=2.58  m=8 mult=8 $ four-unit feed, upper half
XMBF2   bias    vbp     bf      vdd     sky130_fd_pr__pfet_01v8     w=1    l=8    ad=0.29  as=0.29  pd=2.58  ps=2.58  m=8 mult=8 $ four-unit feed, lower half
XMBD1   bias    bias    bd      vss     sky130_fd_pr__nfet_01v8_lvt w=7.7  l=2.5  ad=2.23  as=2.23  pd=15.98 ps=15.98 m=8 mult=8 $ pair mirror, upper half
XMBD2   bd      bias    vss     vss     sky130_fd_pr__nfet_01v8_lvt w=7.7  l=2.5  ad=2.23  as=2.23  pd=15.98 ps=15.98 m=8 mult=8 $ pair mirror, lower half

XRBD    bias    gd      vss     sky130_fd_pr__res_high_po w=0.35 l=150                                                        $ 150 kohm, detector gate
XRBR    bias    gr      vss     sky130_fd_pr__res_high_po w=0.35 l=150                                                        $ 150 kohm, replica gate

* ------------------------------------------------------------------------------
* Coupling
* ------------------------------------------------------------------------------
* Bottom plates go on the gates, which keeps their substrate load off rf_in,
* and both gates carry the same plate load.
XCCD    rf_in   gd      sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6                                                          $ 4 pF coupling
XCCR    vss     gr      sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6                                                          $ 4 pF matched dummy

* ------------------------------------------------------------------------------
* Detector and replica
* ------------------------------------------------------------------------------
XMD     det     gd      vss     vss     sky130_fd_pr__nfet_01v8_lvt w=25.5 l=2.5  ad=7.40  as=7.40  pd=51.58 ps=51.58          $ 0.38 uA, weak inversion
XMR     rep     gr      vss     vss     sky130_fd_pr__nfet_01v8_lvt w=25.5 l=2.5  ad=7.40  as=7.40  pd=51.58 ps=51.58          $ matched replica

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* Short, wide diodes sit deep in weak inversion, which keeps det above 0.9 V
* at ss_cold and lets the bleed carry most of the branch current.
XMLD    det     det     vdd     vdd     sky130_fd_pr__pfet_01v8     w=240  l=0.25 ad=69.6  as=69.6  pd=480.6 ps=480.6          $ diode load
XMLR    rep     rep     vdd     vdd     sky130_fd_pr__pfet_01v8     w=240  l=0.25 ad=69.6  as=69.6  pd=480.6 ps=480.6          $ diode load

* Each bleed is two stacked six-unit copies, which keeps the unit ratio of
* three while quadrupling the area that sets its mismatch.
XMSD1   sd      vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=1    l=8    ad=0.29  as=0.29  pd=2.58  ps=2.58  m=6 mult=6 $ bleed, upper half
XMSD2   det     vbp     sd      vdd     sky130_fd_pr__pfet_01v8     w=1    l=8    ad=0.29  as=0.29  pd=2.58  ps=2.58  m=6 mult=6 $ bleed, lower half
XMSR1   sr      vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=1    l=8    ad=0.29  as=0.29  pd=2.58  ps=2.58  m=6 mult=6 $ bleed, upper half
XMSR2   rep     vbp     sr      vdd     sky130_fd_pr__pfet_01v8     w=1    l=8    ad=0.29  as=0.29  pd=2.58  ps=2.58  m=6 mult=6 $ bleed, lower half

* ------------------------------------------------------------------------------
* Output pole
* ------------------------------------------------------------------------------
* MIM rather than MOS, so the pole holds over the 1.0 V to 1.6 V output range
* and the capacitors can sit over the pair.
XCOD    det     vss     sky130_fd_pr__cap_mim_m3_1 w=21.6 l=21.6                                                          $ sets 300 kHz pole
XCOR    rep     vss     sky130_fd_pr__cap_mim_m3_1 w=21.6 l=21.6                                                          $ sets 300 kHz pole

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cwire_rf_in   rf_in   vss   10f
Cwire_gd      gd      vss   20f
Cwire_gr      gr      vss   20f
Cwire_bias    bias    vss   5f
Cwire_det     det     vss   10f
Cwire_rep     rep     vss   10f

.ends howl_det
