# ----------------------------------------------------------------------------
# test_receive.py  Receive bench script and bench L-match
# ----------------------------------------------------------------------------

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import lmatch  # noqa: E402
import receive  # noqa: E402
from measure import MeasureError  # noqa: E402


# ----------------------------------------------------------------------------
# Carrier and simulator output
# ----------------------------------------------------------------------------

def test_emf_for_minus_50_dbm():
    # 10 nW available from 50 ohm: V = sqrt(8 R P) = 2 mV peak
    assert receive.emf_peak(-50) == pytest.approx(2e-3, rel=1e-9)
    assert receive.emf_peak(-56) == pytest.approx(2e-3 / 10 ** 0.3, rel=1e-9)


def test_read_figures_takes_last_value():
    text = "step_v = 1.0e-3\nnoise\nstep_v = 3.5e-3\ngate_peak_v = 0.012\n"
    figures = receive.read_figures(text, ["step_v", "gate_peak_v"])
    assert figures == {"step_v": 3.5e-3, "gate_peak_v": 0.012}


def test_read_figures_missing_fails():
    with pytest.raises(MeasureError, match="gate_drift_v"):
        receive.read_figures("step_v = 1e-3\n", ["step_v", "gate_drift_v"])


def test_read_figures_garbled_fails():
    with pytest.raises(MeasureError):
        receive.read_figures("step_v = abc\n", ["step_v"])
    with pytest.raises(MeasureError):
        receive.read_figures("step_v = nan\n", ["step_v"])


def test_simulator_errors_found():
    text = "Circuit: x\nError: no such vector foo\nstderr Error: bad\nNo error here\n"
    assert len(receive.simulator_errors(text)) == 2


@pytest.mark.parametrize("step_v, reference_mv, expected", [
    (3.6e-3, 3.0, 20.0),
    (3.0e-3, 3.6, -16.6667),
])
def test_agreement_sign(step_v, reference_mv, expected):
    assert receive.agreement(step_v, reference_mv) == pytest.approx(expected, rel=1e-4)


def test_agreement_without_reference_fails():
    with pytest.raises(MeasureError):
        receive.agreement(3e-3, 0.0)


def test_assemble_needs_every_setting(tmp_path, monkeypatch):
    template = tmp_path / "deck.sp"
    template.write_text("title\n.param emf_peak = 2m\nV1 a 0 {emf_peak}\n.end\n")
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    text = receive.assemble(str(template), str(tmp_path),
                            {".param emf_peak": ".param emf_peak = 1m"})
    assert text.splitlines()[:4] == ["title", ".include /h.spice", ".include /n.spice",
                                     ".param emf_peak = 1m"]
    with pytest.raises(MeasureError, match="set gate_peak_mv"):
        receive.assemble(str(template), str(tmp_path), {"set gate_peak_mv": "x"})


def test_assemble_without_signoff_fails(tmp_path, monkeypatch):
    template = tmp_path / "deck.sp"
    template.write_text("title\n.end\n")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        receive.assemble(str(template), str(tmp_path), {})


# ----------------------------------------------------------------------------
# L-match
# ----------------------------------------------------------------------------

def lossless_inductance(r_ohms, c_farads, frequency):
    """Textbook L-match into the series equivalent of R parallel C."""
    omega = 2 * math.pi * frequency
    q_load = omega * r_ohms * c_farads
    r_series = r_ohms / (1 + q_load ** 2)
    x_series = -r_ohms * q_load / (1 + q_load ** 2)
    x_branch = math.sqrt(50 * r_series - r_series ** 2)
    return (x_branch - x_series) / omega


def test_lossless_match_known_answer():
    inductance, loss, shunt = lmatch.solve(20e3, 300e-15, q=1e12)
    assert inductance == pytest.approx(lossless_inductance(20e3, 300e-15, 916e6), rel=1e-6)
    assert loss == pytest.approx(0, abs=1e-6)
    assert shunt > 0


@pytest.mark.parametrize("r_ohms, c_farads", [(97.6e3, 279e-15), (60e3, 320e-15)])
def test_source_sees_fifty_ohm(r_ohms, c_farads):
    inductance, loss, shunt = lmatch.solve(r_ohms, c_farads)
    omega = 2 * math.pi * lmatch.FREQUENCY
    load = 1 / (1 / r_ohms + 1j * omega * c_farads)
    branch = loss + 1j * omega * inductance + load
    seen = 1 / (1j * omega * shunt + 1 / branch)
    assert seen.real == pytest.approx(50, rel=1e-6)
    assert seen.imag == pytest.approx(0, abs=1e-6)
    assert loss == pytest.approx(omega * inductance / 15, rel=1e-9)


def test_match_rejects_low_load():
    with pytest.raises(ValueError):
        lmatch.solve(40.0, 300e-15)
    assert lmatch.main(["0.01", "300"]) == 1
