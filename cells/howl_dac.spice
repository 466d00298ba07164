* ----------------------------------------------------------------------------
* howl_dac.spice  Sign-magnitude current trim DAC, 7 bits and half cell
* ----------------------------------------------------------------------------

* One unit is four series nfet w=2 l=6 (48 um2), about 1.6 nA at tt.
* A cell is a number of unit stacks in parallel, drawn as m on the stack
* devices. Each cell has one switch pair whatever its weight: switches
* scaled with the bit kicked the sum node by some 0.17 V on every MSB trial
* (their gate charge), which railed stage 2 the wrong way ahead of the
* decision.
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
XMC   cell vcas  tap  vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 mult={units} m={units} ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascode, a twentieth of XMRC density
XMON  out  ctl   cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ one switch a cell, small gate charge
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
* 75 single w=2 l=6 devices against a stack of four per unit. A unit then
* carries about 1/250 of the reference (1.6 nA), so the LSB is about
* 0.25 mV at the detector output through a stage 1 gm of 6.3 uS, and the
* span reaches four sigma of the chain offset at ss_cold, which the
* detector pair sets. The threshold code drops from 8 to 6 to keep the
* threshold in millivolts.
XMRN  gline gline vss   vss sky130_fd_pr__nfet_01v8 w=2 l=6 mult=75 m=75 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ reference diode, same device as the stack
CWGL  gline vss   20f                                                                               $ wire estimate, gate line
CWCAS vcas  vss   20f                                                                               $ wire estimate, cascode line
CWSG1 seg1  vss   2f                                                                                $ wire estimate, segment line
CWSG2 seg2  vss   2f                                                                                $ wire estimate, segment line
CWSG3 seg3  vss   2f                                                                                $ wire estimate, segment line
CWSG5 seg5  vss   2f                                                                                $ wire estimate, segment line
CWSG6 seg6  vss   2f                                                                                $ wire estimate, segment line
CWSG7 seg7  vss   2f                                                                                $ wire estimate, segment line

* ----------------------------------------------------------------------------
* Segment decoder
* ----------------------------------------------------------------------------

* Bits 6 to 4 drive seven segments of 16 units, thermometer coded, so every
* carry of the code swaps at most 31 units (16 on, 15 off) rather than 127
* at the MSB. The spread of the worst carry then halves for the same unit
* area. seg_k is high for a code of 16 k and more.
XMD1A  nseg1 m6    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NOR3, series pfets
XMD1B  nd1a  m5    nseg1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NOR3
XMD1C  nd1b  m4    nd1a  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NOR3
XMD1D  nd1b  m6    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ NOR3
XMD1E  nd1b  m5    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ NOR3
XMD1F  nd1b  m4    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ NOR3
XMD1G  seg1  nd1b  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ inverter
XMD1H  seg1  nd1b  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ inverter

XMD2A  nd2a  m6    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NOR2
XMD2B  nd2b  m5    nd2a  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NOR2
XMD2C  nd2b  m6    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ NOR2
XMD2D  nd2b  m5    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ NOR2
XMD2E  seg2  nd2b  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ inverter
XMD2F  seg2  nd2b  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ inverter

* seg3 = m6 or (m5 and m4), an AOI21 and an inverter
XMD3A  nd3a  m6    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ AOI21
XMD3B  nd3b  m5    nd3a  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ AOI21
XMD3C  nd3b  m4    nd3a  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ AOI21
XMD3D  nd3b  m6    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ AOI21
XMD3E  nd3b  m5    nd3c  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ AOI21, series pair
XMD3F  nd3c  m4    vss   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ AOI21, series pair
XMD3G  seg3  nd3b  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ inverter
XMD3H  seg3  nd3b  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ inverter

* seg5 = m6 and (m5 or m4), an OAI21 and an inverter
XMD5A  nd5b  m6    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ OAI21
XMD5B  nd5a  m5    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ OAI21, series pair
XMD5C  nd5b  m4    nd5a  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ OAI21, series pair
XMD5D  nd5b  m6    nd5c  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ OAI21
XMD5E  nd5c  m5    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ OAI21
XMD5F  nd5c  m4    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ OAI21
XMD5G  seg5  nd5b  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ inverter
XMD5H  seg5  nd5b  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ inverter

XMD6A  nd6b  m6    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ NAND2
XMD6B  nd6b  m5    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ NAND2
XMD6C  nd6b  m6    nd6a  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND2, series pair
XMD6D  nd6a  m5    vss   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND2, series pair
XMD6E  seg6  nd6b  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ inverter
XMD6F  seg6  nd6b  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ inverter

XMD7A  nd7c  m6    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ NAND3
XMD7B  nd7c  m5    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ NAND3
XMD7C  nd7c  m4    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ NAND3
XMD7D  nd7c  m6    nd7b  vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1     $ NAND3, series stack
XMD7E  nd7b  m5    nd7a  vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1     $ NAND3, series stack
XMD7F  nd7a  m4    vss   vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1     $ NAND3, series stack
XMD7G  seg7  nd7c  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ inverter
XMD7H  seg7  nd7c  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ inverter

* ----------------------------------------------------------------------------
* Unit cells
* ----------------------------------------------------------------------------

XS7  vdd vss gline vcas seg7 sum vdd sumd howl_dac_cell units=16
XS6  vdd vss gline vcas seg6 sum vdd sumd howl_dac_cell units=16
XS5  vdd vss gline vcas seg5 sum vdd sumd howl_dac_cell units=16
XS4  vdd vss gline vcas m6   sum vdd sumd howl_dac_cell units=16
XS3  vdd vss gline vcas seg3 sum vdd sumd howl_dac_cell units=16
XS2  vdd vss gline vcas seg2 sum vdd sumd howl_dac_cell units=16
XS1  vdd vss gline vcas seg1 sum vdd sumd howl_dac_cell units=16
XB3  vdd vss gline vcas m3   sum vdd sumd howl_dac_cell units=8
XB2  vdd vss gline vcas m2   sum vdd sumd howl_dac_cell units=4
XB1  vdd vss gline vcas m1   sum vdd sumd howl_dac_cell units=2
XB0  vdd vss gline vcas m0   sum vdd sumd howl_dac_cell units=1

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
