* ----------------------------------------------------------------------------
* howl_cmp.spice  StrongARM comparator, SR latch and stage 1 equaliser
* ----------------------------------------------------------------------------

.subckt howl_cmp vdd vss clk inp inn data eqp eqn

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------

XMCB1N clkb  clk  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min size, 250 kHz
XMCB1P clkb  clk  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ twice n width for balanced edges
XMCB2N clki  clkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ drives tail and four resets
XMCB2P clki  clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ twice n width for balanced edges

* ----------------------------------------------------------------------------
* Latch core
* ----------------------------------------------------------------------------

XMT   tail  clki vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak tail, slower integration
XMIP  xp    inp  tail vss sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58    $ input pair, L up for offset
XMIN  xn    inn  tail vss sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matched to XMIP
XMLNP outp  outn xp   vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ regenerative pair
XMLNN outn  outp xn   vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ matched to XMLNP
XMLPP outp  outn vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ small, fast regeneration
XMLPN outn  outp vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ matched to XMLPP

* reset all four internal nodes to vdd while clk is low
XMR1  outp  clki vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min size, 2 us to reset
XMR2  outn  clki vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min size, 2 us to reset
XMR3  xp    clki vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min size, 2 us to reset
XMR4  xn    clki vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min size, 2 us to reset

* ----------------------------------------------------------------------------
* Output buffers, SR latch and driver
* ----------------------------------------------------------------------------

* equal inverter loads on both latch outputs whatever state the SR latch holds
XMBPN setn  outp vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min inverter, light latch load
XMBPP setn  outp vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min inverter, light latch load
XMBNN rstn  outn vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ matched to XMBPN
XMBNP rstn  outn vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ matched to XMBPP

* NOR latch: outp falls when inp is higher, so setn rises and sets q
XMS1N qb    setn vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min NOR, 250 kHz
XMS2N qb    q    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min NOR, 250 kHz
XMS1P qb    setn na1  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ series pair at twice width
XMS2P na1   q    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ series pair at twice width
XMR1N q     rstn vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min NOR, 250 kHz
XMR2N q     qb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min NOR, 250 kHz
XMR1P q     rstn nb1  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ series pair at twice width
XMR2P nb1   qb   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ series pair at twice width

XMO1N datab q     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min inverter
XMO1P datab q     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ twice n width
XMO2N data  datab vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ drives the logic input and wire
XMO2P data  datab vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ twice n width

* ----------------------------------------------------------------------------
* Stage 1 equaliser
* ----------------------------------------------------------------------------

* The baseband leaves a rail slowly, about 1.2 us at ss_cold through the
* cross-coupled loads of stage 2. Once the latch has decided, eqp and eqn
* (the stage 1 outputs) are shorted until clk falls, which is when the trim
* code changes and the next bit starts its last 2 us. Stage 2 then sees a
* balanced input and leaves its rail inside the clk-high half, and every
* decision settles from balance. The latch resets with clk low, so the
* switch opens on the falling edge without a timer. It runs while listening
* too, so its release charge is the same in the search and in use.
XMEQN1 eqb   setn vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ NOR of the latch outputs
XMEQN2 eqb   rstn vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ NOR of the latch outputs
XMEQP1 eqb   setn ne1  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ series pair at twice width
XMEQP2 ne1   rstn vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ series pair at twice width
XMEQIN eq    eqb  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min inverter
XMEQIP eq    eqb  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ twice n width

* Transmission gate of lvt devices: the nfet conducts at ss_cold, where o1
* sits near 0.84 V under a 1.62 V gate, and the pfet at ff_hot. Both are
* minimum size for a small release charge; 1.8 us closed is many time
* constants of o1 through either.
XMSWN  eqp   eq   eqn  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ equaliser, nfet half
XMSWP  eqp   eqb  eqn  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ equaliser, pfet half

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------

CWCLK  clki  vss 3f
CWOP   outp  vss 1f
CWON   outn  vss 1f
CWQ    q     vss 1f
CWQB   qb    vss 1f
CWEQ   eq    vss 1f
CWEQB  eqb   vss 1f

.ends howl_cmp
