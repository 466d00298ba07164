# ----------------------------------------------------------------------------
# test_model.py  Known-answer cases for the receive-chain model
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest
from scipy import special

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import howl_model as hm  # noqa: E402
import model as bench  # noqa: E402
from measure import MeasureError  # noqa: E402

IDEAL_WEIGHTS = np.array([1.0, 2, 4, 8, 16, 32, 64])


def q_reference(x):
    return 0.5 * special.erfc(x / math.sqrt(2))


def write_table(path, columns):
    names = list(columns)
    matrix = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, matrix, fmt="%.12e")


# ----------------------------------------------------------------------------
# Square law
# ----------------------------------------------------------------------------

def test_exponential_device_gives_n_ut():
    n_ut = 0.035
    gate = np.linspace(-20e-3, 20e-3, 81)
    drain = 0.47e-6 * np.exp(gate / n_ut)
    a1, a2 = hm.transfer_coefficients(gate, drain)
    assert a1 == pytest.approx(0.47e-6 / n_ut, rel=1e-4)
    assert hm.slope_factor_voltage(a1, a2) == pytest.approx(n_ut, rel=1e-3)


def test_step_matches_mean_of_exponential():
    # mean of exp(V cos / nUt) - 1 is I0(V / nUt) - 1, about (V / nUt)^2 / 4
    n_ut = 0.035
    load = 400e3
    current = 0.47e-6
    amplitude = 5e-3
    exact = load * current * (special.i0(amplitude / n_ut) - 1)
    a_det = load * current / n_ut
    assert hm.detector_step(a_det, amplitude, n_ut) == pytest.approx(exact, rel=3e-3)


def test_step_goes_with_power():
    assert hm.step_at(-47, 2.0, -50) == pytest.approx(2.0 * 10 ** 0.3, rel=1e-9)
    assert hm.step_at(-60, 2.0, -50) == pytest.approx(0.2, rel=1e-9)


def test_compressive_transfer_has_no_n_ut():
    gate = np.linspace(-10e-3, 10e-3, 41)
    with pytest.raises(hm.ModelError):
        a1, a2 = hm.transfer_coefficients(gate, np.log1p(gate / 0.03))
        hm.slope_factor_voltage(a1, a2)


def test_gate_amplitude_at_minus_50_dbm():
    assert hm.emf_peak(-50) == pytest.approx(2e-3, rel=1e-9)
    assert hm.gate_peak(-50, 5.6) == pytest.approx(11.2e-3, rel=1e-9)


@pytest.mark.parametrize("model, reference, expected", [
    (4.0, 3.2, 25.0),
    (3.2, 4.0, 20.0),
])
def test_percent_error_against_the_reference(model, reference, expected):
    assert hm.percent_error(model, reference) == pytest.approx(expected, rel=1e-9)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_two_part_integral_closed_form():
    # 1e-14 (1e5 - 1) + 1e-14 x 1000 x ln(1e5)
    assert hm.two_part_integral(1e-14, 1e3, 1.0, 1e5) == pytest.approx(1.115119e-9, rel=1e-5)


def test_sampled_white_and_flicker_integral():
    frequency = np.logspace(-1, 6, 141)
    density = 1e-14 * (1 + 1e3 / frequency)
    simulated = hm.integrate_density(frequency, density, 1.0, 1e5)
    assert simulated == pytest.approx(hm.two_part_integral(1e-14, 1e3, 1.0, 1e5), rel=1e-3)


def test_flicker_alone_integrates_to_a_logarithm():
    frequency = np.logspace(0, 4, 9)
    assert hm.integrate_density(frequency, 1e-12 / frequency, 10.0, 1e3) == pytest.approx(
        1e-12 * math.log(100), rel=1e-9)


def test_fit_recovers_white_level_and_corner():
    frequency = np.logspace(-1, 8, 181)
    gain_squared = 1 / (1 + (frequency / 250e3) ** 2)
    density = 2.5e-13 * (1 + 800 / frequency) * gain_squared
    s_white, f_corner = hm.fit_two_part(frequency, density, gain_squared)
    assert s_white == pytest.approx(2.5e-13, rel=1e-3)
    assert f_corner == pytest.approx(800, rel=1e-3)


