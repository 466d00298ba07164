HOWL wake-up receiver
=====================

1. Design
---------

HOWL is an always-on wake-up receiver IP on SKY130 for on-off-keyed data at
250 kb/s on a 916 MHz carrier. It receives -50 dBm with no LNA and no local
oscillator and draws a few microwatts. A square-law envelope detector, an
nfet_01v8_lvt common-source stage in weak inversion, rectifies the carrier
that a bench L-match raises on its gate, and a matched replica makes it
pseudo-differential. Two DC-coupled differential stages amplify the
difference, and a StrongARM comparator decides each bit on the rising edge
of the bit clock at the end of the bit.

At enable an 8-bit sign-magnitude current trim into the first baseband stage
nulls the offset of the whole chain by a successive-approximation search. A
half-LSB step then centres the residual, and the threshold code on the pins
is added in the same LSB. The decision threshold is therefore a calibrated
number of LSB at the detector output. During the search a switched
capacitor narrows the detector's differential pole, so each decision sees
about half the noise (section 3.2), and a shunt on rf_in keeps a sender on the air out of
the search.

The blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Block
     - Cell
     - Circuit
   * - Bias
     - howl_bias
     - Weak-inversion beta multiplier with res_high_po, start-up pull,
       power-down on en and a bias_ok flag
   * - Detector
     - howl_det
     - nfet_01v8_lvt pair in weak inversion, detector and replica, gates fed
       through 67 kohm res_high_po bars with 4 pF MIM couplings, pfet diode
       loads with bleeds, MIM output poles; 4 pF MIM between the outputs
       through two pfets and an 11 um nfet shunt on rf_in, both on from
       reset until cal_done
   * - Baseband
     - howl_bb
     - Two NMOS pairs with diode and cross-coupled pfet_01v8 loads (ratio
       0.7), 19 fF MIM at each stage 2 output
   * - Trim DAC
     - howl_dac
     - 48 um2 unit stacks: bits 6 to 4 as seven thermometer-coded segments
       of 16 units, bits 3 to 0 binary, a half-LSB cell, a cascode and one
       switch pair in every cell, sign steering into the stage 1 outputs
   * - Comparator
     - howl_cmp
     - StrongARM latch with an SR latch, a clock buffer and the stage 1
       equaliser, a transmission gate closed from the decision until clk
       falls
   * - Logic
     - howl_sar
     - Synthesisable SystemVerilog search with its clock gated after
       cal_done, sky130_fd_sc_hd in silicon

The detector with its replica and the baseband are drawn and extracted
(section 6). The bias, trim DAC and comparator are schematics with wire
estimates.

2. Ports
--------

The ports of the top level howl_rx are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, 0 to 70 C
   * - rf_in
     - analog in
     - From the L-match on the board, AC-coupled on chip with no DC path
   * - en
     - in
     - Low powers down the bias and resets the logic, asynchronously
   * - rf_open
     - in
     - Low in use: rf_in is shorted to vss from reset until cal_done. High
       keeps rf_in open during the search, for a host that knows a steady
       blocker is on the air
   * - clk
     - in
     - 250 kHz bit clock; the rising edge decides the bit that ends there
   * - thr5 to thr0
     - in
     - Threshold code in trim LSB, 6 in use
   * - load
     - in
     - High when the reset releases: the code on code7 to code0 is applied
       with the half cell on and the search is skipped. Low in use
   * - code7 to code0
     - in
     - Stored trim code for load: code7 the sign, code6 to code0 the
       magnitude. Read only while load is high
   * - data
     - out
     - Recovered bit, valid from 0.2 us after a rising clk edge to the next
   * - cal_done
     - out
     - High from the end of calibration until en falls
   * - cal_sat
     - out
     - High from the rise of cal_done until en falls when the trim was
       clipped, that is when the search ended at magnitude 127 or the
       finish held the magnitude at 127 and shortened the threshold. Low in
       reset and during calibration
   * - atb_p, atb_n
     - analog test
     - Replica and detector outputs for trip-point tests by injected
       current, open in use. A load on them moves the offset that the
       search nulls, so they must stay open through calibration

3. Operation
------------

3.1 Enable
~~~~~~~~~~

The bias starts when en rises and raises bias_ok once its current flows. The
search is held in reset until en and bias_ok are both high. en must stay low
until vdd is within 1.62 to 1.98 V, because bias_ok rises near 0.96 V at tt
(startup bench, schematic, CI run of section 4) and a search released there
would keep the code found at that supply. Tying en to vdd is therefore not
allowed.

3.2 Calibration
~~~~~~~~~~~~~~~

Calibration runs after every rise of en. The search steps on the falling
edge of clk, so each comparator decision taken on a rising edge is read 2 us
later and the new code has 2 us to settle before the next decision. The
sequence is given below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Step
     - Periods
     - Action
   * - Sync
     - 2
     - Release of en and bias_ok synchronised, code at zero
   * - Wait
     - 8
     - Detector gates, DAC gate line and baseband settle
   * - Sign
     - 1
     - Decision at code zero sets the sign
   * - Trials
     - 6
     - Bits 6 to 1, each kept while the offset keeps the sign found, and
       bit 0 set after the last
   * - Correction
     - 3
     - One LSB up or down from that code, by a majority of three decisions
       at the same code
   * - Finish
     - 3
     - The half-LSB step, by a majority of three decisions at the corrected
       code c. t = 2 c + d + 2 thr in half-LSB units (c signed, d = +1 or -1
       the step), applied as sign(t) with (abs(t) - 1)/2 unit cells and the
       half cell on. cal_done rises with the last decision and the logic
       clock stops

cal_done rises 23 falling clk edges after the release, 92 us after en at
the benches' clock phase and one period later at the worst phase (trim
bench, row calibration_time, 96.0 us at every corner in the CI run of
section 4, extracted core). The correction takes back a bit that a trial
dropped or kept wrongly by up to one LSB, whether by noise or because the
detector offset had not fully arrived (below).

