#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# receive.py  Receive and strong-input benches from a loaded code
# ----------------------------------------------------------------------------
"""Calibrates the whole receiver, then runs the carrier from the found code.

benches/calibrate.sp searches with the input quiet at the sign-off's
tolerance. The code it finds is loaded through the load port into a second
ngspice run at reltol=1e-5, the carrier deck (benches/receive.sp, or
benches/strong.sp with --bench strong), which holds both quiet windows of
the gate-drift measure. benches/calibrate_lsb.sp reads the threshold at the
found code from DC nulls of the same netlist with its logic taken out. The
receive bench then runs the detector alone (benches/detector.sp) at the gate
amplitude the receiver saw. Every deck runs on $SIGNOFF_HEADER and
$SIGNOFF_NETLIST.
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

# threshold code tied in the calibration deck
THRESHOLD_CODE = 6

# the channel centres of the band, 906 + 2 (k - 1) MHz
CARRIER_HZ = 916e6
BAND_HZ = (906e6, 924e6)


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
    netlist, local copies of its includes (or the file of that name that the
    script wrote into folder), and settings replacing the lines that start
    with their keys."""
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
            name = line.split()[1]
            written = os.path.join(folder, name)
            if not os.path.isfile(os.path.join(ROOT, name)) and os.path.isfile(written):
                deck.append(f".include {written}")
            else:
                deck.append(f".include {local_include(name, folder)}")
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
# Logic core for the DC nulls
# ----------------------------------------------------------------------------

CORE_PORTS = ["vdd", "vss", "rf_in", "en", "clk", "atb_p", "atb_n", "o2p", "o2n",
              "o_sgn", "o_m6", "o_m5", "o_m4", "o_m3", "o_m2", "o_m1", "o_m0",
              "o_half", "o_cal", "o_sat", "o_shunt", "rf_open"]

LOGIC_MODELS = ("adc_bridge", "dac_bridge", "d_cosim")


def statements(lines):
    """Netlist lines joined with their + continuations."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def analog_core(text):
    """howl_rx as howl_rx_core: the XSPICE logic and its models taken out, and
    the logic's output nodes (o_sgn and so on) made ports, so that sources
    drive the trim lines through the logic's own output resistors."""
    body = None
    for line in statements(text.splitlines()):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "howl_rx":
            body = []
            ports = words[2:]
            continue
        if body is None:
            continue
        if words[0].lower() == ".ends":
            break
        if words[0][0].lower() == "a":
            continue
        if words[0].lower() == ".model" and any(model in line for model in LOGIC_MODELS):
            continue
        body.append(line)
    else:
        raise MeasureError("no complete howl_rx subcircuit")
    nets = set(" ".join(body).split())
    missing = [port for port in CORE_PORTS
               if port not in nets or (not port.startswith(("o_", "o2")) and port not in ports)]
    if missing:
        raise MeasureError(f"howl_rx lacks {', '.join(missing)}")
    return "\n".join([f".subckt howl_rx_core {' '.join(CORE_PORTS)}"] + body
                     + [".ends howl_rx_core"]) + "\n"


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

CODE_LINES = [f"RCODE{bit}" for bit in range(7, -1, -1)]


def code_settings(sign, magnitude):
    """Resistor ties of the code pins, code7 the sign, for a deck's lines."""
    if sign not in (0, 1) or not 0 <= magnitude <= 127:
        raise MeasureError(f"no code with sign {sign} and magnitude {magnitude}")
    word = sign << 7 | magnitude
    settings = {}
    for line in CODE_LINES:
        bit = int(line[-1])
        level = "vdd" if word >> bit & 1 else "0  "
        settings[line] = f"{line} code{bit} {level} 10k"
    return settings


