#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  Block simulations and the receive-chain model
# ----------------------------------------------------------------------------
"""Block simulations at one corner and the HOWL model evaluated on them.

Every parameter of the model comes from the decks benches/model_*.sp and
benches/dac_mismatch.sp, which this run simulates on $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, so none is carried over from another corner or typed in.
"""

import argparse
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

import dac  # noqa: E402
import howl_model as hm  # noqa: E402
import measure  # noqa: E402
import receive  # noqa: E402
from measure import MeasureError  # noqa: E402

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

# as the decks set them: 24 copies in benches/model_mismatch.sp, whose
# input ramps 20 mV either side, up for 100 us and back; the carrier of
# benches/model_step.sp starts at 0.5 us and the step is averaged over whole
# microseconds
MISMATCH_COPIES     = 24
MISMATCH_SPAN_V     = 20e-3
RAMP_TIME           = 100e-6
QUIET_WINDOW        = (0.1e-6, 0.5e-6)
STEP_WINDOW         = (3.5e-6, 4.5e-6)


def supply_volts():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD must be set")
    try:
        volts = float(text)
    except ValueError as error:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {text}") from error
    if not 1.0 < volts < 2.5:
        raise MeasureError(f"SIGNOFF_VDD of {volts} V is outside the supply range")
    return volts


def read_table(folder, name):
    return measure.load_table(os.path.join(folder, name))


def column(table, name):
    values = measure.vector(table, name)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a value that is not a finite number")
    return values


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def bit_configurations():
    """Every trim setting whose current the chain deck reads."""
    names = []
    for sign in (1, 0):
        names.append(f"s{sign}_zero")
        names.extend(f"s{sign}_b{bit}" for bit in range(hm.MAGNITUDE_BITS))
        names.append(f"s{sign}_half")
    return names


# nulls of the trim deck, by table name
NULLS = ["null_s1_zero", "null_s1_unit", "null_s0_zero", "null_s0_unit", "null_off"]


def run_model_deck(name, folder, settings):
    """Run benches/NAME.sp in folder with its setting lines replaced."""
    text = receive.assemble(f"benches/{name}.sp", folder, settings)
    return receive.run_deck(name, text, folder)


def run_trim(folder, vdd):
    return run_model_deck("model_trim", folder, {"set vhigh": f"set vhigh = {vdd:g}"})


def run_chain(folder, vdd, nulls):
    settings = {"set vhigh": f"set vhigh = {vdd:g}"}
    for sign in (1, 0):
        (zero, _), (unit, _) = nulls[sign]
        settings[f"set s{sign}_zero"] = f"set s{sign}_zero = {zero:.9g}"
        settings[f"set s{sign}_step"] = f"set s{sign}_step = {unit - zero:.9g}"
    return run_model_deck("model_chain", folder, settings)


def run_step(folder):
    emf = hm.emf_peak(hm.INPUT_DBM)
    return run_model_deck("model_step", folder,
                          {".param emf_peak": f".param emf_peak = {emf:.6g}"})


def run_comparator(folder, vdd, common_mode):
    return run_model_deck("model_comparator", folder,
                          {"set vhigh": f"set vhigh = {vdd:g}",
                           ".param input_cm": f".param input_cm = {common_mode:.6g}"})


def run_mismatch(folder, common_mode):
    return run_model_deck("model_mismatch", folder,
                          {".param input_cm": f".param input_cm = {common_mode:.6g}"})


# ----------------------------------------------------------------------------
# Figures from the tables
# ----------------------------------------------------------------------------

def single_crossing(x, values, what):
    """The one place where values pass through zero, interpolated."""
    rising = measure.crossings(x, values, 0.0, rising=True)
    falling = measure.crossings(x, values, 0.0, rising=False)
    found = np.concatenate((rising, falling))
    if found.size != 1:
        raise MeasureError(f"{what} crosses zero {found.size} times in its sweep")
    return float(found[0])


def null_point(table, what):
    """Sweep value and detector-output differential where o2 balances."""
    sweep = column(table, "i-sweep")
    balance = column(table, "v(o2p)") - column(table, "v(o2n)")
    at = single_crossing(sweep, balance, what)
    differential = column(table, "v(rep)") - column(table, "v(det)")
    return at, float(np.interp(at, sweep, differential))


def trim_nulls(folder):
    """Per sign, the Iatb and the detector-output differential of the null
    at code zero and at the unit cell, and under "off" the null with the DAC
    disconnected."""
    nulls = {name: null_point(read_table(folder, f"{name}.txt"), name)
             for name in NULLS}
    result = {sign: (nulls[f"null_s{sign}_zero"], nulls[f"null_s{sign}_unit"])
              for sign in (1, 0)}
    result["off"] = nulls["null_off"]
    return result


