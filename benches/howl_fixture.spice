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
* 916 MHz into rf_in. rf_in was taken as 57.87 kohm in parallel with
* 323.3 fF, the admittance (zin_r_kohm, zin_c_ff) that the detector bench
* prints at tt on the extracted howl_det with the rf_in shunt and the search
* capacitors drawn (signoff sim signoff/howl.toml detector --corner tt).
* benches/lmatch.py solved the series branch R + jwL + Z(rf_in), with
* R = wL/15, and the shunt C so that the source sees 50 ohm at 916 MHz, which
* puts 11.72 mV peak on rf_in for 2 mV of EMF. The values stay the same at
* every corner, as on a board.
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

* ----------------------------------------------------------------------------
* Load on cal_sat
* ----------------------------------------------------------------------------

* The model bench places howl_fixture for its L-match alone, with the logic
* nodes grounded, so the host load on cal_sat is a subcircuit of its own and
* the fixture keeps its nodes.
.subckt howl_fixture_sat cal_sat vss
CLSAT  cal_sat   vss 10f
.ends howl_fixture_sat

.param lmatch_l   = 96.56n
.param lmatch_rl  = 37.05
.param lmatch_csh = 1.512p
