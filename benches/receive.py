#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# receive.py  Receive bench with its detector reference run
# ----------------------------------------------------------------------------
"""Runs the whole receiver with the carrier, then the detector alone.

The whole-receiver deck (benches/receive.sp) calibrates with the input quiet
and receives 1, 0, 1. The detector deck (benches/detector.sp) then runs at
the gate amplitude that the receiver's detector saw, so the in-circuit step
is compared with the detector's own square law at the same corner and on the
same netlists. Both decks run on $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
"""

import argparse
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ----------------------------------------------------------------------------
# Simulator set-up
# ----------------------------------------------------------------------------

SPICEINIT = [
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

SOURCE_OHMS = 50.0


def emf_peak(dbm, source_ohms=SOURCE_OHMS):
    """Peak EMF whose available power into a matched load is dbm."""
    watts = 1e-3 * 10 ** (dbm / 10)
    return math.sqrt(8 * source_ohms * watts)


def read_figures(text, names):
    """Last 'name = number' line for each name in an ngspice log."""
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$",
                           text, flags=re.MULTILINE)
        if not found:
            raise MeasureError(f"{name} missing from the simulator output")
        value = float(found[-1])
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
        figures[name] = value
    return figures


def simulator_errors(text):
    """Lines in which ngspice reports an error."""
    return [line for line in text.splitlines()
            if re.match(r"^\s*(stderr\s+)?error\b", line, flags=re.IGNORECASE)]


# ----------------------------------------------------------------------------
# Deck assembly and runs
# ----------------------------------------------------------------------------

def local_include(relative, folder):
    """Copy of a project file with $ROOT resolved, written into folder, its
    own includes copied the same way."""
    source = os.path.join(ROOT, relative)
    if not os.path.isfile(source):
        raise MeasureError(f"no file {relative}")
    with open(source) as handle:
        lines = handle.read().replace("$ROOT", ROOT).splitlines()
    for index, line in enumerate(lines):
        if line.startswith(".include "):
            lines[index] = f".include {local_include(line.split()[1], folder)}"
    target = os.path.join(folder, os.path.basename(relative))
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return target


def assemble(template, folder, settings):
    """Deck text from a project deck: its title, the sign-off header and
    netlist, local copies of its includes, and settings replacing the lines
    that start with their keys."""
    with open(os.path.join(ROOT, template)) as handle:
        lines = handle.read().splitlines()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    unused = dict(settings)
    for line in lines[1:]:
        if line.startswith(".include "):
            deck.append(f".include {local_include(line.split()[1], folder)}")
            continue
        for key in list(unused):
            if line.strip().startswith(key):
                line = unused.pop(key)
        deck.append(line)
    if unused:
        raise MeasureError(f"{template} has no line for {', '.join(unused)}")
    return "\n".join(deck) + "\n"


def run_deck(name, text, folder):
    """Run one deck in folder and return its output."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(SPICEINIT) + "\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, check=False)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited {result.returncode} on {name}")
    errors = simulator_errors(result.stdout)
    if errors:
        raise MeasureError(f"ngspice reported on {name}: {errors[0].strip()}")
    return result.stdout


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def agreement(step_v, reference_mv):
    """In-circuit step against the detector's own, in percent."""
    if reference_mv <= 0:
        raise MeasureError("the reference step is not positive")
    return 100.0 * (1e3 * step_v - reference_mv) / reference_mv


def receive(folder, dbm):
    settings = {".param emf_peak": f".param emf_peak = {emf_peak(dbm):.6g}"}
    output = run_deck("receive_run", assemble("benches/receive.sp", folder, settings),
                      folder)
    bits = measure.receive_figures(
        measure.load_table(os.path.join(folder, "receive.txt")))
    raw = read_figures(output, ["gate_drift_v", "step_v", "gate_peak_v"])

    gate_mv = 1e3 * raw["gate_peak_v"]
    settings = {"set gate_peak_mv": f"set gate_peak_mv = {gate_mv:.6g}"}
    output = run_deck("detector_reference",
                      assemble("benches/detector.sp", folder, settings), folder)
    reference = read_figures(output, ["step_mv", "gate_mv"])
    error_pct = agreement(raw["step_v"], reference["step_mv"])

    figures = {
        "bits_ok": bits["bits_ok"],
        "bits_sent": bits["bits_sent"],
        "bits_received": bits["bits_received"],
        "input_dbm": dbm,
        "cal_time_us": bits["cal_time_us"],
        "cal_code_lsb": bits["cal_code_lsb"],
        "cal_sat": bits["cal_sat"],
        "step_mv": 1e3 * raw["step_v"],
        "gate_mv": gate_mv,
        "gate_drift_uv": 1e6 * abs(raw["gate_drift_v"]),
        "gate_drift_signed_uv": 1e6 * raw["gate_drift_v"],
        "reference_step_mv": reference["step_mv"],
        "reference_gate_mv": reference["gate_mv"],
        "step_error_pct": abs(error_pct),
        "step_error_signed_pct": error_pct,
    }
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dbm", type=float,
                        default=float(os.environ.get("HOWL_INPUT_DBM", "-50")),
                        help="available carrier power (default -50, or HOWL_INPUT_DBM)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder")
    args = parser.parse_args(argv)
    try:
        measure.print_figures("receive", receive(os.path.abspath(args.dir), args.dbm))
    except MeasureError as error:
        print(f"receive.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
