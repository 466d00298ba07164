HOWL design review
==================

1. Findings
-----------

The plan was reviewed before design work. Each finding below was worked as a
concrete case through the plan, and the plan was corrected before the circuits
were written. No limit of the specification was eased. The table gives the
failing case, its severity, the fix or the reason for none, and the test or
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - With the threshold code at 8 the trim bench read the 8 LSB threshold
       as residual (1.4 to 1.8 mV), and the flip voltage also held the
       detector's own quiet offset.
     - Blocks residual_offset
     - The trim bench ties thr to 0 and takes the residual as the atb
       differential at the flip less the quiet differential sampled just
       before the ramp, which sweeps through the trip point both ways.
     - trim bench, rows residual_offset and offset_before_trim
   * - R2
     - The half-LSB cell followed the sign of the final code, so -3 with
       thr 8 gave +5.5 LSB instead of +4.5, and -0 gave +0.5 instead of
       -0.5.
     - Costs 1 LSB of threshold and residual
     - Finish works in half-LSB units, t = 2 c + d + 2 thr with d the
       centring direction of the search, sign(t) and (abs(t) - 1)/2 with the
       half cell on. t is odd, so no signed zero exists.
     - sar_bench (Icarus, against a reference model of the search): -3
       with thr 8 ends at +4.5 LSB, -0 with thr 0 at -0.5 LSB, and both
       ends saturate; row sar_bench. The planted fault that subtracts the
       threshold fails it.
   * - R3
     - bias_startup had no time zero for the supply ramp, so the ramp case
       was either 60 to 90 us or negative.
     - Blocks bias_startup
     - The ramp case is timed from vdd reaching its final value to the
       current staying within 10 % of final (0 if it already is), and
       start_us is the larger of the enable and ramp cases.
     - startup bench, row bias_startup
   * - R4
     - With the replica gate on the bias node and the detector gate behind
       its own resistor and Cc, the detector gate lagged by 25 mV at the sign
       decision and the search ran to full scale. Bias-node noise reached the
       replica only.
     - Blocks residual_offset and both receive rows
     - Both gates are fed through identical res_high_po resistors (150 kohm)
       and both have a 4 pF MIM to their own plate node, so start-up lag and
       bias noise are common mode. R x C was 0.65 us at tt, and is 0.31 us
       since finding F5.
     - detector bench (tau_us), trim bench at every corner, receive bench
   * - R5
     - A detector mirror at one tenth cannot fail threshold_to_noise,
       because the output noise goes as kT/C of the output node.
     - Blocks the faults check
     - The model fault is the trim DAC unit mirror at one third of its
       multiplicity, which cuts the LSB and so the threshold over noise.
     - tests/faults/dac_unit_mirror.patch, a [[fault]] on
       threshold_to_noise. A model bench run on a patched copy at tt read
       an LSB of 0.065 mV against 0.193 mV and a ratio of 1.99 at 70 C
       against 5.93; the CI runs of the faults check caught it
   * - R6
     - The residual budget used half a step of LSB(1 + DNL). With a fixed
       half cell the worst case is (0.5 + DNL) LSB, 0.254 mV at ff_hot.
     - Costs the margin of residual_offset
     - Unit cells of 24 um2 (four series w=1 l=6 devices, mult on every
       device) and switches scaled with their bit, so every unit sees the
       same drop. The model bench reads the nominal DAC's DNL, 0.05 to
       0.08 LSB for codes up to 64. No DNL run over mismatch was made.
     - trim bench with 10 samples at each corner; model bench (dnl_lsb)
   * - R7
     - With en high through a supply ramp the flops powered up at random and
       most power-ups kept a wrong code. Verilator starts every flop at zero,
       so no deck could show it.
     - Breaks power-up calibration
     - howl_bias gives bias_ok, and the SAR is held in reset until en and
       bias_ok are both high. Case C1 below adds the supply rule.
     - startup bench prints bias_ok timing; sar_reset starts every flop
       unknown with en high from time zero and bias_ok late, and counts
       unknown outputs after reset (row sar_reset). The same test on a copy
       with the reset taken from en alone gave 192,000 unknown outputs.
   * - R8
     - The DAC unit-cell gate line (about 2.6 pC) took 39 us to slew and
       settle at 0.1 uA, so the MSB trial saw half the scale.
     - Blocks residual_offset
     - The DAC reference branch carries 0.4 uA, which slews the line well
       inside the Wait periods after bias_ok. The detector gate bias node
       turned out to slew slowly for the same reason and has a feed of
       0.4 uA too, and the Wait step lasts 8 periods.
     - trim bench at every corner; listen bench for the current it costs
   * - R9
     - Decision noise is about 1 LSB rms at each single-shot decision, while
       ngspice transients are noiseless, so the residual row sees only
       quantisation.
     - Costs silicon margin, no row moves
     - No fix inside 100 us at one decision a period. The model prints the
       residual spread with decision noise, labelled as an estimate. The
       simulated decision noise is 0.27 to 0.31 mV, 1.4 to 1.6 LSB, and the
       model leaves 27 to 34 % of calibrations above 0.25 mV, which the
       datasheet states.
     - model bench, rows model_residual_silicon and
       model_residual_over_limit (printed)
   * - R10
     - The noise table did not add up, counted one gate only and assumed a
       Cc that the block table allowed to be 2 pF.
     - Costs margin
     - Recomputed as an RSS with both gates and Cc fixed at 4 pF. The
       model now takes the noise from .noise of the extracted detector and
       baseband, both gates included, plus the comparator's estimate: 277
       to 313 uV at 70 C, and threshold over noise 5.6 to 6.2.
     - model bench, row threshold_to_noise at 70 C at every corner
   * - R11
     - The listen current left out the SAR logic, which kept clocking after
       cal_done.
     - Figure optimistic by about 5 %
     - The SAR gates its own clock after cal_done. The logic power is
       reported apart, from the flow.
     - listen bench; sar_flow reports the logic power while listening
       from the routed netlist with gate-level activity, printed as row
       sar_listen_power
   * - R12
     - The LSB range of 0.18 to 0.23 mV missed the plan's own 0 C figure.
     - Cosmetic
     - Range restated as 0.17 to 0.23 mV.
     - none needed

