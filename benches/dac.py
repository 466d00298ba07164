#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dac.py  Trim DAC weights and linearity over mismatch copies
# ----------------------------------------------------------------------------
"""Runs the trim DAC mismatch deck and prints its linearity figures.

benches/dac_chain.sp finds the stage 1 common mode of the chain at the
listening code. benches/dac_mismatch.sp holds split copies of howl_dac at
that voltage, every cell of a copy (seven segments, four binary cells and
the half cell) on an ammeter of its own, and benches/dac_zero.sp whole
copies at code +0 and -0. One deck of the chain and 80 copies took some
ten minutes a corner, its operating points falling back to gmin stepping,
and held 11 GB; apart, the chain and the split copies converge without it
and the largest deck holds some 5.6 GB (doc/failures, the DAC bench's
memory note). The decks run on $SIGNOFF_HEADER and $SIGNOFF_NETLIST, because
the sign-off gives a plain deck bench statistical models only for sampled
rows.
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

CHAIN_DECK    = "benches/dac_chain.sp"
DECK          = "benches/dac_mismatch.sp"
ZERO_DECK     = "benches/dac_zero.sp"
TABLE         = "dac_mismatch.txt"
ZERO_TABLE    = "dac_zero.txt"
CELLS         = hm.CELLS
DNL_LIMIT     = 0.35
SPLIT_NAME    = "howl_dac_split"
# code lines of howl_dac, in the order of its ports
CODE_LINES    = ("m6", "m5", "m4", "m3", "m2", "m1", "m0", "half")
# Control of each cell in the model's cell order: XB0 to XB3, then XS1 to
# XS7 as the decoder turns them on. XS4 takes m6 itself, which is high
# exactly for a magnitude of 64 and more.
CELL_CONTROLS = ("m0", "m1", "m2", "m3", "seg1", "seg2", "seg3", "m6", "seg5",
                 "seg6", "seg7")
# table rows: the deck writes sign + first
SIGN_ROWS     = {1: 0, 0: 1}

AMMETER = re.compile(r"^(?:i\()?v\.x([sz])(\d+)\.v(c\d+|ch|p|n)(?:#branch|\))$")


# ----------------------------------------------------------------------------
# Split copy of howl_dac
# ----------------------------------------------------------------------------

def netlist_lines(text):
    """Lines of a SPICE text with continuations joined and comments gone."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuit(lines, name):
    """Ports and body lines of subcircuit name."""
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1] == name:
            ports = [token for token in tokens[2:] if "=" not in token]
            for end in range(index + 1, len(lines)):
                if lines[end].split()[0].lower() == ".ends":
                    return ports, lines[index + 1:end]
            raise MeasureError(f"subcircuit {name} has no .ends")
    raise MeasureError(f"no subcircuit {name} in the netlist")


def instance_nodes(tokens):
    """Nodes and subcircuit or model name of an X line."""
    words = [token for token in tokens[1:] if "=" not in token]
    return words[:-1], words[-1]


def units_of(tokens):
    for token in tokens:
        if token.lower().startswith("units="):
            try:
                return float(token.split("=", 1)[1])
            except ValueError as error:
                raise MeasureError(f"unreadable cell size {token}") from error
    return 1.0


def split_dac(text):
    """howl_dac_split: howl_dac with the output of every cell on sum (each
    segment, each binary cell and the half cell) moved to a port of its
    own, named after its control line with _out, in the model's cell order
    and then the half cell. Everything else, reference branch and decoder
    included, is the DAC's own."""
    lines = netlist_lines(text)
    cell_ports, _ = subcircuit(lines, "howl_dac_cell")
    if "out" not in cell_ports or "ctl" not in cell_ports:
        raise MeasureError("howl_dac_cell has no out or ctl port")
    ports, body = subcircuit(lines, "howl_dac")
    if not all(line in ports for line in CODE_LINES):
        raise MeasureError("howl_dac lacks a code line of " + " ".join(CODE_LINES))

    moved = []
    split = []
    for line in body:
        tokens = line.split()
        if tokens[0][0] in "xX":
            nodes, model = instance_nodes(tokens)
            if model == "howl_dac_cell":
                out = nodes[cell_ports.index("out")]
                ctl = nodes[cell_ports.index("ctl")]
                if out == "sum":
                    if ctl not in CELL_CONTROLS:
                        raise MeasureError(f"cell {tokens[0]} on sum has control {ctl}, "
                                           "which is no cell of the trim")
                    expected = hm.CELL_UNITS[CELL_CONTROLS.index(ctl)]
                    if units_of(tokens) != expected:
                        raise MeasureError(f"cell {tokens[0]} on {ctl} has "
                                           f"{units_of(tokens):g} units, not {expected:g}")
                    tokens[1 + cell_ports.index("out")] = f"{ctl}_out"
                    moved.append(ctl)
            elif len(nodes) >= 4 and nodes[0] == "sum" and nodes[1] == "half":
                tokens[1] = "half_out"
                moved.append("half")
        split.append(" ".join(tokens))
    wanted = list(CELL_CONTROLS) + ["half"]
    if sorted(moved) != sorted(wanted):
        raise MeasureError("howl_dac does not join exactly one cell a control to sum "
                           f"(found {', '.join(moved) or 'none'})")
    outputs = " ".join(f"{line}_out" for line in wanted)
    header = f".subckt {SPLIT_NAME} {' '.join(ports)} {outputs}"
    return "\n".join([header, *split, f".ends {SPLIT_NAME}"]) + "\n"


