# ----------------------------------------------------------------------------
# test_channels.py  Matches and figures of the channel-selection attempts
# ----------------------------------------------------------------------------

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import channels  # noqa: E402
import lmatch  # noqa: E402
from measure import MeasureError  # noqa: E402
from receive import read_figures  # noqa: E402

SIX_DB = 20 * math.log10(2)

FIXTURE = """.param lmatch_l   = 100.04n
.param lmatch_rl  = 38.38
.param lmatch_csh = 1.309p
"""


# ----------------------------------------------------------------------------
# Match networks
# ----------------------------------------------------------------------------

def test_spice_numbers():
    assert channels.spice_number("100.04n") == pytest.approx(100.04e-9)
    assert channels.spice_number("1.309p") == pytest.approx(1.309e-12)
    assert channels.spice_number("38.38") == pytest.approx(38.38)
    assert channels.spice_number("2Meg") == pytest.approx(2e6)
    for garbled in ("", "abc", "1.3x", "1..3p"):
        with pytest.raises(MeasureError):
            channels.spice_number(garbled)


def test_fixture_match_read():
    inductance, loss, shunt = channels.fixture_match(FIXTURE)
    assert (inductance, loss, shunt) == pytest.approx((100.04e-9, 38.38, 1.309e-12))


def test_fixture_match_missing_or_twice():
    with pytest.raises(MeasureError):
        channels.fixture_match(FIXTURE.replace(".param lmatch_rl  = 38.38\n", ""))
    with pytest.raises(MeasureError):
        channels.fixture_match(FIXTURE + ".param lmatch_l = 90n\n")


def test_matched_load_inverts_lmatch():
    for r_ohms, c_farads in ((57.91e3, 310.6e-15), (20e3, 400e-15)):
        inductance, loss, shunt = lmatch.solve(r_ohms, c_farads)
        conductance, capacitance = channels.matched_load(inductance, loss, shunt)
        assert conductance == pytest.approx(1 / r_ohms, rel=1e-6)
        assert capacitance == pytest.approx(c_farads, rel=1e-6)


def test_matched_load_refuses_a_bare_source():
    with pytest.raises(MeasureError):
        channels.matched_load(0.0, 0.0, 0.0)


def test_peaking_inductance_of_a_series_circuit():
    # Behind a huge shunt C the EMF reaches the loop as V / (j w Csh 50), and
    # with no load loss the loop is a series RLC read across C. Its response
    # then peaks at w0 when w0^2 L C = (2 + sqrt(1 - 2/q^2)) / (3 + 2/q^2).
    capacitance = 300e-15
    q = 15.0
    omega = 2 * math.pi * channels.FREQUENCY
    product = (2 + math.sqrt(1 - 2 / q ** 2)) / (3 + 2 / q ** 2)
    expected = product / (omega ** 2 * capacitance)
    inductance, loss = channels.peaking_inductance(1e-3, 1e-12, capacitance, q=q)
    assert inductance == pytest.approx(expected, rel=1e-5)
    assert loss == pytest.approx(omega * inductance / q, rel=1e-9)


def test_pad_is_the_difference():
    conductance, capacitance = channels.pad((17e-6, 310e-15), (16e-6, 260e-15))
    assert conductance == pytest.approx(1e-6)
    assert capacitance == pytest.approx(50e-15)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_rejection_takes_the_smaller_side():
    gates = {898: 1.0, 914: 1.0, 916: 2.0, 918: 1.5, 934: 0.5}
    assert channels.rejection_db(gates, 916, 2) == pytest.approx(20 * math.log10(2 / 1.5))
    assert channels.rejection_db(gates, 916, 18) == pytest.approx(SIX_DB)
    swapped = {898: 0.5, 914: 1.5, 916: 2.0, 918: 1.0, 934: 1.0}
    assert channels.rejection_db(swapped, 916, 2) == pytest.approx(20 * math.log10(2 / 1.5))
    assert channels.rejection_db(swapped, 916, 18) == pytest.approx(SIX_DB)


def test_rejection_is_negative_when_a_neighbour_is_stronger():
    gates = {914: 2.0, 916: 1.0, 918: 0.5}
    assert channels.rejection_db(gates, 916, 2) == pytest.approx(-SIX_DB)


def test_rejection_needs_every_frequency():
    with pytest.raises(MeasureError):
        channels.rejection_db({914: 1.0, 916: 2.0}, 916, 2)
    with pytest.raises(MeasureError):
        channels.rejection_db({914: 0.0, 916: 2.0, 918: 1.0}, 916, 2)


def test_cost_is_positive_for_a_loss():
    assert channels.cost_db(0.5, 1.0) == pytest.approx(SIX_DB)
    assert channels.cost_db(2.0, 1.0) == pytest.approx(-SIX_DB)
    with pytest.raises(MeasureError):
        channels.cost_db(0.0, 1.0)