2. Cases from the second reading
--------------------------------

Two more cases were raised by reading the plan and the specification after the
first cut was built. Both held when simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 35 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - C1
     - With en tied high, bias_ok releases the SAR as soon as the bias
       starts, which happens far below the supply range, so a slow supply
       ramp calibrates at the wrong supply and keeps that code until en
       falls.
     - Breaks calibration in a slow power-up
     - en must stay low until vdd is within 1.62 to 1.98 V, which the port
       table states. Tying en high is not allowed. The bias ramp case stays
       in the startup bench.
     - startup bench ramp case, printed as row bias_ok_release_supply
       (0.96 V at tt)
   * - C2
     - Calibration with a sender on the air nulls part of the wanted
       carrier. A -50 dBm sender during the search can push the trip point
       past the whole bit step, so every later 1 reads as 0 until the next
       calibration.
     - Deaf receiver until recalibrated
     - Calibration is allowed only in intervals that the radio protocol keeps
       free of carrier, which the datasheet and the README state. The
       model integrates the noise from 1 Hz, the reciprocal of the longest
       time allowed between calibrations, one second.
     - live_calibration case, printed as row live_calibration_bits (bits
       101 sent, 000 received at tt); model bench (T_RECAL in the model)

3. Review of the landed receiver
--------------------------------