def test_single_pole_noise_bandwidth():
    frequency = np.logspace(-1, 9, 2001)
    gain_squared = 1 / (1 + (frequency / 250e3) ** 2)
    assert hm.noise_bandwidth(frequency, gain_squared) == pytest.approx(
        math.pi / 2 * 250e3, rel=2e-3)


def test_band_outside_the_sweep_fails():
    frequency = np.logspace(0, 4, 9)
    with pytest.raises(hm.ModelError):
        hm.integrate_density(frequency, np.ones(9), 0.1, 1e3)


def test_garbled_density_fails():
    frequency = np.logspace(0, 4, 5)
    with pytest.raises(hm.ModelError):
        hm.integrate_density(frequency, [1.0, 1.0, float("nan"), 1.0, 1.0], 1, 1e4)
    with pytest.raises(hm.ModelError):
        hm.integrate_density(frequency, [1.0, 1.0, 0.0, 1.0, 1.0], 1, 1e4)


# ----------------------------------------------------------------------------
# Error rates
# ----------------------------------------------------------------------------

def test_q_at_the_wsn_target():
    assert hm.q_function(3.0902) == pytest.approx(1e-3, rel=1e-2)


def test_ber_equals_ook_equation_v47():
    # "Transceiver Design", Chapter V of a thesis on low-power transceivers
    # for wireless sensor networks, section V.2.3.4, eq. V-47:
    # BER = Q(sqrt(SNR / 2)), with the threshold at half the step and
    # SNR = (step^2 / 2) / sigma^2
    step = 1.3e-3
    sigma = 0.21e-3
    snr = (step ** 2 / 2) / sigma ** 2
    expected = q_reference(math.sqrt(snr / 2))
    assert hm.bit_error_rate(step, step / 2, sigma) == pytest.approx(expected, rel=1e-9)


def test_high_threshold_misses_ones():
    # the threshold near the step leaves half the ones, a quarter of all bits
    assert hm.bit_error_rate(1.0, 1.0, 0.01) == pytest.approx(0.25, rel=1e-6)
    assert hm.bit_error_rate(1.0, 0.0, 0.01) == pytest.approx(0.25, rel=1e-6)


def test_sensitivity_meets_the_target():
    dbm = hm.sensitivity_dbm(4.0, 1.5, 0.25)
    step = hm.step_at(dbm, 4.0)
    assert hm.bit_error_rate(step, 1.5, 0.25) == pytest.approx(1e-3, rel=1e-6)
    assert -55 < dbm < -50


def test_sensitivity_without_margin_fails():
    with pytest.raises(hm.ModelError):
        hm.sensitivity_dbm(4.0, 0.5, 0.25)


def test_wake_word_and_false_figures():
    assert hm.wake_word_error(1e-3) == pytest.approx(1 - 0.999 ** 8, rel=1e-12)
    assert hm.false_margin_db(1.0, 0.1) == pytest.approx(20.0, rel=1e-12)
    assert hm.false_bit_rate(3.0, 1.0) == pytest.approx(1.3499e-3, rel=1e-4)


# ----------------------------------------------------------------------------
# Trim resolution and worst cases
# ----------------------------------------------------------------------------

def test_ideal_trim_has_no_dnl():
    assert np.allclose(hm.differential_nonlinearity(IDEAL_WEIGHTS), 0.0)
    assert hm.monotonic(IDEAL_WEIGHTS, IDEAL_WEIGHTS)


@pytest.mark.parametrize("values, expected", [
    ([0.1, -0.3], 0.3),
    ([-0.3, 0.1], 0.3),
    ([0.3, -0.1], 0.3),
])
def test_worst_magnitude_in_both_orders(values, expected):
    assert hm.worst_magnitude(values) == pytest.approx(expected)


