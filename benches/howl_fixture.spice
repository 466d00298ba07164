* ----------------------------------------------------------------------------
* howl_fixture.spice  Bench network around the receiver
* ----------------------------------------------------------------------------

* The L-match, the drive impedances of en and clk and the loads on the outputs
* are the same in every whole-receiver bench, so they live here once. The
* carrier source itself (an EMF behind 50 ohm) and the logic waveforms are
* the decks' own.

.subckt howl_fixture emf en_drive clk_drive rf_in en clk data cal_done vss

* ----------------------------------------------------------------------------
* L-match
* ----------------------------------------------------------------------------

* 50 ohm source, shunt C on its side and a series inductor of Q = 15 at
* 916 MHz into rf_in. Values come from the typical rf_in admittance (see
* the receive deck); they are fixed and not re-tuned at other corners.
RSRC   emf   src   50
CSH    src   vss   {lmatch_csh}
LSER   src   lmid  {lmatch_l}
RLSER  lmid  rf_in {lmatch_rl}

* ----------------------------------------------------------------------------
* Logic drive and loads
* ----------------------------------------------------------------------------

REN    en_drive  en  1k
RCLK   clk_drive clk 1k
CLDATA data      vss 10f
CLCAL  cal_done  vss 10f

.ends howl_fixture

.param lmatch_l   = 110.48n
.param lmatch_rl  = 42.39
.param lmatch_csh = 0.987p