def half_units(sign, magnitude, half):
    """Signed correction in half-LSB units, the form of the finish."""
    units = 2 * magnitude + half
    return units if sign else -units


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def calibrate(folder, settings=None):
    """Calibration at the sign-off's tolerance, quiet unless settings give a
    blocker."""
    output = run_deck("calibrate_run",
                      assemble("benches/calibrate.sp", folder, settings or {}), folder)
    table = measure.load_table(os.path.join(folder, "calibrate.txt"))
    found = measure.calibration_figures(table)
    raw = read_figures(output, ["quiet_atb_v", "quiet_from_s"])
    if raw["quiet_from_s"] < found["cal_end_s"] + measure.BIT_PERIOD:
        raise MeasureError("the quiet level is read before the code has settled")
    found["quiet_atb_v"] = raw["quiet_atb_v"]
    if found["half"] != 1:
        raise MeasureError("the calibration ended with the half cell off")
    return found


def threshold(folder, found, code):
    """Threshold of thr LSB at the found code, from DC nulls of the chain at
    that code and at the same code less thr, and the LSB from it."""
    with open(os.path.join(ROOT, "cells", "howl_rx.spice")) as handle:
        core = analog_core(handle.read())
    with open(os.path.join(folder, "howl_rx_core.spice"), "w") as handle:
        handle.write(core)
    final = half_units(found["sign"], found["magnitude"], found["half"])
    searched = final - 2 * code
    settings = {"let code_final": f"let code_final = {final}",
                "let code_searched": f"let code_searched = {searched}"}
    output = run_deck("calibrate_lsb", assemble("benches/calibrate_lsb.sp", folder, settings),
                      folder)
    raw = read_figures(output, ["null_final_v", "null_searched_v"])
    return trim_lsb(raw["null_final_v"] - raw["null_searched_v"], code)


def trim_lsb(threshold_v, code):
    """Threshold magnitude in mV and the LSB in mV."""
    if code <= 0 or threshold_v == 0:
        raise MeasureError("no threshold to take the LSB from")
    threshold_mv = 1e3 * abs(threshold_v)
    return {"threshold_mv": threshold_mv, "lsb_mv": threshold_mv / code}


def carrier(folder, name, template, found, settings):
    """Carrier deck from the found code, checked to hold that code."""
    settings = dict(settings)
    settings.update(code_settings(found["sign"], found["magnitude"]))
    output = run_deck(f"{name}_run", assemble(template, folder, settings), folder)
    table = measure.load_table(os.path.join(folder, f"{name}.txt"))
    loaded = measure.calibration_figures(table)
    for key in ("sign", "magnitude", "half"):
        if loaded[key] != found[key]:
            raise MeasureError(f"the carrier run holds {key} {loaded[key]}, "
                               f"the calibration found {found[key]}")
    return output, table


def agreement(step_v, reference_mv):
    """In-circuit step against the detector's own, in percent."""
    if reference_mv <= 0:
        raise MeasureError("the reference step is not positive")
    return 100.0 * (1e3 * step_v - reference_mv) / reference_mv


def quiet_figures(found, quiet_carrier_v, lsb_mv):
    """Quiet detector output differential of both runs and their difference,
    in uV and in LSB."""
    difference_uv = 1e6 * (quiet_carrier_v - found["quiet_atb_v"])
    if lsb_mv <= 0:
        raise MeasureError("the LSB is not positive")
    return {
        "quiet_atb_calibration_uv": 1e6 * found["quiet_atb_v"],
        "quiet_atb_carrier_uv": 1e6 * quiet_carrier_v,
        "quiet_atb_difference_uv": abs(difference_uv),
        "quiet_atb_difference_signed_uv": difference_uv,
        "quiet_atb_difference_lsb": abs(difference_uv) / (1e3 * lsb_mv),
    }


