# ----------------------------------------------------------------------------
# howl_model.py  Behavioural model of the HOWL receive chain
# ----------------------------------------------------------------------------

import math

import numpy as np
from numpy.polynomial import Polynomial
from scipy import optimize, special

# ----------------------------------------------------------------------------
# Operating rules
# ----------------------------------------------------------------------------

# The chain must be recalibrated (en cycled) at least this often. Noise
# below 1 / T_RECAL is taken out by the trim, so the noise integral starts
# there.
T_RECAL = 1.0
F_LOW   = 1.0 / T_RECAL

INPUT_DBM          = -50.0
SOURCE_OHMS        = 50.0
THRESHOLD_CODE     = 8
WAKE_WORD_BITS     = 8
TARGET_BER         = 1e-3
MAGNITUDE_BITS     = 7
FULL_SCALE_CODE    = 127
SPAN_LSB           = 127.5
DNL_CODES          = 64
RESIDUAL_LIMIT_MV  = 0.25
RESIDUAL_TRIALS    = 20000
RESIDUAL_SEED      = 1


class ModelError(Exception):
    """The model cannot be evaluated from the figures it was given."""


def _finite_array(values, what):
    array = np.asarray(values, dtype=float)
    if array.size == 0:
        raise ModelError(f"{what} is empty")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{what} holds a value that is not a finite number")
    return array


def _positive(value, what):
    if not math.isfinite(value) or value <= 0:
        raise ModelError(f"{what} must be a positive number, not {value}")
    return value


# ----------------------------------------------------------------------------
# Carrier at the detector gate
# ----------------------------------------------------------------------------

def emf_peak(dbm, source_ohms=SOURCE_OHMS):
    """Peak EMF whose available power into a matched load is dbm."""
    watts = 1e-3 * 10 ** (dbm / 10)
    return math.sqrt(8 * source_ohms * watts)


def gate_peak(dbm, gate_gain):
    """Carrier peak on the detector gate through the L-match."""
    return emf_peak(dbm) * _positive(gate_gain, "gate gain")


# ----------------------------------------------------------------------------
# Square-law conversion
# ----------------------------------------------------------------------------

def transfer_coefficients(x, y, degree=6):
    """a1 and a2 of y = a0 + a1 x + a2 x^2 + ... fitted to a DC transfer."""
    x = _finite_array(x, "transfer input")
    y = _finite_array(y, "transfer output")
    if x.shape != y.shape:
        raise ModelError("transfer input and output differ in length")
    if x.size < degree + 3:
        raise ModelError("too few points in the transfer for its fit")
    if not (x.min() < 0 < x.max()):
        raise ModelError("the transfer does not sweep through zero")
    coefficients = Polynomial.fit(x, y, degree).convert().coef
    return float(coefficients[1]), float(coefficients[2])


def slope_factor_voltage(a1, a2):
    """n Ut of a weak-inversion device, a1 / (2 a2) for an exponential law."""
    _positive(a1, "a1")
    _positive(a2, "a2")
    return a1 / (2 * a2)


def detector_step(a_det, gate_amplitude, n_ut):
    """Output step for a carrier of peak gate_amplitude: A V^2 / (4 n Ut)."""
    _positive(a_det, "A_det")
    _positive(n_ut, "n Ut")
    return a_det * gate_amplitude ** 2 / (4 * n_ut)


def step_at(dbm, step_reference, dbm_reference=INPUT_DBM):
    """The square law: the step goes with the carrier power."""
    return step_reference * 10 ** ((dbm - dbm_reference) / 10)


def percent_error(model, reference):
    _positive(reference, "reference")
    return 100.0 * abs(model - reference) / reference


# ----------------------------------------------------------------------------
# Trim resolution
# ----------------------------------------------------------------------------

def code_levels(weights, codes):
    """Trim levels of non-negative magnitude codes from the bit weights,
    one set of weights (bits) or one a code (codes x bits)."""
    weights = _finite_array(weights, "bit weights")
    codes = np.asarray(codes, dtype=int)
    bits = (codes[:, None] >> np.arange(weights.shape[-1])) & 1
    return np.sum(bits * weights, axis=-1)


