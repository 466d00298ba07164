# ----------------------------------------------------------------------------
# test_measure.py  Known-answer cases for the bench measurements
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import measure  # noqa: E402

VDD = 1.8
PERIOD = 4e-6
STEP = 10e-9


# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------

def clock(time):
    """250 kHz clock with rising edges at 4 us, 8 us and so on."""
    phase = np.mod(time, PERIOD)
    return np.where(phase < PERIOD / 2, VDD, 0.0) * (time >= PERIOD / 2)


def step(time, at, low=0.0, high=VDD):
    return np.where(time >= at, high, low)


def held_decisions(time, decide):
    """data as a comparator holds it: the decision at each rising edge."""
    data = np.zeros_like(time)
    edges = np.arange(PERIOD, time[-1], PERIOD)
    for edge in edges:
        data[time >= edge + 0.2e-6] = VDD if decide(edge) else 0.0
    return data


def write_table(path, columns):
    names = list(columns)
    matrix = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, matrix, fmt="%.9e")
    return str(path)


def trim_lines(time, code):
    """Trim lines for a signed code in LSB (half cell on)."""
    lines = {}
    magnitude = int(abs(code))
    for bit, name in enumerate(["m0", "m1", "m2", "m3", "m4", "m5", "m6"]):
        lines[f"v(xrx.{name})"] = np.full_like(time, VDD if magnitude >> bit & 1 else 0.0)
    lines["v(xrx.half)"] = np.full_like(time, VDD)
    lines["v(xrx.sgn)"] = np.full_like(time, VDD if code > 0 else 0.0)
    return lines


def receiver_columns(time, data, diff, code, saturated=False):
    """Columns every whole-receiver table has: en at 2 us, cal_done at 66 us."""
    columns = {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(en)": step(time, 2e-6),
        "v(clk)": clock(time),
        "v(data)": data,
        "v(cal_done)": step(time, 66e-6),
        "v(cal_sat)": step(time, 66e-6) if saturated else np.zeros_like(time),
        "v(atb_p)": 1.3 + diff,
        "v(atb_n)": np.full_like(time, 1.3),
    }
    columns.update(trim_lines(time, code))
    return columns


def receive_table(bits="101", step_v=4.8e-3, received=None, saturated=False):
    time = np.arange(0, 118e-6, STEP)
    envelope = np.zeros_like(time)
    for index, bit in enumerate(bits):
        start = 104e-6 + index * PERIOD
        if bit == "1":
            envelope[(time >= start) & (time < start + PERIOD)] = 1.0
    received = bits if received is None else received
    edge_bits = {round((108e-6 + i * PERIOD) * 1e9): b for i, b in enumerate(received)}
    data = held_decisions(time, lambda edge: edge_bits.get(round(edge * 1e9), "0") == "1")
    columns = receiver_columns(time, data, step_v * envelope, -12.5, saturated)
    columns["v(env)"] = envelope
    return columns


def trim_table(trip, saturated=False, hysteresis=0.0, start=86e-6, stop=168e-6,
               fast=1.0, fast_until=0.0):
    """Trip-point search: from start the injection walks 0.04 mV a decision,
    fast times that until fast_until, toward where data flips, which is trip
    above the quiet differential, raised by half the hysteresis for a rising
    input and lowered by half for a falling one."""
    time = np.arange(0, stop, STEP)
    quiet = 0.8e-3
    speed = np.where(time < fast_until, fast, 1.0)
    slope = 0.04e-3 / PERIOD * speed
    walk = np.zeros_like(time)
    data = np.zeros_like(time)
    level = 0
    rising = True
    edges = set(np.round(np.arange(PERIOD, stop, PERIOD) / STEP).astype(int))
    pending = None
    for index in range(1, time.size):
        direction = -1.0 if level else 1.0
        moving = time[index] > start
        walk[index] = walk[index - 1] + (slope[index] * direction * STEP if moving else 0.0)
        if index in edges:
            rising = direction > 0 if moving else rising
            offset = trip + (hysteresis / 2 if rising else -hysteresis / 2)
            pending = (index + round(0.2e-6 / STEP), int(walk[index] > offset))
        if pending and index == pending[0]:
            level = pending[1]
            pending = None
        data[index] = VDD if level else 0.0
    diff = quiet + walk
    columns = receiver_columns(time, data, diff, 7.5, saturated)
    columns["v(walk)"] = walk
    columns["v(fast)"] = speed
    return columns


# ----------------------------------------------------------------------------
# Signal helpers
# ----------------------------------------------------------------------------