def zero_levels(nulls, lsb_mv):
    """Levels of codes +0 and -0 against the chain with the DAC disconnected,
    in mV in the direction that positive codes move the null, and the step
    between them in LSB."""
    (_, zero_plus), (_, unit_plus) = nulls[1]
    (_, zero_minus), _ = nulls[0]
    _, off = nulls["off"]
    direction = 1.0 if unit_plus > zero_plus else -1.0
    plus = direction * 1e3 * (zero_plus - off)
    minus = direction * 1e3 * (zero_minus - off)
    return {"plus_mv": plus, "minus_mv": minus,
            "step_lsb": (plus - minus) / hm._positive(lsb_mv, "LSB")}


def trim_currents(output):
    return receive.read_figures(output, [f"{name}_amps" for name in bit_configurations()])


def trim_weights(nulls, currents):
    """Bit weights in mV at the detector output, per sign.

    The LSB is the shift of the null that the unit cell makes. The other
    weights scale it by their currents, read near their own nulls, so the
    DNL is the DAC's own and leaves out the first stage's compression.
    """
    result = {}
    for sign, side in ((1, 1), (0, -1)):
        (_, zero_v), (_, unit_v) = nulls[sign]
        lsb = 1e3 * (unit_v - zero_v)
        zero = currents[f"s{sign}_zero_amps"]
        amps = np.array([currents[f"s{sign}_b{bit}_amps"] - zero
                         for bit in range(hm.MAGNITUDE_BITS)])
        half = currents[f"s{sign}_half_amps"] - zero
        if not (np.all(side * amps > 0) and side * half > 0):
            raise MeasureError(f"trim currents of sign {sign} do not all flow "
                               "the same way")
        result[sign] = {"lsb_mv": lsb, "amps": np.abs(amps), "half_amps": abs(half)}
    if not result[1]["lsb_mv"] * result[0]["lsb_mv"] < 0:
        raise MeasureError("the unit cell moves the null the same way at both signs")
    for weights in result.values():
        lsb = abs(weights["lsb_mv"])
        weights["lsb_mv"] = lsb
        weights["mv"] = lsb * weights["amps"] / weights["amps"][0]
        weights["half_mv"] = lsb * weights["half_amps"] / weights["amps"][0]
    return result


def at_zero(table, values):
    return float(np.interp(0.0, column(table, "i-sweep"), values))


def square_law(folder):
    """n Ut from the detector's own law, its drain held, and the DC gain of
    the output difference for a gate offset."""
    held = read_table(folder, "held.txt")
    gate = column(held, "v(xdut.gd)")
    drain = -column(held, "i(vhold)")
    b1, b2 = hm.transfer_coefficients(gate - at_zero(held, gate), drain)

    transfer = read_table(folder, "transfer.txt")
    x = column(transfer, "v(xdut.gd)") - column(transfer, "v(xdut.gr)")
    y = column(transfer, "v(rep)") - column(transfer, "v(det)")
    a1, _ = hm.transfer_coefficients(x - at_zero(transfer, x), y)
    return {
        "gm_s": b1,
        "n_ut": hm.slope_factor_voltage(b1, b2),
        "dc_gain": a1,
    }


def chain_noise(folder):
    """Noise at the detector output: .noise at o2 over the baseband gain."""
    shape = read_table(folder, "chain_ac.txt")
    frequency = column(shape, "frequency")
    gain = column(shape, "baseband")[0]
    chain = column(shape, "chain")
    gain_squared = (chain / chain[0]) ** 2

    noise = read_table(folder, "noise.txt")
    noise_frequency = column(noise, "frequency")
    if noise_frequency.shape != frequency.shape or not np.allclose(
            noise_frequency, frequency, rtol=1e-9):
        raise MeasureError("the noise and chain sweeps have different frequencies")
    density = (column(noise, "onoise_spectrum") / gain) ** 2

    f_high = frequency[-1]
    simulated = hm.integrate_density(frequency, density, hm.F_LOW, f_high)
    s_white, f_corner = hm.fit_two_part(frequency, density, gain_squared)
    bandwidth = hm.noise_bandwidth(frequency, gain_squared)
    fitted = hm.two_part_integral(s_white, f_corner, hm.F_LOW, bandwidth)
    return {
        "baseband_gain": float(gain),
        "noise_bandwidth_hz": bandwidth,
        "s_white": s_white,
        "flicker_corner_hz": f_corner,
        "simulated_rms": math.sqrt(simulated),
        "fitted_rms": math.sqrt(fitted),
    }


