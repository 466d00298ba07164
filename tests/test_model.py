# ----------------------------------------------------------------------------
# test_model.py  Known-answer cases for the receive-chain model
# ----------------------------------------------------------------------------

import math
import os
import re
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

IDEAL_WEIGHTS = hm.cell_units()
# cells in the model's order: XB0 to XB3, then XS1 to XS7
SEGMENT = 4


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


@pytest.mark.parametrize("segment, bit3, expected", [
    (15.6, 8.0, 0.4),
    (16.0, 8.3, 0.3),
])
def test_dnl_worst_at_either_carry(segment, bit3, expected):
    # XS4 (on m6) short by 0.4 LSB against XB3 long by 0.3, which is worst
    # at the carry into 16 once bit 3 is on
    weights = hm.cell_units()
    weights[SEGMENT + 3] = segment
    weights[3] = bit3
    assert hm.worst_magnitude(hm.differential_nonlinearity(weights)) == pytest.approx(
        expected, rel=1e-9)


def test_short_segment_is_not_monotonic():
    weights = hm.cell_units()
    weights[SEGMENT + 6] = 14.5
    assert not hm.monotonic(weights, IDEAL_WEIGHTS)
    assert not hm.monotonic(IDEAL_WEIGHTS, weights)
    # codes up to 64 never reach XS7
    assert np.all(hm.differential_nonlinearity(weights) == pytest.approx(0.0, abs=1e-12))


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
    # a search result of -3 with thr = 6 applies +2.5 LSB
    assert search([-3.3], threshold_code=6) == pytest.approx([-3.3 - 2.5], abs=1e-9)


def test_threshold_code_of_the_segmented_dac():
    # the LSB a third larger, so 6 codes keep the threshold near 8 old LSB
    assert hm.THRESHOLD_CODE == 6


def test_search_saturates_at_full_scale():
    assert search([200.0, -200.0]) == pytest.approx([72.5, -72.5], abs=1e-9)


def test_decision_noise_widens_the_residual():
    offsets = np.linspace(-20, 20, 4001)
    quiet = search(offsets)
    noisy = search(offsets, sigma=1.0)
    assert np.max(np.abs(quiet)) <= 0.5
    assert np.sqrt(np.mean(noisy ** 2)) > 2 * np.sqrt(np.mean(quiet ** 2))


def test_threshold_shortened_near_full_scale():
    # c = 122 with thr 6: t = 2 x 122 + 1 + 12 = 257, clipped to 127.5 LSB
    rng = np.random.default_rng(1)
    seen, saturated = hm.calibrate(np.array([122.3, 121.3, 100.3]), IDEAL_WEIGHTS,
                                   IDEAL_WEIGHTS, 0.5, 0.5, 0.0, rng, threshold_code=6)
    assert seen == pytest.approx([122.3 - 127.5, 121.3 - 127.5, 100.3 - 106.5], abs=1e-9)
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


def test_search_needs_every_cell():
    with pytest.raises(hm.ModelError):
        hm.calibration_residual([1.0], IDEAL_WEIGHTS[:10], IDEAL_WEIGHTS, 0.5, 0.5, 0.0,
                                np.random.default_rng(1))
    # seven binary weights are no longer a trim
    with pytest.raises(hm.ModelError):
        hm.calibration_residual([1.0], 2.0 ** np.arange(7), 2.0 ** np.arange(7), 0.5, 0.5,
                                0.0, np.random.default_rng(1))


def test_search_through_the_segments():
    # XS4 (on m6) 0.4 LSB short: an offset of 63.9 keeps code 64 (63.6 LSB)
    # and the half cell takes it to -0.2
    weights = hm.cell_units()
    weights[SEGMENT + 3] = 15.6
    assert hm.calibration_residual([63.9], weights, weights, 0.5, 0.5, 0.0,
                                   np.random.default_rng(1)) == pytest.approx([-0.2], abs=1e-9)


# ----------------------------------------------------------------------------
# Search schedule and correlated decisions
# ----------------------------------------------------------------------------

# tt at the CI run of 195db3b: decision noise, offset spread and LSB in mV
TODAY_NOISE  = 0.247
TODAY_OFFSET = 5.73
TODAY_LSB    = 0.19