def test_crossings_direction_and_time():
    time = np.linspace(0, 1, 100001)
    wave = np.sin(2 * np.pi * 2 * time)
    rising = measure.crossings(time, wave, 0.5, rising=True)
    falling = measure.crossings(time, wave, 0.5, rising=False)
    assert rising == pytest.approx([1 / 24, 1 / 2 + 1 / 24], abs=1e-5)
    assert falling == pytest.approx([5 / 24, 1 / 2 + 5 / 24], abs=1e-5)


def test_mean_over_partial_window():
    time = np.linspace(0, 10, 11)
    values = np.where(time < 5, 1.0, 3.0)
    assert measure.mean_over(time, values, 6, 10) == pytest.approx(3.0)
    assert measure.mean_over(time, np.full_like(time, 2.0), 0.5, 9.5) == pytest.approx(2.0)


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def test_receive_all_bits(tmp_path):
    path = write_table(tmp_path / "receive.txt", receive_table())
    figures = measure.receive_figures(measure.load_table(path))
    assert figures["bits_ok"] == 3
    assert figures["bits_sent"] == "101"
    assert figures["cal_time_us"] == pytest.approx(64.0, abs=0.05)
    assert figures["step_mv"] == pytest.approx(4.8, rel=0.02)
    assert figures["cal_code_lsb"] == pytest.approx(-12.5)
    assert figures["cal_sat"] == 0


def test_receive_counts_wrong_bits(tmp_path):
    path = write_table(tmp_path / "receive.txt", receive_table(received="010"))
    figures = measure.receive_figures(measure.load_table(path))
    assert figures["bits_ok"] == 0
    assert figures["bits_received"] == "010"


def test_receive_one_wrong_bit_other_pattern(tmp_path):
    path = write_table(tmp_path / "receive.txt", receive_table(bits="110", received="100"))
    assert measure.receive_figures(measure.load_table(path))["bits_ok"] == 2


def test_listen_current_sign_and_window(tmp_path):
    time = np.arange(0, 124e-6, STEP)
    # 2.5 uA flowing out of the supply source, plus 20 uA before calibration
    current = -(2.5e-6 + 20e-6 * (time < 66e-6))
    columns = {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(en)": step(time, 2e-6),
        "v(clk)": clock(time),
        "v(cal_done)": step(time, 66e-6),
        "v(cal_sat)": np.zeros_like(time),
        "i(vdd)": current,
    }
    path = write_table(tmp_path / "listen.txt", columns)
    figures = measure.listen_figures(measure.load_table(path))
    assert figures["idd_ua"] == pytest.approx(2.5, rel=1e-3)
    assert figures["cal_sat"] == 0


@pytest.mark.parametrize("trip", [0.1e-3, -0.1e-3, 0.2e-3, -0.43e-3])
def test_trim_residual_known_trip(tmp_path, trip):
    path = write_table(tmp_path / "trim.txt", trim_table(trip))
    figures = measure.trim_figures(measure.load_table(path))
    # each crossing is bracketed by two decisions 0.04 mV apart
    assert figures["trip_mv"] == pytest.approx(trip * 1e3, abs=0.021)
    assert figures["residual_mv"] == pytest.approx(abs(trip) * 1e3, abs=0.021)
    assert figures["flip_step_mv"] == pytest.approx(0.04, rel=0.02)
    assert figures["quiet_mv"] == pytest.approx(0.8, abs=1e-6)
    assert figures["cal_code_lsb"] == pytest.approx(7.5)
    assert figures["cal_sat"] == 0


@pytest.mark.parametrize("trip", [0.1e-3, -0.3e-3, 0.6e-3, -0.7e-3])
def test_trim_residual_two_speeds(tmp_path, trip):
    # four decisions four times as fast, then slow ones: the fast ones may
    # flip data too, but only the slow ones bracket the trip point
    path = write_table(tmp_path / "trim.txt",
                       trim_table(trip, fast=4.0, fast_until=102e-6, stop=140e-6))
    figures = measure.trim_figures(measure.load_table(path))
    assert figures["trip_mv"] == pytest.approx(trip * 1e3, abs=0.021)
    assert figures["flip_step_mv"] == pytest.approx(0.04, rel=0.02)


def test_trim_calibration_time_at_worst_phase(tmp_path):
    # the table's cal_done rises 64 us after en; the worst phase adds a period
    path = write_table(tmp_path / "trim.txt", trim_table(0.1e-3))
    figures = measure.trim_figures(measure.load_table(path))
    assert figures["cal_time_bench_us"] == pytest.approx(64.0, abs=0.05)
    assert figures["cal_time_us"] == pytest.approx(68.0, abs=0.05)


