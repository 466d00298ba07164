#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dac.py  Trim DAC weights and linearity over mismatch copies
# ----------------------------------------------------------------------------
"""Runs the trim DAC mismatch deck and prints its linearity figures.

benches/dac_mismatch.sp holds copies of howl_dac, each an independent
mismatch draw, and writes the output current difference of every copy at
code zero, at each magnitude bit alone and at the half cell alone, at both
signs. The deck runs on $SIGNOFF_HEADER and $SIGNOFF_NETLIST, because the
sign-off gives a plain deck bench statistical models only for sampled rows.
"""

import argparse
import io
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

import howl_model as hm  # noqa: E402
import measure  # noqa: E402
import receive  # noqa: E402
from measure import MeasureError  # noqa: E402

# ----------------------------------------------------------------------------
# Deck and its table
# ----------------------------------------------------------------------------

DECK         = "benches/dac_mismatch.sp"
TABLE        = "dac_mismatch.txt"
BITS         = hm.MAGNITUDE_BITS
DNL_LIMIT    = 0.35
CARRY_CODE   = 64
# sign line levels in the order the deck runs them
SIGNS        = (1, 0)

AMMETER = re.compile(r"^(?:i\()?v([pn])(\d+)(?:#branch|\))$")


def configurations():
    """(sign, part) of each row of the table, in the order the deck writes
    them. part is "zero", a bit index or "half"."""
    rows = []
    for sign in SIGNS:
        rows.append((sign, "zero"))
        rows.extend((sign, bit) for bit in range(BITS))
        rows.append((sign, "half"))
    return rows


def parse_table(text):
    """{name: column} from the text of a wrdata table with a header row."""
    lines = text.splitlines()
    if not lines or not lines[0].split():
        raise MeasureError("the DAC table is empty")
    header = [name.lower() for name in lines[0].split()]
    try:
        data = np.loadtxt(io.StringIO("\n".join(lines[1:])), ndmin=2)
    except ValueError as error:
        raise MeasureError(f"unreadable DAC table: {error}") from error
    if data.size == 0:
        raise MeasureError("the DAC table has no rows")
    if data.shape[1] != len(header):
        raise MeasureError(f"the DAC table has {len(header)} names but "
                           f"{data.shape[1]} columns")
    table = {}
    for index, name in enumerate(header):
        table.setdefault(name, data[:, index])
    return table


def ammeter_columns(table):
    """Column names of each copy's outp and outn ammeters, by copy."""
    found = {"p": {}, "n": {}}
    for name in table:
        match = AMMETER.match(name)
        if match:
            found[match.group(1)].setdefault(int(match.group(2)), name)
    copies = sorted(found["p"])
    if not copies:
        raise MeasureError("no DAC copy currents in the table")
    if copies != list(range(len(copies))) or sorted(found["n"]) != copies:
        raise MeasureError("the DAC table does not hold both outputs of "
                           "copies 0 to N-1")
    return [(found["p"][copy], found["n"][copy]) for copy in copies]


def dac_weights(folder_or_text):
    """Per copy and sign, the zero-code current, the bit currents above it
    and the half-cell current above it, in amps.

    The argument is the run folder of the deck or the text of its table.
    The current of a setting is i(outn) less i(outp) into the DAC copy, so
    it is positive at sign 1. The result is a list by copy of
    {sign: {"zero": float, "bits": array of 7, LSB first, "half": float}}.
    """
    if os.path.isdir(folder_or_text):
        path = os.path.join(folder_or_text, TABLE)
        if not os.path.isfile(path):
            raise MeasureError(f"no DAC table at {path}")
        with open(path) as handle:
            text = handle.read()
    elif "\n" in folder_or_text:
        text = folder_or_text
    else:
        raise MeasureError(f"{folder_or_text} is neither a run folder nor a table")
    table = parse_table(text)

    rows = configurations()
    config = measure.vector(table, "config")
    if config.size != len(rows) or not np.array_equal(config, np.arange(len(rows))):
        raise MeasureError(f"the DAC table must hold settings 0 to {len(rows) - 1} "
                           "in order")

    weights = []
    for p_name, n_name in ammeter_columns(table):
        amps = table[n_name] - table[p_name]
        if not np.all(np.isfinite(amps)):
            raise MeasureError(f"{n_name} or {p_name} holds a value that is not "
                               "a finite number")
        copy = {}
        for sign in SIGNS:
            read = {part: amps[index] for index, (row_sign, part) in enumerate(rows)
                    if row_sign == sign}
            zero = float(read["zero"])
            bits = np.array([read[bit] for bit in range(BITS)]) - zero
            half = float(read["half"]) - zero
            direction = 1 if sign else -1
            if not (np.all(direction * bits > 0) and direction * half > 0):
                raise MeasureError(f"the currents of copy {len(weights)} at sign "
                                   f"{sign} do not all flow the same way")
            copy[sign] = {"zero": zero, "bits": bits, "half": half}
        weights.append(copy)
    return weights


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def code_level(side, code):
    """Current at a magnitude code of one sign, its zero-code current
    included."""
    return side["zero"] + float(hm.code_levels(side["bits"], [code])[0])


