# ----------------------------------------------------------------------------
# test_sar_report.py  Known-answer cases for the flow report readers
# ----------------------------------------------------------------------------

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))

import sar_report  # noqa: E402
from sar_report import ReportError  # noqa: E402

# ----------------------------------------------------------------------------
# Report text as OpenROAD writes it
# ----------------------------------------------------------------------------

SESSION = """\
OpenROAD 26Q2
Found 3 unannotated drivers.
Found 0 partially unannotated drivers.
howl unrouted_nets 0
worst slack max 1192.8931
worst slack min 0.0975
"""

POWER = """\
Annotated 753 pin activities.
vcd           753
unannotated     0
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           6.738430e-09 0.000000e+00 2.587811e-10 6.997211e-09   7.1%
Combinational        6.104033e-09 9.419803e-09 6.218748e-10 1.614571e-08  16.4%
Clock                6.544905e-08 4.420698e-09 1.202014e-10 6.998977e-08  71.0%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                7.829151e-08 1.384050e-08 1.000857e-09 9.313287e-08 100.0%
                            84.1%        14.9%         1.1%
"""

SDC = """\
create_clock -name clk -period 4000.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def route_json(drc=0, antenna=0):
    return json.dumps({
        "detailedroute__route__drc_errors__iter:0": 97,
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": antenna,
    })


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_slack_known_values():
    assert sar_report.worst_slack(SESSION, "max") == pytest.approx(1192.8931, abs=1e-6)
    assert sar_report.worst_slack(SESSION, "min") == pytest.approx(0.0975, abs=1e-6)


def test_slack_keeps_its_sign():
    text = SESSION.replace("worst slack min 0.0975", "worst slack min -0.0975")
    assert sar_report.worst_slack(text, "min") == pytest.approx(-0.0975, abs=1e-6)


@pytest.mark.parametrize("text", [
    "",
    SESSION.replace("worst slack max 1192.8931\n", ""),
    SESSION.replace("1192.8931", "1192.89.31"),
    SESSION.replace("1192.8931", "INF"),
    SESSION.replace("1192.8931", "1.0e+30"),
    SESSION + "worst slack max 1000.0\n",
])
def test_missing_or_garbled_setup_slack_raises(text):
    with pytest.raises(ReportError):
        sar_report.worst_slack(text, "max")


def test_slack_kind_must_be_max_or_min():
    with pytest.raises(ValueError):
        sar_report.worst_slack(SESSION, "setup")


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def test_route_violations_add_drc_and_antenna():
    assert sar_report.route_violations(route_json()) == 0
    assert sar_report.route_violations(route_json(drc=3, antenna=2)) == 5


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    json.dumps({"detailedroute__route__drc_errors": 0}),
    route_json(drc=-1),
    route_json(drc=1.5),
    route_json(drc="many"),
])
def test_missing_or_garbled_route_metrics_raise(text):
    with pytest.raises(ReportError):
        sar_report.route_violations(text)


def test_unrouted_nets():
    assert sar_report.unrouted_nets(SESSION) == 0
    assert sar_report.unrouted_nets(SESSION.replace("unrouted_nets 0", "unrouted_nets 2")) == 2
    with pytest.raises(ReportError):
        sar_report.unrouted_nets(SESSION.replace("howl unrouted_nets 0\n", ""))


# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

def test_derate_of_the_flow_sdc():
    assert sar_report.derate_pct(SDC) == 5.0


@pytest.mark.parametrize("early, late, answer", [
    (0.97, 1.05, 3.0),
    (0.95, 1.03, 3.0),
    (0.90, 1.10, 10.0),
    (0.9504, 1.05, 4.96),
])
def test_derate_takes_the_smaller_side(early, late, answer):
    text = f"set_timing_derate -early {early}\nset_timing_derate -late {late}\n"
    assert sar_report.derate_pct(text) == pytest.approx(answer, abs=1e-9)


def test_derate_on_cells_only_is_no_net_derate():
    text = "set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n"
    assert sar_report.derate_pct(text) == 0.0


def test_no_derate_is_zero():
    assert sar_report.derate_pct("create_clock -period 4000 [get_ports clk]\n") == 0.0


@pytest.mark.parametrize("line", [
    "set_timing_derate -early",
    "set_timing_derate -early 0.95 0.97",
    "set_timing_derate -early O.95",
    "set_timing_derate 0.95",
    "set_timing_derate -early -late 0.95",
    "set_timing_derate -early -cell_check 0.95",
])
def test_garbled_derate_raises(line):
    with pytest.raises(ReportError):
        sar_report.derate_pct(SDC + line + "\n")


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def test_total_power():
    assert sar_report.total_power_w(POWER) == pytest.approx(9.313287e-08, rel=1e-9)


@pytest.mark.parametrize("text", [
    "",
    POWER.replace("Total                7.829151e-08", "Totals               7.829151e-08"),
    POWER.replace("9.313287e-08 100.0%", "9.313287e-07 100.0%"),
    POWER.replace("9.313287e-08 100.0%", "nan 100.0%"),
    POWER + POWER,
])
def test_missing_or_garbled_power_raises(text):
    with pytest.raises(ReportError):
        sar_report.total_power_w(text)


def test_activity_annotation():
    assert sar_report.activity_annotated(POWER) == (753, 0)
    with pytest.raises(ReportError):
        sar_report.activity_annotated(POWER.replace("vcd           753\n", ""))