def rtl_localparam(name):
    with open(os.path.join(HERE, "..", "rtl", "howl_sar.sv")) as handle:
        found = re.findall(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", handle.read())
    assert len(found) == 1, f"howl_sar declares {name} {len(found)} times"
    return int(found[0])


def test_schedule_counts_equal_the_logic():
    assert rtl_localparam("TRIAL_BITS") == hm.TRIAL_BITS
    assert rtl_localparam("VOTES") == hm.VOTES


def test_schedule_as_the_logic_runs_it():
    sign = hm.SIGN_DECISION
    up = hm.CORRECT_DECISION
    half = hm.FINISH_DECISION
    assert list(hm.search_schedule()) == [sign, 6, 5, 4, 3, 2, 1, up, up, up, half, half, half]
    assert list(hm.search_schedule(votes=1)) == [sign, 6, 5, 4, 3, 2, 1, up, half]
    assert hm.decision_times()[-1] == pytest.approx(48e-6, rel=1e-12)
    with pytest.raises(hm.ModelError):
        hm.search_schedule(votes=2)


class FixedNoise:
    """A generator whose standard normal draws are given."""

    def __init__(self, draws):
        self.draws = np.atleast_2d(np.asarray(draws, dtype=float))

    def standard_normal(self, shape):
        assert self.draws.shape == shape
        return self.draws


def fixed_search(offset, flipped, votes=hm.VOTES, ratio=0.0):
    """One search of an offset with unit noise added to the decisions listed."""
    draws = np.zeros(hm.search_schedule(votes).size)
    draws[list(flipped)] = 1.0
    return hm.calibration_residual([offset], IDEAL_WEIGHTS, IDEAL_WEIGHTS, 0.5, 0.5, 1.0,
                                   FixedNoise(draws), settle_ratio=ratio, votes=votes)[0]


@pytest.mark.parametrize("flipped, expected", [
    ([], -0.2), ([7], -0.2), ([9], -0.2), ([7, 9], -1.2), ([8, 9], -1.2),
])
def test_majority_of_the_correction_votes(flipped, expected):
    # the correction of 10.3 at code 11 reads -0.7 and steps down unless two
    # of its three decisions are pushed up by 1
    assert fixed_search(10.3, flipped) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("flipped", [[1], [2], [3], [4], [5], [6]])
def test_correction_takes_back_a_wrong_trial(flipped):
    # One trial pushed the wrong way, by 1 on a reading of -0.7 below it or
    # of 0.3 above, leaves an error of one LSB that the correction removes:
    # 64.3 reads 0.3 at trial 64, 10.3 reads 0.3 at trial 10.
    for offset in (64.3, 10.3):
        draws = np.zeros(hm.search_schedule().size)
        draws[flipped] = -1.0
        got = hm.calibration_residual([offset], IDEAL_WEIGHTS, IDEAL_WEIGHTS, 0.5, 0.5, 1.0,
                                      FixedNoise(draws))[0]
        assert abs(got) <= 0.5 + 1e-9


def test_offset_lag_delays_the_trials():
    # 40.6 with 2 % of it still to arrive at the bit 3 trial (decision 4)
    # reads 39.79 there and drops the bit, which the correction takes back
    lag = np.zeros(hm.search_schedule().size)
    lag[4] = 0.02
    got = hm.calibration_residual([40.6], IDEAL_WEIGHTS, IDEAL_WEIGHTS, 0.5, 0.5, 0.0,
                                  FixedNoise(np.zeros(lag.size)), lag=lag)[0]
    assert got == pytest.approx(0.1, abs=1e-9)
    lag[4:] = 0.02
    got = hm.calibration_residual([40.6], IDEAL_WEIGHTS, IDEAL_WEIGHTS, 0.5, 0.5, 0.0,
                                  FixedNoise(np.zeros(lag.size)), lag=lag)[0]
    assert got == pytest.approx(1.1, abs=1e-9)


def test_offset_lag_from_a_settling_run():
    time = np.linspace(0.0, 100e-6, 1001)
    difference = 10e-3 * (1 - np.exp(-time / 10e-6))
    lag = hm.offset_lag((time, difference, 10e-3), [20e-6, 40e-6])
    assert lag == pytest.approx(np.exp([-2.0, -4.0]), rel=1e-3)
    with pytest.raises(hm.ModelError):
        hm.offset_lag((time, difference, 10e-3), [120e-6])
    with pytest.raises(hm.ModelError):
        hm.offset_lag((time, difference, 0.0), [20e-6])


def test_single_decision_without_votes():
    assert fixed_search(10.3, [7], votes=1) == pytest.approx(-1.2, abs=1e-9)


def test_settling_tail_on_the_first_vote_alone():
    # The correction of 1.3 at code 1 settles at +0.3 from -0.7, so its
    # first decision reads 0.3 - 0.75 and the later two read 0.3.
    assert fixed_search(1.3, [], votes=1, ratio=0.75) == pytest.approx(0.8, abs=1e-9)
    assert fixed_search(1.3, [], ratio=0.75) == pytest.approx(-0.2, abs=1e-9)


def today_search(noise, votes):
    offsets = np.random.default_rng(hm.RESIDUAL_SEED).normal(0.0, TODAY_OFFSET,
                                                              hm.RESIDUAL_TRIALS)
    weights = TODAY_LSB * IDEAL_WEIGHTS
    residual = hm.calibration_residual(offsets, weights, weights, TODAY_LSB / 2,
                                       TODAY_LSB / 2, noise,
                                       np.random.default_rng(hm.RESIDUAL_SEED + 1),
                                       votes=votes)
    return 100 * np.mean(np.abs(residual) > hm.RESIDUAL_LIMIT_MV)


def test_single_decisions_leave_about_a_sixth_over_the_limit():
    # the search of the logic with one decision a step; the binary search
    # without the correction left about a quarter at these figures
    assert 12 < today_search(TODAY_NOISE, 1) < 22


def fully_shared(votes):
    size = hm.search_schedule(votes).size
    return TODAY_NOISE ** 2 * np.ones((size, size))


def test_votes_gain_nothing_on_fully_shared_noise():
    single = today_search(fully_shared(1), 1)
    voted = today_search(fully_shared(hm.VOTES), hm.VOTES)
    assert single > 20
    assert voted == pytest.approx(single, abs=1.0)


def test_votes_gain_on_white_noise():
    single = today_search(TODAY_NOISE, 1)
    assert today_search(TODAY_NOISE, hm.VOTES) < single - 4


def test_white_covariance_is_the_plain_rms():
    size = hm.search_schedule().size
    assert today_search(TODAY_NOISE ** 2 * np.eye(size), hm.VOTES) == pytest.approx(
        today_search(TODAY_NOISE, hm.VOTES), abs=1.0)


# one pole at 25 kHz, 140 uV rms
POLE_SIGMA = 140e-6
POLE_RC    = 1 / (2 * math.pi * 25e3)


def one_pole(sigma=POLE_SIGMA, rc=POLE_RC, top_decade=10):
    frequency = np.logspace(-1, top_decade, 20 * (top_decade + 1) + 1)
    density = 4 * sigma ** 2 * rc / (1 + (2 * math.pi * frequency * rc) ** 2)
    return frequency, density


def test_autocorrelation_of_one_pole():
    # sigma^2 exp(-tau / RC), less the band below F_LOW, 4 sigma^2 RC F_LOW
    frequency, density = one_pole()
    lags = np.array([0.0, 4e-6, 8e-6, 12e-6, 44e-6])
    expected = POLE_SIGMA ** 2 * (np.exp(-lags / POLE_RC) - 4 * POLE_RC * hm.F_LOW)
    shared = hm.autocorrelation(frequency, density, lags)
    assert shared == pytest.approx(expected, abs=1e-3 * POLE_SIGMA ** 2)
    assert shared[0] == pytest.approx(
        hm.integrate_density(frequency, density, hm.F_LOW, frequency[-1]), rel=1e-4)
    assert hm.autocorrelation(frequency, density, -lags) == pytest.approx(shared, rel=1e-12)


def test_autocorrelation_of_a_rising_line():
    # S = a f is a power law, so it is taken exactly, and its cosine
    # integral is a [f sin(w f) / w + cos(w f) / w^2] at every lag
    frequency = np.logspace(0, 6, 7)
    slope = 1e-20
    lags = np.array([3.7e-6, 44e-6])
    omega = 2 * math.pi * lags

    def primitive(f):
        return slope * (f * np.sin(omega * f) / omega + np.cos(omega * f) / omega ** 2)

    expected = primitive(1e6) - primitive(1.0)
    assert hm.autocorrelation(frequency, slope * frequency, lags) == pytest.approx(
        expected, rel=1e-6)


def test_covariance_from_the_schedule():
    frequency, density = one_pole()
    covariance = hm.decision_covariance(frequency, density, 50e-6)
    shared = hm.autocorrelation(frequency, density, [0.0, 4e-6, 8e-6, 44e-6])
    assert covariance.shape == (13, 13)
    assert covariance[0, 0] == pytest.approx(shared[0] + 50e-6 ** 2, rel=1e-9)
    assert covariance[6, 7] == pytest.approx(shared[1], rel=1e-9)
    assert covariance[9, 7] == pytest.approx(shared[2], rel=1e-9)
    assert covariance[11, 0] == pytest.approx(shared[3], rel=1e-9)
    assert hm.decision_covariance(frequency, density, 0.0, votes=1).shape == (9, 9)


def test_garbled_spectrum_fails():
    frequency, density = one_pole()
    negative = density.copy()
    negative[40] = -negative[40]
    with pytest.raises(hm.ModelError):
        hm.autocorrelation(frequency, negative, [4e-6])
    with pytest.raises(hm.ModelError):
        hm.autocorrelation(frequency[:-1], density, [4e-6])
    with pytest.raises(hm.ModelError):
        hm.decision_covariance(frequency, density, -1e-6)


@pytest.mark.parametrize("covariance", [
    np.eye(8),
    np.eye(12) + np.triu(np.full((12, 12), 0.1), 1),
    np.eye(12) - 2 * np.ones((12, 12)) / 12,
    np.where(np.eye(12) > 0, np.nan, 0.0),
])
def test_garbled_covariance_fails(covariance):
    with pytest.raises(hm.ModelError):
        hm.calibration_residual([10.3], IDEAL_WEIGHTS, IDEAL_WEIGHTS, 0.5, 0.5, covariance,
                                np.random.default_rng(1))


def write_search_noise(folder, gain=40.0, frequency=None):
    """Search-state tables of a flat baseband behind a one-pole detector."""
    sweep, density = one_pole(top_decade=8)
    write_table(folder / bench.SEARCH_CHAIN_TABLE, {
        "frequency": sweep, "baseband": np.full(sweep.size, gain),
        "chain": gain / np.sqrt(1 + (2 * math.pi * sweep * POLE_RC) ** 2)})
    write_table(folder / bench.SEARCH_NOISE_TABLE, {
        "frequency": sweep if frequency is None else frequency,
        "onoise_spectrum": gain * np.sqrt(density)})


def test_search_noise_of_one_pole(tmp_path):
    write_search_noise(tmp_path)
    search = bench.search_noise(str(tmp_path))
    assert search["baseband_gain"] == pytest.approx(40.0, rel=1e-12)
    # the sweep ends at 100 MHz, 1.6e-3 of the one pole's power short
    assert search["simulated_rms"] == pytest.approx(POLE_SIGMA, rel=2e-3)
    assert search["correlation"] == pytest.approx(math.exp(-4e-6 / POLE_RC), abs=3e-3)


def test_search_noise_of_other_sweeps_fails(tmp_path):
    sweep, _ = one_pole(top_decade=8)
    write_search_noise(tmp_path, frequency=1.01 * sweep)
    with pytest.raises(MeasureError):
        bench.search_noise(str(tmp_path))
    os.remove(tmp_path / bench.SEARCH_NOISE_TABLE)
    with pytest.raises(MeasureError):
        bench.search_noise(str(tmp_path))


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


def write_mismatch(folder, detector, null, balance=0.0, drop=None):
    columns = {}
    for index, (quiet, bb) in enumerate(zip(detector, null)):
        columns[f"rep{index}"] = [1.3 + quiet / 2]
        columns[f"det{index}"] = [1.3 - quiet / 2]
        columns[f"inp{index}"] = [1.3 + bb / 2]
        columns[f"inn{index}"] = [1.3 - bb / 2]
        columns[f"o2p{index}"] = [1.06 + balance / 2]
        columns[f"o2n{index}"] = [1.06 - balance / 2]
    if drop:
        columns.pop(drop)
    write_table(folder / "mismatch.txt", columns)


def test_offsets_from_one_operating_point(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "MISMATCH_COPIES", 2)
    # detector 4 mV and baseband null 1.5 mV: the chain is 2.5 mV off
    write_mismatch(tmp_path, [4.0e-3, -1.0e-3], [1.5e-3, -2.5e-3], balance=-12e-6)
    offsets = bench.offset_spread(str(tmp_path))
    assert offsets["chain"] == pytest.approx([2.5e-3, 1.5e-3], abs=1e-9)
    assert offsets["detector"] == pytest.approx([4.0e-3, -1.0e-3], abs=1e-9)
    assert offsets["baseband"] == pytest.approx([-1.5e-3, 2.5e-3], abs=1e-9)
    assert offsets["balance"] == pytest.approx(12e-6, rel=1e-6)


def test_offsets_of_an_open_loop_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "MISMATCH_COPIES", 2)
    write_mismatch(tmp_path, [4.0e-3, -1.0e-3], [1.5e-3, -2.5e-3], balance=0.3)
    with pytest.raises(MeasureError):
        bench.offset_spread(str(tmp_path))


