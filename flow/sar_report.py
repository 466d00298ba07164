# ----------------------------------------------------------------------------
# sar_report.py  Readers for the howl_sar flow reports
# ----------------------------------------------------------------------------
"""Every reader raises ReportError on a missing, garbled or infinite value."""

import json
import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def _finite(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text} is not finite")
    return value


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def worst_slack(text, kind):
    """Slack of 'report_worst_slack -max' or '-min' in an OpenROAD log, in ns.

    kind is "max" (setup, recovery, gating setup) or "min" (hold, removal,
    gating hold). Exactly one such line must be present.
    """
    if kind not in ("max", "min"):
        raise ValueError(f"kind must be max or min, not {kind}")
    lines = re.findall(rf"^worst slack {kind}\s+(\S+)\s*$", text, flags=re.MULTILINE)
    if len(lines) != 1:
        raise ReportError(f"{len(lines)} 'worst slack {kind}' lines, expected one")
    slack = _finite(lines[0], f"worst slack {kind}")
    if abs(slack) >= 1e20:
        raise ReportError(f"worst slack {kind} is {slack}: no constrained path")
    return slack


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def route_violations(metrics_text):
    """Violations left by detailed routing, from the flow's 5_2_route.json.

    DRC errors after the last iteration plus nets that break the antenna rule.
    """
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    total = 0
    for key in ("detailedroute__route__drc_errors",
                "detailedroute__antenna__violating__nets"):
        if key not in metrics:
            raise ReportError(f"{key} missing from the route metrics")
        value = _finite(metrics[key], key)
        if value < 0 or value != int(value):
            raise ReportError(f"{key} is {value}, not a count")
        total += int(value)
    return total


def unrouted_nets(text):
    """Count printed by judge.tcl of signal nets with pins but no wire."""
    lines = re.findall(r"^howl unrouted_nets\s+(\S+)\s*$", text, flags=re.MULTILINE)
    if len(lines) != 1:
        raise ReportError(f"{len(lines)} unrouted_nets lines, expected one")
    value = _finite(lines[0], "unrouted_nets")
    if value < 0 or value != int(value):
        raise ReportError(f"unrouted_nets is {value}, not a count")
    return int(value)


# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

def derate_pct(sdc_text):
    """Smallest on-chip variation derate of an SDC, in percent.

    Each of cell and net delay needs an early factor below 1 and a late one
    above 1. A line without -cell_delay or -net_delay applies to both. A
    missing factor counts as no derate, so the result is then 0.
    """
    factors = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        options = [word for word in words[1:] if word.startswith("-")]
        numbers = [word for word in words[1:] if not word.startswith("-")]
        if len(numbers) != 1:
            raise ReportError(f"cannot read the derate line '{line.strip()}'")
        factor = _finite(numbers[0], "derate factor")
        edges = [edge for edge in ("early", "late") if f"-{edge}" in options]
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in options]
        unknown = set(options) - {"-early", "-late", "-cell_delay", "-net_delay",
                                  "-data", "-clock"}
        if len(edges) != 1 or unknown:
            raise ReportError(f"cannot read the derate line '{line.strip()}'")
        for kind in kinds or ["cell", "net"]:
            factors[(kind, edges[0])] = factor

    margins = []
    for kind in ("cell", "net"):
        early = factors.get((kind, "early"), 1.0)
        late = factors.get((kind, "late"), 1.0)
        margins.append(min(1.0 - early, late - 1.0))
    # rounded to a millionth of a percent, so 1.05 reads 5 and not 5.000000000000004
    return max(0.0, round(100.0 * min(margins), 6))


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def total_power_w(text):
    """Total power of an OpenSTA 'report_power' design table, in W."""
    lines = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$",
                       text, flags=re.MULTILINE)
    if len(lines) != 1:
        raise ReportError(f"{len(lines)} power Total lines, expected one")
    internal, switching, leakage, total = (_finite(value, "power") for value in lines[0])
    if min(internal, switching, leakage, total) < 0:
        raise ReportError("negative power in the report")
    if abs(internal + switching + leakage - total) > 1e-3 * total + 1e-15:
        raise ReportError("power parts do not add up to the total")
    return total


def activity_annotated(text):
    """Pins annotated from the VCD, and those left unannotated."""
    vcd = re.findall(r"^vcd\s+(\d+)\s*$", text, flags=re.MULTILINE)
    left = re.findall(r"^unannotated\s+(\d+)\s*$", text, flags=re.MULTILINE)
    if len(vcd) != 1 or len(left) != 1:
        raise ReportError("activity annotation report not found")
    return int(vcd[0]), int(left[0])
