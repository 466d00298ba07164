# ----------------------------------------------------------------------------
# test_timing.py  Bench calibration length against the logic
# ----------------------------------------------------------------------------

import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")


def read(relative):
    with open(os.path.join(ROOT, relative)) as handle:
        return handle.read()


def localparams(text):
    found = dict(re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text))
    return {name: int(value) for name, value in found.items()}


def spice_params(text):
    found = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\d+)\s*$", text, flags=re.MULTILINE))
    return {name: int(value) for name, value in found.items()}


# ----------------------------------------------------------------------------
# Parsers
# ----------------------------------------------------------------------------

def test_localparams_read():
    text = "localparam int WAIT_PERIODS = 8;\n    localparam int VOTES      = 3;\n"
    assert localparams(text) == {"WAIT_PERIODS": 8, "VOTES": 3}


def test_spice_params_read_integers_only():
    text = ".param votes = 3\n.param cal_done_t = {first_edge + 4u}\n.param wait_edges  = 8\n"
    assert spice_params(text) == {"votes": 3, "wait_edges": 8}


# ----------------------------------------------------------------------------
# Sequence
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def logic():
    found = localparams(read("rtl/howl_sar.sv"))
    for name in ("WAIT_PERIODS", "TRIAL_BITS", "VOTES"):
        assert name in found, f"{name} missing from rtl/howl_sar.sv"
    return found


def test_bench_timing_follows_logic(logic):
    bench = spice_params(read("benches/howl_timing.spice"))
    assert bench["wait_edges"] == logic["WAIT_PERIODS"]
    assert bench["trial_bits"] == logic["TRIAL_BITS"]
    assert bench["votes"] == logic["VOTES"]


def test_logic_bench_follows_logic(logic):
    bench = localparams(read("tests/sar/howl_sar_tb.sv"))
    assert bench["TRIAL_BITS"] == logic["TRIAL_BITS"]
    assert bench["VOTES"] == logic["VOTES"]


def test_votes_odd(logic):
    # a majority of an even count can tie
    assert logic["VOTES"] % 2 == 1
