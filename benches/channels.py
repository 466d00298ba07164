#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# channels.py  Channel-selection attempts through the bench match
# ----------------------------------------------------------------------------
"""Runs benches/channels.sp at tt and tabulates the three attempts.

Each attempt is judged at its wanted channel by the rejection of a carrier
2 and 18 MHz away, the smaller of the two sides, and by the gate amplitude
it gives up against today's match at 916 MHz. The detector is square law,
so a dB of gate amplitude costs a dB of input power.
"""

import argparse
import csv
import math
import os
import re
import sys
import tomllib

from scipy.optimize import brentq

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import lmatch  # noqa: E402
from measure import MeasureError  # noqa: E402
from receive import read_figures, run_deck  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = "benches/channels.sp"
FIXTURE = "benches/howl_fixture.spice"
LIMITS = "signoff/howl.limits.toml"
KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

FREQUENCY = 916e6
INDUCTOR_Q = 15.0
SOURCE_OHMS = 50.0

BANK_CODES = 8
BANK_MATCHED = 5
TRANSFORMED_OHMS = 200.0
UNDERCOUPLED_SHUNT = 10e-12

NEAR_MHZ = 2
FAR_MHZ = 18
TODAY_MIN_RETURN_LOSS_DB = 20.0

COLUMNS = ["attempt", "setting", "wanted_mhz", "rejection_2mhz_db",
           "rejection_18mhz_db", "gate_cost_db", "return_loss_db",
           "gate_per_emf", "inductor_nh", "inductor_loss_ohm", "shunt_pf"]

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9}


# ----------------------------------------------------------------------------
# Match networks
# ----------------------------------------------------------------------------

def spice_number(text):
    """Value of a SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)",
                         text.strip())
    if not match:
        raise MeasureError(f"'{text}' is not a number")
    suffix = match.group(2).lower()
    if suffix and suffix not in SUFFIXES:
        raise MeasureError(f"'{text}' has an unknown scale")
    return float(match.group(1)) * SUFFIXES.get(suffix, 1.0)


def fixture_match(text):
    """Series inductance, its loss and the shunt C of the fixture's match."""
    values = {}
    for name in ("lmatch_l", "lmatch_rl", "lmatch_csh"):
        found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text,
                           flags=re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"the fixture must set {name} exactly once")
        values[name] = spice_number(found[0])
    return values["lmatch_l"], values["lmatch_rl"], values["lmatch_csh"]


def matched_load(inductance, loss, shunt, frequency=FREQUENCY,
                 source_ohms=SOURCE_OHMS):
    """Load conductance and capacitance for which the match shows the source
    exactly its own resistance."""
    omega = 2 * math.pi * frequency
    branch = 1 / (1 / source_ohms - 1j * omega * shunt)
    admittance = 1 / (branch - loss - 1j * omega * inductance)
    if admittance.real <= 0 or admittance.imag <= 0:
        raise MeasureError("the fixture's match fits no resistive, capacitive load")
    return admittance.real, admittance.imag / omega


def load_gain(frequency, inductance, loss, shunt, conductance, capacitance,
              source_ohms=SOURCE_OHMS):
    """Voltage on the load per volt of EMF."""
    return lmatch.load_voltage(1 / conductance, capacitance, inductance, loss,
                               shunt, emf=1.0, frequency=frequency,
                               source_ohms=source_ohms)


def peaking_inductance(shunt, conductance, capacitance, frequency=FREQUENCY,
                       q=INDUCTOR_Q):
    """Series inductance of loss w L / q that puts the peak of the load
    voltage at frequency, for a given shunt C."""
    omega = 2 * math.pi * frequency
    step = frequency * 1e-6

    def slope(inductance):
        loss = omega * inductance / q
        above = load_gain(frequency + step, inductance, loss, shunt,
                          conductance, capacitance)
        below = load_gain(frequency - step, inductance, loss, shunt,
                          conductance, capacitance)
        return above - below

    resonance = 1 / (omega ** 2 * capacitance)
    low, high = 0.7 * resonance, 1.4 * resonance
    if slope(low) <= 0 or slope(high) >= 0:
        raise MeasureError("no inductance puts the response peak at the wanted channel")
    inductance = brentq(slope, low, high, xtol=1e-18, rtol=1e-12)
    return inductance, omega * inductance / q


def pad(target, measured):
    """Conductance and capacitance that bring the measured rf_in to the
    admittance the bench match was solved for."""
    return target[0] - measured[0], target[1] - measured[1]