def calibration_summary(found):
    return {
        "cal_time_us": found["cal_time_us"],
        "cal_code_lsb": found["cal_code_lsb"],
        "cal_sat": found["cal_sat"],
    }


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def bit_figures(bits, dbm, found):
    """The bits sent and received at dbm, with the calibration they ran on."""
    figures = {
        "bits_ok": bits["bits_ok"],
        "bits_sent": bits["bits_sent"],
        "bits_received": bits["bits_received"],
        "input_dbm": dbm,
    }
    figures.update(calibration_summary(found))
    return figures


def carrier_hz():
    """Carrier frequency: HOWL_CARRIER_MHZ, else 916 MHz."""
    text = os.environ.get("HOWL_CARRIER_MHZ")
    if text is None:
        return CARRIER_HZ
    try:
        value = 1e6 * float(text)
    except ValueError:
        raise MeasureError(f"HOWL_CARRIER_MHZ is not a number: {text!r}") from None
    if not BAND_HZ[0] <= value <= BAND_HZ[1]:
        raise MeasureError(f"HOWL_CARRIER_MHZ {text} lies outside 906 to 924 MHz")
    return value


# The blocker target's cases. A blocker present from enable reaches the
# search through the rf_in shunt's isolation, or whole with rf_open high;
# its detector step there is drawn out of atb_n through the test input, at
# the drive that gave the receive bench's step at -50 dBm on the schematic
# at tt, scaled as a square law. The carrier run holds the found code from
# its start, so in both cases its blocker starts 6 us ahead of the first
# bit, where the detector and baseband have long settled; a blocker over
# the whole run took the run past 45 minutes at tt.
BLOCKER_OFFSET_HZ = 2e6
DRIVE_AT_MINUS_50 = 0.11
BLOCKER_CASES = ("cal_done", "enable")


def blocker_settings():
    """Calibration and carrier settings of the blocker, from HOWL_BLOCKER_DBM,
    HOWL_BLOCKER_FROM (cal_done or enable) and HOWL_BLOCKER_SEARCH_DB, the
    loss to the detector gates during the search (the isolation with the
    shunt on, 0 with rf_open high). None without HOWL_BLOCKER_DBM."""
    text = os.environ.get("HOWL_BLOCKER_DBM")
    if text is None:
        return None
    values = {}
    for name in ("HOWL_BLOCKER_DBM", "HOWL_BLOCKER_SEARCH_DB"):
        raw = os.environ.get(name)
        if raw is None:
            raise MeasureError(f"{name} is not set")
        try:
            values[name] = float(raw)
        except ValueError:
            raise MeasureError(f"{name} is not a number: {raw!r}") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"{name} is not a finite number")
    start = os.environ.get("HOWL_BLOCKER_FROM")
    if start not in BLOCKER_CASES:
        raise MeasureError(f"HOWL_BLOCKER_FROM must be one of {', '.join(BLOCKER_CASES)}")
    dbm = values["HOWL_BLOCKER_DBM"]
    search_db = values["HOWL_BLOCKER_SEARCH_DB"]
    if search_db < 0:
        raise MeasureError("HOWL_BLOCKER_SEARCH_DB is a loss and cannot be negative")
    if start == "enable":
        drive = DRIVE_AT_MINUS_50 * 10 ** ((dbm + 50 - search_db) / 10)
    else:
        drive = 0.0
    return {
        "dbm": dbm,
        "from": start,
        "search_db": search_db,
        "drive_v": drive,
        "calibration": {".param blocker_drive": f".param blocker_drive = {drive:.6g}"},
        "carrier": {".param blocker_peak": f".param blocker_peak = {emf_peak(dbm):.6g}"},
    }