@pytest.mark.parametrize("msb, bit5, expected", [
    (63.6, 32.0, 0.4),
    (64.0, 32.3, 0.3),
])
def test_dnl_worst_at_either_carry(msb, bit5, expected):
    weights = np.array([1.0, 2, 4, 8, 16, bit5, msb])
    assert hm.worst_magnitude(hm.differential_nonlinearity(weights)) == pytest.approx(
        expected, rel=1e-9)


def test_short_msb_is_not_monotonic():
    weights = np.array([1.0, 2, 4, 8, 16, 32, 62])
    assert not hm.monotonic(weights, IDEAL_WEIGHTS)
    assert not hm.monotonic(IDEAL_WEIGHTS, weights)


def test_beyond_span_of_a_normal_spread():
    assert hm.beyond_span_fraction(1.0, 3.0) == pytest.approx(2 * q_reference(3.0), rel=1e-9)


# ----------------------------------------------------------------------------
# SAR search as howl_sar does it
# ----------------------------------------------------------------------------

def search(offsets, threshold_code=0, sigma=0.0, seed=1):
    rng = np.random.default_rng(seed)
    return hm.calibration_residual(np.asarray(offsets, dtype=float), IDEAL_WEIGHTS,
                                   IDEAL_WEIGHTS, 0.5, 0.5, sigma, rng,
                                   threshold_code=threshold_code)


def test_search_centres_within_half_an_lsb():
    residual = search([10.3, -10.3, 0.2, -0.2, 100.9])
    assert residual == pytest.approx([-0.2, 0.2, -0.3, 0.3, 0.4], abs=1e-9)


def test_finish_adds_threshold_in_half_lsb():
    # a search result of -3 with thr = 8 applies +4.5 LSB
    assert search([-3.3], threshold_code=8) == pytest.approx([-3.3 - 4.5], abs=1e-9)


def test_search_saturates_at_full_scale():
    assert search([200.0, -200.0]) == pytest.approx([72.5, -72.5], abs=1e-9)


def test_decision_noise_widens_the_residual():
    offsets = np.linspace(-20, 20, 4001)
    quiet = search(offsets)
    noisy = search(offsets, sigma=1.0)
    assert np.max(np.abs(quiet)) <= 0.5
    assert np.sqrt(np.mean(noisy ** 2)) > 2 * np.sqrt(np.mean(quiet ** 2))


def test_threshold_shortened_near_full_scale():
    # c = 120 with thr 8: t = 2 x 120 + 1 + 16 = 257, clipped to 127.5 LSB
    rng = np.random.default_rng(1)
    seen, saturated = hm.calibrate(np.array([120.3, 119.3, 100.3]), IDEAL_WEIGHTS,
                                   IDEAL_WEIGHTS, 0.5, 0.5, 0.0, rng, threshold_code=8)
    assert seen == pytest.approx([120.3 - 127.5, 119.3 - 127.5, 100.3 - 108.5], abs=1e-9)
    assert list(saturated) == [True, False, False]


def test_search_at_full_scale_is_flagged():
    rng = np.random.default_rng(1)
    _, saturated = hm.calibrate(np.array([-200.0, 126.7, 127.2]), IDEAL_WEIGHTS,
                                IDEAL_WEIGHTS, 0.5, 0.5, 0.0, rng)
    assert list(saturated) == [True, False, True]


def test_zero_levels_shift_the_residual_by_sign():
    # +0 sits 0.2 LSB above -0: offsets near zero take either sign's zero
    residual = hm.calibration_residual(np.array([0.3, -0.3]), IDEAL_WEIGHTS,
                                       IDEAL_WEIGHTS, 0.5, 0.5, 0.0,
                                       np.random.default_rng(1),
                                       zero_plus=0.1, zero_minus=-0.1)
    assert residual == pytest.approx([0.3 - 0.6, -0.3 + 0.6], abs=1e-9)


def test_weights_one_set_a_trial():
    weights = np.vstack([IDEAL_WEIGHTS, 2 * IDEAL_WEIGHTS])
    residual = hm.calibration_residual(np.array([10.3, 20.6]), weights, weights,
                                       np.array([0.5, 1.0]), np.array([0.5, 1.0]),
                                       0.0, np.random.default_rng(1))
    assert residual == pytest.approx([-0.2, -0.4], abs=1e-9)