Two switches keep the search's decisions quiet and its input empty. From
reset until cal_done, two pfets put 4 pF between the detector and replica
outputs, which narrows the differential pole from about 300 kHz to 39 kHz
at tt and 25 kHz at ss_cold (an .ac of the schematic detector in the
search state, run outside the project's benches) and so cuts the noise that each decision sees (section 5.3). The
capacitor carries no common-mode charge, so the common-mode start-up of
det and rep is unchanged, while their difference, which holds the
detector's offset, settles through the narrowed pole. At ss_cold 1.3 % of
the offset has still to arrive at the first trial, at the earliest phase
of en, and the correction step takes it back (model bench, section 5.3). A
load on the atb outputs moves the offset that the search nulls, so they
must stay open through the search. Through the same interval an nfet of
about 70 ohm shorts rf_in to vss, so a sender on the air reaches the
detector gates at least 30 dB down (row rf_isolation, 32.9 dB at the least,
extracted detector) and its step, square law at that level, 60 dB down. A
-30 dBm carrier in the search state gave a detector step through the shunt
1.02 times the step at
the same gate swing without it, each over its own gate swing squared, so
the shunt adds nothing of its own (shunt_leak bench at tt, same CI run). The
isolation bench holds the search switches open, which leaves the gate
differential it measures as it is, since they sit after the detector.
rf_in sits at the board's DC, so the shunt carries no current. With rf_open
high the shunt stays off and the search nulls whatever the input holds.

An offset beyond the span saturates the code at 127 and cal_done still
rises. cal_sat then rises with it, and so it does when the finish held the
magnitude at 127 and so shortened the threshold, which happens with thr = 6
for a searched code of +122 or more. A host that sees cal_sat high should
recalibrate, because the threshold of that part may be far below thr LSB.

Every trial is decided from balance. Once the latch has decided, a
transmission gate in howl_cmp shorts the stage 1 outputs until clk falls,
which is when the logic changes the code, so stage 2 leaves any rail inside
the clk-high half and the new trial settles for the whole 2 us from a
balanced chain. The equaliser runs in every period, also while listening,
so its release charge is the same in the search as in use and is nulled
with the offset. Each trim cell has one switch pair and a cascode, so a code
change neither kicks stage 1 nor disturbs the unit stacks. The recovery
bench decides MSB and bit 5 trials 0.5 to 6 LSB past a railed stage 2 with
a settling error of at most 0.25 LSB at every corner (section 4).

A host can restore a stored code instead of calibrating. With load high
when the reset releases, the logic applies code7 to code0 with the half cell
on, raises cal_done after the two synchroniser periods and sets cal_sat for
a magnitude of 127. The code is the one that the search left on the trim,
threshold included, so a stored code holds only at the supply and
temperature at which it was found. howl_rx does not bring the trim lines
out in this release: the receive and strong benches read them inside the
block after their calibration run and load them for the carrier run.

.. image:: datasheet_calibration.png

One calibration is plotted above, from the trim bench at tt (thr = 0) in
the mismatch sample with the largest offset before trim, tt sample 8 of the
CI run at bfa1730, before the repairs of this release (extracted detector
and baseband). The upper trace is the trim correction in LSB and the
lower one the detector output difference, which the trim leaves as it is,
since it acts on the first baseband stage. The excursion in the first 10 us
comes with the start-up of the bias and the detector, well before the sign
decision.

3.3 Receiving
~~~~~~~~~~~~~

After cal_done the comparator decides every bit at the rising clk edge that
ends it and data holds the decision until the next edge. A bit reads 1 when
the detector output step exceeds the threshold of thr LSB. The detector
output step grows with the square of the carrier amplitude on the gate, so
it halves for every 3 dB less input power.

3.4 Input range
~~~~~~~~~~~~~~~

A strong bit drives the detector and the baseband far out of their linear
range, and the bit after it is received correctly only once both have
recovered. The strong bench calibrates with the input quiet, then sends a
bit 1 at the given power and a 0 after it from the loaded code. The table
below gives the input range that its runs support, on the extracted
detector and baseband.

.. list-table::
   :header-rows: 1
   :widths: 44 18 38

   * - Figure
     - Value
     - Run
   * - Maximum input for correct reception, ss_cold
     - -5 dBm
     - ``make strong CORNER=ss_cold FROM=-45 TO=0 STEP=5`` at 5f335ea,
       whose circuits are those of the CI run, with the carrier runs' step
       control of that time (xtrtol=7): received from -45 to -5 dBm, the 0
       after a 0 dBm bit read as 1
   * - Maximum input for correct reception, tt and ff_hot
     - at least -10 dBm
     - strong bench at -10 dBm, CI run of section 4
   * - Absolute maximum input
     - at least -10 dBm
     - drain-to-gate voltage of the detector transistor at -10 dBm: 1.30,
       1.01 and 1.64 V at tt, ss_cold and ff_hot (strong bench, CI run of
       section 4), against its rating of 1.8 V; not run above -10 dBm in
       this release

After a strong bit the equaliser holds the stage 1 outputs at balance from
the decision until clk falls, so the baseband starts the next bit from
balance. What is left at that bit's decision is the detector's own output
pole. Over the microsecond before the 0 after a -10 dBm bit the detector
output still sits 1.27 mV above its quiet level at ss_cold, against a
threshold of 1.41 mV, and 0.22 and 0.03 mV at tt and ff_hot (rows
strong_residue and strong_threshold). At ss_cold that residue grew from
0.32 mV after a -45 dBm bit to 1.34 mV after -10 and -5 dBm in the sweep
above, run before the carrier runs' step control was loosened (section
4.2) and before the rf_in shunt, so the margin there is small.

The off rf_in shunt conducts on the negative carrier peaks once rf_in falls
below about -0.4 V, as the pad's ESD diode would at -0.6 V, so it limits the
gate swing at -10 dBm to -0.40 to +0.86 V at ff_hot, against -0.84 to
+1.32 V without it. That keeps the detector transistor's drain-to-gate
voltage within its rating at -10 dBm at every corner, which the previous
release missed at ff_hot (2.03 V).