def assemble(template, folder, settings):
    """A project deck assembled as receive.assemble does, with the split
    copy of the sign-off's howl_dac written in after the netlist."""
    text = receive.assemble(template, folder, settings)
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        split = split_dac(handle.read())
    lines = text.splitlines()
    return "\n".join(lines[:3] + split.splitlines() + lines[3:]) + "\n"


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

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


def read_text(folder_or_text, name):
    if os.path.isdir(folder_or_text):
        path = os.path.join(folder_or_text, name)
        if not os.path.isfile(path):
            raise MeasureError(f"no DAC table at {path}")
        with open(path) as handle:
            return handle.read()
    if "\n" in folder_or_text:
        return folder_or_text
    raise MeasureError(f"{folder_or_text} is neither a run folder nor a table")


def ammeters(table):
    """Columns of the split copies' cells and the zero copies' outputs:
    {"s": {copy: {meter: name}}, "z": {copy: {"p"/"n": name}}}, meter c0 to
    c10 for the cells in the model's order and ch for the half cell."""
    found = {"s": {}, "z": {}}
    for name in table:
        match = AMMETER.match(name)
        if match:
            kind, copy, meter = match.group(1), int(match.group(2)), match.group(3)
            found[kind].setdefault(copy, {}).setdefault(meter, name)
    return found


def copy_indices(found, meters, what):
    copies = sorted(found)
    if copies != list(range(len(copies))):
        raise MeasureError(f"the DAC table does not hold {what} copies 0 to N-1")
    for copy in copies:
        if sorted(found[copy]) != sorted(meters):
            raise MeasureError(f"{what} copy {copy} lacks an ammeter")
    return copies


def finite(values, name):
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a value that is not a finite number")
    return values


def split_currents(folder_or_text, table_name=TABLE, row=0):
    """Cell currents (one row a copy, in the model's cell order) and
    half-cell currents of the split copies, in amps sunk from their
    ammeters."""
    table = parse_table(read_text(folder_or_text, table_name))
    found = ammeters(table)["s"]
    if not found:
        raise MeasureError("no split DAC copy currents in the table")
    meters = [f"c{cell}" for cell in range(CELLS)] + ["ch"]
    copies = copy_indices(found, meters, "split")
    if measure.vector(table, "config").size <= row:
        raise MeasureError(f"the DAC table has no row {row}")
    # an ammeter's current flows into the DAC through its negative node
    sunk = np.array([[-finite(table[found[copy][meter]], found[copy][meter])[row]
                      for meter in meters] for copy in copies])
    if np.any(sunk <= 0):
        raise MeasureError("a DAC cell current does not flow into the DAC")
    return sunk[:, :CELLS], sunk[:, CELLS]


def zero_currents(folder_or_text, table_name=ZERO_TABLE):
    """Per sign, the current of every zero copy at code zero: i(outp) less
    i(outn) sunk by the copy, so sign + pulls on outp."""
    table = parse_table(read_text(folder_or_text, table_name))
    config = measure.vector(table, "config")
    if config.size != len(SIGN_ROWS) or not np.array_equal(config, np.arange(len(SIGN_ROWS))):
        raise MeasureError(f"the DAC table must hold settings 0 to {len(SIGN_ROWS) - 1} "
                           "in order")
    found = ammeters(table)["z"]
    if not found:
        raise MeasureError("no zero DAC copy currents in the table")
    copies = copy_indices(found, ["p", "n"], "zero")
    amps = np.array([finite(table[found[copy]["n"]], found[copy]["n"])
                     - finite(table[found[copy]["p"]], found[copy]["p"])
                     for copy in copies])
    return {sign: amps[:, row] for sign, row in SIGN_ROWS.items()}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def monotonic_with_zero(cells, zero_plus, zero_minus):
    """True when codes -127 to -1, both zeros and +1 to +127 rise in order.
    The zeros may lie either way round, but both between codes -1 and +1."""
    codes = np.arange(hm.FULL_SCALE_CODE + 1)
    levels = hm.code_levels(cells, codes)
    upper = zero_plus + levels
    lower = (zero_minus - levels)[::-1]
    return bool(np.all(np.diff(upper) > 0) and np.all(np.diff(lower) > 0)
                and lower[-2] < min(zero_plus, zero_minus)
                and max(zero_plus, zero_minus) < upper[1])


