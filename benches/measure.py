#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py  Figures of the whole-receiver benches from waveforms
# ----------------------------------------------------------------------------
"""Reads the waveform table a HOWL bench writes and prints its figures.

Each bench deck writes its vectors with ngspice ``wrdata`` (one shared time
column, names in the first row) into its run folder, and this script prints
``name = value`` lines for the sign-off tool. Any missing vector, empty table
or absent event raises MeasureError, so a run that cannot be measured fails.
"""

import argparse
import math
import os
import sys

import numpy as np

# ----------------------------------------------------------------------------
# Timing of the logic interface
# ----------------------------------------------------------------------------

# data is held from 0.2 us after a rising clk edge; read it 1 us after
DATA_READ_DELAY = 1e-6

# the bit that ends at a rising edge is judged from the envelope 2 us earlier
BIT_PERIOD = 4e-6

# detector step window, whole microseconds at the end of a bit
STEP_WINDOW = 1e-6


class MeasureError(Exception):
    """A figure could not be measured from the table."""


# ----------------------------------------------------------------------------
# Table and signal helpers
# ----------------------------------------------------------------------------

def load_table(path):
    """Return {name: array} from a wrdata file with a header row."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform table at {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"unreadable table {path}: {error}") from error
    if not header or data.size == 0:
        raise MeasureError(f"empty table {path}")
    if data.shape[1] != len(header):
        raise MeasureError(
            f"{path}: {len(header)} names but {data.shape[1]} columns")
    table = {}
    for index, name in enumerate(header):
        key = name.lower()
        if key not in table:
            table[key] = data[:, index]
    return table


def vector(table, name):
    key = name.lower()
    if key not in table:
        raise MeasureError(f"vector {name} missing from the table")
    return table[key]


def crossings(time, values, level, rising=True):
    """Interpolated times at which values cross level in one direction."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = values[index]
    v1 = values[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, values, level, rising=True, after=None, what="signal"):
    found = crossings(time, values, level, rising)
    if after is not None:
        found = found[found > after]
    if found.size == 0:
        edge = "rise" if rising else "fall"
        raise MeasureError(f"{what} does not {edge} through {level:g}")
    return float(found[0])


def sample(time, values, at):
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError("sample time outside the run")
    return np.interp(at, time, values)