def test_offsets_with_a_copy_missing_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "MISMATCH_COPIES", 2)
    write_mismatch(tmp_path, [4.0e-3, -1.0e-3], [1.5e-3, -2.5e-3], drop="inn1")
    with pytest.raises(MeasureError):
        bench.offset_spread(str(tmp_path))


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


def chain_currents(cells, zero=0.1e-9, unit=1.2e-9):
    """Trim currents of the chain deck for cells in units, model order."""
    levels = hm.code_levels(np.asarray(cells, dtype=float), bench.CELL_CODES)
    currents = {}
    for sign, side in ((1, 1.0), (0, -1.0)):
        currents[f"s{sign}_zero_amps"] = side * zero
        for code, level in zip(bench.CELL_CODES, levels):
            currents[f"s{sign}_c{code}_amps"] = side * (zero + unit * level)
        currents[f"s{sign}_half_amps"] = side * (zero + 0.5 * unit)
    return currents


def test_trim_weights_in_mv_and_units():
    nulls = {1: ((0.0, 0.02e-3), (0.0, 0.22e-3)), 0: ((0.0, -0.02e-3), (0.0, -0.22e-3))}
    weights = bench.trim_weights(nulls, chain_currents(IDEAL_WEIGHTS))
    assert weights[1]["lsb_mv"] == pytest.approx(0.2, rel=1e-9)
    assert weights[0]["mv"] == pytest.approx(0.2 * IDEAL_WEIGHTS, rel=1e-9)
    assert weights[1]["half_mv"] == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("segment", range(hm.SEGMENTS))
