# HOWL wake-up receiver

HOWL (Handful-of-microwatts OOK Wake-up Listener) is an always-on wake-up
receiver IP for SKY130. It detects on-off-keyed data at 250 kb/s on a 916 MHz
carrier at -50 dBm, with no LNA and no local oscillator, and hands the bits to
the host's pattern correlator. A square-law detector with a matched replica
feeds a DC-coupled two-stage baseband and a StrongARM comparator clocked by
the bit clock. At enable, an 8-bit sign-magnitude current trim into the first
baseband stage nulls the offset of the whole chain by a successive-approximation
search. The residual is then centred by a half-LSB cell and the threshold code
on the pins is added in the same LSB, so the decision threshold is a calibrated
number of LSB at the detector output.

## 1. Block diagram

The signal path and the calibration loop are shown below.

```
rf_in -> [L-match, bench] -> Cc -> detector gate --+-> det (atb_n) --+-> stage 1 -+-> stage 2 -> StrongARM -> data
                       vss -> Cc -> replica gate --+-> rep (atb_p) --+     ^      |  (MIM pole)      ^ clk
                  bias node -> Rb, Rb (both gates)                    trim DAC <- howl_sar <--------+
en -> howl_bias (beta multiplier, start-up) -> vbp, vbn, bias_ok -> howl_sar <- thr[5:0]   -> cal_done
```

| Block | Cell | Circuit |
|---|---|---|
| Bias | howl_bias | Weak-inversion beta multiplier with res_high_po, start-up pull, power-down, bias_ok |
| Detector | howl_det | nfet_01v8_lvt common source in weak inversion with a matched replica, 67 kohm gate feeds in two bars, 4 pF MIM couplings, diode loads with bleeds |
| Baseband | howl_bb | Two NMOS pairs with diode and cross-coupled pfet loads (ratio 0.7), 19 fF MIM at each stage 2 output |
| Trim DAC | howl_dac | 48 um2 unit stacks with a cascode and one switch pair a cell: bits 6 to 4 as seven 16-unit segments, bits 3 to 0 binary, half-LSB cell, sign steering into the stage 1 outputs |
| Comparator | howl_cmp | StrongARM latch with buffered outputs, SR latch, clock buffer and the stage 1 equaliser |
| Logic | howl_sar | SystemVerilog search, Sync, Wait, Sign, 6 binary trials, a voted one-LSB correction and a voted half-LSB finish, clock gated after cal_done, load of a stored code |

The top level howl_rx (cells/howl_rx.spice) joins the blocks. In the benches
howl_sar runs from its RTL through ngspice's d_cosim and Verilator.

The detector with its replica and the baseband are drawn by Magic Tcl scripts
(layout/howl_det.tcl, layout/howl_bb.tcl) from the kit's device generators.
The detector and replica transistors form one common-centroid quad with
dummies inside a substrate ring, the stage 1 input pair is a common-centroid
array with dummies, the gate resistors are interleaved and the couplings,
output capacitors and loads are drawn as mirrored pairs. Every
whole-receiver bench simulates their capacitance-only extraction. The bias,
trim DAC and comparator are still schematics with wire estimates.

![Drawn core](doc/layout_core.png)

## 2. Results

The table below gives every row of the specification and the project's main
rows with their limits and their figures at each corner. The whole-receiver
figures come from transistor benches with the detector and baseband
extracted and the bias, trim DAC and comparator as schematics, and the
model's from its block simulations at the same corner. It was written by
doc/results_table.py from the sign-off report of the CI run named in
doc/datasheet.rst, section 4; a sampled row shows its worst seed. Only a
`signoff run` whose last line reads SIGNOFF PASS is signed off, and
signoff/pending lists what is still open.