The landed netlists, benches and waveforms were read, and the receive bench
was run again at tt with the carrier at other powers. Each case below names
the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - V1
     - At tt the receiver received 1, 0, 1 at -56 dBm, where the detector's
       square law gives less than the threshold. Under the carrier the mean
       detector-gate differential rose by 0.1 to 0.34 mV at reltol=1e-4,
       numerical charge on the isolated gates, which the detector amplified
       into about a millivolt of false step.
     - The main rows rested partly on a numerical signal
     - The receive deck runs at reltol=1e-5 with xtrtol=7, which restores
       the step control that ngspice drops for XSPICE devices (note
       receive_xspice_trtol). The receive bench then runs the detector alone
       at the gate amplitude the receiver saw and prints the gate drift and
       the step error, each a row at every corner. At -56 dBm the receiver
       now fails as it should: bits 101 sent and 000 received at tt, step
       1.05 mV against 0.99 mV from the detector alone at the same 5.62 mV
       on the gate, below the threshold of 8 LSB (about 1.5 mV). Its step
       error of 5.4 % is the same 0.05 mV of residual gate drift against a
       quarter of the step, and the row holds at -50 dBm only.
     - receive bench, rows receive_gate_drift (at most 30 uV) and
       receive_step_agreement (at most 5 %); the -56 dBm run of
       ``make receive DBM=-56``
   * - V2
     - receive.step_mv was one sample of a detector differential that
       swings by 1.4 mV between samples of the 10 ns table, the carrier's
       ripple aliased.
     - Figure unreliable
     - The step is the mean over the last whole microsecond of each bit 1
       less the microsecond before its carrier, taken on the raw points in
       the deck, and on the table in the measurement script.
     - receive bench; tests/test_measure.py ripple case
   * - V3
     - A receive run kept every vector (1.6 GB) and took 15 to 24 minutes,
       before the tighter tolerance and the extracted core.
     - Threatens CI
     - The deck saves only the vectors it measures, and the run simulates
       the extraction with its parallel fingers merged (note
       receive_extracted_fingers). In the CI run at commit 5fc76b7 it took
       20.6 to 21.1 minutes at each corner and the whole CI run 22 minutes
       on 8 cores. The bench is given 45 minutes because the carrier part
       alone needs most of 20.
     - receive bench at every corner; CI time in the run record
   * - V4
     - The detector bench preset none of its measures and relied on an
       ngspice error to void a failed one.
     - A locked row's bench
     - Every measure is preset and checked. A failed one prints failed and
       no figure, so the row fails. A window outside the run was tried and
       gave no figure.
     - detector bench, in howl_det and howl
   * - V5
     - The L-match was solved for the schematic's rf_in admittance, which
       the extracted core moves from 97.6 kohm and 279 fF to 83.4 kohm and
       312 fF at tt.
     - Costs sensitivity margin
     - benches/lmatch.py solved it again for the extracted tt admittance
       (99.80 nH, 38.29 ohm, 1.517 pF), and the fixture keeps those values
       at every corner. It puts 12.13 mV peak on rf_in at tt.
     - fixture; receive bench at every corner

4. Review of the signed-off receiver
------------------------------------

