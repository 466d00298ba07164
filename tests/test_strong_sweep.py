# ----------------------------------------------------------------------------
# test_strong_sweep.py  Input limits of the strong-input sweep
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import strong_sweep  # noqa: E402
from measure import MeasureError  # noqa: E402

COMMAND_LOG = """bits_ok = 2
strong: bits_sent 10
strong: bits_received 10
input_dbm = -10
cal_time_us = 76
gate_under_uv = -8.6e+02
gate_after_uv = 1.5e+01
gate_max_v = 1.30
gate_min_v = -0.83
drain_gate_max_v = 1.70
residue_mv = 0.52
threshold_mv = 1.55
"""


def point(tmp_path, name, log=COMMAND_LOG):
    folder = tmp_path / "runs" / "spec" / "strong" / name
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 benches/receive.py --bench strong\n")
    if log is not None:
        (folder / "command.log").write_text(log)
    return folder


def rows(*points):
    return [{"input_dbm": dbm, "status": status, "device_max_v": volts}
            for dbm, status, volts in points]


# ----------------------------------------------------------------------------
# One power
# ----------------------------------------------------------------------------

def test_point_figures(tmp_path):
    row = strong_sweep.read_point(str(point(tmp_path, "tt_input_dbm_-10")))
    assert row["bits_ok"] == 2
    assert row["bits_received"] == "10"
    assert row["gate_after_uv"] == pytest.approx(15.0)
    assert row["residue_mv"] == pytest.approx(0.52)
    assert row["threshold_mv"] == pytest.approx(1.55)
    assert row["device_max_v"] == pytest.approx(1.70)
    assert row["minutes"] >= 0


@pytest.mark.parametrize("high, low, drain, worst", [
    (1.3, -0.8, 1.7, 1.7), (1.9, -0.8, 1.7, 1.9), (1.3, -2.1, 1.7, 2.1)])
def test_device_voltage_takes_the_largest(high, low, drain, worst):
    figures = {"gate_max_v": high, "gate_min_v": low, "drain_gate_max_v": drain}
    assert strong_sweep.device_voltage(figures) == pytest.approx(worst)


def test_collect_matches_powers_and_flags_missing(tmp_path):
    point(tmp_path, "tt_input_dbm_-30")
    point(tmp_path, "tt_input_dbm_0", log=COMMAND_LOG.replace("bits_ok = 2", "bits_ok = 1"))
    point(tmp_path, "tt_input_dbm_-10", log=None)
    point(tmp_path, "ss_cold_input_dbm_-20")
    found = strong_sweep.collect(str(tmp_path / "runs"), "tt", [-30, -20, -10, 0])
    status = {row["input_dbm"]: row["status"] for row in found}
    assert status[-30] == "received"
    assert status[0] == "missed"
    assert status[-20].startswith("run failed")
    assert status[-10].startswith("run failed")


def test_garbled_log_fails(tmp_path):
    folder = point(tmp_path, "tt_input_dbm_-10",
                   log=COMMAND_LOG.replace("gate_max_v = 1.30", "gate_max_v = abc"))
    with pytest.raises(MeasureError):
        strong_sweep.read_point(str(folder))


def test_missing_residue_fails(tmp_path):
    folder = point(tmp_path, "tt_input_dbm_-10",
                   log=COMMAND_LOG.replace("residue_mv = 0.52\n", ""))
    with pytest.raises(MeasureError, match="residue_mv"):
        strong_sweep.read_point(str(folder))


def test_missing_bits_received_fails(tmp_path):
    folder = point(tmp_path, "tt_input_dbm_-10",
                   log=COMMAND_LOG.replace("strong: bits_received 10\n", ""))
    with pytest.raises(MeasureError, match="bits_received"):
        strong_sweep.read_point(str(folder))


# ----------------------------------------------------------------------------
# Powers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("lowest, highest, step, powers", [
    (-30, 0, 10, [-30, -20, -10, 0]),
    (-45, 0, 10, [-45, -35, -25, -15, -5, 0]),
    (-10, -10, 5, [-10]),
])
def test_power_steps(lowest, highest, step, powers):
    assert strong_sweep.power_steps(lowest, highest, step) == powers


@pytest.mark.parametrize("lowest, highest, step", [(0, -30, 10), (-30, 0, 0), (-30, 0, -5)])
def test_power_steps_backwards_fails(lowest, highest, step):
    with pytest.raises(MeasureError):
        strong_sweep.power_steps(lowest, highest, step)


# ----------------------------------------------------------------------------
# Input limits
# ----------------------------------------------------------------------------

def test_highest_received_stops_at_first_miss_in_either_order():
    table = rows((-30, "received", 0.6), (-20, "received", 0.9),
                 (-10, "missed", 1.3), (0, "received", 2.3))
    assert strong_sweep.highest_received(table) == -20
    assert strong_sweep.highest_received(list(reversed(table))) == -20


def test_failed_run_is_not_received():
    table = rows((-30, "received", 0.6), (-20, "run failed: no run.log", 0.9))
    assert strong_sweep.highest_received(table) == -30


def test_rating_crossing_interpolates_in_db():
    # 0.9 V at -10 dBm and 3.6 V at 0 dBm: 1.8 V is 6.02 of the 12.04 dB
    table = rows((-10, "received", 0.9), (0, "missed", 3.6))
    assert strong_sweep.rating_crossing(table) == pytest.approx(-5.0, abs=0.01)
    assert strong_sweep.rating_crossing(list(reversed(table))) == pytest.approx(-5.0, abs=0.01)


def test_rating_crossing_takes_the_first_pair():
    table = rows((-30, "received", 0.5), (-20, "received", 0.9),
                 (-10, "received", 3.6), (0, "missed", 7.2))
    assert strong_sweep.rating_crossing(table) == pytest.approx(-15.0, abs=0.01)


def test_rating_not_reached_and_already_passed():
    assert strong_sweep.rating_crossing(rows((-30, "received", 0.5))) is None
    with pytest.raises(MeasureError):
        strong_sweep.rating_crossing(rows((-30, "received", 2.0), (-20, "received", 3.0)))
