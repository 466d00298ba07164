#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  Block simulations and the receive-chain model
# ----------------------------------------------------------------------------
"""Block simulations at one corner and the HOWL model evaluated on them.

Every parameter of the model comes from the decks benches/model_*.sp, which
this run simulates on $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so none is
carried over from another corner or typed in.
"""

import argparse
import json
import math
import os
import sys
import tomllib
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

# as the decks set them: the copies of benches/model_mismatch.sp, the
# carrier of benches/model_step.sp from time zero with the step averaged
# over whole microseconds, and the code step of benches/model_settle.sp
MISMATCH_COPIES     = 120
# stage 2 balance that a copy's loop must reach, some 25 uV at the input
LOOP_BALANCE_LIMIT  = 1e-3
STEP_WINDOW         = (3.0e-6, 4.0e-6)
SETTLE_CHANGE       = 3.0e-6
SETTLE_DECISION     = 2.0e-6
SETTLE_START_LSB    = 62
SETTLE_TRIAL_CODE   = 64
# settling runs of benches/model_settle.sp, with the clock driven and held
SETTLE_TABLES       = {"equalised": "settle.txt", "open": "settle_open.txt"}
# the search state's runs of benches/model_chain.sp
SEARCH_NOISE_TABLE  = "noise_search.txt"
SEARCH_CHAIN_TABLE  = "chain_ac_search.txt"
# benches/model_offset.sp: en rises at OFFSET_EN_S, and the settled
# differential is the mean over the last OFFSET_FINAL_S of the run
OFFSET_TABLES       = ("offset_settle.txt", "offset_start.txt")
OFFSET_EN_S         = 2.0e-6
OFFSET_FINAL_S      = 10e-6
LIMITS              = "signoff/howl.limits.toml"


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