The netlists, benches, model, logic and layout scripts of the signed-off
receiver were read, and the DAC, the chain's nulls, the operating points,
the comparator and strong inputs were simulated on the extracted core. Each
finding below was fixed at its cause, with no limit eased, and names the
run that covers it. Figures are from the CI run named in the datasheet
unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - F1
     - Every switch drain of the trim DAC sat on node sum, which the sign
       switch joins to the selected stage 1 output, so their leakage to the
       substrate made codes +0 and -0 differ by 0.25 LSB (0.047 mV at the
       detector output at tt), the same in every mismatch copy. It was the
       whole nominal offset before trim.
     - Costs about 0.05 mV of residual
     - A second node sumd carries a copy of every drain on sum, each held
       off, and a second pair of sign switches joins it to the output that
       is not selected, so the leakage is common mode (note
       dac_zero_step_leakage). The model takes its zero from the chain's
       null with the DAC disconnected and counts the step between +0 and
       -0 in its DNL and monotonic checks.
     - model bench, row trim_zero_step (at most 0.1 LSB, every corner);
       dac_mismatch bench, row dac_zero_step over 40 copies
   * - F2
     - The model's threshold over noise, error rates and sensitivity took
       the threshold as exactly 8 LSB, while its own search with decision
       noise leaves a residual of 1.2 to 1.5 LSB rms. Averaged over
       calibrations the false-bit rate was orders above the one printed,
       and the 0 C end was never printed.
     - Misleads the error figures
     - The model runs the search with thr = 8 on the same offsets and noise
       as the residual, each trial on one DAC mismatch copy's weights, and
       prints the first-percentile threshold over noise and the false-bit
       rate, bit error rate, wake-word error and sensitivity averaged over
       calibrations beside the nominal ones (note model_threshold_exact).
       The locked row keeps its nominal figure. Cutting the decision noise
       is the next stage's work.
     - model bench, rows model_threshold_first_percentile,
       model_false_bit_rate_calibrated and model_bit_error_rate_calibrated
       at 0 C and 70 C at every corner; tests/test_model.py cases with a
       known normal spread of thresholds
   * - F3
     - The detector, baseband and model benches biased every block from an
       ideal 100 nA at every corner, the baseband bench drove its input at
       vdd - 0.45 V whatever the detector's level, and the startup bench
       loaded vbp with 44 of its 56 gates.
     - Misleads, an ideal source stood in for an IP block
     - Every block bench and model deck takes vbp and vbn from howl_bias
       (benches/bench_bias.spice) and prints the unit current it ran at, the
       baseband bench takes its common mode from a quiet howl_det, and the
       startup bench carries 56 gates on vbp (note bench_ideal_bias). The
       model's five decks are plain .sp files under benches/.
     - rows detector_bias_current, baseband_bias_current and
       model_bias_current; one model run at tt on each bias, in the note
   * - F4
     - The datasheet printed the nominal DNL of 0.05 to 0.08 LSB as if it
       were the worst, while the carry from 63 to 64 spreads by about
       0.2 LSB rms over mismatch, and the model drew its residual on nominal
       weights.
     - Misleads, costs some yield
     - A DAC mismatch deck of 40 copies prints the worst DNL over the seeds,
       and the model draws each calibration on one copy's weights. The
       datasheet names which figure is nominal and which over seeds. The
       unit area is unchanged, so some parts exceed 0.35 LSB at the carry
       (note dac_carry_dnl_mismatch).
     - dac_mismatch bench, row dac_dnl_mismatch at every corner; model
       bench residual rows
   * - F5
     - A -10 dBm bit inverted the detector gate at the RF peaks and left it
       about 10 mV high when the carrier stopped, so the following 0 read 1.
       No input range was stated.
     - Functional failure at strong input
     - The channel charge left on the gate decays with Rb x C, so Rb is
       two bars of l = 33 (Rb x C 0.31 us against 0.7 us) and the L-match
       is solved again for the new rf_in admittance, a cost of 0.13 dB at
       -50 dBm (note det_strong_input_tail). The bits are kept at tt from
       -30 to 0 dBm and at ff_hot at -10 dBm. At ss_cold the saturated
       baseband recovers too slowly and a -10 dBm bit still corrupts the
       next; six recorded attempts leave the row on the pending list. The
       absolute maximum input is set by the detector's drain-to-gate
       voltage (note det_gate_rating).
     - strong bench, row strong_input_bits at -10 dBm at every corner
       (pending at ss_cold) with the gate differential printed;
       ``make strong`` from -30 to 0 dBm at tt. The same slow recovery of a
       railed stage 2 made one calibration at ss_cold keep a wrong MSB, and
       the comparator's input clamp was added for it (note
       cmp_overload_recovery; trim bench, row residual_offset)
   * - F6
     - Finish held the magnitude at 127 whenever 2c + 1 + 2 thr passed 255,
       so with thr = 8 a searched code of 120 or more lost threshold
       silently, down to 0.5 LSB at 127.
     - Costs margin, misleads
     - howl_sar has a registered output sat (port cal_sat) for a clipped
       finish or a search ended at full scale (note
       sar_threshold_saturation). The model counts the calibrations
       flagged so and their shortened thresholds in its averaged rates.
     - sar_bench cases c = 120 to 127 with thr 8 on both signs, 119, and
       126 and 127 with thr 0; model bench, row
       model_threshold_saturated; trim and receive benches print cal_sat
   * - F7
     - The detector and replica bleeds, which carry most of the branch
       current, were drawn 78 um apart as a mirrored pair, so a gradient
       reached the diodes about 5.7 times larger than at the pair.
     - Costs span margin
     - The bleed units swap sides from one feed row to the next, so the
       centroids of both bleeds sit at the feed's centre, 0 um apart
       (note layout_det_bleed_centroid). SPICE mismatch ignores placement,
       so the runs show the drawing connected as the schematic and the
       offset spread not grown, not the gradient that the interleave
       removes.
     - detector bench over 10 seeds at every corner, row detector_offset
       (printed); howl_det sign-off (DRC, LVS)

5. Review of the repaired receiver and of the recovery and range plan
----------------------------------------------------------------------