@pytest.mark.parametrize("trip", [0.13e-3, -0.13e-3])
def test_trim_hysteresis_cancels(tmp_path, trip):
    # 0.1 mV of hysteresis: the two flips lie apart, their mean on the trip
    path = write_table(tmp_path / "trim.txt", trim_table(trip, hysteresis=0.1e-3))
    figures = measure.trim_figures(measure.load_table(path))
    assert figures["trip_mv"] == pytest.approx(trip * 1e3, abs=0.021)
    assert figures["flip_spread_mv"] == pytest.approx(0.1, abs=0.041)


def test_trim_flag_set(tmp_path):
    path = write_table(tmp_path / "trim.txt", trim_table(0.1e-3, saturated=True))
    assert measure.trim_figures(measure.load_table(path))["cal_sat"] == 1


def test_trim_no_flip_fails(tmp_path):
    path = write_table(tmp_path / "trim.txt", trim_table(2e-3))
    with pytest.raises(measure.MeasureError, match="never flips"):
        measure.trim_figures(measure.load_table(path))


def test_trim_search_before_calibration_fails(tmp_path):
    path = write_table(tmp_path / "trim.txt", trim_table(0.1e-3, start=60e-6))
    with pytest.raises(measure.MeasureError, match="before calibration"):
        measure.trim_figures(measure.load_table(path))


def test_trim_search_still_fails(tmp_path):
    columns = trim_table(0.1e-3)
    columns["v(walk)"] = np.zeros_like(columns["time"])
    path = write_table(tmp_path / "trim.txt", columns)
    with pytest.raises(measure.MeasureError, match="never moves"):
        measure.trim_figures(measure.load_table(path))


def test_offset_from_sweep(tmp_path):
    sweep = np.linspace(-1, 1, 1001)
    diff = 2e-3 + 0.03 * sweep
    # stage 2 balances where diff is 5 mV
    out = 40 * (diff - 5e-3)
    columns = {
        "v(ramp)": sweep,
        "v(atb_p)": 1.3 + diff,
        "v(atb_n)": np.full_like(sweep, 1.3),
        "v(xrx.o2p)": 1.2 + out / 2,
        "v(xrx.o2n)": 1.2 - out / 2,
    }
    path = write_table(tmp_path / "offset.txt", columns)
    figures = measure.offset_figures(measure.load_table(path))
    assert figures["offset_before_mv"] == pytest.approx(3.0, abs=1e-3)


def test_receive_step_averages_ripple(tmp_path):
    # a 5 MHz ripple of 0.7 mV that one sample would read as part of the step
    columns = receive_table()
    time = columns["time"]
    columns["v(atb_p)"] = columns["v(atb_p)"] + 0.7e-3 * np.sin(2 * np.pi * 5e6 * time + 0.3)
    path = write_table(tmp_path / "receive.txt", columns)
    figures = measure.receive_figures(measure.load_table(path))
    assert figures["step_mv"] == pytest.approx(4.8, rel=0.01)


@pytest.mark.parametrize("first, last", [(3.0e-3, 5.0e-3), (5.0e-3, 3.0e-3)])
def test_receive_step_is_mean_of_both_ones(tmp_path, first, last):
    columns = receive_table()
    time = columns["time"]
    diff = np.where(time < 110e-6, first, last) * columns["v(env)"]
    columns["v(atb_p)"] = 1.3 + diff
    path = write_table(tmp_path / "receive.txt", columns)
    figures = measure.receive_figures(measure.load_table(path))
    assert figures["step_mv"] == pytest.approx(4.0, rel=0.01)


def test_receive_step_needs_a_one(tmp_path):
    path = write_table(tmp_path / "receive.txt", receive_table())
    table = measure.load_table(path)
    edges = np.array([108e-6, 112e-6, 116e-6])
    with pytest.raises(measure.MeasureError, match="no bit 1"):
        measure.bit_step(table, edges, [False, False, False])


# cal_sat rises with cal_done at 66 us and the code is read at 70 us
@pytest.mark.parametrize("rise, expected", [(66e-6, 1), (69e-6, 1), (71e-6, 0), (90e-6, 0)])
def test_receive_flag_read_with_the_code(tmp_path, rise, expected):
    columns = receive_table()
    columns["v(cal_sat)"] = step(columns["time"], rise)
    path = write_table(tmp_path / "receive.txt", columns)
    assert measure.receive_figures(measure.load_table(path))["cal_sat"] == expected


def test_receive_flag_set(tmp_path):
    path = write_table(tmp_path / "receive.txt", receive_table(saturated=True))
    figures = measure.receive_figures(measure.load_table(path))
    assert figures["cal_sat"] == 1
    assert figures["bits_ok"] == 3


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_vector_fails(tmp_path):
    columns = receive_table()
    del columns["v(data)"]
    path = write_table(tmp_path / "receive.txt", columns)
    with pytest.raises(measure.MeasureError, match="v\\(data\\)"):
        measure.receive_figures(measure.load_table(path))


