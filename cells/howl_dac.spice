* ----------------------------------------------------------------------------
* howl_dac.spice  Sign-magnitude current trim DAC, 7 bits and half cell
* ----------------------------------------------------------------------------

* One unit is four series nfet w=1 l=6 (24 um2), about 1.4 nA at tt.
* Bit k is 2^k units in parallel, drawn as m on every device of the cell
* so each unit sees the same switch drop.
.subckt howl_dac_cell vdd vss gline ctl out dump dummy units=1
XMS1  n1   gline vss  vss sky130_fd_pr__nfet_01v8 w=1 l=6 mult={units} m={units} ad=0.29 as=0.29 pd=2.58 ps=2.58   $ unit stack, 24 um2 for matching
XMS2  n2   gline n1   vss sky130_fd_pr__nfet_01v8 w=1 l=6 mult={units} m={units} ad=0.29 as=0.29 pd=2.58 ps=2.58   $ unit stack
XMS3  n3   gline n2   vss sky130_fd_pr__nfet_01v8 w=1 l=6 mult={units} m={units} ad=0.29 as=0.29 pd=2.58 ps=2.58   $ unit stack
XMS4  cell gline n3   vss sky130_fd_pr__nfet_01v8 w=1 l=6 mult={units} m={units} ad=0.29 as=0.29 pd=2.58 ps=2.58   $ unit stack, drain at the switches
XMON  out  ctl   cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult={units} m={units} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with the bit
XMDUM dummy vss  cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult={units} m={units} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of XMON, held off
XMOFF dump ctlb  cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult={units} m={units} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dump keeps the cell on
XMIN  ctlb ctl   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min inverter, static
XMIP  ctlb ctl   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min inverter, static
.ends howl_dac_cell

.subckt howl_dac vdd vss vbp sgn m6 m5 m4 m3 m2 m1 m0 half outp outn

* ----------------------------------------------------------------------------
* Reference branch
* ----------------------------------------------------------------------------

* 0.4 uA slews the unit gate line (about 3 pC) inside the Wait periods
XMRP  gline vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=8 mult=4  m=4  ad=0.29 as=0.29 pd=2.58 ps=2.58    $ four bias units
* 100 single w=1 l=6 devices against a stack of four per unit. A unit then
* carries about 1/335 of the reference (1.2 nA), so the LSB is 0.19 mV at
* the detector output through a stage 1 gm of 6.3 uS.
XMRN  gline gline vss   vss sky130_fd_pr__nfet_01v8 w=1 l=6 mult=100 m=100 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ reference diode, same device as the stack
CWGL  gline vss   20f                                                                               $ wire estimate, gate line

* ----------------------------------------------------------------------------
* Unit cells
* ----------------------------------------------------------------------------

XB6  vdd vss gline m6 sum vdd sumd howl_dac_cell units=64
XB5  vdd vss gline m5 sum vdd sumd howl_dac_cell units=32
XB4  vdd vss gline m4 sum vdd sumd howl_dac_cell units=16
XB3  vdd vss gline m3 sum vdd sumd howl_dac_cell units=8
XB2  vdd vss gline m2 sum vdd sumd howl_dac_cell units=4
XB1  vdd vss gline m1 sum vdd sumd howl_dac_cell units=2
XB0  vdd vss gline m0 sum vdd sumd howl_dac_cell units=1

* half cell: two unit stacks in series, eight devices
XMH1  h1   gline vss  vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half cell, eight in series
XMH2  h2   gline h1   vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half cell
XMH3  h3   gline h2   vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half cell
XMH4  h4   gline h3   vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half cell
XMH5  h5   gline h4   vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half cell
XMH6  h6   gline h5   vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half cell
XMH7  h7   gline h6   vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half cell
XMH8  hc   gline h7   vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half cell, drain at the switches
XMHON  sum  half  hc   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ steer to sum
XMHDUM sumd vss   hc   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ copy of XMHON, held off
XMHOFF vdd  halfb hc   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ dump keeps the cell on
XMHIN  halfb half vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min inverter, static
XMHIP  halfb half vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min inverter, static

* ----------------------------------------------------------------------------
* Sign steering
* ----------------------------------------------------------------------------

* Every switch drain on sum leaks to the substrate, and the sign switch hands
* that leakage to the selected output, so code +0 and code -0 would differ
* by twice the leakage. sumd carries a copy of every drain on sum, each held
* off with its source on the same node as the switch it copies, and goes to
* the other output. The leakage then loads both outputs alike at every
* corner, for ten more devices. A sum node per output would need a second
* steering switch in every bit and the sign gated into each, some 70 more.
XMSP  outp  sgn  sum  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ sign switch, nA currents
XMSN  outn  sgnb sum  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ sign switch, nA currents
XMSPD outp  sgnb sumd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ dummy drains to the other output
XMSND outn  sgn  sumd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ dummy drains to the other output
XMSIN sgnb  sgn  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min inverter, static
XMSIP sgnb  sgn  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min inverter, static
CWSUM  sum  vss  15f                                                                                 $ wire estimate, sum line
CWSUMD sumd vss  15f                                                                                 $ wire estimate, dummy line beside sum

.ends howl_dac
