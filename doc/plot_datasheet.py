#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_datasheet.py  Datasheet curves from sign-off and sweep runs
# ----------------------------------------------------------------------------

import argparse
import csv
import glob
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GENERATOR = "doc/plot_datasheet.py"

CODE_BITS = ["v(xrx.m6)", "v(xrx.m5)", "v(xrx.m4)", "v(xrx.m3)",
             "v(xrx.m2)", "v(xrx.m1)", "v(xrx.m0)"]


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_values(path):
    """Rows of a sign-off values.csv as (row, where, value)."""
    if not os.path.isfile(path):
        raise PlotError(f"no {path}")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or "row" not in rows[0]:
        raise PlotError(f"{path} holds no sign-off rows")
    return [(row["row"], row["where"], float(row["value"])) for row in rows]


def read_sweep(path):
    """Powers, in-circuit steps and reference steps of received or missed points."""
    if not os.path.isfile(path):
        raise PlotError(f"no {path}")
    points = []
    with open(path) as handle:
        for row in csv.DictReader(handle):
            if row["status"] not in ("received", "missed"):
                continue
            points.append((float(row["input_dbm"]), float(row["step_mv"]),
                           float(row["reference_step_mv"]),
                           row["status"] == "received"))
    if not points:
        raise PlotError(f"{path} holds no finished point")
    return sorted(points)


def read_models(folder):
    """model.json of every model run under a sign-off spec folder."""
    models = []
    for path in sorted(glob.glob(os.path.join(folder, "model", "*", "model.json"))):
        with open(path) as handle:
            record = json.load(handle)
        try:
            model = {
                "corner": record["corner"],
                "temp": float(record["temp_c"]),
                "threshold_mv": float(record["figures"]["threshold_mv"]),
                "power_dbm": record["curves"]["power_dbm"],
                "model_step_mv": record["curves"]["model_step_mv"],
                "ber": record["curves"]["ber"],
            }
        except (KeyError, TypeError, ValueError) as error:
            raise PlotError(f"{path} lacks {error}") from None
        # a corner already at 70 C runs the same model twice
        if not any(other["corner"] == model["corner"]
                   and abs(other["temp"] - model["temp"]) < 0.5 for other in models):
            models.append(model)
    if not models:
        raise PlotError(f"no model.json under {folder}/model")
    return models


def pick_model(models, corner, temp=None):
    """The model run at a corner, at its own temperature unless temp is given."""
    found = [model for model in models if model["corner"] == corner
             and (temp is None or abs(float(model["temp"]) - temp) < 0.5)]
    if not found:
        raise PlotError(f"no model run at {corner}"
                        + ("" if temp is None else f" and {temp:g} C"))
    return min(found, key=lambda model: float(model["temp"]))


def read_wrdata(path):
    """ngspice wrdata with vector names and a single scale."""
    if not os.path.isfile(path):
        raise PlotError(f"no {path}")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise PlotError(f"{path} does not match its header")
    return {name: data[:, index] for index, name in enumerate(names)}


def largest_offset_sample(values, corner="tt"):
    """The mismatch sample at a corner with the largest offset before trim."""
    samples = [(abs(value), where) for row, where, value in values
               if row == "offset_before_trim" and where.startswith(corner + " sample")]
    if not samples:
        raise PlotError(f"no offset_before_trim sample at {corner}")
    return max(samples)[1]


def signed_code(waves, vdd):
    """Applied correction in LSB from the sign, magnitude and half-cell nets."""
    level = vdd / 2
    magnitude = sum((waves[name] > level) * 2 ** (6 - index)
                    for index, name in enumerate(CODE_BITS))
    magnitude = magnitude + 0.5 * (waves["v(xrx.half)"] > level)
    return np.where(waves["v(xrx.sgn)"] > level, magnitude, -magnitude)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def footer(figure, source):
    figure.text(0.01, 0.005, f"{GENERATOR}, {source}", fontsize=6,
                color="0.4", ha="left", va="bottom")