def test_trim_weights_find_each_segment(segment):
    # one segment 0.3 units long is found in its own place and no other
    cells = hm.cell_units()
    cells[SEGMENT + segment] += 0.3
    nulls = {1: ((0.0, 0.0), (0.0, 0.2e-3)), 0: ((0.0, 0.0), (0.0, -0.2e-3))}
    weights = bench.trim_weights(nulls, chain_currents(cells))
    assert weights[1]["amps"] / 1.2e-9 == pytest.approx(cells, rel=1e-9)
    assert weights[0]["mv"] == pytest.approx(0.2 * cells, rel=1e-9)


def test_trim_current_the_wrong_way_fails():
    nulls = {1: ((0.0, 0.0), (0.0, 0.2e-3)), 0: ((0.0, 0.0), (0.0, -0.2e-3))}
    currents = chain_currents(IDEAL_WEIGHTS, zero=0.0)
    currents["s1_c16_amps"] = -currents["s1_c16_amps"]
    with pytest.raises(MeasureError):
        bench.trim_weights(nulls, currents)


def test_a_segment_that_adds_nothing_fails():
    nulls = {1: ((0.0, 0.0), (0.0, 0.2e-3)), 0: ((0.0, 0.0), (0.0, -0.2e-3))}
    currents = chain_currents(IDEAL_WEIGHTS, zero=0.0)
    currents["s0_c80_amps"] = currents["s0_c64_amps"]
    with pytest.raises(MeasureError):
        bench.trim_weights(nulls, currents)