@pytest.mark.parametrize("figures, table", [(measure.receive_figures, receive_table),
                                             (measure.trim_figures, lambda: trim_table(0.1e-3))])
def test_missing_flag_fails(tmp_path, figures, table):
    columns = table()
    del columns["v(cal_sat)"]
    path = write_table(tmp_path / "table.txt", columns)
    with pytest.raises(measure.MeasureError, match="v\\(cal_sat\\)"):
        figures(measure.load_table(path))


def test_flag_between_levels_fails(tmp_path):
    columns = receive_table()
    columns["v(cal_sat)"] = np.full_like(columns["time"], VDD / 2)
    path = write_table(tmp_path / "receive.txt", columns)
    with pytest.raises(measure.MeasureError, match="cal_sat"):
        measure.receive_figures(measure.load_table(path))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "receive.txt"
    path.write_text("time v(data)\n0.0 1.0\n1e-9 abc\n")
    with pytest.raises(measure.MeasureError):
        measure.load_table(str(path))


def test_missing_file_fails_from_command_line(tmp_path, capsys):
    assert measure.main(["receive", "--dir", str(tmp_path)]) == 1
    assert "no waveform table" in capsys.readouterr().err


def test_no_calibration_fails(tmp_path):
    columns = receive_table()
    columns["v(cal_done)"] = np.zeros_like(columns["time"])
    path = write_table(tmp_path / "receive.txt", columns)
    with pytest.raises(measure.MeasureError, match="cal_done"):
        measure.receive_figures(measure.load_table(path))


# ----------------------------------------------------------------------------
# Calibration ahead of a carrier run
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code, sign, magnitude", [(-12.5, 0, 12), (12.5, 1, 12),
                                                   (100.5, 1, 100), (-0.5, 0, 0)])
def test_calibration_code_parts(tmp_path, code, sign, magnitude):
    columns = receive_table()
    columns.update(trim_lines(columns["time"], code))
    path = write_table(tmp_path / "calibrate.txt", columns)
    figures = measure.calibration_figures(measure.load_table(path))
    assert (figures["sign"], figures["magnitude"], figures["half"]) == (sign, magnitude, 1)
    assert figures["cal_code_lsb"] == pytest.approx(code)
    assert figures["cal_end_s"] == pytest.approx(66e-6, abs=20e-9)
    assert figures["cal_time_us"] == pytest.approx(64.0, abs=0.05)
    assert figures["cal_sat"] == 0


def test_calibration_half_off_read(tmp_path):
    columns = receive_table()
    columns["v(xrx.half)"] = np.zeros_like(columns["time"])
    path = write_table(tmp_path / "calibrate.txt", columns)
    figures = measure.calibration_figures(measure.load_table(path))
    assert figures["half"] == 0
    assert figures["cal_code_lsb"] == pytest.approx(-12.0)


def test_calibration_missing_line_fails(tmp_path):
    columns = receive_table()
    del columns["v(xrx.m3)"]
    path = write_table(tmp_path / "calibrate.txt", columns)
    with pytest.raises(measure.MeasureError, match="m3"):
        measure.calibration_figures(measure.load_table(path))


# ----------------------------------------------------------------------------
# Strong input
# ----------------------------------------------------------------------------

def test_strong_both_bits(tmp_path):
    path = write_table(tmp_path / "strong.txt", receive_table(bits="10"))
    figures = measure.strong_figures(measure.load_table(path))
    assert figures["bits_ok"] == 2
    assert figures["bits_received"] == "10"
    assert figures["cal_time_us"] == pytest.approx(64.0, abs=0.05)


@pytest.mark.parametrize("received, right", [("11", 1), ("00", 1), ("01", 0)])
def test_strong_counts_each_wrong_bit(tmp_path, received, right):
    path = write_table(tmp_path / "strong.txt", receive_table(bits="10", received=received))
    figures = measure.strong_figures(measure.load_table(path))
    assert figures["bits_ok"] == right
    assert figures["bits_received"] == received


def test_strong_other_pattern_fails(tmp_path):
    path = write_table(tmp_path / "strong.txt", receive_table(bits="11"))
    with pytest.raises(measure.MeasureError, match="not 10"):
        measure.strong_figures(measure.load_table(path))


def test_strong_missing_data_fails(tmp_path):
    columns = receive_table(bits="10")
    del columns["v(data)"]
    path = write_table(tmp_path / "strong.txt", columns)
    with pytest.raises(measure.MeasureError, match="v\\(data\\)"):
        measure.strong_figures(measure.load_table(path))


def test_strong_missing_file_fails_from_command_line(tmp_path, capsys):
    assert measure.main(["strong", "--dir", str(tmp_path)]) == 1
    assert "no waveform table" in capsys.readouterr().err
