* ----------------------------------------------------------------------------
* howl_dac.spice  Sign-magnitude current trim DAC, 7 bits and half cell
* ----------------------------------------------------------------------------

* One unit is four series nfet w=2 l=6 (48 um2), about 1.2 nA at tt.
* Bit k is 2^k unit stacks in parallel, drawn as m on the stack devices.
* Each bit has one switch pair whatever its weight: a switch scaled with the
* bit kicked the sum node by some 0.17 V on every MSB trial (its gate charge),
* which railed stage 2 the wrong way ahead of the decision.
.subckt howl_dac_cell vdd vss gline vcas ctl out dump dummy units=1
XMS1  n1   gline vss  vss sky130_fd_pr__nfet_01v8 w=2 l=6 mult={units} m={units} ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit stack, 48 um2 for carry DNL
XMS2  n2   gline n1   vss sky130_fd_pr__nfet_01v8 w=2 l=6 mult={units} m={units} ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit stack
XMS3  n3   gline n2   vss sky130_fd_pr__nfet_01v8 w=2 l=6 mult={units} m={units} ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit stack
XMS4  tap  gline n3   vss sky130_fd_pr__nfet_01v8 w=2 l=6 mult={units} m={units} ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit stack

* The switch that carries the bit sits near o1 at ss_cold and the one to
* the dump near vdd, so the switch source (cell) moves some 50 mV with the
* code. Without the cascode that step reached the stack and, through its
* gate overlap, the gate line, whose 4 us settling left 0.2 LSB of the MSB
* trial missing at the decision.
XMC   cell vcas  tap  vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 mult={units} m={units} ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascode, same density as XMRC
XMON  out  ctl   cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ one switch a bit, small gate charge
XMDUM dummy vss  cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ copy of XMON, held off
XMOFF dump ctlb  cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ dump keeps the cell on
XMIN  ctlb ctl   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min inverter, static
XMIP  ctlb ctl   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min inverter, static
.ends howl_dac_cell

.subckt howl_dac vdd vss vbp sgn m6 m5 m4 m3 m2 m1 m0 half outp outn

* ----------------------------------------------------------------------------
* Reference branch
* ----------------------------------------------------------------------------

* 0.4 uA slews the unit gate line (about 9 pC) inside the Wait periods
XMRP  vcas  vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=8 mult=4  m=4  ad=0.29 as=0.29 pd=2.58 ps=2.58    $ four bias units
* The cascode line sits one diode above the gate line. The cascodes run
* some twenty times less current per square than XMRC, so each stack drain
* sits about 0.1 V above the gate line, saturated and close to the diode's
* own drain voltage.
XMRC  vcas  vcas  gline vss sky130_fd_pr__nfet_01v8 w=1.84 l=4 mult=4 m=4 ad=0.53 as=0.53 pd=4.26 ps=4.26  $ cascode bias diode
* 100 single w=2 l=6 devices against a stack of four per unit. A unit then
* carries about 1/335 of the reference (1.2 nA), so the LSB is 0.19 mV at
* the detector output through a stage 1 gm of 6.3 uS.
XMRN  gline gline vss   vss sky130_fd_pr__nfet_01v8 w=2 l=6 mult=100 m=100 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ reference diode, same device as the stack
CWGL  gline vss   20f                                                                               $ wire estimate, gate line
CWCAS vcas  vss   20f                                                                               $ wire estimate, cascode line

* ----------------------------------------------------------------------------
* Unit cells
* ----------------------------------------------------------------------------

XB6  vdd vss gline vcas m6 sum vdd sumd howl_dac_cell units=64
XB5  vdd vss gline vcas m5 sum vdd sumd howl_dac_cell units=32
XB4  vdd vss gline vcas m4 sum vdd sumd howl_dac_cell units=16
XB3  vdd vss gline vcas m3 sum vdd sumd howl_dac_cell units=8
XB2  vdd vss gline vcas m2 sum vdd sumd howl_dac_cell units=4
XB1  vdd vss gline vcas m1 sum vdd sumd howl_dac_cell units=2
XB0  vdd vss gline vcas m0 sum vdd sumd howl_dac_cell units=1

* half cell: two unit stacks in series, eight devices
XMH1  h1   gline vss  vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ half cell, eight in series
XMH2  h2   gline h1   vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ half cell
XMH3  h3   gline h2   vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ half cell
XMH4  h4   gline h3   vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ half cell
XMH5  h5   gline h4   vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ half cell
XMH6  h6   gline h5   vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ half cell
XMH7  h7   gline h6   vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ half cell
XMH8  htap gline h7   vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ half cell, drain at its cascode
XMHC   hc   vcas  htap vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ cascode, half the unit density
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
* A standard sign switch carrying the MSB sat some 70 mV below o1 at ss_cold,
* which left the bit switch out of saturation, so its cell node moved on
* every code change and kicked the gate line.
XMSP  outp  sgn  sum  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ sign switch, lvt so sum tracks o1
XMSN  outn  sgnb sum  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ sign switch, lvt so sum tracks o1
XMSPD outp  sgnb sumd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ dummy drains to the other output
XMSND outn  sgn  sumd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ dummy drains to the other output
XMSIN sgnb  sgn  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min inverter, static
XMSIP sgnb  sgn  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min inverter, static
CWSUM  sum  vss  15f                                                                                 $ wire estimate, sum line
CWSUMD sumd vss  15f                                                                                 $ wire estimate, dummy line beside sum

.ends howl_dac