def test_supply_must_be_a_number(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    with pytest.raises(MeasureError):
        bench.supply_volts()
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(MeasureError):
        bench.supply_volts()


# ----------------------------------------------------------------------------
# Offsets against the span
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("positive, negative, mean", [
    (3.0, 2.0, 0.0),
    (2.0, 3.0, 0.0),
    (3.0, 2.5, 0.5),
])
def test_beyond_each_span(positive, negative, mean):
    expected = q_reference(positive - mean) + q_reference(negative + mean)
    assert hm.beyond_span_fraction(1.0, positive, mean, negative) == pytest.approx(
        expected, rel=1e-9)


def test_span_over_sigma_takes_the_smaller_sign():
    assert hm.span_over_sigma(24.0, 22.8, 5.7) == pytest.approx(4.0, rel=1e-9)
    assert hm.span_over_sigma(22.8, 24.0, 5.7) == pytest.approx(4.0, rel=1e-9)
    with pytest.raises(hm.ModelError):
        hm.span_over_sigma(24.0, 22.8, 0.0)


def test_offset_split_needs_equal_counts():
    split = hm.offset_split([4.0, -1.0], [1.5, -2.5])
    assert split["chain"] == pytest.approx([2.5, 1.5])
    with pytest.raises(hm.ModelError):
        hm.offset_split([4.0, -1.0], [1.5])
    with pytest.raises(hm.ModelError):
        hm.offset_split([4.0, float("nan")], [1.5, 1.0])


def test_offset_figures_of_the_bench():
    offsets = {"chain": np.array([5.0e-3, -5.0e-3, 3.0e-3, -3.0e-3, 30e-3]),
               "detector": np.zeros(5), "baseband": np.zeros(5), "balance": 1e-6}
    figures = bench.offset_figures(offsets, {1: 28.0, 0: 26.0})
    assert figures["offset_sigma_mv"] == pytest.approx(np.std([5, -5, 3, -3, 30], ddof=1))
    assert figures["span_mv"] == 26.0
    assert figures["span_to_sigma"] == pytest.approx(26.0 / figures["offset_sigma_mv"])
    assert figures["offset_copies_beyond_span"] == 1


# ----------------------------------------------------------------------------
# Trim DAC from its unit spread
# ----------------------------------------------------------------------------

def drawn_copies(count, unit, gain=0.0, half=0.0, seed=9):
    rng = np.random.default_rng(seed)
    scale = 1 + gain * rng.standard_normal(count)
    cells = hm.draw_cells(unit, count, rng) * scale[:, None]
    halves = 0.5 * scale * (1 + half * rng.standard_normal(count))
    return cells, halves


def test_unit_spread_known_answer():
    cells, halves = drawn_copies(4000, 0.02, gain=0.01, half=0.015)
    spread = hm.unit_spread(cells, halves)
    assert spread["unit"] == pytest.approx(0.02, rel=0.04)
    assert spread["gain"] == pytest.approx(0.01, rel=0.08)
    assert spread["half"] == pytest.approx(0.015, rel=0.08)
    assert spread["half_units"] == pytest.approx(0.5, rel=1e-3)
    assert np.max(np.abs(spread["systematic"])) < 0.003


def test_unit_spread_finds_a_systematic_segment():
    cells, _ = drawn_copies(4000, 0.0)
    cells[:, SEGMENT + 3] *= 1.01
    spread = hm.unit_spread(cells)
    # XS4 carries 16.16 of 127.16 units: its share is 0.87 % high
    assert spread["systematic"][SEGMENT + 3] == pytest.approx(
        16.16 / 16 * 127 / 127.16 - 1, rel=1e-6)
    assert spread["unit"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("cells", [
    np.ones((2, 11)),
    np.ones((5, 7)),
    np.vstack([np.ones((4, 11)), [[1, 2, 4, 8, -16, 16, 16, 16, 16, 16, 16]]]),
    np.vstack([np.ones((4, 11)), [[1, 2, 4, 8, float("nan"), 16, 16, 16, 16, 16, 16]]]),
])
def test_unit_spread_of_bad_copies_fails(cells):
    with pytest.raises(hm.ModelError):
        hm.unit_spread(cells)


# ----------------------------------------------------------------------------
# Segmented level mapping
# ----------------------------------------------------------------------------

# every cell a different weight, so a cell counted twice or in the wrong
# place moves the level
DISTINCT = np.array([1.01, 2.02, 3.97, 8.05, 16.1, 15.8, 16.3, 15.7, 16.2, 15.9, 16.4])


@pytest.mark.parametrize("code, cells", [
    (0, []),
    (1, [0]),
    (15, [0, 1, 2, 3]),
    (16, [4]),
    (37, [0, 2, 4, 5]),
    (64, [4, 5, 6, 7]),
    (100, [2, 4, 5, 6, 7, 8, 9]),
    (127, list(range(11))),
])
def test_code_levels_known_answer(code, cells):
    assert hm.code_levels(DISTINCT, [code])[0] == pytest.approx(DISTINCT[cells].sum(),
                                                               rel=1e-12)


def test_code_levels_of_nominal_cells_are_the_codes():
    codes = np.arange(hm.FULL_SCALE_CODE + 1)
    assert hm.code_levels(IDEAL_WEIGHTS, codes) == pytest.approx(codes, abs=1e-12)


def test_segments_turn_on_in_decoder_order():
    # each multiple of 16 adds the next segment, XS4 (on m6) at code 64
    levels = hm.code_levels(DISTINCT, 16 * np.arange(8))
    assert np.diff(levels) == pytest.approx(DISTINCT[SEGMENT:], rel=1e-12)
    swapped = DISTINCT.copy()
    swapped[[SEGMENT + 3, SEGMENT + 4]] = swapped[[SEGMENT + 4, SEGMENT + 3]]
    assert hm.code_levels(swapped, [64])[0] != pytest.approx(
        hm.code_levels(DISTINCT, [64])[0], rel=1e-6)


def test_code_levels_one_set_a_code():
    weights = np.vstack([IDEAL_WEIGHTS, 2 * IDEAL_WEIGHTS])
    assert hm.code_levels(weights, [37, 37]) == pytest.approx([37, 74], rel=1e-12)


@pytest.mark.parametrize("weights, codes", [
    (2.0 ** np.arange(7), [5]),
    (hm.cell_units()[:10], [5]),
    (np.where(np.arange(11) == 5, np.nan, hm.cell_units()), [5]),
    (hm.cell_units(), [128]),
    (hm.cell_units(), [-1]),
    (hm.cell_units(), [2.5]),
])
def test_garbled_levels_fail(weights, codes):
    with pytest.raises(hm.ModelError):
        hm.code_levels(weights, codes)


def test_carry_dnl_known_answer():
    weights = hm.cell_units()
    weights[SEGMENT + 3] = 15.5
    # the carries are the steps into 2, 4, 8 and each multiple of 16
    assert list(hm.CARRY_CODES) == [2, 4, 8, 16, 32, 48, 64, 80, 96, 112]
    assert hm.carry_dnl(weights)[0] == pytest.approx(
        [0, 0, 0, 0, 0, 0, -0.5, 0, 0, 0], abs=1e-12)
    full = hm.differential_nonlinearity(DISTINCT, hm.FULL_SCALE_CODE)
    codes = np.array(hm.CARRY_CODES)
    assert hm.carry_dnl(DISTINCT)[0] == pytest.approx(full[codes - 1], rel=1e-12)
    # every other step is a binary carry or XB0 itself
    others = np.setdiff1d(np.arange(1, 128), codes)
    low = np.array([hm.differential_nonlinearity(DISTINCT, 15)[(code % 16) - 1]
                    if code % 16 else 0.0 for code in others])
    assert full[others - 1] == pytest.approx(low, abs=1e-12)


def test_carry_spread_against_drawn_dacs():
    # 16 units on, 15 off, XB0 twice more as the LSB: sqrt(34) units
    assert hm.carry_dnl_sigma(0.02) == pytest.approx(math.sqrt(34) * 0.02, rel=1e-12)
    assert hm.carry_dnl_sigma(0.02, 64) == pytest.approx(math.sqrt(34) * 0.02, rel=1e-12)
    assert hm.carry_dnl_sigma(0.02, 2) == pytest.approx(math.sqrt(6) * 0.02, rel=1e-12)
    assert hm.carry_dnl_sigma(0.02, 8) == pytest.approx(math.sqrt(18) * 0.02, rel=1e-12)
    drawn = hm.carry_dnl(hm.draw_cells(0.02, 100000, np.random.default_rng(4)))
    spread = np.std(drawn, axis=0)
    expected = [hm.carry_dnl_sigma(0.02, code) for code in hm.CARRY_CODES]
    assert spread == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("code", [0, 1, 3, 17, 128])
def test_no_carry_into_other_codes(code):
    with pytest.raises(hm.ModelError):
        hm.carry_dnl_sigma(0.02, code)


@pytest.mark.parametrize("centre", [0.1, -0.1])
def test_carry_at_3_sigma_with_a_systematic_carry(centre):
    assert hm.carry_dnl_3sigma(0.02) == pytest.approx(3 * math.sqrt(34) * 0.02, rel=1e-9)
    # XS4 a tenth of a unit long or short moves the carry into 64 by as much
    shares = np.full(11, -centre / (127 + centre))
    shares[SEGMENT + 3] = (16 + centre) / 16 * 127 / (127 + centre) - 1
    assert hm.carry_dnl_3sigma(0.02, shares) == pytest.approx(
        0.1 + 3 * math.sqrt(34) * 0.02, rel=1e-3)


@pytest.mark.parametrize("order", [(SEGMENT + 1, SEGMENT + 5), (SEGMENT + 5, SEGMENT + 1)])
def test_carry_at_3_sigma_picks_the_worst_carry(order):
    # one segment 0.5 LSB long against another 0.1 long, either way round
    first, second = order
    weights = hm.cell_units()
    weights[first] += 0.5
    weights[second] += 0.1
    shares = weights / (hm.cell_units() * weights.sum() / 127) - 1
    centre = np.abs(hm.carry_dnl(weights)[0])
    carry = hm.CARRY_CODES.index(16 * (first - SEGMENT + 1))
    expected = centre[carry] + 3 * math.sqrt(34) * 0.01
    assert hm.carry_dnl_3sigma(0.01, shares) == pytest.approx(expected, rel=1e-9)
    assert centre[carry] == pytest.approx(np.max(centre), rel=1e-12)


def test_share_over_half_an_lsb():
    # A segment carry at sqrt(34) x 2 % = 0.117 LSB rms leaves 2e-5 beyond
    # 0.5 LSB. At 5 % one carry alone leaves 8.6 %, and the share lies
    # between that and the sum over all ten carries.
    assert hm.dnl_exceed_share(0.02) < 1e-3
    each = [2 * q_reference(0.5 / hm.carry_dnl_sigma(0.05, code)) for code in hm.CARRY_CODES]
    share = hm.dnl_exceed_share(0.05)
    assert max(each) < share < sum(each)
    assert hm.dnl_exceed_share(0.004) == 0.0
    assert hm.dnl_exceed_share(0.12) > 0.9


def test_drawn_trim_shares_cells_between_signs():
    spread = {"unit": 0.02, "gain": 0.01, "half": 0.015}
    trim = hm.draw_trim(0.2 * IDEAL_WEIGHTS, 0.21 * IDEAL_WEIGHTS, 0.1, 0.105, spread,
                        np.random.default_rng(2), 50000)
    ratio = trim["weights_negative"] / trim["weights_positive"]
    assert ratio == pytest.approx(np.full(ratio.shape, 1.05), rel=1e-12)
    # a segment spreads by the gain and 2 % / 4
    assert np.std(trim["weights_positive"][:, SEGMENT + 3] / 3.2) == pytest.approx(
        math.sqrt(0.01 ** 2 + 0.005 ** 2), rel=0.03)
    assert np.std(trim["half_positive"] / 0.1) == pytest.approx(
        math.sqrt(0.01 ** 2 + 0.015 ** 2), rel=0.03)


def test_residual_bound_of_the_budget():
    # (0.5 + 0.35) x 0.216 mV x 1.04 + 0.02 mV
    assert hm.residual_bound(0.216, 0.35, 1.04, 0.02) == pytest.approx(0.210944, rel=1e-9)
    assert hm.residual_bound(0.216, 0.7, 1.0, 0.0) == pytest.approx(0.2592, rel=1e-9)
    with pytest.raises(hm.ModelError):
        hm.residual_bound(0.216, -0.35, 1.04, 0.02)
    with pytest.raises(hm.ModelError):
        hm.residual_bound(0.216, 0.35, float("nan"), 0.02)


def test_systematic_shares_of_nominal_currents():
    amps = 1e-9 * hm.cell_units()
    amps[SEGMENT + 3] = 16.64e-9
    shares = bench.systematic_shares(amps)
    assert shares[SEGMENT + 3] == pytest.approx(16.64 / 16 * 127 / 127.64 - 1, rel=1e-9)
    assert shares[0] == pytest.approx(127 / 127.64 - 1, rel=1e-9)


def test_spans_of_each_sign():
    weights = {1: {"mv": 0.2 * IDEAL_WEIGHTS, "half_mv": 0.1},
               0: {"mv": 0.19 * IDEAL_WEIGHTS, "half_mv": 0.095}}
    assert bench.spans(weights) == pytest.approx({1: 25.5, 0: 24.225})


# ----------------------------------------------------------------------------
# Settling of a trial
# ----------------------------------------------------------------------------

# Ratios of the error at the decision to the code step. The equalised one
# and the smaller unequalised one are of the order that the model bench
# measured (at most 0.00044 and 0.0103 over the corners); the larger
# unequalised one is a given chain that leaves its rail slowly.
EQUALISED_RATIO       = 0.0005
UNEQUALISED_MEASURED  = 0.01
UNEQUALISED_RATIO     = 0.15


def settle_search(offsets, ratio, sigma=0.0):
    return hm.calibration_residual(np.asarray(offsets, dtype=float), IDEAL_WEIGHTS,
                                   IDEAL_WEIGHTS, 0.5, 0.5, sigma,
                                   np.random.default_rng(1), settle_ratio=ratio)


@pytest.mark.parametrize("over", [0.5, 1.0, 2.0, 6.0])
def test_unequalised_msb_trial_keeps_a_small_overcorrection(over):
    # From code zero at 64 - over LSB, the +64 trial settles at -over, but
    # 2 us after the change it still reads 64 x 0.15 - over above zero, so
    # bit 6 is kept. The trials end at 65, the correction steps down to 64
    # and the finish to 63.5, one LSB of the error taken back.
    residual = settle_search([64.0 - over - 0.2], UNEQUALISED_RATIO)
    assert residual == pytest.approx([0.3 - over], abs=1e-9)


@pytest.mark.parametrize("over", [0.1, 0.3, 0.6])
def test_small_overcorrection_taken_back(over):
    # Without the equaliser 64 x 0.01 = 0.64 LSB of tail is left at the
    # decision, so the +64 trial is kept, and the correction steps back to
    # 64 and the finish to 63.5. With it 0.032 LSB is left, the trial is
    # dropped and the search ends at 63.5 too.
    unequalised = settle_search([64.0 - over], UNEQUALISED_MEASURED)
    equalised = settle_search([64.0 - over], EQUALISED_RATIO)
    assert unequalised == pytest.approx([0.5 - over], abs=1e-9)
    assert equalised == pytest.approx([0.5 - over], abs=1e-9)


@pytest.mark.parametrize("over", [0.5, 1.0, 2.0, 6.0])
def test_equalised_msb_trial_decides_right(over):
    # 64 x 0.0005 = 0.032 LSB of tail, less than any of these overcorrections
    residual = settle_search([64.0 - over - 0.2], EQUALISED_RATIO)
    assert residual == pytest.approx(settle_search([64.0 - over - 0.2], 0.0), abs=1e-12)
    assert abs(residual[0]) <= 0.5


def test_unequalised_trial_decides_right_beyond_its_window():
    # 12 LSB of overcorrection lies beyond 64 x 0.15 = 9.6 LSB
    assert np.abs(settle_search([51.7], UNEQUALISED_RATIO)) <= 0.5


def test_negative_offsets_see_the_same_window():
    residual = settle_search([-61.8], UNEQUALISED_RATIO)
    assert residual == pytest.approx([1.7], abs=1e-9)
    assert np.abs(settle_search([-61.8], EQUALISED_RATIO)) <= 0.5


def test_equalised_tail_stays_within_its_window():
    # a wrong decision needs a settled level within 64 x ratio of zero, so
    # no residual goes beyond half an LSB plus that
    offsets = np.linspace(-100, 100, 2001) + 0.03
    quiet = settle_search(offsets, 0.0)
    equalised = settle_search(offsets, EQUALISED_RATIO)
    unequalised = settle_search(offsets, UNEQUALISED_RATIO)
    assert np.max(np.abs(quiet)) <= 0.5
    assert np.max(np.abs(equalised)) <= 0.5 + 64 * EQUALISED_RATIO
    assert np.mean(np.abs(equalised) > 0.5) < np.mean(np.abs(unequalised) > 0.5)


def test_overshoot_is_a_negative_ratio():
    # A trial past its settled level reads the other way: at 64.3 the +64
    # trial settles at 0.3 but reads 0.3 - 0.64, so the trials end at 63 and
    # the correction steps up to 64.
    assert settle_search([64.3], -0.01) == pytest.approx([-0.2], abs=1e-9)
    assert settle_search([64.9], -0.01) == pytest.approx([0.4], abs=1e-9)


def test_settling_ratio_outside_its_range_fails():
    with pytest.raises(hm.ModelError):
        settle_search([10.0], 1.2)
    with pytest.raises(hm.ModelError):
        settle_search([10.0], -1.2)


def write_settle(folder, ratio, gain=7.0, lsb=0.2e-3, null_zero=0.0, table="settle.txt"):
    """A linear chain: the null of code zero at null_zero, that of +64 at
    64 LSB above it; o2 is gain per LSB of level, and at the decision it
    reads the settled level plus ratio times the 64 LSB step."""
    step = -lsb / 1e-9 * 1e-9 / 800e3  # Iatb for one LSB at 800 kohm
    nulls = {1: ((null_zero / 800e3 * 0, null_zero), (step, null_zero + lsb)),
             0: ((0.0, null_zero), (-step, null_zero - lsb))}
    offset, low, high, increment = bench.settle_window(nulls)
    sweep = np.arange(low, high + increment / 2, increment)
    level = -800e3 * sweep + null_zero
    trial_null = null_zero + 64 * lsb
    balance = gain * (level - trial_null) / lsb * 1e-3
    write_table(folder / "settle_transfer.txt", {
        "i-sweep": sweep, "v(rep)": 1.3 + level / 2, "v(det)": 1.3 - level / 2,
        "v(o2p)": 1.0 + balance / 2, "v(o2n)": 1.0 - balance / 2})
    held = -800e3 * offset + null_zero
    settled = gain * (held - trial_null) / lsb * 1e-3
    decision = settled + ratio * 64 * gain * 1e-3
    time = np.linspace(0, 5.2e-6, 521)
    o2 = np.where(time < 3e-6, 0.33, decision)
    write_table(folder / table, {"time": time, "v(o2p)": 1.0 + o2 / 2,
                                 "v(o2n)": 1.0 - o2 / 2})
    return nulls


@pytest.mark.parametrize("ratio", [0.01, 0.2, -0.02])
def test_settling_ratio_of_a_linear_chain(tmp_path, ratio):
    nulls = write_settle(tmp_path, ratio)
    settle = bench.settle_ratio(str(tmp_path), nulls)
    assert settle["ratio"] == pytest.approx(ratio, rel=1e-6)
    assert settle["settled_level_mv"] == pytest.approx(-0.4, rel=1e-6)
    assert settle["step_mv"] == pytest.approx(12.8, rel=1e-6)


def test_settling_ratio_of_each_run(tmp_path):
    # the clocked and the unclocked runs are read from their own tables
    nulls = write_settle(tmp_path, 0.004)
    write_settle(tmp_path, 0.15, table="settle_open.txt")
    ratios = {mode: bench.settle_ratio(str(tmp_path), nulls, table)["ratio"]
              for mode, table in bench.SETTLE_TABLES.items()}
    assert ratios == pytest.approx({"equalised": 0.004, "open": 0.15}, rel=1e-6)


def test_settling_timed_as_the_logic(tmp_path):
    # the code changes as clk falls, and the trial is read 2 us later
    assert bench.SETTLE_CHANGE == pytest.approx(3e-6)
    assert bench.SETTLE_DECISION == pytest.approx(2e-6)


def test_settling_beyond_the_transfer_is_the_start(tmp_path):
    nulls = write_settle(tmp_path, 1.5)
    assert bench.settle_ratio(str(tmp_path), nulls)["ratio"] == 1.0


def test_settling_without_its_run_fails(tmp_path):
    nulls = write_settle(tmp_path, 0.1)
    os.remove(tmp_path / "settle.txt")
    with pytest.raises(MeasureError):
        bench.settle_ratio(str(tmp_path), nulls)


def test_compression_from_the_nulls_at_64(tmp_path):
    sweep = np.linspace(-2e-9, 2e-9, 21)
    for name, null in (("null_s1_64.txt", 12.8e-3), ("null_s1_65.txt", 13.004e-3)):
        level = null - 800e3 * sweep
        balance = 40 * (level - null)
        write_table(tmp_path / name, {"i-sweep": sweep, "v(rep)": 1.3 + level / 2,
                                      "v(det)": 1.3 - level / 2, "v(o2p)": 1 + balance / 2,
                                      "v(o2n)": 1 - balance / 2})
    nulls = {1: ((0.0, 0.0), (-0.25e-9, 0.2e-3))}
    assert bench.compression(str(tmp_path), nulls) == pytest.approx(1.02, rel=1e-6)


# ----------------------------------------------------------------------------
# A calibrated part's sensitivity
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("thresholds", [[1.5, 2.0], [2.0, 1.5]])
def test_part_sensitivity_equals_the_search(thresholds):
    parts = hm.part_sensitivity_dbm(4.0, thresholds, 0.25)
    expected = [hm.sensitivity_dbm(4.0, value, 0.25) for value in thresholds]
    assert parts == pytest.approx(expected, abs=1e-6)


def test_part_with_a_low_threshold_never_reaches():
    # Q(0.7 / 0.25) / 2 is 1.3e-3, above the target on its own
    parts = hm.part_sensitivity_dbm(4.0, [0.7, 1.5], 0.25)
    assert np.isinf(parts[0]) and np.isfinite(parts[1])
    with pytest.raises(hm.ModelError):
        hm.part_sensitivity_dbm(4.0, [1.5, float("nan")], 0.25)


@pytest.mark.parametrize("values", [[-53.0, -52.0, -51.0, np.inf],
                                    [np.inf, -51.0, -52.0, -53.0]])
def test_part_percentiles_in_both_orders(values):
    assert hm.part_percentile(values, 0.5) == -52.0
    assert hm.part_percentile(values, 0.75) == -51.0
    assert hm.part_percentile(values, 0.99) == np.inf
    with pytest.raises(hm.ModelError):
        hm.part_percentile([-52.0, float("nan")], 0.5)


def test_missing_share_at_the_input():
    # a threshold far above the step, one far below, two good
    thresholds = [8.0, 0.1, 1.5, 1.6]
    assert hm.missing_share(4.0, thresholds, 0.25) == pytest.approx(0.5)


def test_part_figures_leave_out_an_unreached_percentile():
    thresholds = np.concatenate([np.full(97, 1.5), np.full(3, 0.2)])
    figures = bench.part_figures(4.0, thresholds, 0.25)
    assert figures["sensitivity_median_dbm"] == pytest.approx(
        hm.sensitivity_dbm(4.0, 1.5, 0.25), abs=1e-6)
    assert "sensitivity_p1_dbm" not in figures
    assert figures["never_reach_pct"] == pytest.approx(3.0)


# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner, temp, expected", [
    ("tt", "27", True), ("tt", "70", False), ("ss_cold", "0", True), ("ff_hot", "0", False),
])
def test_own_temperature_of_each_corner(monkeypatch, corner, temp, expected):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    assert bench.at_own_temperature() is expected


