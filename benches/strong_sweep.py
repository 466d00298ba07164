#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# strong_sweep.py  Strong-input bench stepped up in input power
# ----------------------------------------------------------------------------

import argparse
import csv
import glob
import math
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError  # noqa: E402
from receive import read_figures  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# 1.8 V devices of the detector, gate to source, bulk or drain
RATED_V = 1.8

RUN_FIGURES = ["bits_ok", "gate_under_uv", "gate_after_uv", "gate_max_v", "gate_min_v",
               "drain_gate_max_v", "residue_mv", "threshold_mv"]

COLUMNS = ["input_dbm", "status", "bits_ok", "bits_received", "minutes"] \
    + RUN_FIGURES[1:] + ["device_max_v"]


# ----------------------------------------------------------------------------
# Figures of one power
# ----------------------------------------------------------------------------

def device_voltage(figures):
    """Largest voltage across the detector transistor's gate."""
    return max(figures["gate_max_v"], -figures["gate_min_v"],
               figures["drain_gate_max_v"])


def read_point(folder):
    """Row of one finished run folder of the strong bench."""
    command = os.path.join(folder, "command.log.cmd")
    log = os.path.join(folder, "command.log")
    for path in (command, log):
        if not os.path.isfile(path):
            raise MeasureError(f"no {os.path.basename(path)} in {folder}")
    with open(log) as handle:
        text = handle.read()
    row = read_figures(text, RUN_FIGURES)
    found = re.findall(r"^strong: bits_received (\d+)\s*$", text, flags=re.MULTILINE)
    if not found:
        raise MeasureError(f"bits_received missing from {log}")
    row["bits_received"] = found[-1]
    row["device_max_v"] = device_voltage(row)
    row["minutes"] = (os.path.getmtime(log) - os.path.getmtime(command)) / 60
    return row


def collect(runs, corner, powers):
    """One row a power, with the reason where a run left no figures."""
    rows = []
    for dbm in powers:
        row = {"input_dbm": dbm}
        matches = [path for path in glob.glob(os.path.join(
            runs, "spec", "strong", f"{corner}_input_dbm_*"))
            if float(path.rsplit("_", 1)[1]) == dbm]
        try:
            if len(matches) != 1:
                raise MeasureError(f"{len(matches)} run folders for {dbm:g} dBm")
            row.update(read_point(matches[0]))
            row["status"] = "received" if row["bits_ok"] >= 2 else "missed"
        except (OSError, ValueError, MeasureError) as error:
            row["status"] = f"run failed: {error}"
        rows.append(row)
    return rows


# ----------------------------------------------------------------------------
# Input limits
# ----------------------------------------------------------------------------

def highest_received(rows):
    """Highest power up to which every point, from the lowest, was received."""
    highest = None
    for row in sorted(rows, key=lambda item: item["input_dbm"]):
        if row["status"] != "received":
            break
        highest = row["input_dbm"]
    return highest


def rating_crossing(rows, rated=RATED_V):
    """Power at which the device voltage first passes rated, interpolated
    in dB between the two points about it (None if no point passes it)."""
    points = sorted((row["input_dbm"], row["device_max_v"]) for row in rows
                    if "device_max_v" in row)
    for (p1, v1), (p2, v2) in zip(points, points[1:]):
        if v1 <= rated < v2:
            level = 20 * math.log10(rated / v1)
            return p1 + (p2 - p1) * level / (20 * math.log10(v2 / v1))
    if points and points[0][1] > rated:
        raise MeasureError("the lowest power already passes the rated voltage")
    return None


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def power_steps(lowest, highest, step):
    """Powers from lowest up in steps of step, highest always included."""
    if not step > 0 or lowest > highest:
        raise MeasureError(f"no powers from {lowest:g} to {highest:g} dBm in {step:g} dB steps")
    powers = []
    power = lowest
    while power < highest - 1e-9:
        powers.append(round(power, 6))
        power += step
    powers.append(highest)
    return powers


def format_cell(value):
    if isinstance(value, float):
        return f"{value:.4g}"
    return str(value)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/howl.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--from", dest="lowest", type=float, default=-30.0,
                        help="lowest power in dBm")
    parser.add_argument("--to", dest="highest", type=float, default=0.0,
                        help="highest power in dBm")
    parser.add_argument("--step", type=float, default=10.0, help="step in dB")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/strong")
    args = parser.parse_args(argv)
    try:
        powers = power_steps(args.lowest, args.highest, args.step)
    except MeasureError as error:
        print(f"strong_sweep.py: {error}", file=sys.stderr)
        return 2

    out = os.path.join(ROOT, args.out)
    runs = os.path.join(out, "runs")
    os.makedirs(out, exist_ok=True)
    command = ["signoff", "sim", args.config, "strong", "--corner", args.corner,
               "--samples", "0", "--at", "input_dbm=" + ",".join(f"{p:g}" for p in powers),
               "-j", str(args.jobs), "--out", runs]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(out, "sim.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)

    # signoff sim exits 1 when a row is missed, so a point counts as failed
    # only without its figures
    rows = collect(runs, args.corner, powers)
    table = os.path.join(out, "strong_sweep.csv")
    with open(table, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: format_cell(row.get(key, "")) for key in COLUMNS})

    print(" | ".join(COLUMNS))
    for row in rows:
        print(" | ".join(format_cell(row.get(key, "")) for key in COLUMNS))
    highest = highest_received(rows)
    print(f"highest power received: {'none' if highest is None else f'{highest:g} dBm'}")
    try:
        crossing = rating_crossing(rows)
        print("detector device voltage passes "
              f"{RATED_V:g} V at: {'beyond the sweep' if crossing is None else f'{crossing:.1f} dBm'}")
    except MeasureError as error:
        print(f"strong_sweep.py: {error}", file=sys.stderr)
        return 1
    print(f"sweep took {(time.monotonic() - start) / 60:.1f} min, table {table}")
    return 0 if all(not row["status"].startswith("run failed") for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