def transistor_step(folder):
    table = read_table(folder, "step.txt")
    time = column(table, "time")
    difference = column(table, "v(rep)") - column(table, "v(det)")
    gates = column(table, "v(xdut.gd)") - column(table, "v(xdut.gr)")
    quiet = measure.mean_over(time, difference, *QUIET_WINDOW)
    carrier = measure.mean_over(time, difference, *STEP_WINDOW)
    window = (time >= STEP_WINDOW[0]) & (time <= STEP_WINDOW[1])
    gate = column(table, "v(xdut.gd)")[window]
    return {
        "step": carrier - quiet,
        "gate_peak": float(np.ptp(gate) / 2),
        "gate_drift": measure.mean_over(time, gates, *STEP_WINDOW)
        - measure.mean_over(time, gates, *QUIET_WINDOW),
    }


def integration_time(folder):
    """Clock edge to latch outputs 10 % below the supply, the end of the
    integration phase."""
    table = read_table(folder, "decision.txt")
    time = column(table, "time")
    clock = column(table, "v(clk)")
    outputs = (column(table, "v(xcmp.outp)") + column(table, "v(xcmp.outn)")) / 2
    vdd = float(np.max(clock))
    edge = measure.first_crossing(time, clock, vdd / 2, what="clk")
    end = measure.first_crossing(time, outputs, 0.9 * vdd, rising=False,
                                 after=edge, what="latch outputs")
    return end - edge


def comparator_noise(folder, t_integrate):
    """Input-referred rms of one decision: the density integrated over the
    decision bandwidth 1 / (2 T), that of an integrator open for T."""
    table = read_table(folder, "comparator_noise.txt")
    frequency = column(table, "frequency")
    density = column(table, "inoise_spectrum") ** 2
    return math.sqrt(hm.integrate_density(frequency, density, hm.F_LOW,
                                          1 / (2 * t_integrate)))


def offset_spread(folder, output):
    """Offset of each copy at the detector output: its quiet detector
    difference less the baseband input difference that balances o2."""
    quiet = receive.read_figures(output, [f"quiet{index}"
                                          for index in range(MISMATCH_COPIES)])
    offsets = []
    for index in range(MISMATCH_COPIES):
        table = read_table(folder, f"mismatch{index}.txt")
        time = column(table, "time")
        ramp = column(table, "v(diff)")
        rising = time <= RAMP_TIME
        balance = column(table, f"v(o2p{index})") - column(table, f"v(o2n{index})")
        up = single_crossing(time[rising], balance[rising], f"baseband copy {index}")
        down = single_crossing(time[~rising], balance[~rising], f"baseband copy {index}")
        null = np.mean(np.interp([up, down], time, ramp))
        offsets.append(quiet[f"quiet{index}"] - null)
    return np.array(offsets)


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def seed_weights(copies, weights, trials):
    """Per-trial trim weights in mV from the DAC mismatch copies, trial k
    taking copy k modulo their count. Currents turn into mV at the
    detector output by the chain's own LSB over its unit current."""
    if not copies:
        raise MeasureError("no DAC mismatch copies")
    scale = weights[1]["lsb_mv"] / weights[1]["amps"][0]
    pick = np.arange(trials) % len(copies)
    plus = [copy[1] for copy in copies]
    minus = [copy[0] for copy in copies]
    return {
        "positive_mv": scale * np.array([side["bits"] for side in plus])[pick],
        "negative_mv": -scale * np.array([side["bits"] for side in minus])[pick],
        "half_positive_mv": scale * np.array([side["half"] for side in plus])[pick],
        "half_negative_mv": -scale * np.array([side["half"] for side in minus])[pick],
        "zero_plus_mv": scale * np.array([side["zero"] for side in plus])[pick],
        "zero_minus_mv": scale * np.array([side["zero"] for side in minus])[pick],
    }