def test_zero_step_counts_in_monotonicity():
    assert hm.monotonic(IDEAL_WEIGHTS, IDEAL_WEIGHTS, 0.3, -0.3)
    assert hm.monotonic(IDEAL_WEIGHTS, IDEAL_WEIGHTS, -0.3, 0.3)
    # a zero may sit apart from the other, but never beyond code +1 or -1
    assert hm.monotonic(IDEAL_WEIGHTS, IDEAL_WEIGHTS, 0.9, 0.0)
    assert not hm.monotonic(IDEAL_WEIGHTS, IDEAL_WEIGHTS, -1.2, 0.0)
    assert not hm.monotonic(IDEAL_WEIGHTS, IDEAL_WEIGHTS, 0.0, 1.2)


def test_search_needs_seven_bits():
    with pytest.raises(hm.ModelError):
        hm.calibration_residual([1.0], IDEAL_WEIGHTS[:6], IDEAL_WEIGHTS, 0.5, 0.5, 0.0,
                                np.random.default_rng(1))


# ----------------------------------------------------------------------------
# Calibrated thresholds
# ----------------------------------------------------------------------------

def normal_thresholds(mean, spread, count=200001):
    """Thresholds at the quantiles of a normal spread, so averages over
    them are exact to the sampling of the quantiles."""
    quantiles = (np.arange(count) + 0.5) / count
    return mean + spread * math.sqrt(2) * special.erfinv(2 * quantiles - 1)


def test_first_percentile_of_a_known_spread():
    thresholds = normal_thresholds(8.0, 1.5)
    # the first percentile of a normal spread lies 2.326 sigma below its mean
    assert hm.threshold_percentile(thresholds, 2.0) == pytest.approx(
        (8.0 - 2.3263 * 1.5) / 2.0, rel=1e-3)
    assert hm.threshold_percentile(thresholds, 1.0) == pytest.approx(
        8.0 - 2.3263 * 1.5, rel=1e-3)


def test_averaged_false_rate_of_a_normal_spread():
    # E[Q(T / s)] over T ~ N(m, r) is Q(m / sqrt(s^2 + r^2))
    thresholds = normal_thresholds(4.0, 0.5)
    expected = q_reference(4.0 / math.sqrt(1.0 + 0.5 ** 2))
    assert hm.mean_false_bit_rate(thresholds, 1.0) == pytest.approx(expected, rel=1e-3)
    assert hm.mean_false_bit_rate(thresholds, 1.0) > 5 * hm.false_bit_rate(4.0, 1.0)


def test_averaged_error_rate_of_one_threshold_is_the_nominal():
    thresholds = np.full(10, 8.0)
    assert hm.mean_bit_error_rate(20.0, thresholds, 1.5) == pytest.approx(
        float(hm.bit_error_rate(20.0, 8.0, 1.5)), rel=1e-12)
    assert hm.mean_sensitivity_dbm(20.0, thresholds, 1.5) == pytest.approx(
        hm.sensitivity_dbm(20.0, 8.0, 1.5), abs=1e-6)


def test_spread_thresholds_cost_sensitivity():
    spread = normal_thresholds(8.0, 1.5, count=2001)
    assert hm.mean_sensitivity_dbm(20.0, spread, 1.0) > hm.sensitivity_dbm(20.0, 8.0, 1.0)


def test_garbled_thresholds_fail():
    with pytest.raises(hm.ModelError):
        hm.mean_false_bit_rate([8.0, float("nan")], 1.0)
    with pytest.raises(hm.ModelError):
        hm.threshold_percentile([], 1.0)


# ----------------------------------------------------------------------------
# Bench measurements
# ----------------------------------------------------------------------------