3.5 Recalibration
~~~~~~~~~~~~~~~~~

The offset drifts with temperature, supply and flicker noise, so the
receiver must be recalibrated by cycling en at least once every second. The
model integrates the noise from 1 Hz for that reason (section 5). A change
of the supply moves the threshold of a calibrated part, so the supply must
hold between calibrations, and the receiver must be recalibrated after a
supply step. With
rf_open low, recalibration may fall at any time: the shunt keeps a sender
out of the search, and a sender that repeats its wake word through a
recalibration is heard afterwards (row live_calibration_bits at -50 and
-30 dBm).

With rf_open high a carrier present during the search is nulled with the
offset and raises the trip point by its own step. That is what a host wants
for a steady blocker, which is then taken out of the threshold, but a sender
present during the search leaves the receiver deaf until the next
calibration. In that mode recalibration is allowed only in an interval that
the radio protocol keeps free of wanted carrier.

3.6 Band
~~~~~~~~

HOWL receives every channel of the 906 to 924 MHz band with the same
sensitivity and selects none of them. It has no LNA and no local
oscillator, and the only selective part ahead of the detector is the bench
L-match, a shunt capacitor at the 50 ohm source and a series inductor of
Q = 15 into rf_in. Its loaded Q is about 6.6, so a carrier on any of the ten
channel centres (906 + 2(k - 1) MHz) reaches the detector gate with nearly
the same amplitude. The wake word, which the host decodes, names the channel
for the main radio.

The selectivity bench, an AC run from the fixture's EMF to the detector-gate
differential on the extracted detector, gives the figures below, each
channel against 916 MHz, with the return loss that the 50 ohm source sees at
the band's edges. They come from the CI run of section 4.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Largest gate amplitude difference against 916 MHz (at most 0.5 dB)
     - 0.12 dB
     - 0.19 dB
     - 0.09 dB
   * - Return loss, smaller of 906 and 924 MHz (at least 10 dB)
     - 17.1 dB
     - 15.0 dB
     - 13.3 dB

The receive bench at tt received 1, 0, 1 at -50 dBm on both edge channels
(``make band``, extracted detector and baseband, uncommitted tree of this
release before the CI run of section 4). The gate amplitude was 10.87 mV at
906 MHz and 10.54 mV at 924 MHz, against 10.77 mV at 916 MHz in the receive
bench run of the same tree.

Three ways of selecting a channel were simulated through the bench match at
tt (``make channels``, schematic detector with its rf_in padded to the
extracted admittance, 57.88 kohm in parallel with 323.3 fF). Each is judged
at its wanted channel by its rejection, the gate amplitude of a carrier on
the wanted channel over that of a carrier 2 or 18 MHz away, the smaller of
the two sides. Its cost is the gate amplitude given up at the wanted channel
against the bench match at 916 MHz, which is a dB of input power for each
dB, since the detector is square law.

.. list-table::
   :header-rows: 1
   :widths: 34 12 18 18 18

   * - Attempt
     - Wanted
     - Rejection at 2 MHz
     - Rejection at 18 MHz
     - Cost
   * - Bench match
     - 916 MHz
     - -0.01 dB
     - 0.12 dB
     - 0 dB
   * - Capacitor bank at rf_in, code 7
     - 906 MHz
     - 0.00 dB
     - 0.25 dB
     - 0.24 dB
   * - Capacitor bank at rf_in, code 0
     - 924 MHz
     - 0.00 dB
     - 0.26 dB
     - 0.05 dB
   * - Match solved for a 200 ohm source
     - 916 MHz
     - -0.14 dB
     - -1.16 dB
     - 2.37 dB
   * - Undercoupled match, 10 pF shunt capacitor
     - 916 MHz
     - 0.01 dB
     - 0.77 dB
     - 3.90 dB

The capacitor bank has three binary bits of MIM units, each switched to vss
by 1 um of nfet_01v8, and adds 4.9 fF to rf_in at code 0 and 18.5 fF at
code 7. Set for each wanted channel, it centres the response and doubles
the rejection 18 MHz away, but its capacitance and switch loss cost about as
much gate amplitude as that gain. The match solved for a 200 ohm source
moves the response peak below the wanted channel. The undercoupled match
raises the loaded Q towards the inductor's own, which gains 0.65 dB of
rejection 18 MHz away for 3.9 dB of sensitivity. Selecting one 2 MHz
channel would take a resonator Q near 450.

The adjacent-channel rejection of HOWL is therefore about 0 dB, and a
carrier 2 MHz from the wanted one acts on the detector as if it were on it.
A steady blocker that arrives after cal_done adds its own detector step to
every bit. By hand, from the square law and the receive bench's step at
tt, a 0 then reads 1 once the blocker alone passes the threshold of 6 LSB,
near -56 dBm. A blocker present from enable is kept out of the search by
the shunt and so meets the same limit, while with rf_open high the search
nulls it with the offset until the beat with the wanted signal or the span
limits it, near -43 dBm by the same estimate.

``make blocker`` steps a continuous-wave blocker 2 MHz above a -50 dBm
wanted signal in 3 dB until 1, 0, 1 is lost, at tt. A blocker present from
enable is injected during the search as its detector step, through the
isolation of the rf_in shunt (34.1 dB at tt from the isolation bench) or
whole with rf_open high, and is on the air as a carrier from the found code
on. A blocker that starts after cal_done meets the same receiver in both
modes, because rf_open acts only during the search. Each two-tone run took
about an hour with seven on the machine, so the runs listed below are those
that finished before this release's work ended (``make blocker`` with
further levels started by hand in the same way, on b1c052e). No case was
stepped to its loss, so the highest level kept is known only from below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Case
     - Blocker
     - Result
   * - Starts after cal_done, either mode
     - -62 dBm
     - 1, 0, 1 received, code 5.5 LSB as with the input quiet
   * - Starts after cal_done, either mode
     - -59 and -56 dBm
     - not finished
   * - Present from enable, shunt on during the search
     - -62 dBm
     - 1, 0, 1 received, code 5.5 LSB as with the input quiet
   * - Present from enable, shunt on during the search
     - -59 and -56 dBm
     - not finished
   * - Present from enable, rf_open high
     - -50 dBm
     - 1, 0, 1 received, code 24.5 LSB, the blocker's step nulled with the
       offset
   * - Present from enable, rf_open high
     - -47, -44 and -41 dBm
     - not finished