def at_own_temperature():
    """True when the run is at its corner's own temperature, where the rows
    without a temperature of their own are judged."""
    corner = os.environ.get("SIGNOFF_CORNER")
    text = os.environ.get("SIGNOFF_TEMP")
    if not corner or text is None:
        raise MeasureError("SIGNOFF_CORNER and SIGNOFF_TEMP must be set")
    try:
        temperature = float(text)
    except ValueError as error:
        raise MeasureError(f"SIGNOFF_TEMP is not a number: {text}") from error
    with open(os.path.join(ROOT, LIMITS), "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    for entry in corners:
        if entry.get("name") == corner:
            return abs(float(entry["temp"]) - temperature) < 1e-6
    raise MeasureError(f"corner {corner} is not in {LIMITS}")


def carrier_run_wanted():
    """The carrier transient feeds gain_error_pct alone, which is judged at
    the corner's own temperature. signoff names the run that it makes for a
    row's temperature CORNER_temp_T, and such a run at the corner's own
    temperature repeats the corner's run, so the transient is left to the
    corner's run. A folder named otherwise runs it."""
    if not at_own_temperature():
        return False
    corner = os.environ["SIGNOFF_CORNER"]
    name = os.path.basename(os.path.normpath(os.environ.get("SIGNOFF_DIR", "")))
    return not name.startswith(f"{corner}_temp_")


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

# Magnitudes whose trim currents the chain deck reads: the binary cells
# alone, then one more segment at each multiple of 16
CELL_CODES = (1, 2, 4, 8, 16, 32, 48, 64, 80, 96, 112)


def bit_configurations():
    """Every trim setting whose current the chain deck reads."""
    names = []
    for sign in (1, 0):
        names.append(f"s{sign}_zero")
        names.extend(f"s{sign}_c{code}" for code in CELL_CODES)
        names.append(f"s{sign}_half")
    return names


def cell_currents(levels):
    """Cell currents in the model's order from the currents of CELL_CODES
    less that of code zero: each binary cell from its own code, each
    segment as the step from the multiple of 16 below."""
    levels = dict(zip(CELL_CODES, levels))
    binary = [levels[1 << bit] for bit in range(hm.BINARY_BITS)]
    segments = [levels[hm.SEGMENT_UNITS * k] - levels.get(hm.SEGMENT_UNITS * (k - 1), 0.0)
                for k in range(1, hm.SEGMENTS + 1)]
    return np.array(binary + segments)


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


def run_mismatch(folder):
    return run_model_deck("model_mismatch", folder, {})


def run_units(folder, hold):
    text = dac.assemble("benches/model_units.sp", folder,
                        {".param hold_v": f".param hold_v = {hold:.6g}"})
    return receive.run_deck("model_units", text, folder)


def settle_window(nulls):
    """Iatb of the settling deck's offset, SETTLE_START_LSB from code zero,
    and the window of the trial code's transfer. Under the trial code the
    start level lies as far beyond the offset as the trial's step, so the
    window runs from four LSB short of the offset to four beyond that, in
    steps of one LSB. Every point of the sweep falls back to gmin stepping,
    and the transfer is smooth on that scale: on the ss_cold run of the CI
    at 2180808, reading every fifth point of its sweep in fifths of an LSB
    moved the settling ratios by 4e-5."""
    (zero, _), (unit, _) = nulls[1]
    step = unit - zero
    offset = zero + SETTLE_START_LSB * step
    ends = (offset - 4 * step, offset + (SETTLE_TRIAL_CODE + 4) * step)
    return offset, min(ends), max(ends), abs(step)


def run_offset(folder, vdd):
    return run_model_deck("model_offset", folder, {"set vhigh": f"set vhigh = {vdd:g}"})


def run_settle(folder, vdd, nulls):
    offset, low, high, step = settle_window(nulls)
    return run_model_deck("model_settle", folder, {
        "set vhigh": f"set vhigh = {vdd:g}",
        "set offset_iatb": f"set offset_iatb = {offset:.9g}",
        "set window_low": f"set window_low = {low:.9g}",
        "set window_high": f"set window_high = {high:.9g}",
        "set window_step": f"set window_step = {step:.9g}",
    })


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
    """Cell weights in mV at the detector output, per sign, in the
    model's cell order.

    The LSB is the shift of the null that cell XB0 makes. The other
    weights scale it by their currents, read near their own nulls, so the
    DNL is the DAC's own and leaves out the first stage's compression.
    """
    result = {}
    for sign, side in ((1, 1), (0, -1)):
        (_, zero_v), (_, unit_v) = nulls[sign]
        lsb = 1e3 * (unit_v - zero_v)
        zero = currents[f"s{sign}_zero_amps"]
        amps = cell_currents([currents[f"s{sign}_c{code}_amps"] - zero
                              for code in CELL_CODES])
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


def output_density(folder, noise_table="noise.txt", chain_table="chain_ac.txt"):
    """Noise density at the detector output, .noise at o2 over the
    baseband gain, with its frequencies, the gain and the chain's shape."""
    shape = read_table(folder, chain_table)
    frequency = column(shape, "frequency")
    gain = column(shape, "baseband")[0]
    chain = column(shape, "chain")

    noise = read_table(folder, noise_table)
    noise_frequency = column(noise, "frequency")
    if noise_frequency.shape != frequency.shape or not np.allclose(
            noise_frequency, frequency, rtol=1e-9):
        raise MeasureError(f"the sweeps of {noise_table} and {chain_table} have "
                           "different frequencies")
    density = (column(noise, "onoise_spectrum") / gain) ** 2
    return {
        "frequency": frequency,
        "density": density,
        "baseband_gain": float(gain),
        "gain_squared": (chain / chain[0]) ** 2,
        "simulated_rms": math.sqrt(hm.integrate_density(frequency, density, hm.F_LOW,
                                                        frequency[-1])),
    }


def chain_noise(folder):
    """Listening noise at the detector output, simulated and fitted."""
    noise = output_density(folder)
    frequency = noise["frequency"]
    gain_squared = noise.pop("gain_squared")
    s_white, f_corner = hm.fit_two_part(frequency, noise["density"], gain_squared)
    bandwidth = hm.noise_bandwidth(frequency, gain_squared)
    fitted = hm.two_part_integral(s_white, f_corner, hm.F_LOW, bandwidth)
    return {
        **noise,
        "noise_bandwidth_hz": bandwidth,
        "s_white": s_white,
        "flicker_corner_hz": f_corner,
        "fitted_rms": math.sqrt(fitted),
    }


def search_noise(folder):
    """Noise at the detector output in the search state, with the search
    capacitor between det and rep, and its correlation one period apart."""
    noise = output_density(folder, SEARCH_NOISE_TABLE, SEARCH_CHAIN_TABLE)
    noise.pop("gain_squared")
    shared = hm.autocorrelation(noise["frequency"], noise["density"], [0.0, hm.PERIOD_S])
    noise["correlation"] = float(shared[1] / shared[0])
    return noise


def offset_arrival(folder):
    """The detector differential that an offset current stepped at en adds,
    against the time after en, and its settled value."""
    settle, start = (read_table(folder, name) for name in OFFSET_TABLES)
    time = column(settle, "time")
    start_time = column(start, "time")
    if abs(start_time[-1] - time[-1]) > 1e-9 or start_time[0] > time[0]:
        raise MeasureError(f"{OFFSET_TABLES[0]} and {OFFSET_TABLES[1]} span different times")
    # each run keeps its own time steps
    start_difference = np.interp(time, start_time,
                                 column(start, "v(det)") - column(start, "v(rep)"))
    difference = column(settle, "v(det)") - column(settle, "v(rep)") - start_difference
    final = float(np.mean(difference[time >= time[-1] - OFFSET_FINAL_S]))
    after = time >= OFFSET_EN_S
    return time[after] - OFFSET_EN_S, difference[after], final


def transistor_step(folder):
    """Detector step under the carrier against the quiet operating point at
    time zero, and the gate figures of the same run."""
    table = read_table(folder, "step.txt")
    time = column(table, "time")
    difference = column(table, "v(rep)") - column(table, "v(det)")
    gates = column(table, "v(xdut.gd)") - column(table, "v(xdut.gr)")
    if time[0] != 0.0:
        raise MeasureError("the carrier run does not start at time zero")
    carrier = measure.mean_over(time, difference, *STEP_WINDOW)
    window = (time >= STEP_WINDOW[0]) & (time <= STEP_WINDOW[1])
    gate = column(table, "v(xdut.gd)")[window]
    return {
        "step": carrier - difference[0],
        "gate_peak": float(np.ptp(gate) / 2),
        "gate_drift": measure.mean_over(time, gates, *STEP_WINDOW) - gates[0],
    }


def compression(folder, nulls):
    """LSB at code +64 over that at code zero, both from chain nulls: the
    input pair's compression with the detector outputs 64 LSB apart."""
    _, at_64 = null_point(read_table(folder, "null_s1_64.txt"), "null of code +64")
    _, at_65 = null_point(read_table(folder, "null_s1_65.txt"), "null of code +65")
    (_, zero), (_, unit) = nulls[1]
    return hm._positive((at_65 - at_64) / (unit - zero), "compression")


def settle_ratio(folder, nulls, table=SETTLE_TABLES["equalised"]):
    """Settling error of the MSB trial 2 us after its code change, over the
    code step, both at the detector output: the level that the chain
    shows at the decision less the settled one, over the level of the code
    before the change less the settled one. A level of o2 is referred
    there through the trial code's own DC transfer."""
    offset, _, _, _ = settle_window(nulls)
    run = read_table(folder, table)
    time = column(run, "time")
    o2 = column(run, "v(o2p)") - column(run, "v(o2n)")
    start_o2, decision_o2 = measure.sample(
        time, o2, [SETTLE_CHANGE, SETTLE_CHANGE + SETTLE_DECISION])

    transfer = read_table(folder, "settle_transfer.txt")
    sweep = column(transfer, "i-sweep")
    level = column(transfer, "v(rep)") - column(transfer, "v(det)")
    balance = column(transfer, "v(o2p)") - column(transfer, "v(o2n)")
    held = float(np.interp(offset, sweep, level))
    settled_o2 = float(np.interp(offset, sweep, balance))
    trial_null = float(np.interp(single_crossing(sweep, balance, "trial transfer"),
                                 sweep, level))
    _, zero_null = nulls[0][0]
    span = trial_null - zero_null

    # o2 still at or beyond the start level's: the trial has not left it
    (zero, _), (unit, _) = nulls[1]
    start = offset + SETTLE_TRIAL_CODE * (unit - zero)
    start_o2_level = float(np.interp(start, sweep, balance))
    if (decision_o2 - start_o2_level) * (start_o2_level - settled_o2) >= 0:
        ratio = 1.0
    else:
        seen = float(np.interp(single_crossing(sweep, balance - decision_o2,
                                               "level at the decision"),
                               sweep, level))
        ratio = (seen - held) / span
    # An equalised trial may overshoot a little, which a negative ratio
    # keeps; one that overshoots by the whole step is not a settling error.
    if not -1.0 < ratio <= 1.0:
        raise MeasureError(f"settling ratio {ratio:.4g} lies outside -1 to 1")
    return {
        "ratio": ratio,
        "start_o2_mv": 1e3 * start_o2,
        "decision_o2_mv": 1e3 * decision_o2,
        "settled_o2_mv": 1e3 * settled_o2,
        "settled_level_mv": 1e3 * (held - trial_null),
        "step_mv": 1e3 * span,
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


def offset_spread(folder):
    """Offsets of the detector and baseband copies at the detector output,
    from the one operating point of the mismatch deck: the whole chain, the
    detector alone and the baseband alone, with the worst stage 2 balance
    that the copies' loops left."""
    table = read_table(folder, "mismatch.txt")
    detector, null, balance = [], [], []
    for index in range(MISMATCH_COPIES):
        detector.append(column(table, f"rep{index}")[0] - column(table, f"det{index}")[0])
        null.append(column(table, f"inp{index}")[0] - column(table, f"inn{index}")[0])
        balance.append(column(table, f"o2p{index}")[0] - column(table, f"o2n{index}")[0])
    offsets = hm.offset_split(detector, null)
    offsets["balance"] = float(np.max(np.abs(balance)))
    if offsets["balance"] > LOOP_BALANCE_LIMIT:
        raise MeasureError(f"a copy's loop left {1e3 * offsets['balance']:.3g} mV on its "
                           "stage 2, so its null was not found")
    return offsets


def unit_spread(folder):
    bits, halves = dac.split_currents(folder, "dac_units.txt")
    return hm.unit_spread(bits, halves)


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def spans(weights):
    """Largest offset that each sign can null, every cell and the half cell
    on, in mV at the detector output."""
    return {sign: float(np.sum(side["mv"]) + side["half_mv"])
            for sign, side in weights.items()}


def systematic_shares(amps):
    """Each cell's current against its share of the whole, less one."""
    units = hm.cell_units()
    amps = np.asarray(amps, dtype=float)
    return amps / (units * amps.sum() / units.sum()) - 1


def offset_figures(offsets, span):
    chain = 1e3 * offsets["chain"]
    sigma = float(np.std(chain, ddof=1))
    mean = float(np.mean(chain))
    beyond = (chain > span[1]) | (chain < -span[0])
    return {
        "offset_sigma_mv": sigma,
        "offset_mean_mv": mean,
        "offset_detector_sigma_mv": float(np.std(1e3 * offsets["detector"], ddof=1)),
        "offset_baseband_sigma_mv": float(np.std(1e3 * offsets["baseband"], ddof=1)),
        "offset_copies": int(chain.size),
        "offset_loop_balance_uv": 1e6 * offsets["balance"],
        "span_positive_mv": span[1],
        "span_negative_mv": span[0],
        "span_mv": min(span.values()),
        "span_to_sigma": hm.span_over_sigma(span[1], span[0], sigma),
        "offset_beyond_span_pct": 100 * hm.beyond_span_fraction(sigma, span[1], mean, span[0]),
        "offset_copies_beyond_span": int(np.sum(beyond)),
    }


def part_figures(model_mv, thresholds, sigma):
    """Sensitivity of the median and of the first-percentile calibration,
    and the share that misses a bit error rate of 1e-3 at -50 dBm."""
    parts = hm.part_sensitivity_dbm(model_mv, thresholds, sigma)
    figures = {
        "sensitivity_median_dbm": hm.part_percentile(parts, 0.5),
        "sensitivity_p1_dbm": hm.part_percentile(parts, hm.SENSITIVITY_SHARE),
        "never_reach_pct": 100 * hm.missing_share(model_mv, thresholds, sigma),
        "never_reach_any_power_pct": 100 * float(np.mean(np.isinf(parts))),
    }
    return {name: value for name, value in figures.items() if math.isfinite(value)}


def evaluate(chain, law, noise, search_state, weights, zeros, spread, step,
             comparator_in_v, offsets, settle, pair_compression, arrival):
    """Figures of the model from the block results, in mV, uV and dB."""
    gate = hm.gate_peak(hm.INPUT_DBM, chain["gate_gain"])
    model_step = hm.detector_step(chain["a_det"], gate, law["n_ut"])
    positive = weights[1]
    negative = weights[0]
    lsb = positive["lsb_mv"]
    threshold = hm.THRESHOLD_CODE * lsb
    # the step from -0 to +0 should be none, so it enters the DNL as it is
    dnl = np.concatenate((
        hm.differential_nonlinearity(positive["amps"], hm.FULL_SCALE_CODE),
        hm.differential_nonlinearity(negative["amps"], hm.FULL_SCALE_CODE),
        [zeros["step_lsb"]]))

    comparator = 1e3 * comparator_in_v / noise["baseband_gain"]
    # the larger of fit and simulation, so a poor fit never flatters the ratio
    chain_rms = 1e3 * max(noise["simulated_rms"], noise["fitted_rms"])
    sigma = hm.rss(chain_rms, comparator)

    model_mv = 1e3 * model_step
    ber = float(hm.bit_error_rate(model_mv, threshold, sigma))
    try:
        sensitivity = hm.sensitivity_dbm(model_mv, threshold, sigma)
    except hm.ModelError:
        sensitivity = None

    # Offsets and the span
    offset = offset_figures(offsets, spans(weights))

    # Decision covariances in mV^2, the search state's spectrum with the
    # search capacitor and the listening one, each with and without votes
    spectra = {"search": search_state, "listen": noise}
    covariances = {
        (state, votes): hm.decision_covariance(spectra[state]["frequency"],
                                               1e6 * spectra[state]["density"],
                                               comparator, votes)
        for state in spectra for votes in (1, hm.VOTES)}

    # Calibrations with decision noise and settling, each part on trim
    # weights drawn from the unit spread. Every search sees the same offsets,
    # weights and noise seed, so the searches with thr 0 and thr 6 differ
    # only in the finish. The chain equalises its stage 1 outputs in every
    # period, and the search without the equaliser is printed beside.
    drawn = np.random.default_rng(hm.RESIDUAL_SEED).normal(
        offset["offset_mean_mv"], offset["offset_sigma_mv"], hm.RESIDUAL_TRIALS)
    trim = hm.draw_trim(positive["mv"], negative["mv"], positive["half_mv"],
                        negative["half_mv"], spread,
                        np.random.default_rng(hm.RESIDUAL_SEED + 2), hm.RESIDUAL_TRIALS)
    levels = {"zero_plus": zeros["plus_mv"], "zero_minus": zeros["minus_mv"]}
    equalised = settle["equalised"]
    opened = settle["open"]

    # The search pole delays the detector offset at the decisions, taken at
    # the earliest phase of en; without it the offset arrives within the
    # wait.
    lags = {votes: hm.offset_lag(arrival, hm.SIGN_AFTER_EN_S + hm.decision_times(votes))
            for votes in (1, hm.VOTES)}

    def search(threshold_code=0, state="search", votes=hm.VOTES, ratio=equalised["ratio"]):
        return hm.calibrate(drawn, trim["weights_positive"], trim["weights_negative"],
                            trim["half_positive"], trim["half_negative"],
                            covariances[(state, votes)],
                            np.random.default_rng(hm.RESIDUAL_SEED + 1),
                            threshold_code=threshold_code, settle_ratio=ratio,
                            votes=votes, lag=lags[votes] if state == "search" else None,
                            **levels)

    def over_limit(left):
        return 100 * float(np.mean(np.abs(left) > hm.RESIDUAL_LIMIT_MV))

    residual, _ = search()
    seen, saturated = search(hm.THRESHOLD_CODE)

    # Noiseless searches across the whole span on the nominal weights, in
    # steps of a sixteenth of an LSB, with the offset lag and without it
    span = spans(weights)
    sweep = np.arange(-span[0], span[1], positive["lsb_mv"] / 16)

    def noiseless(lag):
        left = hm.calibration_residual(sweep, positive["mv"], negative["mv"],
                                       positive["half_mv"], negative["half_mv"], 0.0,
                                       np.random.default_rng(hm.RESIDUAL_SEED), lag=lag,
                                       **levels)
        return float(np.max(np.abs(left))) / lsb

    settled_worst = noiseless(None)
    lagged_worst = noiseless(lags[hm.VOTES])
    unequalised, _ = search(ratio=opened["ratio"])
    plain, _ = search(state="listen", votes=1)
    capacitor_only, _ = search(votes=1)
    votes_only, _ = search(state="listen")
    # the signal that a calibrated part needs to read 1
    thresholds = -seen
    try:
        calibrated_sensitivity = hm.mean_sensitivity_dbm(model_mv, thresholds, sigma)
    except hm.ModelError:
        calibrated_sensitivity = None

    # Residual at the worst carry, a multiple of 16 with the segments
    carry = max(hm.carry_dnl_3sigma(spread["unit"], systematic_shares(side["amps"]))
                for side in weights.values())
    lsb_largest = max(positive["lsb_mv"], negative["lsb_mv"])
    settle_mv = abs(equalised["ratio"]) * lsb_largest

    figures = {
        "threshold_noise_ratio": threshold / sigma,
        "model_step_mv": model_mv,
        "gate_gain": chain["gate_gain"],
        "gate_mv": 1e3 * gate,
        "a_det": chain["a_det"],
        "n_ut_mv": 1e3 * law["n_ut"],
        "a_det_dc": law["dc_gain"],
        "gm_det_us": 1e6 * law["gm_s"],
        "lsb_mv": lsb,
        "lsb_negative_mv": negative["lsb_mv"],
        "half_cell_lsb": positive["half_mv"] / lsb,
        **offset,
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
        "unit_sigma_pct": 100 * spread["unit"],
        "gain_sigma_pct": 100 * spread["gain"],
        "half_sigma_pct": 100 * spread["half"],
        "dac_unit_copies": spread["copies"],
        "dnl_carry_3sigma_lsb": carry,
        "input_pair_compression": pair_compression,
        "settle_ratio": equalised["ratio"],
        "settle_error_lsb": equalised["ratio"] * equalised["step_mv"] / lsb,
        "settle_start_o2_mv": equalised["start_o2_mv"],
        "settle_decision_o2_mv": equalised["decision_o2_mv"],
        "settle_settled_o2_mv": equalised["settled_o2_mv"],
        "settle_ratio_unequalised": opened["ratio"],
        "settle_error_unequalised_lsb": opened["ratio"] * opened["step_mv"] / lsb,
        "settle_allowance_mv": settle_mv,
        "residual_worst_carry_mv": hm.residual_bound(lsb_largest, carry,
                                                     pair_compression, settle_mv),
        "residual_silicon_rms_mv": float(np.sqrt(np.mean(residual ** 2))),
        "residual_over_limit_pct": over_limit(residual),
        "residual_plain_over_limit_pct": over_limit(plain),
        "residual_cap_over_limit_pct": over_limit(capacitor_only),
        "residual_votes_over_limit_pct": over_limit(votes_only),
        "residual_unequalised_rms_mv": float(np.sqrt(np.mean(unequalised ** 2))),
        "residual_unequalised_over_limit_pct": over_limit(unequalised),
        "offset_lag_trial_pct": 100 * lags[hm.VOTES][1],
        "offset_lag_correction_pct": 100 * lags[hm.VOTES][1 + hm.TRIAL_BITS],
        "span_residual_settled_lsb": settled_worst,
        "span_residual_lagged_lsb": lagged_worst,
        "search_noise_uv": 1e6 * search_state["simulated_rms"],
        "search_correlation": search_state["correlation"],
        "search_decision_noise_uv": 1e3 * math.sqrt(covariances[("search", hm.VOTES)][0, 0]),
        "search_baseband_gain": search_state["baseband_gain"],
        "zero_step_lsb": abs(zeros["step_lsb"]),
        "zero_step_signed_lsb": zeros["step_lsb"],
        "zero_plus_mv": zeros["plus_mv"],
        "zero_minus_mv": zeros["minus_mv"],
        "calibrated_threshold_mean_mv": float(np.mean(thresholds)),
        "calibrated_threshold_sigma_mv": float(np.std(thresholds)),
        "threshold_noise_p1": hm.threshold_percentile(thresholds, sigma, 1.0),
        "false_bit_rate_mean": hm.mean_false_bit_rate(thresholds, sigma),
        "bit_error_rate_mean": hm.mean_bit_error_rate(model_mv, thresholds, sigma),
        "wake_word_error_mean": hm.mean_wake_word_error(model_mv, thresholds, sigma),
        "saturated_pct": 100 * float(np.mean(saturated)),
        **part_figures(model_mv, thresholds, sigma),
    }
    if step is not None:
        transistor = 1e3 * step["step"]
        figures.update({
            "gain_error_pct": hm.percent_error(model_mv, transistor),
            "transistor_step_mv": transistor,
            "transistor_gate_mv": 1e3 * step["gate_peak"],
            "gate_drift_uv": 1e6 * step["gate_drift"],
        })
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
    transistor_step_wanted = carrier_run_wanted()

    # The carrier transient and the mismatch copies need nothing from the
    # other decks, so they run beside them, each in a folder of its own
    # because every run writes its .spiceinit. One worker keeps the bench
    # at two ngspice processes.
    step_folder = os.path.join(folder, "step")
    mismatch_folder = os.path.join(folder, "mismatch")
    for path in (step_folder, mismatch_folder):
        os.makedirs(path, exist_ok=True)
    pool = ThreadPoolExecutor(max_workers=1)
    step_run = pool.submit(run_step, step_folder) if transistor_step_wanted else None
    mismatch_run = pool.submit(run_mismatch, mismatch_folder)
    try:
        figures, curves = run_blocks(folder, vdd, step_run, mismatch_run)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return figures, curves


def run_blocks(folder, vdd, step_run, mismatch_run):
    output = run_trim(folder, vdd)
    bias = receive.read_figures(output, ["ibias_ua"])
    nulls = trim_nulls(folder)

    output = run_chain(folder, vdd, nulls)
    currents = trim_currents(output)
    chain = receive.read_figures(output, ["gate_gain", "a_det", "o2_cm", "o1_cm",
                                          "det_q", "trip_o2_mv"])
    weights = trim_weights(nulls, currents)
    zeros = zero_levels(nulls, weights[1]["lsb_mv"])
    law = square_law(folder)
    noise = chain_noise(folder)
    search_state = search_noise(folder)
    pair_compression = compression(folder, nulls)

    run_units(folder, chain["o1_cm"])
    spread = unit_spread(folder)

    run_settle(folder, vdd, nulls)
    settle = {mode: settle_ratio(folder, nulls, table)
              for mode, table in SETTLE_TABLES.items()}

    run_offset(folder, vdd)
    arrival = offset_arrival(folder)

    run_comparator(folder, vdd, chain["o2_cm"])
    t_integrate = integration_time(folder)
    comparator_in_v = comparator_noise(folder, t_integrate)

    mismatch_run.result()
    offsets = offset_spread(os.path.join(folder, "mismatch"))
    step = None
    if step_run is not None:
        step_run.result()
        step = transistor_step(os.path.join(folder, "step"))

    figures, curves = evaluate(chain, law, noise, search_state, weights, zeros, spread,
                               step, comparator_in_v, offsets, settle, pair_compression,
                               arrival)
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
    if "sensitivity_p1_dbm" not in figures:
        print("model: more than 1 % of calibrations never reach a bit error rate "
              f"of {hm.TARGET_BER:g}, so sensitivity_p1_dbm is not printed")
    if "gain_error_pct" not in figures:
        print("model: the carrier transient runs in the corner's own run only, "
              "so gain_error_pct is not printed here")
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