def test_null_of_a_linear_chain(tmp_path):
    sweep = np.linspace(-2e-9, 2e-9, 41)
    differential = 0.3e-3 - 800e3 * sweep
    balance = 67 * (differential - 0.1e-3)
    write_table(tmp_path / "null.txt", {
        "i-sweep": sweep,
        "v(rep)": 1.3 + differential / 2,
        "v(det)": 1.3 - differential / 2,
        "v(o2p)": 1.0 + balance / 2,
        "v(o2n)": 1.0 - balance / 2,
    })
    table = bench.read_table(str(tmp_path), "null.txt")
    at, null = bench.null_point(table, "null")
    assert null == pytest.approx(0.1e-3, rel=1e-6)
    assert at == pytest.approx(0.2e-3 / 800e3, rel=1e-6)


def test_null_without_crossing_fails(tmp_path):
    sweep = np.linspace(-2e-9, 2e-9, 41)
    write_table(tmp_path / "null.txt", {
        "i-sweep": sweep, "v(rep)": sweep, "v(det)": sweep,
        "v(o2p)": np.full(41, 1.2), "v(o2n)": np.full(41, 1.0),
    })
    with pytest.raises(MeasureError):
        bench.null_point(bench.read_table(str(tmp_path), "null.txt"), "null")


def test_null_with_missing_vector_fails(tmp_path):
    sweep = np.linspace(-2e-9, 2e-9, 41)
    write_table(tmp_path / "null.txt", {"i-sweep": sweep, "v(rep)": sweep, "v(o2p)": sweep})
    with pytest.raises(MeasureError):
        bench.null_point(bench.read_table(str(tmp_path), "null.txt"), "null")


def test_ramped_nulls_cancel_the_lag(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "MISMATCH_COPIES", 2)
    time = np.linspace(0, 2 * bench.RAMP_TIME, 2001)
    span = bench.MISMATCH_SPAN_V
    ramp = np.interp(time, [0, bench.RAMP_TIME, 2 * bench.RAMP_TIME], [-span, span, -span])
    lag = 60e-6 * np.where(time <= bench.RAMP_TIME, 1.0, -1.0)
    for index, null in enumerate((1.5e-3, -2.5e-3)):
        balance = np.tanh(60 * (ramp - lag - null))
        write_table(tmp_path / f"mismatch{index}.txt", {
            "time": time, "v(diff)": ramp,
            f"v(o2p{index})": 1.0 + balance / 2,
            f"v(o2n{index})": 1.0 - balance / 2,
        })
    output = "quiet0 = 4.0e-03\nquiet1 = -1.0e-03\n"
    offsets = bench.offset_spread(str(tmp_path), output)
    assert offsets == pytest.approx([2.5e-3, 1.5e-3], abs=1e-7)


def test_integration_time_from_the_latch_outputs(tmp_path):
    time = np.linspace(0, 20e-9, 2001)
    clock = np.clip((time - 5e-9) / 5e-9, 0, 1) * 1.8
    outputs = 1.8 - np.clip((time - 9e-9) / 1e-9, 0, 1) * 1.8
    write_table(tmp_path / "decision.txt", {
        "time": time, "v(clk)": clock, "v(xcmp.outp)": outputs, "v(xcmp.outn)": outputs,
    })
    # clk at half supply at 7.5 ns, outputs 10 % down at 9.1 ns
    assert bench.integration_time(str(tmp_path)) == pytest.approx(1.6e-9, rel=1e-3)


def test_zero_levels_against_the_disconnected_dac():
    # sign + moves the null up; +0 sits 0.01 mV above the chain alone and -0
    # 0.03 mV below it, a step of 0.2 LSB
    nulls = {1: ((0.0, 0.01e-3), (0.0, 0.21e-3)), 0: ((0.0, -0.03e-3), (0.0, -0.23e-3)),
             "off": (0.0, 0.0)}
    zeros = bench.zero_levels(nulls, 0.2)
    assert zeros["plus_mv"] == pytest.approx(0.01, rel=1e-9)
    assert zeros["minus_mv"] == pytest.approx(-0.03, rel=1e-9)
    assert zeros["step_lsb"] == pytest.approx(0.2, rel=1e-9)
    # the same chain with the null moving the other way
    mirrored = {1: ((0.0, -0.01e-3), (0.0, -0.21e-3)), 0: ((0.0, 0.03e-3), (0.0, 0.23e-3)),
                "off": (0.0, 0.0)}
    assert bench.zero_levels(mirrored, 0.2)["step_lsb"] == pytest.approx(0.2, rel=1e-9)