def differential_nonlinearity(weights, max_code=DNL_CODES):
    """DNL in LSB of the steps into codes 1 to max_code, LSB = bit 0."""
    weights = _finite_array(weights, "bit weights")
    lsb = _positive(float(weights[0]), "unit weight")
    levels = code_levels(weights, np.arange(max_code + 1))
    return np.diff(levels) / lsb - 1.0


def monotonic(weights_positive, weights_negative, zero_plus=0.0, zero_minus=0.0):
    """True when every sign-magnitude code lies above the one below it.

    Codes +0 and -0 stand for the same level, so neither is ranked against
    the other, but both must lie strictly between codes -1 and +1.
    """
    codes = np.arange(FULL_SCALE_CODE + 1)
    upper = zero_plus + code_levels(weights_positive, codes)
    lower = zero_minus - code_levels(weights_negative, codes)[::-1]
    rising = np.all(np.diff(upper) > 0) and np.all(np.diff(lower) > 0)
    minus_one = lower[-2]
    plus_one = upper[1]
    zeros_inside = (minus_one < min(zero_plus, zero_minus)
                    and max(zero_plus, zero_minus) < plus_one)
    return bool(rising and zeros_inside)


def worst_magnitude(values):
    """Largest magnitude among values."""
    values = _finite_array(values, "values")
    return float(np.max(np.abs(values)))


# ----------------------------------------------------------------------------
# Noise with flicker
# ----------------------------------------------------------------------------

def _clip_band(frequency, density, f1, f2):
    """Samples inside f1..f2, with log-log interpolated end points."""
    frequency = _finite_array(frequency, "frequency")
    density = _finite_array(density, "noise density")
    if frequency.shape != density.shape:
        raise ModelError("frequency and noise density differ in length")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ModelError("frequencies must be positive and rising")
    if np.any(density <= 0):
        raise ModelError("noise density must be positive")
    if not frequency[0] <= f1 < f2 <= frequency[-1]:
        raise ModelError(f"band {f1:g} to {f2:g} Hz lies outside the sweep")
    log_f = np.log(frequency)
    log_s = np.log(density)
    inside = (frequency > f1) & (frequency < f2)
    band_f = np.concatenate(([f1], frequency[inside], [f2]))
    band_s = np.exp(np.interp(np.log(band_f), log_f, log_s))
    return band_f, band_s


def integrate_density(frequency, density, f1, f2):
    """Integral of a sampled density over f1..f2, exact between samples
    that follow a power law."""
    f, s = _clip_band(frequency, density, f1, f2)
    ratio = f[1:] / f[:-1]
    slope = np.log(s[1:] / s[:-1]) / np.log(ratio)
    total = 0.0
    for f0, s0, r, k in zip(f[:-1], s[:-1], ratio, slope):
        if abs(k + 1) < 1e-9:
            total += s0 * f0 * math.log(r)
        else:
            total += s0 * f0 * (r ** (k + 1) - 1) / (k + 1)
    return total


def noise_bandwidth(frequency, gain_squared):
    """Equivalent noise bandwidth of a normalised |H|^2."""
    frequency = _finite_array(frequency, "frequency")
    gain_squared = _finite_array(gain_squared, "gain")
    return float(np.trapezoid(gain_squared, frequency))


def two_part_integral(s_white, f_corner, f1, f2):
    """Integral of S_white (1 + f_corner / f) from f1 to f2."""
    _positive(f1, "lower frequency")
    if f2 <= f1:
        raise ModelError("the band is empty")
    return s_white * (f2 - f1) + s_white * f_corner * math.log(f2 / f1)


