#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# blocker.py  Receive bench with a CW blocker 2 MHz away
# ----------------------------------------------------------------------------
"""Steps a CW blocker 2 MHz above a -50 dBm wanted signal until 1, 0, 1 is
lost, in each case of the blocker target, and writes one table.

A blocker that starts after cal_done meets the same receiver whatever
rf_open says, because the mode pin acts only during the search, so one case
stands for both modes. A blocker present from enable reaches the search
through the isolation of the rf_in shunt, taken from the isolation bench at
the same corner, or whole with rf_open high.
"""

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

# name, when the blocker starts, whether the search sees it through the shunt
CASES = [
    ("after_cal_done", "cal_done", True),
    ("from_enable_shunt", "enable", True),
    ("from_enable_open", "enable", False),
]

FIGURES = ["bits_ok", "cal_code_lsb", "step_mv", "blocker_drive_v"]

COLUMNS = ["case", "blocker_dbm", "status", "minutes", "bits_received"] + FIGURES


# A carrier run with two tones takes longer than the receive bench's 45
# minutes when three run beside each other, so the target runs the bench
# from a configuration of its own that doubles every time-out.
PATIENCE = 2

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def patient_config(config, out):
    """A configuration in out that includes config with PATIENCE."""
    path = os.path.join(out, "blocker.toml")
    with open(path, "w") as handle:
        handle.write("# written by benches/blocker.py\n")
        handle.write(f'include = "{config}"\n')
        handle.write(f"patience = {PATIENCE}\n")
    return path


def signoff_sim(config, bench, corner, folder, environment):
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", config, bench, "--corner", corner,
               "--samples", "0", "--out", folder]
    result = subprocess.run(command, cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    with open(folder + ".log", "w") as handle:
        handle.write(result.stdout + result.stderr)
    return result


def isolation_db(config, corner, out):
    """Isolation of the rf_in shunt at the corner, from the isolation bench."""
    folder = os.path.join(out, "isolation")
    signoff_sim(config, "isolation", corner, folder, dict(os.environ))
    log = os.path.join(folder, "spec", "isolation", corner, "run.log")
    try:
        with open(log) as handle:
            return read_figures(handle.read(), ["isolation_db"])["isolation_db"]
    except OSError:
        raise MeasureError(f"no isolation figure in {log}") from None


def bits_received(log):
    with open(log) as handle:
        for line in handle:
            if line.startswith("receive: bits_received"):
                return line.split()[-1]
    return ""


def run_level(case, dbm, search_db, config, corner, out):
    """Receive bench at one blocker power; returns its row."""
    name, start, _ = case
    folder = os.path.join(out, f"{name}_{dbm:+.0f}")
    environment = dict(os.environ, HOWL_INPUT_DBM="-50", HOWL_BLOCKER_DBM=f"{dbm:g}",
                       HOWL_BLOCKER_FROM=start, HOWL_BLOCKER_SEARCH_DB=f"{search_db:g}")
    began = time.monotonic()
    result = signoff_sim(config, "receive", corner, folder, environment)
    row = {"case": name, "blocker_dbm": dbm,
           "minutes": f"{(time.monotonic() - began) / 60:.1f}"}
    log = os.path.join(folder, "spec", "receive", corner, "command.log")
    # signoff sim exits 1 when a row is missed, so a run counts as failed
    # only without its figures
    try:
        with open(log) as handle:
            figures = read_figures(handle.read(), FIGURES)
    except (OSError, MeasureError) as error:
        row["status"] = f"run failed: exit {result.returncode}, {error}"
        return row
    row.update({key: f"{value:g}" for key, value in figures.items()})
    row["bits_received"] = bits_received(log)
    row["status"] = "received" if figures["bits_ok"] >= 3 else "missed"
    return row


def step_case(case, start, step, levels, search_db, config, corner, out):
    """Up from start until a level is missed, or down until one is kept."""
    rows = []
    dbm = start
    for _ in range(levels):
        row = run_level(case, dbm, search_db, config, corner, out)
        rows.append(row)
        print(f"  {case[0]} {dbm:g} dBm: {row['status']}", flush=True)
        if row["status"].startswith("run failed"):
            break
        kept = [item for item in rows if item["status"] == "received"]
        lost = [item for item in rows if item["status"] == "missed"]
        if kept and lost:
            break
        dbm = dbm + step if row["status"] == "received" else dbm - step
    return rows


def highest_kept(rows):
    """Highest blocker power received, with every lower run received too."""
    ordered = sorted(rows, key=lambda item: item["blocker_dbm"])
    highest = None
    for row in ordered:
        if row["status"] != "received":
            break
        highest = row["blocker_dbm"]
    return highest


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/howl.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--start", type=float, nargs=3, default=[-62, -62, -50],
                        metavar=("AFTER", "SHUNT", "OPEN"),
                        help="first blocker power of each case, in dBm")
    parser.add_argument("--step", type=float, default=3)
    parser.add_argument("--levels", type=int, default=6)
    parser.add_argument("--out", default="build/blocker")
    args = parser.parse_args()
    if args.step <= 0 or args.levels < 1:
        parser.error("step and levels must be positive")

    out = os.path.join(ROOT, args.out)
    os.makedirs(out, exist_ok=True)
    config = patient_config(args.config, out)
    try:
        isolation = isolation_db(config, args.corner, out)
    except MeasureError as error:
        print(f"blocker.py: {error}", file=sys.stderr)
        return 1
    print(f"isolation_db = {isolation:g}", flush=True)

    def run(index):
        case = CASES[index]
        search_db = isolation if case[2] else 0.0
        return step_case(case, args.start[index], args.step, args.levels, search_db,
                         config, args.corner, out)

    with ThreadPoolExecutor(max_workers=len(CASES)) as pool:
        results = list(pool.map(run, range(len(CASES))))

    table = os.path.join(out, "blocker.csv")
    with open(table, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for rows in results:
            for row in rows:
                writer.writerow({key: row.get(key, "") for key in COLUMNS})
    print(f"table: {os.path.relpath(table, ROOT)}")

    failed = False
    for case, rows in zip(CASES, results):
        failed |= any(row["status"].startswith("run failed") for row in rows)
        highest = highest_kept(rows)
        text = "none" if highest is None else f"{highest:g}"
        print(f"{case[0]}: highest_kept_dbm = {text}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