4. Electrical characteristics
-----------------------------

4.1 Specification rows
~~~~~~~~~~~~~~~~~~~~~~

The figures in this section come from one run of ``bash .ci/run`` on a clean
clone at commit f93d1dd, which signs off signoff/howl.toml, howl_det.toml
and howl_bb.toml. In the whole receiver the detector and the baseband are
their extracted layouts (capacitance only, parallel fingers merged), and
the bias, trim DAC and comparator are schematics with wire estimates. Every
block bench takes its bias from howl_bias. The corners are tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, 0 C, high R and C) and ff_hot (ff, 1.98 V,
70 C, low R and C).

The table below gives every row of the specification and the project's
main rows with their limits and their figures at each corner. Where a row
samples mismatch, the worst of its 10 fixed-seed samples is shown.

.. list-table::
   :header-rows: 1
   :widths: 30 16 13 13 13 15

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Listening current at 1.8 V
     - at most 6 uA at tt (stretch 3.5)
     - 3.36 uA
     - 2.70 uA, printed
     - 4.62 uA, printed
     - listen bench, extracted core
   * - Bits 1, 0, 1 at -50 dBm
     - 3 bits at every corner and at tt alone
     - 3
     - 3
     - 3
     - receive bench, extracted core
   * - Residual offset after calibration
     - at most 0.25 mV
     - 0.109 mV
     - 0.100 mV
     - 0.109 mV
     - trim bench, 10 samples, extracted core
   * - Residual offset, chain offset of 7.79 nA from enable, 0.63 LSB
       above the bit 3 trial
     - at most 0.25 mV, project row
     - -
     - 0.038 mV
     - -
     - trim bench, nominal part, extracted core
   * - Offset before trim
     - printed
     - -5.8 to 12.2 mV
     - -6.4 to 13.5 mV
     - -5.5 to 11.5 mV
     - trim bench, 10 samples, extracted core
   * - Calibration time from en, worst clock phase
     - at most 100 us
     - 96.0 us
     - 96.0 us
     - 96.0 us
     - trim bench (92.0 us at its phase plus one period), extracted core
   * - Threshold over noise at 70 C
     - at least 4
     - 6.27
     - 6.04
     - 6.46
     - model, noise an estimate from .noise
   * - Model conversion gain against transistors
     - within 15 %
     - 4.7 %
     - 8.4 %
     - 2.8 %
     - model bench, extracted core
   * - Baseband hysteresis
     - at most 20 uV
     - 0 uV
     - 0 uV
     - 0 uV
     - baseband bench, 10 samples, extracted
   * - Bias start-up
     - at most 25 us
     - 11.1 us
     - 12.0 us
     - 10.1 us
     - startup bench, schematic
   * - bias_ok after en
     - at most 4 us, project row
     - 0.23 us
     - 0.32 us
     - 0.19 us
     - startup bench, schematic
   * - Settling error at a search decision after a rail
     - at most 0.25 LSB, project row
     - 0.095 LSB
     - 0.109 LSB
     - 0.071 LSB
     - recovery bench, extracted core
   * - Wrong decisions after a rail
     - 0, project row
     - 0 of 24
     - 0 of 24
     - 0 of 24
     - recovery bench, extracted core
   * - Bits 1, 0 with the 1 at -10 dBm
     - 2 bits, project row
     - 2
     - 2
     - 2
     - strong bench, extracted core
   * - Detector residue before that 0, against the threshold
     - printed
     - 0.22 of 1.52 mV
     - 1.27 of 1.41 mV
     - 0.03 of 1.71 mV
     - strong bench, extracted core
   * - Trim span over chain offset sigma
     - at least 4, project row
     - 5.60
     - 4.51
     - 6.83
     - model, 120 copies, extracted core
   * - Detector-gate drift under the carrier
     - at most 30 uV, project row
     - 0.5 uV
     - 1.3 uV
     - 0.2 uV
     - receive bench, extracted core
   * - In-circuit step against the detector alone
     - within 5 %, project row
     - 0.06 %
     - 2.27 %
     - 0.45 %
     - receive bench, extracted core
   * - Quiet output, carrier run against calibration run
     - at most 0.05 LSB, project row
     - 0.00005 LSB
     - 0.00018 LSB
     - 0.000005 LSB
     - receive bench, extracted core
   * - Step between trim codes +0 and -0
     - at most 0.1 LSB, project row
     - 5.2e-08 LSB
     - 1.4e-07 LSB
     - 2.0e-07 LSB
     - model bench, chain nulls, extracted core
   * - Calibrations left over 0.25 mV with decision noise
     - at most 1 %, project row, open
     - 5.3 %
     - 4.9 %
     - 7.6 %
     - model, search as howl_sar runs it
   * - First percentile of threshold over noise at 70 C
     - at least 4, project row
     - 5.03
     - 4.82
     - 5.23
     - model, 20,000 calibrations
   * - Carrier at the gates, rf_in shunt off against on
     - at least 30 dB, project row
     - 34.1 dB
     - 32.9 dB
     - 34.6 dB
     - isolation bench, extracted howl_det
   * - Bits after a calibration under a sender
     - 3 bits at -50 and at -30 dBm, project row
     - 3 and 3
     - 3 and 3
     - 3 and 3
     - live calibration case, extracted core
   * - Gate amplitude of the ten channels against 916 MHz
     - within 0.5 dB, project row
     - 0.12 dB
     - 0.19 dB
     - 0.09 dB
     - selectivity bench, extracted howl_det
   * - Return loss at 906 and 924 MHz
     - at least 10 dB, project row
     - 17.1 dB
     - 15.0 dB
     - 13.3 dB
     - selectivity bench, extracted howl_det
   * - Unit bias current of the block benches
     - printed
     - 0.0995 uA
     - 0.0815 uA
     - 0.1280 uA
     - howl_bias in the detector, baseband and model benches
   * - SAR bench failures
     - 0
     - 0
     - -
     - -
     - Icarus, no corner
   * - Unknown outputs after reset
     - 0
     - 0
     - -
     - -
     - Icarus, no corner
   * - Routing violations
     - 0
     - 0
     - -
     - -
     - OpenROAD flow
   * - Setup and hold slack, slow Liberty
     - at least 0 ns, 5 % derate
     - 1189.6 and 0.82 ns
     - -
     - -
     - OpenROAD flow
   * - Setup and hold slack, fast Liberty
     - at least 0 ns, 5 % derate
     - 1196.8 and 0.10 ns
     - -
     - -
     - OpenROAD flow