def fit_two_part(frequency, density, gain_squared, floor=1e-2):
    """S_white and f_corner of S = S_white (1 + f_corner / f) |H|^2.

    The fit is made on the logarithm, over the band where |H|^2 is above
    floor, so the decades of flicker weigh as much as the white band.
    """
    frequency = _finite_array(frequency, "frequency")
    density = _finite_array(density, "noise density")
    gain_squared = _finite_array(gain_squared, "gain")
    if not frequency.shape == density.shape == gain_squared.shape:
        raise ModelError("noise and gain sweeps differ in length")
    if np.any(density <= 0):
        raise ModelError("noise density must be positive")
    used = gain_squared > floor
    if np.count_nonzero(used) < 4:
        raise ModelError("too few points in the pass band for the noise fit")
    f = frequency[used]
    flat = density[used] / gain_squared[used]

    def residual(log_params):
        s_white, f_corner = np.exp(log_params)
        return np.log(s_white * (1 + f_corner / f)) - np.log(flat)

    start = np.log([np.min(flat), max(f[0], 1e-3)])
    result = optimize.least_squares(residual, start)
    if not result.success:
        raise ModelError("the noise fit did not converge")
    s_white, f_corner = np.exp(result.x)
    return float(s_white), float(f_corner)


def rss(*values):
    return math.sqrt(sum(value ** 2 for value in values))


# ----------------------------------------------------------------------------
# Error rates
# ----------------------------------------------------------------------------

def q_function(x):
    return 0.5 * special.erfc(np.asarray(x) / math.sqrt(2))


def bit_error_rate(step, threshold, sigma):
    """OOK with equal ones and zeros: a one missed or a zero taken."""
    _positive(sigma, "noise")
    missed = q_function((step - threshold) / sigma)
    false = q_function(threshold / sigma)
    return 0.5 * (missed + false)


def false_bit_rate(threshold, sigma):
    return float(q_function(threshold / _positive(sigma, "noise")))


def false_margin_db(threshold, sigma):
    return 20 * math.log10(_positive(threshold, "threshold") / _positive(sigma, "noise"))


def wake_word_error(ber, bits=WAKE_WORD_BITS):
    return 1.0 - (1.0 - ber) ** bits


def power_at_rate(error_rate, floor, step_reference, target=TARGET_BER,
                  dbm_reference=INPUT_DBM):
    """Input power at which error_rate(step) falls to target, the step
    following the square law from step_reference at dbm_reference. floor is
    the rate that no input power goes below."""
    if floor >= target:
        raise ModelError("the false-detection floor alone is above the target "
                         "error rate, so no input power reaches it")

    def excess(dbm):
        step = step_at(dbm, step_reference, dbm_reference)
        return math.log(error_rate(step)) - math.log(target)

    low = dbm_reference - 60
    high = dbm_reference + 40
    if excess(low) < 0 or excess(high) > 0:
        raise ModelError("the target error rate lies outside the power range")
    return optimize.brentq(excess, low, high, xtol=1e-6)


def sensitivity_dbm(step_reference, threshold, sigma, target=TARGET_BER,
                    dbm_reference=INPUT_DBM):
    """Input power at which the bit error rate falls to target."""
    return power_at_rate(lambda step: bit_error_rate(step, threshold, sigma),
                         0.5 * false_bit_rate(threshold, sigma), step_reference,
                         target, dbm_reference)


# ----------------------------------------------------------------------------
# Offset spread and calibration
# ----------------------------------------------------------------------------

def beyond_span_fraction(sigma, span, mean=0.0):
    """Fraction of a normal offset spread outside +/- span."""
    _positive(sigma, "offset spread")
    return float(q_function((span - mean) / sigma) + q_function((span + mean) / sigma))


def correction(sign, magnitude, half, weights_positive, weights_negative,
               half_positive, half_negative, zero_plus=0.0, zero_minus=0.0):
    """Trim correction of sign-magnitude codes from the bit weights, with
    the levels of codes +0 and -0 against no trim at all."""
    up = zero_plus + code_levels(weights_positive, magnitude) + half * half_positive
    down = -zero_minus + code_levels(weights_negative, magnitude) + half * half_negative
    return np.where(sign, up, -down)