The repaired receiver was read and its search's recovery from a railed
stage 2 simulated at ss_cold and tt on the extracted core (G1 to G4). The
plan written from those findings was then reviewed by reading and hand
calculation (P1 to P5). Each entry names the run that covers it. Figures
are from the CI run named in the datasheet unless the entry names another
run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - G1
     - At ss_cold, with stage 2 railed at code -0, an MSB trial that
       overcorrects by 0.5 to 6 LSB was decided 2 us after the code change
       with o2 still on the rail's side, and bit 5 had a window of about
       1 LSB. The comparator clamp did not shorten the tail. The same slow
       recovery failed strong_input_bits at ss_cold.
     - Wrong calibration in about one part in twenty at ss_cold
     - Two causes were found. The MSB's scaled switches kicked stage 1
       towards the offset at every code change (note dac_switch_kick), and
       a railed stage 2 leaves the rail slowly through its cross-coupled
       loads. A transmission gate in howl_cmp shorts the stage 1 outputs
       once the latch has decided and opens when clk falls, so every trial
       settles from balance. Each bit has one switch pair and a cascode
       (note dac_cascode_gate_line). The clamp is removed, and the stage 2
       pole capacitors are 19 fF so that stage 2 follows the detector's
       decay after a strong bit (note bb_strong_input_pole). The recovery
       bench on the landed design read 9.1 LSB and 6 wrong decisions at
       ss_cold, 1.2 LSB and 3 at tt (schematic DAC and comparator,
       extracted core, runs of this review's bench on commit 7a1fdaf).
     - recovery bench at every corner, rows recovery_settling (at most
       0.25 LSB) and recovery_wrong_decisions (0); fault
       cmp_equaliser_swap; strong bench, row strong_input_bits
   * - G2
     - The span at ss_cold was 2.8 sigma of the chain offset (24 copies),
       so about 1 % of calibrations ended saturated or with a shortened
       threshold.
     - Yield loss of about 1 % at ss_cold
     - The detector and replica transistors set 6.2 of the chain's 7.0 mV
       at ss_cold (200 copies). The detector transistor cannot grow, and a
       larger replica at the same current left a systematic offset of 7.6 to
       12.2 mV (note det_replica_strings); larger bleeds and stage 1 loads
       bought 0.1 mV each (notes det_bleed_area, bb_load_area). So the span
       grows instead: the LSB is a third larger and the threshold code is
       6, which keeps the threshold in millivolts. The spread is measured
       over 120 copies placed first.
     - model bench rows span_to_offset_sigma (at least 4, every corner)
       and the share of offsets beyond the span (printed)
   * - G3
     - The sensitivity averaged over calibrations was set by the one part
       in a hundred that never reaches a bit error rate of 1e-3.
     - Misleads
     - The model prints the sensitivity of the median and of the
       first-percentile calibration and the share of calibrations that
       never reach 1e-3 at -50 dBm.
     - model bench rows at every corner
   * - G4
     - Mismatch copies placed after other devices took new draws whenever
       an unrelated device was added ahead of them.
     - Misleads
     - Every mismatch deck places its copies first. The DAC deck reports
       the carry DNL rms, its value at 3 sigma and the share of parts with
       any abs(DNL) over 0.5 LSB, from the unit spread.
     - dac_mismatch bench; model bench offset copies
   * - P1
     - A pulse of about 1 us after the code change cannot be timed by the
       logic, whose next event is the decision itself.
     - Blocks the recovery target
     - The equaliser is timed by the latch and the clock alone: it closes
       when one latch output has fallen and opens when clk falls and the
       latch resets. It also runs while listening, so its release charge
       is the same in the search as in use, which the plan's gating by
       cal_done would not give.
     - recovery bench; trim bench (residual with the equaliser in both
       phases)
   * - P2
     - Tolerances are read when an analysis starts, so the carrier could
       not run at 1e-5 after a calibration at 1e-4 inside one analysis.
     - Breaks two receive rows; CI over its budget
     - howl_sar has a load port. The receive and strong benches calibrate
       in a run of their own at the sign-off tolerance and run the carrier
       at 1e-5 from the loaded code, and compare the quiet detector-output
       differential of both runs. .ci/run prints its wall and CPU time.
     - receive bench, rows receive_gate_drift, receive_step_agreement and
       the quiet agreement row; .ci/run
   * - P3
     - The calibration budget rested on bias_ok rising within 4 us and on
       the benches' clock phase.
     - Calibration time over its limit on some parts
     - The trim bench judges the calibration time at the worst phase, its
       own figure plus one period. The startup bench prints bias_ok after
       en.
     - trim bench, row calibration_time; startup bench, row
       bias_ok_after_en (at most 4 us)
   * - P4
     - The detector's own output pole leaves about 0.8 mV at the decision
       after a -10 dBm bit at ss_cold, so no baseband can settle the chain
       to 0.25 LSB of the final input within a bit.
     - Target not reachable as written
     - The recovery target applies to the baseband. The strong bench
       prints the detector residue against the threshold beside the bits.
     - strong bench at every corner, residue and threshold printed
   * - P5
     - The LSB follows n Ut, so raising it for span breaks the residual at
       ff_hot.
     - Span and residual cannot both be met by the LSB alone
     - The LSB is a third larger (threshold code 6). The residual at the
       worst carry holds because bits 6 to 4 drive seven thermometer-coded
       segments of 16 units, so a carry swaps at most 31 units, and the
       units are 48 um2. A cascode in every cell keeps the larger gate line
       out of the recovery tail.
     - model bench rows span_to_offset_sigma and model_residual_worst_carry;
       dac_mismatch bench carry DNL at 3 sigma

6. Review of the calibration-in-silicon and band plan
-----------------------------------------------------

The plan for a calibration that holds under decision noise and under a
sender, and for the 906 to 924 MHz band, was reviewed by reading and hand
calculation against the specification (N1 to N5). Each entry names the run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - N1
     - Votes on the sign and last bits cannot reach 1 % of calibrations
       over 0.25 mV: with the noise halved and every error on the sign and
       bits 1 and 0 removed, bits 2 to 6 still leave 2.2 % at tt. A
       majority of three sharpens a decision by 1.5, not sqrt(3), and
       votes through a narrowed pole are correlated.
     - Blocks the stage's own target
     - The noise falls on every decision: 8 pF between the detector outputs
       from reset until cal_done narrows their differential pole during the
       search. Bits 1 and 0 take a majority of three. The model draws the
       search as the logic runs it, with the decisions' covariance taken
       from the search-mode noise spectrum. What is left is shared by all
       decisions of a search (noise below about 10 kHz) or comes from the
       baseband above the detector pole, so 1 % is out of reach within
       100 us, and the best figure stays on the pending list with its
       attempts (note sar_search_residual_share).
     - model bench at every corner, CI run at b1c052e: 5.7, 4.7 and 8.2 %
       over 0.25 mV at tt, ss_cold and ff_hot (26.9, 26.3 and 30.5 % for the
       earlier search on the same draws), first percentile of threshold over
       noise at 70 C 5.00, 4.82 and 5.16, row model_residual_over_limit open
       on the pending list; a model test that gives 23 % for the earlier
       search
   * - N2
     - Capacitors from det and rep to vss, on from reset, slow the start-up
       slew and push the calibration to 88 to 124 us, and decks that count
       edges from fixed times break.
     - Blocks calibration_time and, through the decks, listen_current and
       residual_offset
     - The capacitor sits between det and rep, so it carries no common-mode
       charge. Every deck that counts edges after cal_done takes the
       calibration length from one include, which a test holds against the
       logic's constants.
     - trim bench at ss_cold with 10 seeds, residual at most 0.094 mV;
       calibration_time 96.0 us at every corner (CI run at b1c052e);
       test_timing
   * - N3
     - Once howl_dac and howl_bias are drawn, the circuit faults that patch
       only their schematics fail no row.
     - Blocks the faults check
     - Planted faults in drawn blocks patch the drawing script and the
       schematic alike, with the build set to the make target that redraws
       and extracts. The new rf_in shunt fault is written so.
     - fault det_shunt_narrow, caught by rf_isolation in the CI run at
       b1c052e (13.9 dB at tt on a patched copy); the bias and DAC faults
       when those blocks are drawn
   * - N4
     - live_calibration injects its sender downstream of the rf_in shunt,
       so it cannot show the shunt working, and a real carrier through the
       search would take hours a corner.
     - Misleads; the target cannot run
     - The isolation is an .ac row at every corner. live_calibration
       injects the sender during the search at the square of the
       isolation row's limit and the full step during the bits, at -50 and
       -30 dBm. A short -30 dBm carrier pair in the search state compares
       the step through the shunt with the step at the same gate swing
       without it.
     - isolation bench, row rf_isolation, 34.1, 32.9 and 34.6 dB;
       live_calibration, row live_calibration_bits, 3 of 3 at -50 and
       -30 dBm at every corner; shunt_leak bench, step ratio 1.03 at tt
       (CI run at b1c052e)
   * - N5
     - The shunt keeps a steady blocker present at enable out of the
       search, which otherwise nulls it, so the tolerance to such a blocker
       falls, and the blocker figure named no case.
     - Costs blocker tolerance; misleads
     - The rf_open pin keeps rf_in open during the search for a host that
       knows a steady blocker is on the air. The blocker target runs a
       blocker after cal_done and one from enable, with the shunt and with
       rf_open high, and records each.
     - make blocker, recorded in the datasheet's band section
   * - S1
     - At ss_cold a search decided before the detector offset had charged
       the 8 pF search capacitor, and left 0.26 mV.
     - Blocks residual_offset
     - A voted one-LSB correction step and 4 pF (note sar_search_settling).
     - row residual_settling_window