def solve_matches(target, rf_in, bank_middle):
    """Element values of every attempt, each (inductance, loss, shunt)."""
    conductance, capacitance = target
    banked = (conductance + bank_middle[0], capacitance + bank_middle[1])
    try:
        bank = lmatch.solve(1 / banked[0], banked[1])
        transformed = lmatch.solve(1 / conductance, capacitance,
                                   source_ohms=TRANSFORMED_OHMS)
    except ValueError as error:
        raise MeasureError(f"match not solved: {error}") from error
    inductance, loss = peaking_inductance(UNDERCOUPLED_SHUNT, conductance,
                                          capacitance)
    return {"bank": bank, "transformed": transformed,
            "undercoupled": (inductance, loss, UNDERCOUPLED_SHUNT)}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def rejection_db(gates, wanted, offset):
    """Gate amplitude at wanted over that at wanted -/+ offset, the smaller
    side, in dB."""
    try:
        sides = [gates[wanted - offset], gates[wanted + offset]]
        centre = gates[wanted]
    except KeyError as error:
        raise MeasureError(f"no gate amplitude at {error.args[0]} MHz") from error
    if centre <= 0 or min(sides) <= 0:
        raise MeasureError("a gate amplitude is not positive")
    return min(20 * math.log10(centre / side) for side in sides)


def cost_db(gate, reference):
    """Gate amplitude given up against the reference, in dB."""
    if gate <= 0 or reference <= 0:
        raise MeasureError("a gate amplitude is not positive")
    return 20 * math.log10(reference / gate)


def return_loss_db(gamma):
    if not 0 < gamma < 1:
        raise MeasureError(f"reflection {gamma:g} is outside (0, 1)")
    return -20 * math.log10(gamma)


def best_code(values_by_code):
    """Bank code with the largest value, the lower code on a tie."""
    if not values_by_code:
        raise MeasureError("no bank code was run")
    return max(sorted(values_by_code), key=lambda code: values_by_code[code])


def gates_of(figures, prefix, frequencies):
    return {frequency: figures[f"{prefix}_gate_{frequency}"] for frequency in frequencies}


def around(wanted):
    return sorted({wanted - FAR_MHZ, wanted - NEAR_MHZ, wanted,
                   wanted + NEAR_MHZ, wanted + FAR_MHZ})


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def row(attempt, setting, wanted, gates, gamma, reference, match):
    inductance, loss, shunt = match
    return {
        "attempt": attempt,
        "setting": setting,
        "wanted_mhz": wanted,
        "rejection_2mhz_db": rejection_db(gates, wanted, NEAR_MHZ),
        "rejection_18mhz_db": rejection_db(gates, wanted, FAR_MHZ),
        "gate_cost_db": cost_db(gates[wanted], reference),
        "return_loss_db": return_loss_db(gamma),
        "gate_per_emf": gates[wanted],
        "inductor_nh": inductance * 1e9,
        "inductor_loss_ohm": loss,
        "shunt_pf": shunt * 1e12,
    }


def attempt_names(prefixes):
    names = []
    for prefix, wanted_list in prefixes:
        for wanted in wanted_list:
            names += [f"{prefix}_gate_{frequency}" for frequency in around(wanted)]
            names.append(f"{prefix}_gamma_{wanted}")
        names.append(f"{prefix}_grid_error_hz")
    return names


def table(figures, matches):
    """Rows of the attempts from the second run's figures."""
    try:
        return attempt_rows(figures, matches)
    except KeyError as error:
        raise MeasureError(f"no figure {error.args[0]}") from error


def attempt_rows(figures, matches):
    for name, value in figures.items():
        if name.endswith("_grid_error_hz") and value > 1:
            raise MeasureError(f"{name} is {value:g}: the sweep missed the channel centres")

    today = gates_of(figures, "today", around(916))
    reference = today[916]
    rows = [row("a", "today's match", 916, today, figures["today_gamma_916"],
                reference, matches["today"])]

    for wanted in (906, 924):
        # The bank is set for the best rejection 18 MHz away, which centres
        # the response on the wanted channel.
        by_code = {code: rejection_db(gates_of(figures, f"bank{code}", around(wanted)),
                                      wanted, FAR_MHZ)
                   for code in range(BANK_CODES)}
        code = best_code(by_code)
        gates = gates_of(figures, f"bank{code}", around(wanted))
        rows.append(row("b", f"bank code {code} of 0 to {BANK_CODES - 1}", wanted,
                        gates, figures[f"bank{code}_gamma_{wanted}"], reference,
                        matches["bank"]))

    rows.append(row("c", f"match for {TRANSFORMED_OHMS:.0f} ohm", 916,
                    gates_of(figures, "transformed", around(916)),
                    figures["transformed_gamma_916"], reference,
                    matches["transformed"]))
    rows.append(row("c", f"shunt C of {UNDERCOUPLED_SHUNT * 1e12:.0f} pF", 916,
                    gates_of(figures, "undercoupled", around(916)),
                    figures["undercoupled_gamma_916"], reference,
                    matches["undercoupled"]))

    if rows[0]["return_loss_db"] < TODAY_MIN_RETURN_LOSS_DB:
        raise MeasureError("today's match does not see its own load: return loss "
                           f"{rows[0]['return_loss_db']:.1f} dB at 916 MHz")
    return rows


