* ----------------------------------------------------------------------------
* howl_bb.spice  Two-stage baseband amplifier with MIM pole
* ----------------------------------------------------------------------------

.subckt howl_bb vdd vss vbn inp inn o1p o1n o2p o2n

* ----------------------------------------------------------------------------
* Stage 1
* ----------------------------------------------------------------------------
* Every device is written as the fingers that layout/howl_bb.tcl draws,
* because the kit changes model bin with the finger width: the same totals
* as single wide devices predicted 5 to 10 % more gain than the layout.
XM1   o1n    inp    tail1  vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.29 as=0.44 pd=2.29  ps=3.44  mult=4 m=4  $ input pair, weak inversion
XM2   o1p    inn    tail1  vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.29 as=0.44 pd=2.29  ps=3.44  mult=4 m=4  $ 16 um2 for matching
XM3   tail1  vbn    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=8    ad=0.29 as=0.29 pd=2.58  ps=2.58  mult=5 m=5 $ five bias units, 0.5 uA

* Short, wide loads sit deep in weak inversion, which lifts o1p and o1n
* far enough to keep the second tail above 0.2 V at ss_cold.
XM4   o1n    o1n    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.6  l=0.35 ad=0.26 as=0.26 pd=2.08  ps=2.08  mult=10 m=10 $ diode load
XM5   o1p    o1p    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.6  l=0.35 ad=0.26 as=0.26 pd=2.08  ps=2.08  mult=10 m=10 $ diode load
XM6   o1n    o1p    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.6  l=0.35 ad=0.26 as=0.26 pd=2.08  ps=2.08  mult=7 m=7  $ cross-coupled, 0.7 of diode
XM7   o1p    o1n    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.6  l=0.35 ad=0.26 as=0.26 pd=2.08  ps=2.08  mult=7 m=7  $ cross-coupled, 0.7 of diode

* ----------------------------------------------------------------------------
* Stage 2
* ----------------------------------------------------------------------------
XM8   o2n    o1p    tail2  vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.22 as=0.22 pd=1.94  ps=1.94  mult=4 m=4  $ input pair, low vgs
XM9   o2p    o1n    tail2  vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.22 as=0.22 pd=1.94  ps=1.94  mult=4 m=4  $ input pair, low vgs
XM10  tail2  vbn    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=8    ad=0.29 as=0.29 pd=2.58  ps=2.58  mult=5 m=5 $ five bias units, 0.5 uA

XM11  o2n    o2n    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.5  ad=0.32 as=0.32 pd=2.52  ps=2.52  mult=10 m=10 $ diode load
XM12  o2p    o2p    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.5  ad=0.32 as=0.32 pd=2.52  ps=2.52  mult=10 m=10 $ diode load
XM13  o2n    o2p    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.5  ad=0.32 as=0.32 pd=2.52  ps=2.52  mult=7 m=7  $ cross-coupled, 0.7 of diode
XM14  o2p    o2n    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.5  ad=0.32 as=0.32 pd=2.52  ps=2.52  mult=7 m=7  $ cross-coupled, 0.7 of diode

* ----------------------------------------------------------------------------
* Output pole
* ----------------------------------------------------------------------------
* Each side goes to vss rather than across the pair, so the same plates
* also soak up the comparator kickback. 53 fF kept stage 2 on its rail too
* long after a -10 dBm bit at ss_cold: the detector output still decays
* through the threshold in the last half microsecond before the next
* decision, and o2 must follow it.
XC1   o2p    vss    sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                                          $ 19 fF, pole near 2 MHz with the loads
XC2   o2n    vss    sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                                          $ 19 fF, pole near 2 MHz with the loads

.ends howl_bb