The rows of the drawn blocks are held in their own sign-offs, on the
extracted block alone. Both passed in the same run.

.. list-table::
   :header-rows: 1
   :widths: 30 16 13 13 13 15

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Detector step, 12.9 mV peak on the gate
     - at least 2.5 mV
     - 5.01 mV
     - 6.31 mV
     - 4.02 mV
     - detector bench, extracted howl_det
   * - Baseband gain, both stages
     - at least 30
     - 45.2
     - 47.2
     - 40.2
     - baseband bench, extracted howl_bb

The baseband gain at ff_hot is back at 40.2 from 32.2 now that the
comparator's input clamp is gone. The DAC mismatch bench, whose run at tt
the kernel's out-of-memory killer stopped in the previous CI run (at
2180808), now runs its copies in decks of their own and gives figures at
every corner: a carry DNL at 3 sigma of 0.256, 0.279 and 0.225 LSB at tt,
ss_cold and ff_hot.

4.2 Receive bench
~~~~~~~~~~~~~~~~~

The receive bench calibrates with the input quiet in a run of its own, at
the sign-off's tolerance, and reads the code that the search found. A
second run loads that code through the load port, lets the receiver settle
quiet and receives the bits 1, 0, 1 at -50 dBm at reltol 1e-5, which keeps
the drift of the isolated detector gates within microvolts. The quiet
detector output of the two runs agrees within 0.0003 LSB at every corner
(row receive_quiet_agreement). The carrier run sets xtrtol=20, the
truncation error allowed per step, which gives some 30 points a carrier
cycle: at tt it took 789 s against 1182 s at xtrtol=7, with a step
0.4 % below the detector alone's against 0.3 % above (note
receive_xspice_trtol). The detector alone then runs at the gate amplitude
the receiver saw. The table below gives the figures of the CI run of
section 4.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Gate amplitude at -50 dBm
     -
     - 10.77 mV
     - 10.70 mV
     - 10.77 mV
   * - Step in the receiver
     -
     - 3.54 mV
     - 4.34 mV
     - 2.85 mV
   * - Step of the detector alone, same gate amplitude
     -
     - 3.55 mV
     - 4.44 mV
     - 2.84 mV
   * - Step error
     - at most 5 %
     - -0.06 %
     - -2.3 %
     - +0.5 %
   * - Gate drift under the carrier
     - at most 30 uV
     - 0.5 uV
     - 1.3 uV
     - 0.2 uV
   * - Threshold of 6 LSB at the found code
     -
     - 1.52 mV
     - 1.41 mV
     - 1.71 mV

The gate amplitude is 0.2 dB lower than in the previous release (11.02 mV
at tt), because the rf_in shunt's off capacitance and the switches' wiring
add some 13 fF to rf_in, which the re-solved match only partly recovers.
Under CI's load the receive runs took about 26 minutes of their 45, with
no other simulation on the machine, against 41 to 42 minutes in the CI run
at b1c052e, which other simulations shared (ci_time on the pending list).

4.3 Sensitivity on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make sweep`` runs the receive bench at tt from -50 dBm down in 2 dB steps,
four powers at a time, until a power is missed. It was run on the circuits
and receive bench of commit 6307dbe and gave the figures below. It was not
run again after the detector's gate resistors were shortened (section 3.4),
which lowered the gate amplitude at -50 dBm by 0.13 dB, from 11.22 to
11.06 mV at tt (the CI run at 2180808). Each run took about 17 minutes
with four running side by side. The first version of the script counted a
missed power as a failed run, because ``signoff sim`` exits 1 when a row is
missed, so the table was read again from the same runs once that was
mended.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Input power
     - Bits 1, 0, 1
     - Gate amplitude
     - Step in the receiver
     - Step of the detector alone
     - Step error
   * - -50 dBm
     - received
     - 11.22 mV
     - 3.87 mV
     - 3.84 mV
     - 0.9 %
   * - -52 dBm
     - received
     - 8.91 mV
     - 2.49 mV
     - 2.46 mV
     - 1.4 %
   * - -54 dBm
     - 000, missed
     - 7.08 mV
     - 1.62 mV
     - 1.57 mV
     - 3.3 %
   * - -56 dBm
     - 000, missed
     - 5.62 mV
     - 1.05 mV
     - 0.99 mV
     - 5.4 %

The lowest power received on transistors was -52 dBm at tt in that sweep,
which ran with the previous release's threshold (8 LSB of 0.193 mV; 6 LSB
of 0.252 mV now gives 1.51 mV). The transient is noiseless, so a power is
missed only once the step falls under the trip point: the threshold of
8 LSB (1.54 mV at tt, model bench) plus the residual
that the calibration leaves with nominal devices (0.12 mV at tt, trim
bench), about 1.66 mV. The step of 1.62 mV at -54 dBm falls just under it.
The model's sensitivity in section 5 adds the noise.

.. image:: datasheet_step.png

The detector step against input power is plotted above: the whole receiver
and the detector alone from the sweep, and the model's square law at tt.

5. Model
--------

5.1 Equations
~~~~~~~~~~~~~

