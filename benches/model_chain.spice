* ----------------------------------------------------------------------------
* model_chain.spice  Receive chain of the model decks
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* vdd_dut feeds the detector alone
Vsupply    vdd_dut    0          {vdd}
Vbench     vdd_bench  0          {vdd}
.include benches/bench_bias.spice

* ----------------------------------------------------------------------------
* Carrier source behind the bench L-match
* ----------------------------------------------------------------------------
Vemf       emf        0          dc 0 ac 1
Xfixture   emf        0          0          rf_in      0          0          0          0          0          howl_fixture

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
Xdut       vdd_dut    0          vbp        rf_in      det        rep        cal_done   shunt      howl_det
Xbaseband  vdd_bench  0          vbn        rep        det        o1p        o1n        o2p        o2n        howl_bb
Xdac       vdd_bench  0          vbp        sgn        m6 m5 m4 m3 m2 m1 m0  half       dacp       dacn       howl_dac
Xcmp       vdd_bench  0          clk        o2p        o2n        data       o1p        o1n        howl_cmp

* comparator in reset, its output latch set to a state
Vclk       clk        0          0
.nodeset v(xcmp.q)=0 v(xcmp.qb)={vdd}

* DAC output ammeters. Rlink opens to disconnect the DAC for the null of
* the chain alone.
Vsense_p   dacp       linkp      0
Vsense_n   dacn       linkn      0
Rlink_p    linkp      o1p        1          noisy=0
Rlink_n    linkn      o1n        1          noisy=0

* wire estimates between blocks, as in howl_rx
CWDN       det        0          10f
CWDP       rep        0          10f
CWO1P      o1p        0          5f
CWO1N      o1n        0          5f
CWO2P      o2p        0          5f
CWO2N      o2n        0          5f

* Search state lines: cal_done low and rf_in shunted, as from reset until
* cal_done, because the trim and settling decks model the search. A deck
* that models listening sets them.
Vcal_done  cal_done   0          0
Vshunt     shunt      0          {vdd}

* trim lines, all low until a deck sets them
Vsgn       sgn        0          0
Vm6        m6         0          0
Vm5        m5         0          0
Vm4        m4         0          0
Vm3        m3         0          0
Vm2        m2         0          0
Vm1        m1         0          0
Vm0        m0         0          0
Vhalf      half       0          0

* ----------------------------------------------------------------------------
* Probes
* ----------------------------------------------------------------------------
* Iinj offsets the detector gate alone through its Rb. Iatb pulls current
* from rep into det. Rhold stays open but for the held-drain sweep, and
* makes no noise.
Iinj       0          xdut.gd    dc 0 ac 0
Iatb       rep        det        dc 0 ac 0
Vhold      hold       0          dc 0
Rhold      det        hold       1e12       noisy=0
