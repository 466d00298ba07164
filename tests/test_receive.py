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


def test_assemble_keeps_a_written_include(tmp_path, monkeypatch):
    template = tmp_path / "deck.sp"
    template.write_text("title\n.include written_core.spice\n.end\n")
    (tmp_path / "written_core.spice").write_text("* core\n")
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    text = receive.assemble(str(template), str(tmp_path), {})
    assert f".include {tmp_path / 'written_core.spice'}" in text.splitlines()
    (tmp_path / "written_core.spice").unlink()
    with pytest.raises(MeasureError, match="no file written_core.spice"):
        receive.assemble(str(template), str(tmp_path), {})


# ----------------------------------------------------------------------------
# Logic taken out for the DC nulls
# ----------------------------------------------------------------------------

RECEIVER = """* top
.subckt howl_rx vdd vss rf_in en clk thr0 load code0 data cal_done cal_sat
+ atb_p atb_n rf_open
XBIAS vdd vss en vbp vbn bias_ok howl_bias
XDET  vdd vss vbp rf_in atb_n atb_p cal_done shunt howl_det
XBB   vdd vss vbn atb_p atb_n o1p o1n o2p o2n howl_bb
XCMP  vdd vss clk o2p o2n data howl_cmp
ALIN  [rf_open code0 load thr0 data en clk]
+     [d_open d_code0 d_load d_thr0 d_cmp d_en d_clk] howl_logic_in
CLOPEN rf_open vss 2f
ASAR  [d_code0 d_load d_thr0 d_cmp d_en d_clk] [d_sat d_cal d_half d_m6 d_m5 d_m4
+      d_m3 d_m2 d_m1 d_m0 d_sgn] howl_sar_model
RDSH   o_shunt shunt   2k
RDSAT  o_sat  cal_sat  2k
RDCAL  o_cal  cal_done 2k
RDHALF o_half half     2k
RDM6   o_m6   m6 2k
RDM5   o_m5   m5 2k
RDM4   o_m4   m4 2k
RDM3   o_m3   m3 2k
RDM2   o_m2   m2 2k
RDM1   o_m1   m1 2k
RDM0   o_m0   m0 2k
RDSGN  o_sgn  sgn 2k
.model howl_logic_in  adc_bridge (in_low=0.7)
.model howl_sar_model d_cosim (simulation="$ROOT/build/cosim/howl_sar_cosim.so")
.ends howl_rx
"""


def test_core_drops_the_logic_and_keeps_the_rest():
    core = receive.analog_core(RECEIVER)
    lines = core.splitlines()
    assert lines[0] == ".subckt howl_rx_core " + " ".join(receive.CORE_PORTS)
    assert lines[-1] == ".ends howl_rx_core"
    assert not any(line.split()[0].lower().startswith("a") for line in lines[1:-1])
    assert "d_cosim" not in core and "adc_bridge" not in core
    assert "RDM3   o_m3   m3 2k" in lines
    assert any(line.startswith("XCMP") for line in lines)


def test_core_of_a_receiver_without_trim_outputs_fails():
    with pytest.raises(MeasureError, match="o_m3"):
        receive.analog_core(RECEIVER.replace("RDM3   o_m3   m3 2k\n", ""))
    with pytest.raises(MeasureError, match="no complete"):
        receive.analog_core(RECEIVER.replace(".ends howl_rx", ""))


def test_core_of_a_receiver_without_the_mode_pin_fails():
    with pytest.raises(MeasureError, match="rf_open"):
        receive.analog_core(RECEIVER.replace("+ atb_p atb_n rf_open", "+ atb_p atb_n"))


# ----------------------------------------------------------------------------
# Codes and figures of the two runs
# ----------------------------------------------------------------------------

def tie(settings, bit):
    return settings[f"RCODE{bit}"].split()[2]


def test_code_pins_most_significant_first():
    settings = receive.code_settings(1, 100)
    # 100 = 64 + 32 + 4, code7 the sign
    high = [bit for bit in range(8) if tie(settings, bit) == "vdd"]
    assert high == [2, 5, 6, 7]
    assert all(tie(receive.code_settings(0, 0), bit) == "0" for bit in range(8))
    settings = receive.code_settings(0, 1)
    assert [bit for bit in range(8) if tie(settings, bit) == "vdd"] == [0]


@pytest.mark.parametrize("sign, magnitude", [(2, 5), (1, 128), (0, -1)])
def test_code_out_of_range_fails(sign, magnitude):
    with pytest.raises(MeasureError):
        receive.code_settings(sign, magnitude)


@pytest.mark.parametrize("sign, magnitude, half, units", [
    (1, 8, 1, 17), (0, 0, 1, -1), (0, 11, 1, -23), (1, 127, 1, 255)])
def test_half_units(sign, magnitude, half, units):
    assert receive.half_units(sign, magnitude, half) == units


@pytest.mark.parametrize("threshold_v", [1.6e-3, -1.6e-3])
def test_lsb_from_threshold(threshold_v):
    figures = receive.trim_lsb(threshold_v, 8)
    assert figures["threshold_mv"] == pytest.approx(1.6)
    assert figures["lsb_mv"] == pytest.approx(0.2)


def test_lsb_without_threshold_fails():
    with pytest.raises(MeasureError):
        receive.trim_lsb(0.0, 8)
    with pytest.raises(MeasureError):
        receive.trim_lsb(1.6e-3, 0)