def evaluate(chain, law, noise, weights, zeros, copies, step, comparator_in_v, offsets):
    """Figures of the model from the block results, in mV, uV and dB."""
    gate = hm.gate_peak(hm.INPUT_DBM, chain["gate_gain"])
    model_step = hm.detector_step(chain["a_det"], gate, law["n_ut"])
    positive = weights[1]
    negative = weights[0]
    lsb = positive["lsb_mv"]
    threshold = hm.THRESHOLD_CODE * lsb
    # the step from -0 to +0 should be none, so it enters the DNL as it is
    dnl = np.concatenate((
        hm.differential_nonlinearity(positive["amps"]),
        hm.differential_nonlinearity(negative["amps"]),
        [zeros["step_lsb"]]))

    comparator = 1e3 * comparator_in_v / noise["baseband_gain"]
    # the larger of fit and simulation, so a poor fit never flatters the ratio
    chain_rms = 1e3 * max(noise["simulated_rms"], noise["fitted_rms"])
    sigma = hm.rss(chain_rms, comparator)

    transistor = 1e3 * step["step"]
    model_mv = 1e3 * model_step
    ber = float(hm.bit_error_rate(model_mv, threshold, sigma))
    try:
        sensitivity = hm.sensitivity_dbm(model_mv, threshold, sigma)
    except hm.ModelError:
        sensitivity = None

    # Calibrations with decision noise, each on the weights of one DAC
    # mismatch copy. The searches with thr 0 and thr 8 see the same noise,
    # so they differ only in the finish.
    offsets_mv = 1e3 * offsets
    offset_sigma = float(np.std(offsets_mv, ddof=1))
    offset_mean = float(np.mean(offsets_mv))
    span = hm.SPAN_LSB * lsb
    drawn = np.random.default_rng(hm.RESIDUAL_SEED).normal(
        offset_mean, offset_sigma, hm.RESIDUAL_TRIALS)
    seeds = seed_weights(copies, weights, hm.RESIDUAL_TRIALS)
    trim = (seeds["positive_mv"], seeds["negative_mv"], seeds["half_positive_mv"],
            seeds["half_negative_mv"], sigma)
    levels = {"zero_plus": seeds["zero_plus_mv"], "zero_minus": seeds["zero_minus_mv"]}
    residual, _ = hm.calibrate(drawn, *trim, np.random.default_rng(hm.RESIDUAL_SEED + 1),
                               threshold_code=0, **levels)
    seen, saturated = hm.calibrate(drawn, *trim,
                                   np.random.default_rng(hm.RESIDUAL_SEED + 1),
                                   threshold_code=hm.THRESHOLD_CODE, **levels)
    # the signal that a calibrated part needs to read 1
    thresholds = -seen
    over = np.abs(residual) > hm.RESIDUAL_LIMIT_MV
    try:
        calibrated_sensitivity = hm.mean_sensitivity_dbm(model_mv, thresholds, sigma)
    except hm.ModelError:
        calibrated_sensitivity = None

    figures = {
        "threshold_noise_ratio": threshold / sigma,
        "gain_error_pct": hm.percent_error(model_mv, transistor),
        "model_step_mv": model_mv,
        "transistor_step_mv": transistor,
        "gate_gain": chain["gate_gain"],
        "gate_mv": 1e3 * gate,
        "transistor_gate_mv": 1e3 * step["gate_peak"],
        "gate_drift_uv": 1e6 * step["gate_drift"],
        "a_det": chain["a_det"],
        "n_ut_mv": 1e3 * law["n_ut"],
        "a_det_dc": law["dc_gain"],
        "gm_det_us": 1e6 * law["gm_s"],
        "lsb_mv": lsb,
        "lsb_negative_mv": negative["lsb_mv"],
        "half_cell_lsb": positive["half_mv"] / lsb,
        "span_mv": span,
        "dnl_lsb": hm.worst_magnitude(dnl),
        "monotonic": int(hm.monotonic(positive["mv"], negative["mv"],
                                      zeros["plus_mv"], zeros["minus_mv"])),
        "threshold_mv": threshold,
        "baseband_gain": noise["baseband_gain"],
        "trip_o2_mv": chain["trip_o2_mv"],
        "noise_rms_uv": 1e6 * noise["simulated_rms"],
        "noise_fit_rms_uv": 1e6 * noise["fitted_rms"],
        "noise_white_nv_rthz": 1e9 * math.sqrt(noise["s_white"]),
        "flicker_corner_hz": noise["flicker_corner_hz"],
        "noise_bandwidth_khz": 1e-3 * noise["noise_bandwidth_hz"],
        "comparator_noise_uv": 1e6 * comparator_in_v,
        "comparator_at_detector_uv": 1e3 * comparator,
        "decision_noise_uv": 1e3 * sigma,
        "wake_word_error": hm.wake_word_error(ber),
        "bit_error_rate": ber,
        "false_margin_db": hm.false_margin_db(threshold, sigma),
        "false_bit_rate": hm.false_bit_rate(threshold, sigma),
        "offset_sigma_mv": offset_sigma,
        "offset_mean_mv": offset_mean,
        "offset_beyond_span_pct": 100 * hm.beyond_span_fraction(offset_sigma, span, offset_mean),
        "residual_silicon_rms_mv": float(np.sqrt(np.mean(residual ** 2))),
        "residual_over_limit_pct": 100 * float(np.mean(over)),
        "zero_step_lsb": abs(zeros["step_lsb"]),
        "zero_step_signed_lsb": zeros["step_lsb"],
        "zero_plus_mv": zeros["plus_mv"],
        "zero_minus_mv": zeros["minus_mv"],
        "dac_copies": len(copies),
        "calibrated_threshold_mean_mv": float(np.mean(thresholds)),
        "calibrated_threshold_sigma_mv": float(np.std(thresholds)),
        "threshold_noise_p1": hm.threshold_percentile(thresholds, sigma, 1.0),
        "false_bit_rate_mean": hm.mean_false_bit_rate(thresholds, sigma),
        "bit_error_rate_mean": hm.mean_bit_error_rate(model_mv, thresholds, sigma),
        "wake_word_error_mean": hm.mean_wake_word_error(model_mv, thresholds, sigma),
        "saturated_pct": 100 * float(np.mean(saturated)),
    }
    if sensitivity is not None:
        figures["sensitivity_dbm"] = sensitivity
    if calibrated_sensitivity is not None:
        figures["sensitivity_mean_dbm"] = calibrated_sensitivity

    power = np.arange(-60.0, -40.0 + 0.25, 0.5)
    curve_step = hm.step_at(power, model_mv)
    curves = {
        "power_dbm": power.tolist(),
        "model_step_mv": curve_step.tolist(),
        "ber": [float(hm.bit_error_rate(value, threshold, sigma)) for value in curve_step],
        "ber_mean": [hm.mean_bit_error_rate(value, thresholds, sigma) for value in curve_step],
    }
    return figures, curves


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(folder):
    vdd = supply_volts()

    # The carrier transient and the DAC mismatch deck each take about as
    # long as the other decks together, so they run beside them, each in a
    # folder of its own because every run writes its .spiceinit.
    step_folder = os.path.join(folder, "step")
    dac_folder = os.path.join(folder, "dac")
    for path in (step_folder, dac_folder):
        os.makedirs(path, exist_ok=True)
    pool = ThreadPoolExecutor(max_workers=2)
    step_run = pool.submit(run_step, step_folder)
    dac_run = pool.submit(dac.simulate, dac_folder)
    try:
        figures, curves = run_blocks(folder, vdd, step_run, dac_run)
    finally:
        pool.shutdown(wait=True)
    return figures, curves