The model (model/howl_model.py) takes every parameter from block
simulations that the model bench (benches/model.py) makes at the same
corner, on the extracted detector and baseband and the schematic bias, trim
DAC and comparator. Its decks are plain ngspice files (benches/model_*.sp
and benches/dac_mismatch.sp), and every block in them takes its bias from
howl_bias. Its equations are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Quantity
     - Equation and source
   * - Gate amplitude
     - V = G e, with e = sqrt(8 R P) the peak EMF of the 50 ohm source and
       G the gain to the detector gate through the bench L-match (.ac)
   * - Detector step
     - s = A_det V^2 / (4 n Ut), with A_det from .ac and n Ut = a1 / (2 a2)
       from a DC sweep of the detector drain current against its gate, the
       drain held at its quiescent voltage
   * - Trim LSB
     - Shift of the chain's null at the detector output that the unit cell
       makes, at each sign; the other cells (four binary, seven segments of
       16 units, the half cell) follow their currents, and a magnitude c
       turns on floor(c/16) segments and the binary cells of c mod 16
   * - Threshold, nominal
     - theta = 6 LSB (8 LSB in releases before the LSB was made a third
       larger)
   * - Threshold of a calibrated part
     - theta_k = the signal that the comparator needs to read 1 at the
       final code of search k with thr = 6, the same search and noise as
       its residual, so theta_k = 6 LSB less the residual, shortened where
       the finish holds the magnitude at 127
   * - Noise
     - S(f) = S_w (1 + f_c / f) abs(H(f))^2 fitted to .noise of the detector
       and baseband referred to the detector output, integrated from
       1 / T_recal = 1 Hz to the noise bandwidth; the comparator's
       evaluation-phase .noise over 1 / (2 T_int), divided by the baseband
       gain, is added in power
   * - Bit error rate
     - BER = (Q((s - theta) / sigma) + Q(theta / sigma)) / 2, ones and zeros
       equally likely
   * - Wake word error
     - 1 - (1 - BER)^8 at -50 dBm
   * - Residual with decision noise
     - 20,000 searches as howl_sar makes them, one decision a period with
       a majority of three on the correction and on the finish, offsets
       drawn from the simulated offset spread, and each search on DAC
       weights drawn from the measured unit spread. The noise of the 13
       decisions of a search is drawn jointly, C_ij = R(abs(t_i - t_j)) +
       sigma_cmp^2 delta_ij, with R(tau) the integral of S(f) cos(2 pi f
       tau) df from 1 Hz over the chain's .noise in the search state
       (search pole in), referred to the detector output. Decision i sees
       the offset times 1 - L(t_i), L(t) the share of an offset current
       stepped at en that has not yet reached det and rep (transient of
       the search state), t_i from the sign decision 38 us after en
   * - Rates over calibrations
     - false-bit rate, bit error rate, wake-word error and sensitivity
       averaged over the thresholds theta_k, and the first percentile of
       theta_k / sigma
   * - Trim zero
     - levels of codes +0 and -0 against the chain's null with the DAC
       disconnected; their step enters the DNL and the monotonic check

Noise below 1 Hz is taken out by the next calibration, so T_recal is the
longest time allowed between calibrations (section 3.5). The chain's noise
and gain are taken at the comparator's trip point, with the trim at the
listening code and the detector outputs at its null, because the baseband's
cross-coupled loads move its gain away from balance.

5.2 Parameters
~~~~~~~~~~~~~~

The table below gives the block figures of the model bench in the same CI
run, at each corner's own temperature and at 70 C, where the threshold over
noise is judged. The ff_hot corner is already at 70 C.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 12 12

   * - Figure
     - tt, 27 C
     - ss_cold, 0 C
     - ff_hot, 70 C
     - tt, 70 C
     - ss_cold, 70 C
   * - Gate amplitude at -50 dBm
     - 10.87 mV
     - 10.85 mV
     - 10.83 mV
     - 10.96 mV
     - 11.04 mV
   * - A_det
     - 5.34
     - 6.39
     - 4.73
     - 5.39
     - 6.29
   * - n Ut
     - 41.9 mV
     - 38.9 mV
     - 46.9 mV
     - 46.2 mV
     - 45.6 mV
   * - Step, model
     - 3.77 mV
     - 4.83 mV
     - 2.96 mV
     - 3.50 mV
     - 4.20 mV
   * - Step, transistors through the L-match
     - 3.60 mV
     - 4.46 mV
     - 2.88 mV
     - -
     - -
   * - Gain error
     - 4.7 %
     - 8.4 %
     - 2.8 %
     - -
     - -
   * - LSB at the detector output
     - 0.252 mV
     - 0.235 mV
     - 0.283 mV
     - 0.286 mV
     - 0.290 mV
   * - DNL, all codes, nominal devices
     - 0.009 LSB
     - 0.009 LSB
     - 0.009 LSB
     - 0.009 LSB
     - 0.008 LSB
   * - Span
     - 32.0 mV
     - 29.9 mV
     - 36.0 mV
     - 36.4 mV
     - 36.9 mV
   * - Threshold, 6 LSB
     - 1.51 mV
     - 1.41 mV
     - 1.70 mV
     - 1.72 mV
     - 1.74 mV
   * - Baseband gain at the trip point
     - 44.5
     - 46.4
     - 39.5
     - 38.7
     - 37.7
   * - Chain noise, simulated and fitted
     - 247 and 247 uV
     - 247 and 244 uV
     - 263 and 262 uV
     - 273 and 272 uV
     - 288 and 284 uV
   * - Flicker corner
     - 946 Hz
     - 810 Hz
     - 1100 Hz
     - 887 Hz
     - 736 Hz
   * - Comparator noise at its input, at the detector
     - 644 and 14 uV
     - 549 and 12 uV
     - 799 and 20 uV
     - 688 and 18 uV
     - 622 and 16 uV
   * - Decision noise sigma
     - 247 uV
     - 247 uV
     - 263 uV
     - 274 uV
     - 288 uV
   * - Threshold over noise
     - 6.11
     - 5.70
     - 6.46
     - 6.27
     - 6.04

