* ----------------------------------------------------------------------------
* model_dac_copies.spice  Trim DAC copies of the mismatch decks
* ----------------------------------------------------------------------------

* howl_dac_split is howl_dac with every bit cell and the half cell moved
* from the sum node to an output of its own. benches/dac.py writes it from
* the sign-off netlist of howl_dac into each deck.

* ----------------------------------------------------------------------------
* Split copy
* ----------------------------------------------------------------------------
* Every code line is high, so one operating point reads all seven bits and
* the half cell of a copy, each into its own ammeter at hold, all on the
* copy's one reference branch.
.subckt dac_split_copy vdd vss vbp hold
XDAC   vdd  vss  vbp  vdd  vdd  vdd  vdd  vdd  vdd  vdd  vdd  vdd  outp  outn
+      b6   b5   b4   b3   b2   b1   b0   bh   howl_dac_split
VB6    b6    hold  0
VB5    b5    hold  0
VB4    b4    hold  0
VB3    b3    hold  0
VB2    b2    hold  0
VB1    b1    hold  0
VB0    b0    hold  0
VBH    bh    hold  0
VOUTP  outp  hold  0
VOUTN  outn  hold  0
.ends dac_split_copy

* ----------------------------------------------------------------------------
* Whole copy at code zero
* ----------------------------------------------------------------------------
* sgn sets code +0 or -0; the ammeters read the leakage that each output
* takes.
.subckt dac_zero_copy vdd vss vbp sgn hold
XDAC   vdd  vss  vbp  sgn  vss  vss  vss  vss  vss  vss  vss  vss  outp  outn  howl_dac
VP     outp  hold  0
VN     outn  hold  0
.ends dac_zero_copy