@pytest.mark.parametrize("folder, temp, expected", [
    ("runs/ss_cold", "0", True), ("runs/ss_cold_temp_0", "0", False),
    ("runs/ss_cold_temp_70", "70", False), ("runs/cold_run", "0", True),
])
def test_carrier_run_in_the_corner_run_only(monkeypatch, folder, temp, expected):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    monkeypatch.setenv("SIGNOFF_DIR", folder)
    assert bench.carrier_run_wanted() is expected


@pytest.mark.parametrize("corner, temp", [("tt_slow", "27"), ("tt", "hot")])
def test_unknown_corner_or_temperature_fails(monkeypatch, corner, temp):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    with pytest.raises(MeasureError):
        bench.at_own_temperature()


def test_step_against_the_quiet_point_at_time_zero(tmp_path):
    time = np.linspace(0, 4e-6, 4001)
    difference = np.where(time < 0.5e-6, 0.3e-3, 0.3e-3 + 3.5e-3)
    gate = 11e-3 * np.sin(2 * np.pi * 916e6 * time)
    write_table(tmp_path / "step.txt", {
        "time": time, "v(rep)": 1.3 + difference / 2, "v(det)": 1.3 - difference / 2,
        "v(xdut.gd)": 0.36 + gate, "v(xdut.gr)": np.full(time.size, 0.36)})
    step = bench.transistor_step(str(tmp_path))
    assert step["step"] == pytest.approx(3.5e-3, rel=1e-9)
    assert step["gate_peak"] == pytest.approx(11e-3, rel=0.02)


def test_compression_without_its_null_table_fails(tmp_path):
    nulls = {1: ((0.0, 0.0), (-0.25e-9, 0.2e-3))}
    with pytest.raises(MeasureError):
        bench.compression(str(tmp_path), nulls)


def test_drawn_dacs_need_a_spread_and_finite_weights():
    with pytest.raises(hm.ModelError):
        hm.dnl_exceed_share(-0.02)
    spread = {"unit": 0.02, "gain": 0.01, "half": 0.015}
    weights = 0.2 * IDEAL_WEIGHTS
    weights[3] = float("nan")
    with pytest.raises(hm.ModelError):
        hm.draw_trim(weights, weights, 0.1, 0.1, spread, np.random.default_rng(2), 10)