The model uses the larger of the simulated and fitted chain noise. It leaves
out the compression of the detector's diode loads, so its step reads 2 to
8 % high. All noise figures are estimates: ngspice has no periodic noise
analysis, and the comparator's figure is a .noise at one operating point of
its integration phase.

5.3 Predictions
~~~~~~~~~~~~~~~

The predictions of the model at each corner's own temperature are given
below, from the model runs of the CI run of section 4. They are estimates
wherever noise enters. The offset spread comes from 120 detector and
baseband copies placed first in their deck, each nulled by a bench loop in
one operating point.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Prediction
     - tt
     - ss_cold
     - ff_hot
   * - Sensitivity, bit error rate of 1e-3, nominal threshold
     - -52.3 dBm
     - -53.6 dBm
     - -50.8 dBm
   * - Wake word error, 8 bits at -50 dBm
     - 1.9e-09
     - 2.4e-08
     - 3.4e-06
   * - False-detection margin, threshold over noise
     - 15.7 dB
     - 15.1 dB
     - 16.2 dB
   * - Offset spread before trim, sigma of 120 copies
     - 5.73 mV
     - 6.62 mV
     - 5.28 mV
   * - Trim span over that sigma
     - 5.60
     - 4.51
     - 6.83
   * - Offsets beyond the trim span
     - 2e-06 %
     - 7e-04 %
     - 9e-10 %
   * - Residual at the worst carry, noiseless
     - 0.192 mV
     - 0.184 mV
     - 0.207 mV
   * - Residual rms with decision noise
     - 0.130 mV
     - 0.127 mV
     - 0.141 mV
   * - Calibrations with a residual over 0.25 mV
     - 5.3 %
     - 4.9 %
     - 7.6 %

The table below gives the figures of calibrated parts, the threshold of
each being 6 LSB less the residual its own search left, over the 20,000
drawn calibrations, at both ends of the temperature range. Each search is
drawn as howl_sar runs it, with the decisions' noise drawn jointly from the
search-mode spectrum, DAC weights drawn from the measured unit spread, the
settling error of the equalised chain and the offset's arrival through the
search pole.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Over calibrations
     - tt, 0 C
     - tt, 70 C
     - ss_cold, 0 C
     - ss_cold, 70 C
     - ff_hot, 0 C
     - ff_hot, 70 C
   * - First percentile of threshold over noise
     - 4.78
     - 5.03
     - 4.50
     - 4.82
     - 4.91
     - 5.23
   * - Sensitivity of the median calibration
     - -52.9 dBm
     - -51.5 dBm
     - -53.6 dBm
     - -52.1 dBm
     - -52.2 dBm
     - -50.8 dBm
   * - Sensitivity of the first-percentile calibration
     - -52.3 dBm
     - -50.9 dBm
     - -53.0 dBm
     - -51.6 dBm
     - -51.6 dBm
     - -50.3 dBm
   * - Calibrations that never reach 1e-3 at -50 dBm
     - 0 %
     - 0 %
     - 0 %
     - 0 %
     - 0 %
     - 0.005 %
   * - False bit rate, averaged
     - 6.0e-08
     - 1.6e-08
     - 2.1e-07
     - 3.9e-08
     - 2.3e-08
     - 4.6e-09
   * - Bit error rate at -50 dBm, averaged
     - 3.0e-08
     - 9.6e-09
     - 1.1e-07
     - 2.0e-08
     - 1.1e-08
     - 5.7e-06

None of the 20,000 calibrations ends flagged by cal_sat at any corner,
because the span covers 4.5 sigma and more of the offset spread.

The noiseless residual row of section 4.1 sees only quantisation. With
decision noise and the offset lag, the same draws leave 5.3, 4.9 and 7.6 %
of the calibrations above 0.25 mV at tt, ss_cold and ff_hot. Without the
search pole and the votes they leave 21.6, 20.2 and 25.0 %, with the
search pole alone 10.1, 9.0 and 13.6 %, and with the votes alone 13.2,
12.3 and 16.2 %. The search noise is 147, 141 and 162 uV against 247 to
262 uV while listening, with a correlation of 0.29, 0.39 and 0.20 between
decisions one period apart. The search pole cuts the noise of each
decision but makes successive decisions share part of it, and what is left
lies partly below some 10 kHz, which every decision of a search shares, so
further votes would not remove it (note sar_search_residual_share). The
correction step takes back a trial that noise or the offset lag decided
wrongly by up to one LSB. At ss_cold 1.3 % of the offset has still to
arrive at the first trial, and across the whole trim span a noiseless
search with the offset lag leaves at most 0.517 LSB at every corner, as
with the offset settled (note sar_search_settling). The aim of 1 % stays
on the pending list.

In the previous release's CI run (97da8c2), at the model's sensitivity at tt
the step was 2.32 mV against 0.269 mV rms.
"Transceiver Design" (Chapter V of a thesis on low-power transceivers for
wireless sensor networks, section V.2.3.4) takes the SNR as the mean signal
power over the noise power, which makes this 15.7 dB. Its OOK equation
(V-47), BER = Q(sqrt(SNR/2)), needs 12.8 dB for a bit error rate of 1e-3
with the threshold at half the step, and its section V.2.1 quotes about
16 dB. HOWL's threshold sits above half the step at that power, which costs
the difference. The test of the model's error rate against equation (V-47)
is in tests/test_model.py.

.. image:: datasheet_error_rate.png

The bit error rate against input power at every model run of the CI run at
bfa1730 is plotted above, with the nominal threshold of 8 LSB of that
release's smaller LSB; the plot was not drawn again from the run of
section 4.
The floor at high power is the false bit rate with the input quiet.

6. Layout
---------