def mean_over(time, values, start, stop):
    """Time average of values from start to stop (trapezoidal)."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("averaging window outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    level = np.interp(grid, time, values)
    return float(np.trapezoid(level, grid) / (stop - start))


def supply_level(table):
    vdd = vector(table, "v(vdd)")
    return float(np.median(vdd))


def calibration_end(table):
    """Times of the en rise and of the cal_done rise, at half supply."""
    time = vector(table, "time")
    half = supply_level(table) / 2
    t_en = first_crossing(time, vector(table, "v(en)"), half, what="en")
    t_cal = first_crossing(time, vector(table, "v(cal_done)"), half,
                           after=t_en, what="cal_done")
    return t_en, t_cal


def code_lines(table, at):
    """Sign, magnitude and half cell of the trim lines at time at."""
    time = vector(table, "time")
    half = supply_level(table) / 2

    def high(name):
        return int(sample(time, vector(table, f"v(xrx.{name})"), at)[0] > half)

    magnitude = 0
    for weight, name in zip((64, 32, 16, 8, 4, 2, 1), ("m6", "m5", "m4", "m3", "m2", "m1", "m0")):
        magnitude += weight * high(name)
    return high("sgn"), magnitude, high("half")


def trim_code(table, at):
    """Signed correction in LSB from the trim lines at time at."""
    sign, magnitude, half = code_lines(table, at)
    correction = magnitude + 0.5 * half
    return correction if sign else -correction


def saturation_flag(table, at):
    """cal_sat at time at as 0 or 1; a level between the rails fails."""
    time = vector(table, "time")
    vdd = supply_level(table)
    level = sample(time, vector(table, "v(cal_sat)"), at)[0]
    if 0.2 * vdd < level < 0.8 * vdd:
        raise MeasureError(f"cal_sat at {level:.3g} V is neither high nor low")
    return int(level > vdd / 2)


def calibration_figures(table):
    """End, time and code of a calibration, read one period after cal_done."""
    t_en, t_cal = calibration_end(table)
    at = t_cal + BIT_PERIOD
    sign, magnitude, half = code_lines(table, at)
    return {
        "cal_time_us": (t_cal - t_en) * 1e6,
        "cal_end_s": t_cal,
        "cal_code_lsb": trim_code(table, at),
        "cal_sat": saturation_flag(table, at),
        "sign": sign,
        "magnitude": magnitude,
        "half": half,
    }


def rising_edges(table, after):
    time = vector(table, "time")
    edges = crossings(time, vector(table, "v(clk)"), supply_level(table) / 2)
    return edges[edges > after]


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def bit_step(table, edges, sent):
    """Mean detector differential over the last whole microsecond of each
    bit 1 that follows a 0, less the microsecond before its bit began.

    The table is resampled and the carrier's ripple aliases into it, so one
    sample can be off by a millivolt; a whole microsecond averages it out.
    """
    time = vector(table, "time")
    diff = vector(table, "v(atb_p)") - vector(table, "v(atb_n)")
    steps = []
    for index, edge in enumerate(edges):
        if not sent[index] or (index > 0 and sent[index - 1]):
            continue
        start = edge - BIT_PERIOD
        on = mean_over(time, diff, edge - STEP_WINDOW, edge)
        off = mean_over(time, diff, start - STEP_WINDOW, start)
        steps.append(on - off)
    if not steps:
        raise MeasureError("no bit 1 after a 0 to take the step from")
    return float(np.mean(steps))


def receive_figures(table, expected_bits=3):
    """Bits received against the envelope that was sent."""
    time = vector(table, "time")
    half = supply_level(table) / 2
    t_en, t_cal = calibration_end(table)
    envelope = vector(table, "v(env)")
    t_first = first_crossing(time, envelope, 0.5, after=t_cal, what="envelope")
    edges = rising_edges(table, t_first)
    if edges.size < expected_bits:
        raise MeasureError("fewer clock edges than bits after the carrier starts")
    edges = edges[:expected_bits]
    sent = sample(time, envelope, edges - BIT_PERIOD / 2) > 0.5
    got = sample(time, vector(table, "v(data)"), edges + DATA_READ_DELAY) > half
    return {
        "bits_ok": int(np.sum(sent == got)),
        "bits_sent": "".join("1" if bit else "0" for bit in sent),
        "bits_received": "".join("1" if bit else "0" for bit in got),
        "cal_time_us": (t_cal - t_en) * 1e6,
        "cal_code_lsb": trim_code(table, t_cal + BIT_PERIOD),
        "cal_sat": saturation_flag(table, t_cal + BIT_PERIOD),
        "step_mv": bit_step(table, edges, sent) * 1e3,
    }


def listen_figures(table, periods=10):
    """Mean supply current over whole clock periods after calibration."""
    t_en, t_cal = calibration_end(table)
    edges = rising_edges(table, t_cal + BIT_PERIOD)
    if edges.size < periods + 1:
        raise MeasureError("fewer than the needed clock periods after cal_done")
    time = vector(table, "time")
    current = -vector(table, "i(vdd)")
    idd = mean_over(time, current, edges[0], edges[periods])
    return {
        "idd_ua": idd * 1e6,
        "cal_time_us": (t_cal - t_en) * 1e6,
        "cal_sat": saturation_flag(table, t_cal + BIT_PERIOD),
    }


def trim_flip(time, diff, data_level, edges, falling):
    """Differential at which data changes state between two decisions, and
    the step between them."""
    read = data_level(edges + DATA_READ_DELAY)
    want_before = 1 if falling else 0
    for index in range(1, len(edges)):
        if read[index - 1] == want_before and read[index] != want_before:
            at = sample(time, diff, edges[index - 1: index + 1])
            return float(np.mean(at)), float(abs(at[1] - at[0]))
    edge = "1 to 0" if falling else "0 to 1"
    raise MeasureError(f"data never flips {edge} during the trip-point search")


def trim_figures(table):
    """Residual offset after trim from the trip-point search.

    The injection walks fast and then one slow step a decision toward the
    trip point and across it, so the first 0 to 1 and 1 to 0 changes of
    data between decisions of the slow part each bracket the trip point
    within a slow step. Their mean, less the quiet differential before the
    search, is the residual. The calibration time is judged at the worst
    phase of en against the clock, one period more than this bench's phase
    gives.
    """
    time = vector(table, "time")
    half = supply_level(table) / 2
    t_en, t_cal = calibration_end(table)
    diff = vector(table, "v(atb_p)") - vector(table, "v(atb_n)")
    walk = vector(table, "v(walk)")
    data = vector(table, "v(data)")

    def data_level(at):
        return (sample(time, data, at) > half).astype(int)

    moving = np.nonzero(np.abs(walk) > 1e-9)[0]
    if moving.size == 0:
        raise MeasureError("the trip-point search never moves")
    t_start = time[moving[0]]
    if t_start < t_cal + BIT_PERIOD:
        raise MeasureError("the search starts before calibration has settled")
    quiet = mean_over(time, diff, t_start - BIT_PERIOD, t_start)

    # the slow part starts where the speed falls halfway to its last value
    speed = vector(table, "v(fast)")
    slow = speed[-1]
    falls = crossings(time, speed, (speed[moving[0]] + slow) / 2, rising=False)
    t_slow = falls[0] if speed[moving[0]] > slow and falls.size else t_start

    edges = crossings(time, vector(table, "v(clk)"), half)
    edges = edges[(edges > t_slow) & (edges + DATA_READ_DELAY < time[-1])]
    flip_up, step_up = trim_flip(time, diff, data_level, edges, falling=False)
    flip_down, step_down = trim_flip(time, diff, data_level, edges, falling=True)
    trip = (flip_up + flip_down) / 2
    return {
        "residual_mv": abs(trip - quiet) * 1e3,
        "trip_mv": (trip - quiet) * 1e3,
        "flip_spread_mv": (flip_up - flip_down) * 1e3,
        "flip_step_mv": max(step_up, step_down) * 1e3,
        "quiet_mv": quiet * 1e3,
        "cal_time_us": (t_cal - t_en + BIT_PERIOD) * 1e6,
        "cal_time_bench_us": (t_cal - t_en) * 1e6,
        "cal_code_lsb": trim_code(table, t_cal + BIT_PERIOD),
        "cal_sat": saturation_flag(table, t_cal + BIT_PERIOD),
    }


def offset_figures(table):
    """Untrimmed offset from the DC sweep at code zero.

    The sweep injects a differential current at the detector outputs; the
    offset is the detector-output differential at which the stage 2 outputs
    balance, less the quiet differential at zero injection.
    """
    sweep = vector(table, "v(ramp)")
    diff = vector(table, "v(atb_p)") - vector(table, "v(atb_n)")
    out = vector(table, "v(xrx.o2p)") - vector(table, "v(xrx.o2n)")
    if not np.all(np.diff(sweep) > 0):
        raise MeasureError("the offset sweep is not monotonic")
    zero = crossings(sweep, out, 0.0, rising=True)
    if zero.size != 1:
        raise MeasureError(f"stage 2 output balances {zero.size} times in the sweep")
    null = float(np.interp(zero[0], sweep, diff))
    quiet = float(np.interp(0.0, sweep, diff))
    return {"offset_before_mv": (null - quiet) * 1e3}


def strong_figures(table):
    """Bits received after a strong bit 1, which is followed by a 0."""
    figures = receive_figures(table, expected_bits=2)
    if figures["bits_sent"] != "10":
        raise MeasureError(f"strong bench sent {figures['bits_sent']}, not 10")
    return {key: figures[key] for key in
            ("bits_ok", "bits_sent", "bits_received", "cal_time_us")}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

BENCHES = {
    "receive": ("receive.txt", receive_figures),
    "listen": ("listen.txt", listen_figures),
    "trim": ("trim.txt", trim_figures),
    "offset": ("offset.txt", offset_figures),
    "strong": ("strong.txt", strong_figures),
}


def format_value(value):
    if isinstance(value, str):
        return value
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if not math.isfinite(value):
        raise MeasureError("a figure is not a finite number")
    return f"{value:.6g}"


def print_figures(bench, figures):
    """Print figures as the sign-off reads them, text ones as notes."""
    for key, value in figures.items():
        text = format_value(value)
        if isinstance(value, str):
            print(f"{bench}: {key} {text}")
        else:
            print(f"{key} = {text}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", nargs="+", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder holding the tables")
    args = parser.parse_args(argv)
    try:
        for bench in args.bench:
            name, figures = BENCHES[bench]
            print_figures(bench, figures(load_table(os.path.join(args.dir, name))))
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
