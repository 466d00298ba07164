********************************************************************************
* howl_bias.spice  Beta-multiplier bias with start-up and bias_ok
********************************************************************************

.subckt howl_bias vdd vss en vbp vbn bias_ok

* ------------------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------------------
XMEP    enb     en      vdd     vdd     sky130_fd_pr__pfet_01v8 w=0.42 l=0.5   ad=0.122 as=0.122 pd=1.42  ps=1.42            $ enable inverter
XMEN    enb     en      vss     vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.5   ad=0.122 as=0.122 pd=1.42  ps=1.42            $ enable inverter

* ------------------------------------------------------------------------------
* Beta-multiplier core
* ------------------------------------------------------------------------------
* vbp is the core diode itself, so the gate line costs no extra branch
XMP1    vbp     vbp     vdd     vdd     sky130_fd_pr__pfet_01v8 w=1    l=8     ad=0.29  as=0.29  pd=2.58  ps=2.58            $ core diode, unit pmos
XMP2    core    vbp     vdd     vdd     sky130_fd_pr__pfet_01v8 w=1    l=8     ad=0.29  as=0.29  pd=2.58  ps=2.58            $ core mirror, unit pmos
XMN1    core    core    vss     vss     sky130_fd_pr__nfet_01v8 w=8    l=1     ad=2.32  as=2.32  pd=16.58 ps=16.58           $ weak-inversion diode
XMN2    vbp     core    deg     vss     sky130_fd_pr__nfet_01v8 w=8    l=1     ad=2.32  as=2.32  pd=16.58 ps=16.58 mult=8 m=8 $ eight times XMN1

* degeneration, 4 x 164 um of high_po
XR1     deg     deg1    vss     sky130_fd_pr__res_high_po w=0.35 l=164                                                       $ sets core current
XR2     deg1    deg2    vss     sky130_fd_pr__res_high_po w=0.35 l=164                                                       $ sets core current
XR3     deg2    deg3    vss     sky130_fd_pr__res_high_po w=0.35 l=164                                                       $ sets core current
XR4     deg3    vss     vss     sky130_fd_pr__res_high_po w=0.35 l=164                                                       $ sets core current

* ------------------------------------------------------------------------------
* vbn reference
* ------------------------------------------------------------------------------
XMP3    vbn     vbp     vdd     vdd     sky130_fd_pr__pfet_01v8 w=1    l=8     ad=0.29  as=0.29  pd=2.58  ps=2.58            $ unit copy into vbn
XMN3    vbn     vbn     vss     vss     sky130_fd_pr__nfet_01v8 w=1    l=8     ad=0.29  as=0.29  pd=2.58  ps=2.58            $ unit nmos diode

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
XMPD1   vbp     en      vdd     vdd     sky130_fd_pr__pfet_01v8 w=0.42 l=1     ad=0.122 as=0.122 pd=1.42  ps=1.42            $ vbp to vdd when off
XMND1   vbn     enb     vss     vss     sky130_fd_pr__nfet_01v8 w=0.42 l=1     ad=0.122 as=0.122 pd=1.42  ps=1.42            $ vbn to vss when off
XMND2   core    enb     vss     vss     sky130_fd_pr__nfet_01v8 w=0.42 l=1     ad=0.122 as=0.122 pd=1.42  ps=1.42            $ core gate off

* ------------------------------------------------------------------------------
* Current sense
* ------------------------------------------------------------------------------
* sense sits high while the core runs, because the pmos copy is twice the
* nmos copy. The pull lowers vbp, which raises the pmos copy ahead of vbn,
* so the pull switches itself off.
XMSP1   sense   vbp     sp1     vdd     sky130_fd_pr__pfet_01v8 w=1    l=16    ad=0.29  as=0.29  pd=2.58  ps=2.58            $ quarter-current copy
XMSP2   sp1     vbp     vdd     vdd     sky130_fd_pr__pfet_01v8 w=1    l=16    ad=0.29  as=0.29  pd=2.58  ps=2.58            $ quarter-current copy
XMSN1   sense   vbn     sn1     vss     sky130_fd_pr__nfet_01v8 w=1    l=16    ad=0.29  as=0.29  pd=2.58  ps=2.58            $ eighth-current copy
XMSN2   sn1     vbn     sn2     vss     sky130_fd_pr__nfet_01v8 w=1    l=16    ad=0.29  as=0.29  pd=2.58  ps=2.58            $ eighth-current copy
XMSN3   sn2     vbn     sn3     vss     sky130_fd_pr__nfet_01v8 w=1    l=16    ad=0.29  as=0.29  pd=2.58  ps=2.58            $ eighth-current copy
XMSN4   sn3     vbn     vss     vss     sky130_fd_pr__nfet_01v8 w=1    l=16    ad=0.29  as=0.29  pd=2.58  ps=2.58            $ eighth-current copy
XMSR    sense   enb     vss     vss     sky130_fd_pr__nfet_01v8 w=0.42 l=1     ad=0.122 as=0.122 pd=1.42  ps=1.42            $ sense reset when off

* ------------------------------------------------------------------------------
* Start-up pull
* ------------------------------------------------------------------------------
XMKP    kick    sense   vdd     vdd     sky130_fd_pr__pfet_01v8 w=0.42 l=0.5   ad=0.122 as=0.122 pd=1.42  ps=1.42            $ sense inverter
XMKN    kick    sense   vss     vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.5   ad=0.122 as=0.122 pd=1.42  ps=1.42            $ sense inverter
XMI1    vbp     kick    pull    vss     sky130_fd_pr__nfet_01v8 w=0.42 l=1     ad=0.122 as=0.122 pd=1.42  ps=1.42            $ pulls vbp at start
XMI2    pull    en      vss     vss     sky130_fd_pr__nfet_01v8 w=0.42 l=1     ad=0.122 as=0.122 pd=1.42  ps=1.42            $ only while enabled

* ------------------------------------------------------------------------------
* bias_ok driver
* ------------------------------------------------------------------------------
* bias_ok rises when the pull stops, a few microseconds before the lines
* settle. The reset release and the wait that follow it cover the rest.
XMOP    bias_ok kick    vdd     vdd     sky130_fd_pr__pfet_01v8 w=0.84 l=0.5   ad=0.244 as=0.244 pd=2.26  ps=2.26            $ drives bias_ok load
XMON    bias_ok kick    vss     vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.5   ad=0.122 as=0.122 pd=1.42  ps=1.42            $ drives bias_ok load

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cwire_vbp     vbp     vss   10f
Cwire_vbn     vbn     vss   10f
Cwire_core    core    vss   5f
Cwire_deg     deg     vss   5f
Cwire_sense   sense   vss   2f
Cwire_kick    kick    vss   2f
Cwire_ok      bias_ok vss   5f

.ends howl_bias
