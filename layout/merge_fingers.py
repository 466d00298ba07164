#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_fingers.py  Parallel fingers of an extracted netlist merged
# ----------------------------------------------------------------------------
"""Writes an extracted netlist with its parallel fingers merged.

Magic lists every finger and unit of a drawn block as a transistor of its own,
which nearly tripled the device count of the whole receiver and slowed its
carrier run past half an hour. Fingers of one model and size that share gate,
body and the same two channel nets become one device with m and mult set to
their count (mult scales the kit's mismatch with the area, as separate
fingers do), and their junction areas and perimeters are summed and shared
evenly between drain and source. Dummies whose four terminals sit on one net
carry nothing and are left out. Capacitors, resistors and every net stay as
extracted.
"""

import argparse
import sys
from collections import OrderedDict

SIZE_KEYS = ("w", "l")
JUNCTION_KEYS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    """The netlist cannot be read as an extracted subcircuit."""


def logical_lines(text):
    """Lines with '+' continuations joined, comments kept."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_transistor(line):
    """Name, four nets, model and parameters of a kit transistor line."""
    words = line.split()
    if len(words) < 6:
        raise NetlistError(f"short device line: {line}")
    name, nets, model = words[0], words[1:5], words[5]
    parameters = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unexpected word {word!r} in: {line}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    for key in SIZE_KEYS:
        if key not in parameters:
            raise NetlistError(f"no {key} in: {line}")
    return name, nets, model, parameters


def is_transistor(line):
    words = line.split()
    return (len(words) >= 6 and words[0][0] in "Xx"
            and ("fet_" in words[5]))


def number(value, line):
    try:
        return float(value)
    except ValueError as error:
        raise NetlistError(f"{value!r} is not a number in: {line}") from error


def merge(text):
    """Return the merged netlist text and the device counts before and after."""
    out = []
    groups = OrderedDict()
    before = 0
    dropped = 0
    for line in logical_lines(text):
        if not is_transistor(line):
            out.append(("line", line))
            continue
        before += 1
        name, (drain, gate, source, body), model, parameters = parse_transistor(line)
        if len({drain, gate, source, body}) == 1:
            dropped += 1
            continue
        extra = {key: value for key, value in parameters.items()
                 if key not in SIZE_KEYS + JUNCTION_KEYS}
        if extra:
            raise NetlistError(f"parameters {sorted(extra)} not expected in: {line}")
        channel = tuple(sorted((drain, source)))
        key = (model, gate, body, channel,
               number(parameters["w"], line), number(parameters["l"], line))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source,
                           "count": 0, "area": 0.0, "perimeter": 0.0,
                           "w": parameters["w"], "l": parameters["l"]}
            out.append(("device", key))
        group = groups[key]
        group["count"] += 1
        group["area"] += sum(number(parameters.get(k, "0"), line) for k in ("ad", "as"))
        group["perimeter"] += sum(number(parameters.get(k, "0"), line) for k in ("pd", "ps"))

    merged = []
    for kind, item in out:
        if kind == "line":
            merged.append(item)
            continue
        model, gate, body, _, _, _ = item
        group = groups[item]
        count = group["count"]
        area = group["area"] / (2 * count)
        perimeter = group["perimeter"] / (2 * count)
        merged.append(
            f"{group['name']} {group['drain']} {gate} {group['source']} {body} {model} "
            f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g} "
            f"w={group['w']} l={group['l']} m={count} mult={count}")
    if not any(line.lower().startswith(".subckt") for line in merged):
        raise NetlistError("no .subckt in the netlist")
    return "\n".join(merged) + "\n", before, len(groups), dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", help="netlist from signoff extract")
    parser.add_argument("target", help="merged netlist to write")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            text, before, after, dropped = merge(handle.read())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers.py: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(f"* merged by layout/merge_fingers.py from {args.source}\n")
        handle.write(text)
    print(f"{args.source}: {before} transistors, {after} after merging, "
          f"{dropped} shorted dummies left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
