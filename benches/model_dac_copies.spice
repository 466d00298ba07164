* ----------------------------------------------------------------------------
* model_dac_copies.spice  Trim DAC copies of the mismatch decks
* ----------------------------------------------------------------------------

* howl_dac_split is howl_dac with every cell on sum (seven segments, four
* binary cells and the half cell) moved to an output of its own.
* benches/dac.py writes it from the sign-off netlist of howl_dac into each
* deck, its outputs in the model's cell order: XB0 to XB3, then XS1 to XS7
* as the decoder turns them on.

* ----------------------------------------------------------------------------
* Split copy
* ----------------------------------------------------------------------------
* Every code line is high, so the decoder turns every segment on and one
* operating point reads all the cells of a copy, each into its own ammeter
* at hold, all on the copy's one reference branch.
.subckt dac_split_copy vdd vss vbp hold
XDAC   vdd  vss  vbp  vdd  vdd  vdd  vdd  vdd  vdd  vdd  vdd  vdd  outp  outn
+      c0   c1   c2   c3   c4   c5   c6   c7   c8   c9   c10  ch   howl_dac_split
VC0    c0    hold  0
VC1    c1    hold  0
VC2    c2    hold  0
VC3    c3    hold  0
VC4    c4    hold  0
VC5    c5    hold  0
VC6    c6    hold  0
VC7    c7    hold  0
VC8    c8    hold  0
VC9    c9    hold  0
VC10   c10   hold  0
VCH    ch    hold  0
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
