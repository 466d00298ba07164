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
| Detector | howl_det | nfet_01v8_lvt common source in weak inversion with a matched replica, 150 kohm gate feeds in two bars, 4 pF MIM couplings, diode loads with bleeds |
| Baseband | howl_bb | Two NMOS pairs with diode and cross-coupled pfet loads (ratio 0.7), MIM pole at the stage 2 output |
| Trim DAC | howl_dac | 7 binary-weighted bits of 24 um2 unit stacks, half-LSB cell, sign steering into the stage 1 outputs |
| Comparator | howl_cmp | StrongARM latch with buffered outputs, SR latch and clock buffer |
| Logic | howl_sar | SystemVerilog search, Sync, Wait, Sign, 7 bits and Finish in half-LSB units, clock gated after cal_done |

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

The figures below come from one run of `bash .ci/run` on a clean clone at
commit 5fc76b7, which signs off signoff/howl.toml, signoff/howl_det.toml and
signoff/howl_bb.toml. In the whole receiver the detector and the baseband are
their extracted layouts (parasitic capacitance only, parallel fingers
merged), and the bias, trim DAC and comparator are schematics with wire
estimates. Rows not met and parts not built stand in signoff/pending.

The table below gives each row of the specification with its limit. Where a
row samples mismatch, the worst of its 10 fixed-seed samples is shown.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Listening current | at most 6 uA at tt (stretch 3.5) | 3.31 uA | 2.66 uA, printed | 4.42 uA, printed | listen bench, extracted core |
| Bits 1, 0, 1 at -50 dBm | 3 bits | 3 | 3 | 3 | receive bench, extracted core |
| Residual offset after calibration | at most 0.25 mV | 0.097 mV | 0.086 mV | 0.105 mV | trim bench, extracted core |
| Offset before trim | printed | -10.0 to 17.4 mV | -11.4 to 21.2 mV | -9.3 to 15.3 mV | trim bench, extracted core |
| Calibration time from en | at most 100 us | 76 us | 76 us | 76 us | trim bench, extracted core |
| Bias start-up | at most 25 us | 9.2 us | 10.0 us | 8.5 us | startup bench, schematic |
| Baseband hysteresis | at most 20 uV | 0 uV | 0 uV | 0 uV | baseband bench, extracted |
| Detector step, 12.9 mV on the gate | at least 2.5 mV | 5.01 mV | 6.40 mV | 4.03 mV | detector bench, extracted (howl_det) |
| Baseband gain, both stages | at least 30 | 45.4 | 46.9 | 39.4 | baseband bench, extracted (howl_bb) |
| Threshold over noise at 70 C | at least 4 | | | | model, not built yet |
| Model gain against transistors | within 15 % | | | | model, not built yet |
| SAR bench, reset test, flow | 0 failures, no negative slack | | | | logic bench and flow, not built yet |

The receive bench also holds its own run to the detector alone. The table
below gives, for the same runs, the detector step in the receiver, the step
of the detector bench at the gate amplitude the receiver saw, and the mean
detector-gate differential under the carrier, which is zero in the circuit.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Gate amplitude at -50 dBm | | 11.22 mV | 11.18 mV | 11.22 mV |
| Step in the receiver | | 3.87 mV | 4.73 mV | 3.12 mV |
| Step of the detector alone | | 3.84 mV | 4.89 mV | 3.08 mV |
| Step error | at most 5 % | 0.9 % | 3.2 % | 1.5 % |
| Gate drift under the carrier | at most 30 uV | 7.7 uV | 5.5 uV | 7.8 uV |

Each receive run took about 21 minutes in that CI run, and the whole CI run
22 minutes on 8 cores. At -56 dBm (`make receive DBM=-56`, tt, extracted
core) the receiver sent 101 and received 000: the step of 1.05 mV is under
the threshold of 8 LSB.

Other figures of the same runs at tt, on the extracted detector: A_det is
5.35 with an output pole of 265 kHz (detector bench), and rf_in is
83.4 kohm in parallel with 312 fF at 916 MHz, for which the bench L-match was
solved (99.80 nH with 38.29 ohm, 1.517 pF). The baseband poles are 1.13 MHz
and 0.91 MHz. The trim DAC is sized for an LSB of 0.19 mV at the detector
output (a unit of 1.2 nA against a stage 1 gm of 6.3 uS), which no bench
measures yet. The offset before trim is taken from a DC sweep at code zero
and leaves out the comparator. The SAR logic is not counted in the listening
current; its power comes with the logic flow. The crossed corners are in
doc/crossed_corners.rst.

## 3. Getting started

The tools are ngspice 45, Verilator, Magic, Netgen, KLayout, Python 3 with
numpy, scipy and pytest, and `signoff`, the project's sign-off command, which
must be installed. Only a `signoff run` whose last line reads SIGNOFF PASS is
signed off; SIGNOFF OPEN means that every failing item is on the pending list.

Build the logic model, draw the core and extract it:

    make all

Run the whole receiver at the typical corner and print the received bits.
The run takes about 20 minutes, almost all of it the 8 us of carrier, and
DBM sets another carrier power (for example `make receive DBM=-56`):

    make receive

Run the tests:

    make test

`make signoff` runs the whole receiver's sign-off, and `bash .ci/run` does
what CI does, including the sign-off of the two drawn blocks. `make crossed`
runs the short benches at the crossed corners (doc/crossed_corners.rst), and
`make picture` draws doc/layout_core.png again from the built layout.

## 4. Ports

The ports of howl_rx are listed below.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rf_in | analog in | From the L-match, AC-coupled on chip |
| en | in | Low powers down the bias and resets the logic. It must stay low until vdd is within 1.62 to 1.98 V, because bias_ok alone releases the search as soon as the bias starts (near 0.95 V at tt) |
| clk | in | 250 kHz bit clock; the rising edge decides the bit that ends there |
| thr5 to thr0 | in | Threshold code in trim LSB, 8 in use |
| data | out | Recovered bit, held from 0.2 us after a rising clk edge to the next |
| cal_done | out | High from the end of calibration until en falls |
| atb_p, atb_n | analog test | Replica and detector outputs for trip-point tests through 10 Mohm; open in use |

## 5. Calibration

The search steps on the falling edge of clk, so each comparator decision taken
on a rising edge is read 2 us later. The sequence is listed below.

| Step | Periods | Action |
|---|---|---|
| Sync | 2 | Release of en and bias_ok synchronised, code at zero |
| Wait | 8 | Detector gates, DAC gate line and baseband settle |
| Sign | 1 | Decision at code zero sets the sign |
| Magnitude | 7 | Bits 6 to 0, each kept while the offset keeps its sign |
| Finish | 1 | t = 2 c + d + 2 thr in half-LSB units, applied as sign(t) and (abs(t) - 1)/2 with the half cell on; cal_done rises and the logic clock stops |

Calibration needs a quiet input. A carrier present during the search is
nulled with the offset and raises the trip point by its own step, so a
recalibration (en cycled) is allowed only in an interval that the radio
protocol keeps free of carrier.

## 6. Repository

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit a block, and the top level howl_rx |
| rtl | howl_sar in SystemVerilog |
| sim | The vector wrapper of howl_sar for d_cosim |
| benches | ngspice decks, the receive bench script, the shared bench network, the L-match solver and the waveform measurements |
| layout | Magic Tcl scripts of the drawn core, and the finger merge of its extraction |
| signoff | Sign-off configurations (the receiver and the two drawn blocks), the locked limits and the pending list |
| tests | pytest cases of the measurements, planted faults |
| doc | Design review, crossed corners, the notes on design failures and the layout picture with its generator |