def run_blocks(folder, vdd, step_run, dac_run):
    output = run_trim(folder, vdd)
    bias = receive.read_figures(output, ["ibias_ua"])
    nulls = trim_nulls(folder)

    output = run_chain(folder, vdd, nulls)
    currents = trim_currents(output)
    chain = receive.read_figures(output, ["gate_gain", "a_det", "o2_cm", "det_q",
                                          "trip_o2_mv"])
    weights = trim_weights(nulls, currents)
    zeros = zero_levels(nulls, weights[1]["lsb_mv"])
    law = square_law(folder)
    noise = chain_noise(folder)

    run_comparator(folder, vdd, chain["o2_cm"])
    t_integrate = integration_time(folder)
    comparator_in_v = comparator_noise(folder, t_integrate)

    output = run_mismatch(folder, chain["det_q"])
    offsets = offset_spread(folder, output)

    step_run.result()
    step = transistor_step(os.path.join(folder, "step"))
    copies, _ = dac_run.result()

    figures, curves = evaluate(chain, law, noise, weights, zeros, copies, step,
                               comparator_in_v, offsets)
    figures["integration_time_ns"] = 1e9 * t_integrate
    figures["ibias_ua"] = bias["ibias_ua"]
    return figures, curves


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder")
    args = parser.parse_args(argv)
    folder = os.path.abspath(args.dir)
    try:
        figures, curves = run(folder)
    except (MeasureError, hm.ModelError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    measure.print_figures("model", figures)
    if "sensitivity_dbm" not in figures:
        print("model: no input power reaches a bit error rate of "
              f"{hm.TARGET_BER:g}, so sensitivity_dbm is not printed")
    print("model: noise figures are estimates from .noise, which ngspice "
          "cannot run on the clocked comparator")
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "temp_c": float(os.environ.get("SIGNOFF_TEMP", "nan")),
        "figures": figures,
        "curves": curves,
    }
    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