def monotonic_with_zero(copy):
    """True when codes -127 to -1, both zeros and +1 to +127 rise in order.
    The zeros of the two signs may lie either way round, but both must lie
    between codes -1 and +1."""
    codes = np.arange(hm.FULL_SCALE_CODE + 1)
    upper = copy[1]["zero"] + hm.code_levels(copy[1]["bits"], codes)
    lower = (copy[0]["zero"] + hm.code_levels(copy[0]["bits"], codes))[::-1]
    zeros = (upper[0], lower[-1])
    return bool(np.all(np.diff(upper) > 0) and np.all(np.diff(lower) > 0)
                and lower[-2] < min(zeros) and max(zeros) < upper[1])


def dac_figures(weights):
    """Linearity figures over the copies, in LSB of each copy's own bit 0."""
    if not weights:
        raise MeasureError("no DAC copies to take figures from")
    dnl = []
    carry = []
    worst_by_copy = []
    steps = []
    units = []
    halves = []
    for copy in weights:
        worst = 0.0
        for sign in SIGNS:
            magnitudes = np.abs(copy[sign]["bits"])
            values = hm.differential_nonlinearity(magnitudes, CARRY_CODE)
            dnl.append(values)
            carry.append(values[CARRY_CODE - 1])
            worst = max(worst, hm.worst_magnitude(values))
            units.append(magnitudes[0])
            halves.append(abs(copy[sign]["half"]) / magnitudes[0])
        worst_by_copy.append(worst)
        lsb = (abs(copy[1]["bits"][0]) + abs(copy[0]["bits"][0])) / 2
        steps.append((copy[1]["zero"] - copy[0]["zero"], lsb))

    step_amps = np.array([amps for amps, _ in steps])
    step_lsb = np.array([amps / lsb for amps, lsb in steps])
    carry = np.array(carry)
    return {
        "copies": len(weights),
        "unit_na": 1e9 * float(np.mean(units)),
        "half_cell_lsb": float(np.mean(halves)),
        "dnl_worst_lsb": hm.worst_magnitude(np.concatenate(dnl)),
        "dnl_rms_carry_lsb": float(np.sqrt(np.mean(carry ** 2))),
        "dnl_over_limit": int(np.sum(np.array(worst_by_copy) > DNL_LIMIT)),
        "dnl_carry_worst_lsb": hm.worst_magnitude(carry),
        "zero_step_lsb": hm.worst_magnitude(step_lsb),
        "zero_step_mean_lsb": float(np.mean(step_lsb)),
        "zero_step_mean_na": 1e9 * float(np.mean(step_amps)),
        "monotonic_copies": sum(monotonic_with_zero(copy) for copy in weights),
    }


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(folder):
    """Run the deck in folder on the sign-off netlists and read it back."""
    text = receive.assemble(DECK, folder, {})
    output = receive.run_deck("dac_mismatch", text, folder)
    chain = receive.read_figures(output, ["dac_hold_v", "chain_o1_mv"])
    return dac_weights(folder), chain


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder")
    parser.add_argument("--read", action="store_true",
                        help="read a finished run instead of simulating")
    args = parser.parse_args(argv)
    folder = os.path.abspath(args.dir)
    try:
        if args.read:
            weights, chain = dac_weights(folder), {}
        else:
            weights, chain = simulate(folder)
        figures = dac_figures(weights)
        figures.update(chain)
        measure.print_figures("dac_mismatch", figures)
    except (MeasureError, hm.ModelError) as error:
        print(f"dac.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