def test_return_loss():
    assert channels.return_loss_db(0.5) == pytest.approx(SIX_DB)
    for gamma in (0.0, 1.0, 1.2, float("nan")):
        with pytest.raises(MeasureError):
            channels.return_loss_db(gamma)


def test_best_code_in_either_order():
    assert channels.best_code({0: 0.1, 1: 0.3, 2: 0.2}) == 1
    assert channels.best_code({2: 0.2, 1: 0.3, 0: 0.1}) == 1
    assert channels.best_code({3: 0.2, 1: 0.2}) == 1
    with pytest.raises(MeasureError):
        channels.best_code({})


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def figures():
    """Flat responses at Gamma 0.01 for today's match, except bank code 2,
    which rejects both far neighbours of 906 MHz by 6 dB, and code 5, which
    does so for 924 MHz."""
    values = {}
    for prefix in ("today", "transformed", "undercoupled"):
        values.update({f"{prefix}_gate_{frequency}": 4.0
                       for frequency in channels.around(916)})
        values[f"{prefix}_gamma_916"] = 0.01
        values[f"{prefix}_grid_error_hz"] = 0.0
    for code in range(channels.BANK_CODES):
        for wanted in (906, 924):
            for frequency in channels.around(wanted):
                values[f"bank{code}_gate_{frequency}"] = 2.0
            values[f"bank{code}_gamma_{wanted}"] = 0.1
        values[f"bank{code}_grid_error_hz"] = 0.0
    values["bank2_gate_888"] = 1.0
    values["bank2_gate_924"] = 1.0
    values["bank5_gate_906"] = 1.0
    values["bank5_gate_942"] = 1.0
    return values


MATCHES = {name: (100e-9, 38.0, 1.3e-12)
           for name in ("today", "bank", "transformed", "undercoupled")}


def test_table_picks_the_bank_code_and_costs_it():
    rows = channels.table(figures(), MATCHES)
    assert [item["wanted_mhz"] for item in rows] == [916, 906, 924, 916, 916]
    assert rows[1]["setting"].startswith("bank code 2 ")
    assert rows[2]["setting"].startswith("bank code 5 ")
    for item in rows[1:3]:
        assert item["rejection_18mhz_db"] == pytest.approx(SIX_DB)
        assert item["gate_cost_db"] == pytest.approx(SIX_DB)
    assert rows[0]["return_loss_db"] == pytest.approx(40.0)


def test_table_fails_on_a_missing_figure():
    values = figures()
    del values["bank5_gate_922"]
    with pytest.raises(MeasureError):
        channels.table(values, MATCHES)


def test_table_fails_off_the_channel_grid():
    values = figures()
    values["bank3_grid_error_hz"] = 1e6
    with pytest.raises(MeasureError):
        channels.table(values, MATCHES)


def test_table_fails_when_today_is_not_matched():
    values = figures()
    values["today_gamma_916"] = 0.5
    with pytest.raises(MeasureError):
        channels.table(values, MATCHES)


def test_garbled_log_fails():
    names = channels.attempt_names([("today", [916])])
    log = "\n".join(f"{name} = 1.5" for name in names)
    assert read_figures(log, names)["today_gate_916"] == 1.5
    with pytest.raises(MeasureError):
        read_figures(log.replace("today_gate_914 = 1.5", "today_gate_914 = nan"), names)
    with pytest.raises(MeasureError):
        read_figures(log.replace("today_gamma_916 = 1.5", ""), names)


# ----------------------------------------------------------------------------
# Deck and corner
# ----------------------------------------------------------------------------

def test_deck_needs_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MeasureError):
        channels.deck_text({"process": "tt", "temp": 27, "vdd": 1.8}, {"solved": 0})


def test_deck_keeps_its_title_and_resolves_includes(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = channels.deck_text({"process": "tt", "temp": 27, "vdd": 1.8},
                              {"solved": 1, "pad_c": 5e-14})
    lines = text.splitlines()
    assert lines[0].startswith("* HOWL")
    assert lines[1] == ".lib /kit/sky130A/libs.tech/combined/sky130.lib.spice tt"
    assert ".param solved = 1" in lines
    assert ".param pad_c = 5e-14" in lines
    includes = [line.split()[1] for line in lines if line.startswith(".include ")]
    assert includes and all(os.path.isabs(path) for path in includes)


def test_corner_settings():
    assert channels.corner_settings("tt")["vdd"] == pytest.approx(1.8)
    with pytest.raises(MeasureError):
        channels.corner_settings("no_corner")
    with pytest.raises(MeasureError):
        channels.corner_settings("ss_cold")
