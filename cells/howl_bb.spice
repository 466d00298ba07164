* ----------------------------------------------------------------------------
* howl_bb.spice  Two-stage baseband amplifier with MIM pole
* ----------------------------------------------------------------------------

.subckt howl_bb vdd vss vbn inp inn o1p o1n o2p o2n

* ----------------------------------------------------------------------------
* Stage 1
* ----------------------------------------------------------------------------
XM1   o1n    inp    tail1  vss  sky130_fd_pr__nfet_01v8 w=8    l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58       $ input pair, weak inversion
XM2   o1p    inn    tail1  vss  sky130_fd_pr__nfet_01v8 w=8    l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58       $ 16 um2 for matching
XM3   tail1  vbn    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=8    ad=0.29 as=0.29 pd=2.58  ps=2.58  mult=5 m=5 $ five bias units, 0.5 uA

* Short, wide loads sit deep in weak inversion, which lifts o1p and o1n
* far enough to keep the second tail above 0.2 V at ss_cold.
XM4   o1n    o1n    vdd    vdd  sky130_fd_pr__pfet_01v8 w=16   l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58       $ diode load
XM5   o1p    o1p    vdd    vdd  sky130_fd_pr__pfet_01v8 w=16   l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58       $ diode load
XM6   o1n    o1p    vdd    vdd  sky130_fd_pr__pfet_01v8 w=11.2 l=0.35 ad=3.25 as=3.25 pd=22.98 ps=22.98       $ cross-coupled, 0.7 of diode
XM7   o1p    o1n    vdd    vdd  sky130_fd_pr__pfet_01v8 w=11.2 l=0.35 ad=3.25 as=3.25 pd=22.98 ps=22.98       $ cross-coupled, 0.7 of diode

* ----------------------------------------------------------------------------
* Stage 2
* ----------------------------------------------------------------------------
XM8   o2n    o1p    tail2  vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58        $ input pair, low vgs
XM9   o2p    o1n    tail2  vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58        $ input pair, low vgs
XM10  tail2  vbn    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=8    ad=0.29 as=0.29 pd=2.58  ps=2.58  mult=5 m=5 $ five bias units, 0.5 uA

XM11  o2n    o2n    vdd    vdd  sky130_fd_pr__pfet_01v8 w=20   l=0.5  ad=5.8  as=5.8  pd=40.58 ps=40.58       $ diode load
XM12  o2p    o2p    vdd    vdd  sky130_fd_pr__pfet_01v8 w=20   l=0.5  ad=5.8  as=5.8  pd=40.58 ps=40.58       $ diode load
XM13  o2n    o2p    vdd    vdd  sky130_fd_pr__pfet_01v8 w=14   l=0.5  ad=4.06 as=4.06 pd=28.58 ps=28.58       $ cross-coupled, 0.7 of diode
XM14  o2p    o2n    vdd    vdd  sky130_fd_pr__pfet_01v8 w=14   l=0.5  ad=4.06 as=4.06 pd=28.58 ps=28.58       $ cross-coupled, 0.7 of diode

* ----------------------------------------------------------------------------
* Output pole
* ----------------------------------------------------------------------------
* Each side goes to vss rather than across the pair, so the same plates
* also soak up the comparator kickback.
XC1   o2p    vss    sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                          $ 53 fF, pole near 1 MHz
XC2   o2n    vss    sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                          $ 53 fF, pole near 1 MHz

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
Cwire_o1p    o1p    vss   5f
Cwire_o1n    o1n    vss   5f
Cwire_o2p    o2p    vss   10f
Cwire_o2n    o2n    vss   10f
Cwire_tail1  tail1  vss   2f
Cwire_tail2  tail2  vss   2f

.ends howl_bb