<!-- results table: written by doc/results_table.py -->
| Row | Limit | tt | ss_cold | ff_hot | Unit | Source |
|---|---|---|---|---|---|---|
| Supply current while listening, 1.8 V | at most 6 | 3.355 | tt only | tt only | uA | schematic blocks, extracted core |
| Supply current while listening, stretch | at most 3.5 | 3.355 | tt only | tt only | uA | schematic blocks, extracted core |
| Bits 1, 0, 1 at -50 dBm, typical corner | at least 3 | 3 | tt only | tt only | bits | schematic blocks, extracted core |
| Bits 1, 0, 1 at -50 dBm, every corner | at least 3 | 3 | 3 | 3 | bits | schematic blocks, extracted core |
| Residual offset after calibration, 10 seeds | at most 0.25 | 0.1094 | 0.1 | 0.1085 | mV | schematic blocks, extracted core |
| Residual offset, chain offset 0.63 LSB above the bit 3 trial | at most 0.25 | ss_cold only | 0.0383 | ss_cold only | mV | schematic blocks, extracted core |
| Offset before trim, 10 seeds | no limit | 12.18 | 13.52 | 11.52 | mV | schematic blocks, extracted core |
| Calibration time after enable, worst clock phase | at most 100 | 96 | 96 | 96 | us | schematic blocks, extracted core |
| Threshold over rms noise at 70 C | at least 4 | 6.271 | 6.044 | 6.46 |  | model |
| Conversion gain, model against transistors | at most 15 | 4.714 | 8.37 | 2.784 | % | model |
| Baseband hysteresis, 10 seeds | at most 20 | 0 | 0 | 0 | uV | schematic blocks, extracted core |
| Bias start-up to 90 % | at most 25 | 11.11 | 11.96 | 10.14 | us | schematic blocks, extracted core |
| Settling error at a search decision after a rail | at most 0.25 | 0.09485 | 0.1094 | 0.07112 | LSB | schematic blocks, extracted core |
| Wrong decisions after a rail | at most 0 | 0 | 0 | 0 |  | schematic blocks, extracted core |
| Bits 1, 0 with the 1 at -10 dBm | at least 2 | 2 | 2 | 2 | bits | schematic blocks, extracted core |
| Trim span over chain offset sigma | at least 4 | 5.597 | 4.511 | 6.832 |  | model |
| First percentile of threshold over noise at 70 C | at least 4 | 5.027 | 4.82 | 5.233 |  | model |
| Calibrations over 0.25 mV with decision noise | at most 1 | 5.285 | 4.855 | 7.55 | % | model |
| Carrier at the gates, rf_in shunt off against on | at least 30 | 34.08 | 32.9 | 34.61 | dB | schematic blocks, extracted core |
| Bits after a calibration under a sender, -50 and -30 dBm | at least 3 | 3 | 3 | 3 | bits | schematic blocks, extracted core |
| Gate amplitude across 906 to 924 MHz against 916 MHz | at most 0.5 | 0.1229 | 0.1874 | 0.09373 | dB | schematic blocks, extracted core |
| Return loss at 906 and 924 MHz | at least 10 | 17.12 | 15.04 | 13.3 | dB | schematic blocks, extracted core |
| Detector-gate drift under the carrier | at most 30 | 0.5225 | 1.272 | 0.1882 | uV | schematic blocks, extracted core |
| In-circuit step against the detector alone | at most 5 | 0.05516 | 2.271 | 0.4518 | % | schematic blocks, extracted core |
| Quiet output, carrier run against calibration run | at most 0.05 | 4.53e-05 | 0.00018 | 4.99e-06 | LSB | schematic blocks, extracted core |
| bias_ok after en | at most 4 | 0.233 | 0.3168 | 0.1928 | us | schematic blocks, extracted core |
| Step between trim codes +0 and -0 | at most 0.1 | 5.23e-08 | 1.37e-07 | 2e-07 | LSB | model |
<!-- end of results table -->

doc/datasheet.rst is the datasheet: ports, operation with the enable, the
equaliser and the load port, input range and recalibration rules, every row
of the specification at each corner, the model's predictions for calibrated
parts, the layout and the logic.

## 3. Getting started

The tools are ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts ($FLOW_HOME), Magic, Netgen, KLayout, Python 3 with
numpy, scipy, matplotlib and pytest, and `signoff`, the project's sign-off
command, which must be installed. Only a `signoff run` whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on
the pending list.

Build the logic model, draw the core and extract it:

    make all

Run the whole receiver at the typical corner and print the received bits.
It calibrates in a run of its own and then runs the carrier from the code
it found, about 15 minutes in all, 13 of them the 8 us of carrier (the
carrier run took 789 s on this machine beside three other runs).
DBM sets another carrier power (for example `make receive DBM=-56`):

    make receive

Run the tests:

    make test

The other targets are listed below with their run times on this machine.

| Target | Runs | Time |
|---|---|---|
| `make model` | Block simulations and the model at tt, 0 C, 27 C and 70 C | 9 min on one core |
| `make strong` | Strong-input bench, CORNER (tt) from FROM to TO dBm (-30 to 0) in STEP dB (10), two at a time | 9 min a power |
| `make sweep` | Receive at tt from -50 dBm down in 2 dB steps, four at a time | 17 min a batch of four |
| `make band` | Receive at tt on 906 and 924 MHz, side by side | 26 min |
| `make blocker` | A CW blocker 2 MHz from a -50 dBm wanted signal, stepped in 3 dB until 1, 0, 1 is lost, in three cases, three runs at a time (build/blocker/blocker.csv) | 25 to 45 min a level |
| `make channels` | Channel-selection attempts through the bench match at tt (build/channels/channels.csv) | 20 s |
| `make sar_bench`, `make sar_reset` | Icarus bench and reset test of howl_sar | a few seconds |
| `make sar_flow` | howl_sar through the stock OpenROAD flow | 5 min |
| `make signoff` | Sign-off of the whole receiver | 51 min on 8 cores in the CI run at f93d1dd |
| `make crossed` | Short benches at the crossed corners (doc/crossed_corners.rst) | 25 min |
| `make plots`, `make picture` | Datasheet curves and the layout picture, from finished runs | 1 min |