The detector with its replica and the baseband are drawn by Magic Tcl
scripts (layout/howl_det.tcl and layout/howl_bb.tcl) from the kit's device
generators. The detector and replica transistors form one common-centroid
quad with dummies inside a substrate ring, the gate resistors are
interleaved, the couplings, output capacitors and diode loads are drawn as
mirrored pairs, and the detector and replica bleeds swap sides from one feed
row to the next, so that both centroids sit at the feed's centre. The
baseband's input pairs are 2 x 2 common-centroid arrays with dummies, and
its loads sit in mirrored rows.
The drawn blocks are listed below with the figures of their sign-offs in the
CI run of section 4.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Cell
     - Area
     - Wiring capacitance
     - Checks
   * - howl_det
     - 16,378 um2
     - 1,815 fF
     - Magic DRC clean, netgen LVS match, SIGNOFF PASS
   * - howl_bb
     - 1,311 um2
     - 168 fF
     - Magic DRC clean, netgen LVS match, SIGNOFF PASS

By their drawn sizes the eight coupling MIM units and the two output MIMs
take about 4,900 um2 of the detector's area, and the four units of the
4 pF search capacitor about 1,900 um2 more. The two search groups sit side
by side above the feed rows, each group's top plates crossing the axis to
the other group's bottom plates, and the rf_in shunt sits beside the rf_in
bar in a ring of substrate taps of its own. Every whole-receiver bench simulates the
capacitance-only extraction of both blocks with parallel fingers merged.

.. image:: layout_core.png

7. Logic
--------

howl_sar is synthesisable SystemVerilog (rtl/howl_sar.sv). In the receiver
benches it runs from its RTL through ngspice's d_cosim and Verilator. With
load high at the reset release it skips the search and applies code7 to
code0 with the half cell on after the synchroniser. After the binary
trials of bits 6 to 1 the correction and the finish each hold their code
for three periods and step by a majority of the three decisions, and the
finish arithmetic is applied on the last of them. The shunt output is
~cal_done & ~rf_open.
The table below gives its own checks from the same CI run.

.. list-table::
   :header-rows: 1
   :widths: 36 32 32

   * - Check
     - Run
     - Figure
   * - Self-checking bench against a reference model of the search
     - Icarus Verilog, 6,769 cases: every offset the trim can null in both
       signs, thr of 0, 8 and 63, saturation with the cal_sat flag, the
       half-LSB cases, en dropped in the search, bias_ok late, every code
       loaded through the load port, inverted decisions on the voted steps
       and the single trials, a trial dropped wrongly and taken back by the
       correction, and the shunt output against cal_done and rf_open
     - 0 failures
   * - Reset test
     - Icarus Verilog, every flop unknown, en high from time zero, bias_ok
       late, outputs sampled through a calibration
     - 0 unknown outputs of 24,042
   * - Routing
     - Stock OpenROAD flow, sky130_fd_sc_hd
     - 0 violations
   * - Slack at the slow Liberty corner (ss, 100 C, 1.60 V)
     - 5 % derate, maximum extraction
     - setup 1189.6 ns, hold 0.82 ns
   * - Slack at the fast Liberty corner (ff, -40 C, 1.95 V)
     - 5 % derate, minimum extraction
     - setup 1196.8 ns, hold 0.098 ns
   * - Power while listening at 250 kHz
     - tt Liberty, activity from a gate-level run of the routed netlist
       after cal_done, with received bits on cmp
     - 102.0 nW

The kit's logic library has no Liberty at the receiver's own corners, so
the flow is timed at its slow and fast ones. The logic power is 0.057 uA at
1.8 V, counted apart from the listening current of section 4, which makes
3.41 uA at tt with the logic. Most of it is the clock tree ahead of the
gate, which keeps toggling while the receiver listens.

8. Planted faults
-----------------

Each planted fault is a patch applied to a copy of the project, and the row
named below must fail under it. The CI run of section 4 caught all six.

.. list-table::
   :header-rows: 1
   :widths: 44 22 34

   * - Fault
     - Part
     - Row that fails
   * - Start-up branch of the bias tied off
     - howl_bias
     - bias_startup
   * - Trim DAC unit mirror at a third of its multiplicity
     - howl_dac
     - threshold_to_noise (about 2 at 70 C)
   * - A detector finger on the replica drain
     - howl_det layout
     - LVS of howl_det
   * - Threshold subtracted instead of added
     - howl_sar
     - sar_bench
   * - Equaliser gate drives swapped, so it is closed at the decision
     - howl_cmp
     - recovery_settling
   * - rf_in shunt drawn at a tenth of its width, in the drawing script and
       the schematic alike
     - howl_det layout
     - rf_isolation

9. Limitations
--------------

The figures above hold with the caveats below.

* The absolute maximum input is known to be at least -10 dBm, where the
  detector transistor sees 1.64 V from drain to gate at ff_hot. The strong
  sweep above -10 dBm was not run with the rf_in shunt in.
* After a -10 dBm bit at ss_cold the detector's own output pole still holds
  most of the threshold over the microsecond before the next decision
  (strong bench, rows strong_residue and strong_threshold), so the 0 after
  a strong bit is read with a small margin there.
* The residual row is met on noiseless transients. With decision noise the
  model still leaves 5 to 9 % of the calibrations above 0.25 mV (section
  5.3), against an aim of 1 % (pending list). Most of what is left is noise
  below some 10 kHz, which every decision of a search shares.
* HOWL has no channel selectivity. Its adjacent-channel rejection is about
  0 dB, and no attempt through the bench match gave more than 0.8 dB
  18 MHz away (section 3.6), so a carrier on any channel of 906 to 924 MHz
  wakes it and a blocker 2 MHz away is tolerated only up to the levels of
  section 3.6.
* howl_rx does not bring the trim code out, so a host cannot yet store the
  code that the load port restores.
* The offset spread is set by the detector pair, which cannot grow without
  costing gate amplitude, so the span was widened instead. The LSB is a
  third larger than in the first releases, and the residual at the worst
  carry of the segmented DAC is a model figure, not a bound.
* One run of ``bash .ci/run`` took 53.3 minutes and 5.33 core-hours of CPU
  on 8 cores (at f93d1dd), against the 30 minutes and 3 core-hours aimed
  at (pending list). Its receive runs took about 26 of their 45 minutes.
* Not run: the receive bench at the crossed corners, the sensitivity sweep
  with this release's threshold, and the receiver with the bias, trim DAC
  and comparator drawn.
