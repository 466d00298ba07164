# ----------------------------------------------------------------------------
# test_blocker.py  Blocker target's stepping and table
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import blocker  # noqa: E402


def row(dbm, status):
    return {"blocker_dbm": dbm, "status": status}


def test_highest_kept_in_either_order():
    rows = [row(-52, "received"), row(-46, "missed"), row(-49, "received")]
    assert blocker.highest_kept(rows) == -49
    assert blocker.highest_kept(list(reversed(rows))) == -49


def test_highest_kept_stops_at_the_first_loss():
    # a level kept above a lost one does not count
    rows = [row(-58, "received"), row(-55, "missed"), row(-52, "received")]
    assert blocker.highest_kept(rows) == -58


def test_highest_kept_none_when_the_first_is_lost():
    assert blocker.highest_kept([row(-58, "missed")]) is None
    assert blocker.highest_kept([row(-58, "run failed: exit 1")]) is None


def fake_levels(monkeypatch, limit):
    """Received at and below limit, missed above it."""
    seen = []

    def run_level(case, dbm, search_db, config, corner, out):
        seen.append(dbm)
        return row(dbm, "received" if dbm <= limit else "missed")

    monkeypatch.setattr(blocker, "run_level", run_level)
    return seen


def test_steps_up_until_lost(monkeypatch):
    seen = fake_levels(monkeypatch, -50)
    rows = blocker.step_case(blocker.CASES[0], -58, 3, 10, 30, "c", "tt", "o")
    assert seen == [-58, -55, -52, -49]
    assert blocker.highest_kept(rows) == -52


def test_steps_down_until_kept(monkeypatch):
    seen = fake_levels(monkeypatch, -62)
    rows = blocker.step_case(blocker.CASES[0], -58, 3, 10, 30, "c", "tt", "o")
    assert seen == [-58, -61, -64]
    assert blocker.highest_kept(rows) == -64


def test_steps_stop_at_the_level_count(monkeypatch):
    seen = fake_levels(monkeypatch, 0)
    blocker.step_case(blocker.CASES[0], -58, 3, 4, 30, "c", "tt", "o")
    assert seen == [-58, -55, -52, -49]


def test_a_failed_run_stops_the_case(monkeypatch):
    def run_level(case, dbm, search_db, config, corner, out):
        return row(dbm, "run failed: exit 1")

    monkeypatch.setattr(blocker, "run_level", run_level)
    rows = blocker.step_case(blocker.CASES[1], -58, 3, 5, 30, "c", "tt", "o")
    assert len(rows) == 1


def test_patient_config_includes_the_given_one(tmp_path):
    path = blocker.patient_config("signoff/howl.toml", str(tmp_path))
    with open(path) as handle:
        text = handle.read()
    assert 'include = "signoff/howl.toml"' in text
    assert f"patience = {blocker.PATIENCE}" in text