`bash .ci/run` does what CI does, including the sign-off of the two drawn
blocks.

## 4. Ports

The ports of howl_rx are listed below.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rf_in | analog in | From the L-match, AC-coupled on chip |
| en | in | Low powers down the bias and resets the logic. It must stay low until vdd is within 1.62 to 1.98 V, because bias_ok alone releases the search as soon as the bias starts (near 0.95 V at tt) |
| rf_open | in | Low in use: rf_in is shorted to vss from reset until cal_done. High keeps rf_in open during the search, for a host that knows a steady blocker is on the air |
| clk | in | 250 kHz bit clock; the rising edge decides the bit that ends there |
| thr5 to thr0 | in | Threshold code in trim LSB, 6 in use |
| load | in | High when the reset releases: the stored code on code7 to code0 is applied and the search skipped. Low in use |
| code7 to code0 | in | Stored trim code, code7 the sign and code6 to code0 the magnitude, read only while load is high |
| data | out | Recovered bit, held from 0.2 us after a rising clk edge to the next |
| cal_done | out | High from the end of calibration until en falls |
| cal_sat | out | High from the rise of cal_done until en falls when the trim was clipped, that is when the search ended at magnitude 127 or the finish held the magnitude at 127 and shortened the threshold. Low in reset and during calibration |
| atb_p, atb_n | analog test | Replica and detector outputs for trip-point tests by injected current; open in use |

## 5. Calibration

The search steps on the falling edge of clk, so each comparator decision taken
on a rising edge is read 2 us later. From reset until cal_done two pfets put
4 pF between the detector outputs, which narrows their differential pole and
the noise of every decision. The sequence is listed below.

| Step | Periods | Action |
|---|---|---|
| Sync | 2 | Release of en and bias_ok synchronised, code at zero |
| Wait | 8 | Detector gates, DAC gate line and baseband settle |
| Sign | 1 | Decision at code zero sets the sign |
| Trials | 6 | Bits 6 to 1, each kept while the offset keeps its sign, then bit 0 set |
| Correction | 3 | One LSB up or down by a majority of three decisions at the same code |
| Finish | 3 | The half-LSB step by a majority of three decisions; t = 2 c + d + 2 thr in half-LSB units, applied as sign(t) and (abs(t) - 1)/2 with the half cell on; cal_done rises with the last decision and the logic clock stops |

Every trial settles from a balanced chain. Once the latch has decided, a
transmission gate in howl_cmp shorts the stage 1 outputs until clk falls and
the code changes, so a stage 2 railed by the previous trial leaves the rail
inside the clk-high half. The same equaliser acts in every period while
listening, which lets the bit after a -10 dBm bit be read correctly. With
load high when the reset releases, the logic skips the search and applies
the code on code7 to code0.

From reset until cal_done rf_in is shorted to vss by an nfet of about
70 ohm, so a sender on the air during the search reaches the detector at
least 30 dB down and a recalibration (en cycled) may fall at any time. With
rf_open high the input stays open during the search, which then nulls a
steady blocker with the offset, and a recalibration is then allowed only in
an interval that the radio protocol keeps free of wanted carrier. The
receiver must be recalibrated at least once a second, because the model
integrates the noise, flicker included, from 1 Hz. cal_sat high after cal_done means that the trim was clipped and
the threshold may be short, and the host should recalibrate.

## 6. Repository

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit a block, and the top level howl_rx |
| rtl | howl_sar in SystemVerilog |
| sim | The vector wrapper of howl_sar for d_cosim |
| benches | ngspice decks (the model's and the trim DAC mismatch deck among them), the receive, model, DAC, sweep and strong-input scripts, the shared bench network and bench bias, the L-match solver, the waveform measurements and the Icarus bench runner |
| model | The receive-chain model in Python |
| flow | The OpenROAD flow configuration, constraints and script of howl_sar |
| layout | Magic Tcl scripts of the drawn core, and the finger merge of its extraction |
| signoff | Sign-off configurations (the receiver and the two drawn blocks), the locked limits and the pending list |
| tests | pytest cases of the measurements and the model, Icarus benches of howl_sar, planted faults |
| doc | Datasheet with its curves and their generator, design review, crossed corners, the notes on design failures and the layout picture with its generator |
