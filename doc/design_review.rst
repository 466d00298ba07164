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
       bias noise are common mode. R x C is 0.65 us at tt.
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
