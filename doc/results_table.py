#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# results_table.py  README results table from a sign-off's values
# ----------------------------------------------------------------------------
"""Writes the README's results table from a finished sign-off.

It reads spec/values.csv and spec/table.md of one run of
`signoff run signoff/howl.toml` and replaces the lines between the two
markers in README.md. A row sampled over mismatch shows its worst sample at
each corner. The table is generated: edit this script, not the README.
"""

import argparse
import csv
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss_cold", "ff_hot"]
BEGIN = "<!-- results table: written by doc/results_table.py -->"
END = "<!-- end of results table -->"

# rows of the specification first, then the project's main rows
ROWS = [
    ("listen_current", "Supply current while listening, 1.8 V"),
    ("listen_current_stretch", "Supply current while listening, stretch"),
    ("receive_typical", "Bits 1, 0, 1 at -50 dBm, typical corner"),
    ("receive_corners", "Bits 1, 0, 1 at -50 dBm, every corner"),
    ("residual_offset", "Residual offset after calibration, 10 seeds"),
    ("residual_settling_window", "Residual offset, chain offset 0.63 LSB above the bit 3 trial"),
    ("offset_before_trim", "Offset before trim, 10 seeds"),
    ("calibration_time", "Calibration time after enable, worst clock phase"),
    ("threshold_to_noise", "Threshold over rms noise at 70 C"),
    ("model_gain_error", "Conversion gain, model against transistors"),
    ("baseband_hysteresis", "Baseband hysteresis, 10 seeds"),
    ("bias_startup", "Bias start-up to 90 %"),
    ("recovery_settling", "Settling error at a search decision after a rail"),
    ("recovery_wrong_decisions", "Wrong decisions after a rail"),
    ("strong_input_bits", "Bits 1, 0 with the 1 at -10 dBm"),
    ("span_to_offset_sigma", "Trim span over chain offset sigma"),
    ("model_threshold_first_percentile", "First percentile of threshold over noise at 70 C"),
    ("model_residual_over_limit", "Calibrations over 0.25 mV with decision noise"),
    ("rf_isolation", "Carrier at the gates, rf_in shunt off against on"),
    ("live_calibration_bits", "Bits after a calibration under a sender, -50 and -30 dBm"),
    ("band_flatness", "Gate amplitude across 906 to 924 MHz against 916 MHz"),
    ("band_return_loss", "Return loss at 906 and 924 MHz"),
    ("receive_gate_drift", "Detector-gate drift under the carrier"),
    ("receive_step_agreement", "In-circuit step against the detector alone"),
    ("receive_quiet_agreement", "Quiet output, carrier run against calibration run"),
    ("bias_ok_after_en", "bias_ok after en"),
    ("trim_zero_step", "Step between trim codes +0 and -0"),
]


class TableError(Exception):
    """A sign-off table that cannot be read."""


def read_values(path):
    """Values by row and corner, the worst of a row's samples kept later."""
    if not os.path.isfile(path):
        raise TableError(f"no file {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value", "unit", "netlist"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise TableError(f"{path} lacks the columns {sorted(needed)}")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError as error:
                raise TableError(f"{path}: {record['value']!r} is not a number") from error
            corner = record["where"].split()[0]
            values.setdefault(record["row"], {}).setdefault(corner, []).append(
                (value, record["unit"], record["netlist"]))
    return values


def read_limits(path):
    """Limit text by row description, from spec/table.md."""
    if not os.path.isfile(path):
        raise TableError(f"no file {path}")
    limits = {}
    with open(path) as handle:
        for line in handle:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) >= 2 and cells[0] not in ("Row", "---"):
                limits[cells[0]] = cells[1]
    return limits


def worst(entries, limit):
    """The sample furthest towards the limit's side: largest for at most,
    smallest for at least, largest magnitude otherwise."""
    numbers = [entry[0] for entry in entries]
    if limit.startswith("at least"):
        return min(numbers)
    if limit.startswith("at most"):
        return max(numbers)
    return max(numbers, key=abs)


def format_value(value):
    if value == 0 or 1e-3 <= abs(value) < 1e5:
        return f"{value:.4g}"
    return f"{value:.3g}"


def source(netlists, row):
    if row.startswith(("threshold_to_noise", "model_", "span_", "trim_zero")):
        return "model"
    if "extracted" in netlists and "schematic" not in netlists:
        return "extracted"
    return "schematic blocks, extracted core"


def build(values, limits_by_row):
    lines = ["| Row | Limit | tt | ss_cold | ff_hot | Unit | Source |",
             "|---|---|---|---|---|---|---|"]
    for row, title in ROWS:
        if row not in values:
            raise TableError(f"row {row} has no value")
        limit = limits_by_row.get(row, "printed")
        cells = []
        unit = ""
        netlists = set()
        for corner in CORNERS:
            entries = values[row].get(corner)
            if not entries:
                ran = list(values[row])
                cells.append(f"{ran[0]} only" if len(ran) == 1 else "not run")
                continue
            unit = entries[0][1]
            netlists.update(entry[2] for entry in entries)
            cells.append(format_value(worst(entries, limit)))
        lines.append(f"| {title} | {limit} | {' | '.join(cells)} | {unit} | "
                     f"{source(netlists, row)} |")
    return lines


def replace_block(text, lines):
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        raise TableError("README.md has no results table markers")
    return pattern.sub(lambda _: "\n".join([BEGIN, *lines, END]), text)


def limits_by_row(table_path):
    """Limit text of each row, matched through the row's description."""
    limits = read_limits(table_path)
    abouts = {}
    config = os.path.join(ROOT, "signoff")
    for name in os.listdir(config):
        if not name.endswith(".toml"):
            continue
        text = open(os.path.join(config, name)).read()
        for block in text.split("[[spec]]")[1:]:
            found_name = re.search(r'^name\s*=\s*"([^"]+)"', block, re.M)
            found_about = re.search(r'^about\s*=\s*"([^"]+)"', block, re.M)
            if found_name and found_about:
                abouts[found_name.group(1)] = found_about.group(1)
    return {row: limits[about] for row, about in abouts.items() if about in limits}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff", help="folder of a finished sign-off, e.g. build/signoff/howl")
    parser.add_argument("--readme", default=os.path.join(ROOT, "README.md"))
    args = parser.parse_args(argv)
    try:
        values_path = os.path.join(args.signoff, "spec", "values.csv")
        table_path = os.path.join(args.signoff, "spec", "table.md")
        values = read_values(values_path)
        lines = build(values, limits_by_row(table_path))
        with open(args.readme) as handle:
            text = replace_block(handle.read(), lines)
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    with open(args.readme, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