def worst_dnl(cells, max_code):
    """Worst abs(DNL) of each copy over the steps into codes 1 to max_code."""
    return np.array([np.max(np.abs(hm.differential_nonlinearity(row, max_code)))
                     for row in cells])


def dac_figures(cells, halves, zeros):
    """Linearity over the split copies in LSB of each copy's own XB0, the
    DNL of parts drawn from their unit spread, and the zero step of the
    whole copies in LSB of the mean unit."""
    cells = np.asarray(cells, dtype=float)
    if cells.ndim != 2 or cells.shape[0] == 0:
        raise MeasureError("no DAC copies to take figures from")
    spread = hm.unit_spread(cells, halves)
    segment = hm.carry_dnl(cells)[:, hm.segment_columns()]
    worst_low = worst_dnl(cells, hm.DNL_CODES)
    worst_all = worst_dnl(cells, hm.FULL_SCALE_CODE)
    unit = float(np.mean(cells.sum(axis=1) / hm.cell_units().sum()))

    step_amps = zeros[1] - zeros[0]
    step_lsb = step_amps / unit
    pairs = min(len(cells), len(step_amps))
    return {
        "copies": len(cells),
        "zero_copies": len(step_amps),
        "unit_na": 1e9 * unit,
        "half_cell_lsb": spread["half_units"],
        "unit_sigma_pct": 100 * spread["unit"],
        "gain_sigma_pct": 100 * spread["gain"],
        "half_sigma_pct": 100 * spread["half"],
        "dnl_worst_lsb": float(np.max(worst_low)),
        "dnl_worst_all_lsb": float(np.max(worst_all)),
        "dnl_worst_copy": int(np.argmax(worst_all)),
        "dnl_carry_worst_lsb": hm.worst_magnitude(segment),
        "dnl_rms_carry_lsb": float(np.sqrt(np.mean(segment ** 2))),
        "dnl_carry_sigma_lsb": hm.carry_dnl_sigma(spread["unit"]),
        "dnl_carry_3sigma_lsb": hm.carry_dnl_3sigma(spread["unit"], spread["systematic"]),
        "dnl_over_limit": int(np.sum(worst_all > DNL_LIMIT)),
        "dnl_copies_over_half": int(np.sum(worst_all > hm.DNL_PART_LIMIT)),
        "dnl_over_half_pct": 100 * hm.dnl_exceed_share(spread["unit"],
                                                      systematic=spread["systematic"]),
        "zero_step_lsb": hm.worst_magnitude(step_lsb),
        "zero_step_mean_lsb": float(np.mean(step_lsb)),
        "zero_step_mean_na": 1e9 * float(np.mean(step_amps)),
        "monotonic_copies": sum(monotonic_with_zero(cells[copy], zeros[1][copy], zeros[0][copy])
                                for copy in range(pairs)),
    }


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def read_run(folder_or_text):
    """Split and zero copies from a run folder's two tables, or from one
    text that holds both."""
    cells, halves = split_currents(folder_or_text)
    return cells, halves, zero_currents(folder_or_text)


def simulate(folder):
    """Run the decks in folder on the sign-off netlists and read them back."""
    output = receive.run_deck("dac_chain", assemble(CHAIN_DECK, folder, {}), folder)
    chain = receive.read_figures(output, ["dac_hold_v", "chain_o1_mv"])
    hold = {".param hold_v": f".param hold_v = {chain['dac_hold_v']:.9g}"}
    receive.run_deck("dac_mismatch", assemble(DECK, folder, hold), folder)
    receive.run_deck("dac_zero", assemble(ZERO_DECK, folder, hold), folder)
    return read_run(folder), chain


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
            currents, chain = read_run(folder), {}
        else:
            currents, chain = simulate(folder)
        figures = dac_figures(*currents)
        figures.update(chain)
        measure.print_figures("dac_mismatch", figures)
    except (MeasureError, hm.ModelError) as error:
        print(f"dac.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