def test_seed_weights_in_mv_by_copy():
    weights = {1: {"lsb_mv": 0.2, "amps": 1.0e-9 * IDEAL_WEIGHTS}}
    copies = []
    for scale in (1.0, 1.1):
        copies.append({
            1: {"zero": 0.05e-9, "bits": scale * 1.0e-9 * IDEAL_WEIGHTS, "half": 0.5e-9},
            0: {"zero": -0.02e-9, "bits": -scale * 1.0e-9 * IDEAL_WEIGHTS, "half": -0.5e-9},
        })
    seeds = bench.seed_weights(copies, weights, 3)
    assert seeds["positive_mv"][1] == pytest.approx(0.22 * IDEAL_WEIGHTS, rel=1e-9)
    assert seeds["negative_mv"][2] == pytest.approx(0.2 * IDEAL_WEIGHTS, rel=1e-9)
    assert seeds["half_negative_mv"] == pytest.approx([0.1, 0.1, 0.1], rel=1e-9)
    assert seeds["zero_plus_mv"] == pytest.approx([0.01, 0.01, 0.01], rel=1e-9)
    assert seeds["zero_minus_mv"] == pytest.approx([-0.004, -0.004, -0.004], rel=1e-9)
    with pytest.raises(MeasureError):
        bench.seed_weights([], weights, 3)


def test_missing_trim_current_fails():
    names = [f"{name}_amps" for name in bench.bit_configurations()]
    text = "".join(f"{name} = 1.2e-09\n" for name in names[1:])
    with pytest.raises(MeasureError, match=names[0]):
        bench.trim_currents(text)


def test_garbled_trim_current_fails():
    names = [f"{name}_amps" for name in bench.bit_configurations()]
    text = "".join(f"{name} = 1.2e-09\n" for name in names)
    with pytest.raises(MeasureError):
        bench.trim_currents(text.replace("1.2e-09", "abc", 1))


def test_trim_weights_in_mv_and_units():
    nulls = {1: ((0.0, 0.02e-3), (0.0, 0.22e-3)), 0: ((0.0, -0.02e-3), (0.0, -0.22e-3))}
    currents = {}
    for sign, side in ((1, 1.0), (0, -1.0)):
        currents[f"s{sign}_zero_amps"] = side * 0.1e-9
        for bit in range(7):
            currents[f"s{sign}_b{bit}_amps"] = side * (0.1e-9 + 1.2e-9 * 2 ** bit)
        currents[f"s{sign}_half_amps"] = side * (0.1e-9 + 0.6e-9)
    weights = bench.trim_weights(nulls, currents)
    assert weights[1]["lsb_mv"] == pytest.approx(0.2, rel=1e-9)
    assert weights[0]["mv"] == pytest.approx(0.2 * IDEAL_WEIGHTS, rel=1e-9)
    assert weights[1]["half_mv"] == pytest.approx(0.1, rel=1e-9)


def test_trim_current_the_wrong_way_fails():
    nulls = {1: ((0.0, 0.0), (0.0, 0.2e-3)), 0: ((0.0, 0.0), (0.0, -0.2e-3))}
    currents = {}
    for sign, side in ((1, 1.0), (0, -1.0)):
        currents[f"s{sign}_zero_amps"] = 0.0
        for bit in range(7):
            currents[f"s{sign}_b{bit}_amps"] = side * 1.2e-9 * 2 ** bit
        currents[f"s{sign}_half_amps"] = side * 0.6e-9
    currents["s1_b4_amps"] = -currents["s1_b4_amps"]
    with pytest.raises(MeasureError):
        bench.trim_weights(nulls, currents)


def test_supply_must_be_a_number(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    with pytest.raises(MeasureError):
        bench.supply_volts()
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(MeasureError):
        bench.supply_volts()