@pytest.mark.parametrize("calibration_v, carrier_v, signed_uv", [
    (12e-6, 16e-6, 4.0), (16e-6, 12e-6, -4.0)])
def test_quiet_agreement_in_lsb(calibration_v, carrier_v, signed_uv):
    figures = receive.quiet_figures({"quiet_atb_v": calibration_v}, carrier_v, 0.2)
    assert figures["quiet_atb_difference_signed_uv"] == pytest.approx(signed_uv)
    assert figures["quiet_atb_difference_uv"] == pytest.approx(4.0)
    assert figures["quiet_atb_difference_lsb"] == pytest.approx(0.02)
    assert figures["quiet_atb_calibration_uv"] == pytest.approx(1e6 * calibration_v)


def test_quiet_agreement_without_lsb_fails():
    with pytest.raises(MeasureError):
        receive.quiet_figures({"quiet_atb_v": 1e-6}, 2e-6, 0.0)


def test_input_power_sources(monkeypatch):
    monkeypatch.delenv("HOWL_INPUT_DBM", raising=False)
    monkeypatch.delenv("SIGNOFF_INPUT_DBM", raising=False)
    assert receive.input_power("receive", None) == -50.0
    assert receive.input_power("strong", -12.0) == -12.0
    with pytest.raises(MeasureError, match="SIGNOFF_INPUT_DBM"):
        receive.input_power("strong", None)
    monkeypatch.setenv("SIGNOFF_INPUT_DBM", "-10")
    assert receive.input_power("strong", None) == -10.0
    monkeypatch.setenv("SIGNOFF_INPUT_DBM", "ten")
    with pytest.raises(MeasureError, match="not a number"):
        receive.input_power("strong", None)
    monkeypatch.setenv("HOWL_INPUT_DBM", "nan")
    with pytest.raises(MeasureError):
        receive.input_power("receive", None)


def test_strong_without_power_fails_from_command_line(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_INPUT_DBM", raising=False)
    assert receive.main(["--bench", "strong", "--dir", str(tmp_path)]) == 1
    assert "SIGNOFF_INPUT_DBM" in capsys.readouterr().err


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


# ----------------------------------------------------------------------------
# Carrier frequency
# ----------------------------------------------------------------------------

def test_carrier_default_916(monkeypatch):
    monkeypatch.delenv("HOWL_CARRIER_MHZ", raising=False)
    assert receive.carrier_hz() == 916e6


def test_carrier_band_edges(monkeypatch):
    monkeypatch.setenv("HOWL_CARRIER_MHZ", "906")
    assert receive.carrier_hz() == pytest.approx(906e6, rel=1e-12)
    monkeypatch.setenv("HOWL_CARRIER_MHZ", "924")
    assert receive.carrier_hz() == pytest.approx(924e6, rel=1e-12)


def test_carrier_outside_band_fails(monkeypatch):
    monkeypatch.setenv("HOWL_CARRIER_MHZ", "868")
    with pytest.raises(MeasureError, match="outside"):
        receive.carrier_hz()


def test_carrier_garbled_fails(monkeypatch):
    monkeypatch.setenv("HOWL_CARRIER_MHZ", "916MHz")
    with pytest.raises(MeasureError, match="not a number"):
        receive.carrier_hz()


# ----------------------------------------------------------------------------
# Blocker
# ----------------------------------------------------------------------------

BLOCKER_VARIABLES = ("HOWL_BLOCKER_DBM", "HOWL_BLOCKER_FROM", "HOWL_BLOCKER_SEARCH_DB")


def set_blocker(monkeypatch, dbm, start, search_db):
    for name, value in zip(BLOCKER_VARIABLES, (dbm, start, search_db)):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)


def test_no_blocker_without_its_power(monkeypatch):
    set_blocker(monkeypatch, None, "enable", "30")
    assert receive.blocker_settings() is None


def test_blocker_from_enable_square_law_through_the_shunt(monkeypatch):
    # -40 dBm through 30 dB is -70 dBm at the gates: 20 dB below -50 dBm
    set_blocker(monkeypatch, "-40", "enable", "30")
    found = receive.blocker_settings()
    assert found["drive_v"] == pytest.approx(0.11e-2, rel=1e-9)
    assert found["carrier"][".param blocker_peak"].endswith(f"{receive.emf_peak(-40):.6g}")


def test_blocker_from_enable_with_the_input_open(monkeypatch):
    set_blocker(monkeypatch, "-46", "enable", "0")
    assert receive.blocker_settings()["drive_v"] == pytest.approx(0.11 * 10 ** 0.4, rel=1e-9)


def test_blocker_after_cal_done_leaves_the_search_quiet(monkeypatch):
    set_blocker(monkeypatch, "-40", "cal_done", "30")
    found = receive.blocker_settings()
    assert found["drive_v"] == 0
    assert found["carrier"][".param blocker_peak"].endswith(f"{receive.emf_peak(-40):.6g}")


@pytest.mark.parametrize("dbm,start,search_db,message", [
    ("-40", "enable", None, "HOWL_BLOCKER_SEARCH_DB"),
    ("-40", "later", "30", "HOWL_BLOCKER_FROM"),
    ("-40", None, "30", "HOWL_BLOCKER_FROM"),
    ("loud", "enable", "30", "not a number"),
    ("-40", "enable", "-3", "cannot be negative"),
])
def test_blocker_garbled_fails(monkeypatch, dbm, start, search_db, message):
    set_blocker(monkeypatch, dbm, start, search_db)
    with pytest.raises(MeasureError, match=message):
        receive.blocker_settings()
