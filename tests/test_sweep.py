# ----------------------------------------------------------------------------
# test_sweep.py  Lowest received power of the receive sweep
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import sweep  # noqa: E402


def rows(*points):
    return [{"input_dbm": dbm, "status": status} for dbm, status in points]


# ----------------------------------------------------------------------------
# Lowest power received
# ----------------------------------------------------------------------------

def test_lowest_stops_at_first_miss():
    table = rows((-50, "received"), (-52, "received"), (-54, "missed"),
                 (-56, "received"))
    assert sweep.lowest_received(table, -50) == -52


def test_lowest_in_either_order():
    forward = rows((-50, "received"), (-52, "received"), (-54, "missed"))
    assert sweep.lowest_received(forward, -50) == -52
    assert sweep.lowest_received(list(reversed(forward)), -50) == -52


def test_failed_run_is_not_received():
    table = rows((-50, "received"), (-52, "run failed: no command.log"))
    assert sweep.lowest_received(table, -50) == -50


def test_nothing_received():
    assert sweep.lowest_received(rows((-50, "missed")), -50) is None
    assert sweep.lowest_received([], -50) is None
