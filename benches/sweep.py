#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sweep.py  Receive bench stepped down in input power
# ----------------------------------------------------------------------------

import argparse
import csv
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError  # noqa: E402
from receive import read_figures  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

FIGURES = ["bits_ok", "step_mv", "gate_mv", "reference_step_mv",
           "step_error_pct", "gate_drift_uv"]

COLUMNS = ["input_dbm", "status", "minutes"] + FIGURES


# ----------------------------------------------------------------------------
# One power
# ----------------------------------------------------------------------------

def run_point(dbm, config, corner, out):
    """Runs the receive bench at one power and returns its row."""
    folder = os.path.join(out, f"dbm_{dbm:+.0f}")
    shutil.rmtree(folder, ignore_errors=True)
    environment = dict(os.environ, HOWL_INPUT_DBM=f"{dbm:g}")
    command = ["signoff", "sim", config, "receive", "--corner", corner,
               "--samples", "0", "--out", folder]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    minutes = (time.monotonic() - start) / 60
    with open(folder + ".log", "w") as handle:
        handle.write(result.stdout + result.stderr)

    row = {"input_dbm": dbm, "minutes": f"{minutes:.1f}"}
    log = os.path.join(folder, "spec", "receive", corner, "command.log")
    # signoff sim exits 1 when a row is missed, as at a power below the
    # sensitivity, so the run counts as failed only without its figures.
    try:
        with open(log) as handle:
            figures = read_figures(handle.read(), FIGURES)
    except (OSError, MeasureError) as error:
        row["status"] = (f"run failed: exit {result.returncode}, {error}")
        return row

    row.update({name: f"{value:g}" for name, value in figures.items()})
    row["status"] = "received" if figures["bits_ok"] >= 3 else "missed"
    return row


def lowest_received(rows, start):
    """Lowest power down to which every point from start was received."""
    lowest = None
    for row in sorted(rows, key=lambda item: -item["input_dbm"]):
        if row["input_dbm"] > start:
            continue
        if row["status"] != "received":
            break
        lowest = row["input_dbm"]
    return lowest


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/howl.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--start", type=float, default=-50)
    parser.add_argument("--step", type=float, default=2)
    parser.add_argument("--floor", type=float, default=-60)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/sweep")
    args = parser.parse_args()
    if args.step <= 0 or args.jobs < 1 or args.floor > args.start:
        parser.error("step and jobs must be positive, floor at or below start")

    out = os.path.join(ROOT, args.out)
    os.makedirs(out, exist_ok=True)

    # Each batch runs side by side; the sweep stops after the first batch
    # with a missed or failed point, whose rows are all kept.
    powers = []
    power = args.start
    while power >= args.floor - 1e-9:
        powers.append(power)
        power -= args.step

    rows = []
    for first in range(0, len(powers), args.jobs):
        batch = powers[first:first + args.jobs]
        print("running", " ".join(f"{dbm:g}" for dbm in batch), "dBm",
              flush=True)
        with ThreadPoolExecutor(max_workers=len(batch)) as pool:
            done = list(pool.map(
                lambda dbm: run_point(dbm, args.config, args.corner, out),
                batch))
        rows.extend(done)
        for row in done:
            print(f"  {row['input_dbm']:g} dBm: {row['status']}", flush=True)
        if any(row["status"] != "received" for row in done):
            break

    table = os.path.join(out, "receive_sweep.csv")
    with open(table, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: row.get(key, "") for key in COLUMNS})
    print(f"table: {os.path.relpath(table, ROOT)}")

    lowest = lowest_received(rows, args.start)
    failed = [row for row in rows if row["status"].startswith("run failed")]
    print(f"corner = {args.corner}")
    if lowest is None:
        print(f"lowest_received_dbm: none, {args.start:g} dBm was not received")
    else:
        print(f"lowest_received_dbm = {lowest:g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