def calibrate(offsets, weights_positive, weights_negative, half_positive,
              half_negative, decision_sigma, rng, threshold_code=0,
              zero_plus=0.0, zero_minus=0.0):
    """The SAR search of howl_sar on each offset.

    Returns what the comparator sees at the final code with the input quiet
    (offset less correction) and the saturation flag of the logic: the
    finish clipped at full scale, which shortens the threshold, or a search
    that ended at full scale. An offset is positive when the comparator
    reads 1 at code zero, and a positive code subtracts from it. Every
    decision sees fresh Gaussian noise. Weights, half cells and zero levels
    may be one set or one a offset.
    """
    offsets = _finite_array(offsets, "offsets")
    weights_positive = _finite_array(weights_positive, "weights")
    weights_negative = _finite_array(weights_negative, "weights")
    if weights_positive.shape[-1] != MAGNITUDE_BITS or weights_negative.shape[-1] != MAGNITUDE_BITS:
        raise ModelError(f"the trim has {MAGNITUDE_BITS} magnitude bits")
    if decision_sigma < 0:
        raise ModelError("decision noise cannot be negative")
    count = offsets.size
    weights = (weights_positive, weights_negative, half_positive, half_negative,
               zero_plus, zero_minus)

    def decide(sign, magnitude, half):
        seen = offsets - correction(sign, magnitude, half, *weights)
        return seen + decision_sigma * rng.standard_normal(count) > 0

    # sign at code zero
    zero = np.zeros(count, dtype=int)
    sign = decide(zero.astype(bool), zero, 0)

    # magnitude, MSB first
    magnitude = np.full(count, 1 << (MAGNITUDE_BITS - 1))
    for bit in range(MAGNITUDE_BITS - 1, -1, -1):
        still = decide(sign, magnitude, 0) == sign
        magnitude = np.where(still, magnitude, magnitude & ~(1 << bit))
        if bit > 0:
            magnitude = magnitude | (1 << (bit - 1))

    # finish in half-LSB units
    signed_code = np.where(sign, magnitude, -magnitude)
    total = 2 * signed_code + np.where(sign, 1, -1) + 2 * threshold_code
    final_sign = total > 0
    unclipped = (np.abs(total) - 1) // 2
    final_magnitude = np.minimum(unclipped, FULL_SCALE_CODE)
    saturated = (unclipped > FULL_SCALE_CODE) | (magnitude == FULL_SCALE_CODE)
    seen = offsets - correction(final_sign, final_magnitude, 1, *weights)
    return seen, saturated


def calibration_residual(offsets, weights_positive, weights_negative,
                         half_positive, half_negative, decision_sigma, rng,
                         threshold_code=0, zero_plus=0.0, zero_minus=0.0):
    """Offsets left after the SAR search of howl_sar, one per offset."""
    seen, _ = calibrate(offsets, weights_positive, weights_negative, half_positive,
                        half_negative, decision_sigma, rng, threshold_code,
                        zero_plus, zero_minus)
    return seen


# ----------------------------------------------------------------------------
# Calibrated thresholds
# ----------------------------------------------------------------------------

def threshold_percentile(thresholds, sigma, percent=1.0):
    """The given percentile of threshold over noise across calibrations."""
    thresholds = _finite_array(thresholds, "thresholds")
    return float(np.percentile(thresholds / _positive(sigma, "noise"), percent))


def mean_false_bit_rate(thresholds, sigma):
    """False-bit rate averaged over calibrations, a threshold each."""
    thresholds = _finite_array(thresholds, "thresholds")
    return float(np.mean(q_function(thresholds / _positive(sigma, "noise"))))


def mean_bit_error_rate(step, thresholds, sigma):
    """Bit error rate averaged over calibrations, a threshold each."""
    thresholds = _finite_array(thresholds, "thresholds")
    return float(np.mean(bit_error_rate(step, thresholds, sigma)))


def mean_wake_word_error(step, thresholds, sigma, bits=WAKE_WORD_BITS):
    """Wake-word error averaged over calibrations, a threshold each."""
    thresholds = _finite_array(thresholds, "thresholds")
    return float(np.mean(wake_word_error(bit_error_rate(step, thresholds, sigma), bits)))


def mean_sensitivity_dbm(step_reference, thresholds, sigma, target=TARGET_BER,
                         dbm_reference=INPUT_DBM):
    """Input power at which the bit error rate averaged over calibrations
    falls to target."""
    return power_at_rate(lambda step: mean_bit_error_rate(step, thresholds, sigma),
                         0.5 * mean_false_bit_rate(thresholds, sigma), step_reference,
                         target, dbm_reference)