def save(figure, path):
    figure.savefig(path, dpi=110, metadata={"Software": GENERATOR})
    plt.close(figure)
    print(f"wrote {os.path.relpath(path, ROOT)}")


def plot_step(sweep, model, path):
    figure, axes = plt.subplots(figsize=(5.2, 3.4))
    power = np.array(model["power_dbm"])
    axes.semilogy(power, model["model_step_mv"], color="C0",
                  label=f"model, {model['corner']} {float(model['temp']):g} C")
    dbm = [point[0] for point in sweep]
    axes.semilogy(dbm, [point[1] for point in sweep], "o", color="C1",
                  label="whole receiver, tt")
    axes.semilogy(dbm, [point[2] for point in sweep], "x", color="C2",
                  label="detector alone, same gate amplitude")
    for point in sweep:
        if not point[3]:
            axes.annotate("missed", (point[0], point[1]), fontsize=7,
                          xytext=(4, -10), textcoords="offset points")
    axes.axhline(float(model["threshold_mv"]), color="0.5", linestyle="--",
                 label="threshold, 8 LSB (model)")
    axes.set_xlabel("Available input power (dBm)")
    axes.set_ylabel("Detector output step (mV)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, "receive sweep and model runs, detector and baseband extracted")
    save(figure, path)


def plot_calibration(waves, where, path):
    time_us = 1e6 * waves["time"]
    vdd = float(np.max(waves["v(vdd)"]))
    code = signed_code(waves, vdd)
    difference_mv = 1e3 * (waves["v(atb_p)"] - waves["v(atb_n)"])
    done = time_us[np.argmax(waves["v(cal_done)"] > vdd / 2)]
    window = time_us <= done + 20

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(5.2, 4.2))
    upper.step(time_us[window], code[window], where="post", color="C0")
    upper.set_ylabel("Trim correction (LSB)")
    upper.axvline(done, color="0.5", linestyle="--")
    upper.annotate("cal_done", (done, 0), fontsize=7, xytext=(3, 3),
                   textcoords="offset points")
    upper.grid(True, alpha=0.3)
    lower.plot(time_us[window], difference_mv[window], color="C1")
    lower.set_ylabel("atb_p - atb_n (mV)")
    lower.set_xlabel("Time after the start of the run (us)")
    lower.axvline(done, color="0.5", linestyle="--")
    lower.grid(True, alpha=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, f"trim bench, {where}, thr = 0")
    save(figure, path)


def plot_error_rate(models, path):
    figure, axes = plt.subplots(figsize=(5.2, 3.4))
    for index, model in enumerate(sorted(models, key=lambda item: (item["corner"], float(item["temp"])))):
        ber = np.clip(np.array(model["ber"], dtype=float), 1e-15, 1)
        axes.semilogy(model["power_dbm"], ber, color=f"C{index}",
                      label=f"{model['corner']}, {float(model['temp']):g} C")
    axes.axhline(1e-3, color="0.5", linestyle="--")
    axes.set_ylim(1e-12, 1)
    axes.set_xlabel("Available input power (dBm)")
    axes.set_ylabel("Bit error rate (model, estimate)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, "model runs, noise from .noise")
    save(figure, path)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--signoff", default="build/signoff/howl")
    parser.add_argument("--sweep", default="build/sweep/receive_sweep.csv")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()

    spec = os.path.join(ROOT, args.signoff, "spec")
    try:
        values = read_values(os.path.join(spec, "values.csv"))
        models = read_models(spec)
        sweep = read_sweep(os.path.join(ROOT, args.sweep))
        where = largest_offset_sample(values)
        folder = os.path.join(spec, "trim", where.replace(" ", "_"))
        waves = read_wrdata(os.path.join(folder, "trim.txt"))
    except (OSError, ValueError, KeyError, PlotError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    out = os.path.join(ROOT, args.out)
    os.makedirs(out, exist_ok=True)
    plot_step(sweep, pick_model(models, "tt"), os.path.join(out, "datasheet_step.png"))
    plot_calibration(waves, where, os.path.join(out, "datasheet_calibration.png"))
    plot_error_rate(models, os.path.join(out, "datasheet_error_rate.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