def format_table(rows):
    lines = [f"{'attempt':<8}{'setting':<28}{'wanted':>8}{'rej 2 MHz':>11}"
             f"{'rej 18 MHz':>12}{'cost':>8}{'RL':>7}"]
    lines.append(f"{'':<8}{'':<28}{'MHz':>8}{'dB':>11}{'dB':>12}{'dB':>8}{'dB':>7}")
    for item in rows:
        lines.append(f"{item['attempt']:<8}{item['setting']:<28}{item['wanted_mhz']:>8}"
                     f"{item['rejection_2mhz_db']:>11.3f}{item['rejection_18mhz_db']:>12.3f}"
                     f"{item['gate_cost_db']:>8.2f}{item['return_loss_db']:>7.1f}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def corner_settings(name):
    with open(os.path.join(ROOT, LIMITS), "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    for corner in corners:
        if corner.get("name") == name:
            if "res" in corner or "cap" in corner:
                raise MeasureError(f"corner {name} sets res or cap, which this script does not")
            return corner
    raise MeasureError(f"{LIMITS} has no corner {name}")


def deck_text(corner, parameters):
    """The deck with the kit, the corner, the schematic cells and the
    parameters after its title, and every include made absolute."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    with open(os.path.join(ROOT, DECK)) as handle:
        lines = handle.read().splitlines()
    header = [f".lib {os.path.join(pdk, KIT_LIBRARY)} {corner['process']}",
              f".temp {corner['temp']}",
              f".param vdd = {corner['vdd']}"]
    header += [f".param {name} = {value:.6g}" for name, value in parameters.items()]
    header += [f".include {os.path.join(ROOT, 'cells', cell + '.spice')}"
               for cell in ("howl_bias", "howl_det")]
    body = []
    for line in lines[1:]:
        if line.startswith(".include "):
            line = f".include {os.path.join(ROOT, line.split()[1])}"
        body.append(line)
    return "\n".join([lines[0]] + header + body) + "\n"


def parameters(solved, pad_values, matches):
    values = {"solved": solved, "pad_g": pad_values[0], "pad_c": pad_values[1]}
    for name in ("bank", "transformed", "undercoupled"):
        inductance, loss, shunt = matches[name]
        values.update({f"{name}_l": inductance, f"{name}_rl": loss,
                       f"{name}_csh": shunt})
    return values


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for item in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in item.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/channels")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    folder = os.path.abspath(args.out)
    os.makedirs(folder, exist_ok=True)

    try:
        corner = corner_settings(args.corner)
        with open(os.path.join(ROOT, FIXTURE)) as handle:
            today = fixture_match(handle.read())
        target = matched_load(*today)

        # First run at today's match everywhere, for rf_in and the bank
        provisional = {name: today for name in ("bank", "transformed", "undercoupled")}
        text = run_deck("probe", deck_text(corner, parameters(0, (0.0, 0.0), provisional)),
                        folder)
        probe_names = ["rf_in_r_kohm", "rf_in_c_ff"]
        probe_names += [f"bank_{kind}_{code}" for code in range(BANK_CODES)
                        for kind in ("g_us", "c_ff")]
        probe = read_figures(text, probe_names)
        rf_in = (1e-3 / probe["rf_in_r_kohm"], 1e-15 * probe["rf_in_c_ff"])
        bank_middle = (1e-6 * probe[f"bank_g_us_{BANK_MATCHED}"],
                       1e-15 * probe[f"bank_c_ff_{BANK_MATCHED}"])
        pad_values = pad(target, rf_in)
        matches = solve_matches(target, rf_in, bank_middle)
        matches["today"] = today

        # Second run on the solved matches
        text = run_deck("attempts", deck_text(corner, parameters(1, pad_values, matches)),
                        folder)
        names = attempt_names([("today", [916]), ("transformed", [916]),
                               ("undercoupled", [916])])
        names += attempt_names([(f"bank{code}", [906, 924]) for code in range(BANK_CODES)])
        rows = table(read_figures(text, names), matches)
    except (MeasureError, OSError) as error:
        print(f"channels: {error}", file=sys.stderr)
        return 1

    write_csv(os.path.join(folder, "channels.csv"), rows)
    print(f"channels at {args.corner}, schematic howl_det padded to "
          f"{1e-3 / target[0]:.2f} kohm || {1e15 * target[1]:.1f} fF "
          f"(pad {1e15 * pad_values[1]:.1f} fF, {1e6 * pad_values[0]:.3f} uS)")
    print(format_table(rows))
    for name in ("today", "bank", "transformed", "undercoupled"):
        inductance, loss, shunt = matches[name]
        print(f"{name:<13} L {inductance * 1e9:7.2f} nH  R {loss:6.2f} ohm  "
              f"Csh {shunt * 1e12:6.3f} pF")
    for code in range(BANK_CODES):
        print(f"bank code {code}: {probe[f'bank_c_ff_{code}']:6.2f} fF, "
              f"{probe[f'bank_g_us_{code}']:.3f} uS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