def receive(folder, dbm):
    blocker = blocker_settings()
    found = calibrate(folder, blocker["calibration"] if blocker else None)
    lsb = threshold(folder, found, THRESHOLD_CODE)
    frequency = carrier_hz()
    settings = {".param emf_peak": f".param emf_peak = {emf_peak(dbm):.6g}",
                ".param carrier_hz": f".param carrier_hz = {frequency:.6g}"}
    if blocker:
        settings.update(blocker["carrier"])
    output, table = carrier(folder, "receive", "benches/receive.sp", found, settings)
    bits = measure.receive_figures(table)
    raw = read_figures(output, ["gate_drift_v", "step_v", "gate_peak_v", "quiet_atb_v"])

    gate_mv = 1e3 * raw["gate_peak_v"]
    settings = {"set gate_peak_mv": f"set gate_peak_mv = {gate_mv:.6g}"}
    output = run_deck("detector_reference",
                      assemble("benches/detector.sp", folder, settings), folder)
    reference = read_figures(output, ["step_mv", "gate_mv"])
    error_pct = agreement(raw["step_v"], reference["step_mv"])

    figures = bit_figures(bits, dbm, found)
    figures.update({
        "step_mv": 1e3 * raw["step_v"],
        "gate_mv": gate_mv,
        "gate_drift_uv": 1e6 * abs(raw["gate_drift_v"]),
        "gate_drift_signed_uv": 1e6 * raw["gate_drift_v"],
        "reference_step_mv": reference["step_mv"],
        "reference_gate_mv": reference["gate_mv"],
        "carrier_mhz": 1e-6 * frequency,
        "step_error_pct": abs(error_pct),
        "step_error_signed_pct": error_pct,
    })
    figures.update(lsb)
    figures.update(quiet_figures(found, raw["quiet_atb_v"], lsb["lsb_mv"]))
    if blocker:
        figures.update({
            "blocker_dbm": blocker["dbm"],
            "blocker_search_db": blocker["search_db"],
            "blocker_drive_v": blocker["drive_v"],
        })
    return figures


STRONG_FIGURES = ["gate_under_uv", "gate_after_uv", "gate_max_v", "gate_min_v",
                  "drain_gate_max_v", "residue_v", "quiet_atb_v"]


def strong(folder, dbm):
    found = calibrate(folder)
    lsb = threshold(folder, found, THRESHOLD_CODE)
    settings = {".param emf_peak": f".param emf_peak = {emf_peak(dbm):.6g}"}
    output, table = carrier(folder, "strong", "benches/strong.sp", found, settings)
    bits = measure.strong_figures(table)
    raw = read_figures(output, STRONG_FIGURES)

    figures = bit_figures(bits, dbm, found)
    figures.update({key: raw[key] for key in STRONG_FIGURES[:5]})
    figures.update({
        "residue_mv": 1e3 * raw["residue_v"],
        "threshold_mv": lsb["threshold_mv"],
        "residue_over_threshold": 1e3 * raw["residue_v"] / lsb["threshold_mv"],
        "lsb_mv": lsb["lsb_mv"],
    })
    figures.update(quiet_figures(found, raw["quiet_atb_v"], lsb["lsb_mv"]))
    return figures


BENCHES = {"receive": (receive, "HOWL_INPUT_DBM", -50.0),
           "strong": (strong, "SIGNOFF_INPUT_DBM", None)}


def input_power(bench, given):
    """Carrier power: the option, else the bench's variable, else its default."""
    if given is not None:
        return given
    _, variable, default = BENCHES[bench]
    text = os.environ.get(variable)
    if text is None:
        if default is None:
            raise MeasureError(f"no input power: give --dbm or set {variable}")
        return default
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{variable} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{variable} is not a finite number")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bench", choices=sorted(BENCHES), default="receive")
    parser.add_argument("--dbm", type=float, default=None,
                        help="available carrier power (default: HOWL_INPUT_DBM or -50 "
                             "for receive, SIGNOFF_INPUT_DBM for strong)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder")
    args = parser.parse_args(argv)
    try:
        dbm = input_power(args.bench, args.dbm)
        bench = BENCHES[args.bench][0]
        measure.print_figures(args.bench, bench(os.path.abspath(args.dir), dbm))
    except MeasureError as error:
        print(f"receive.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
