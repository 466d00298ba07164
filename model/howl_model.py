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
THRESHOLD_CODE     = 6
WAKE_WORD_BITS     = 8
TARGET_BER         = 1e-3
MAGNITUDE_BITS     = 7
FULL_SCALE_CODE    = 127
SPAN_LSB           = 127.5
DNL_CODES          = 64
RESIDUAL_LIMIT_MV  = 0.25
RESIDUAL_TRIALS    = 20000
RESIDUAL_SEED      = 1
DNL_DRAWS          = 200000
DNL_SEED           = 3
DNL_PART_LIMIT     = 0.5
SENSITIVITY_SHARE  = 0.99

# howl_sar takes one decision a period: the sign, TRIAL_BITS binary trials,
# then a one-LSB correction and the half-LSB finish, each of those two by a
# majority of VOTES decisions at its code. Both counts must equal the
# localparams of the logic. The sign is decided SIGN_AFTER_EN_S after en at
# the earliest phase of en against the clock, which leaves the detector the
# least time to settle.
PERIOD_S           = 4e-6
TRIAL_BITS         = 6
VOTES              = 3
SIGN_AFTER_EN_S    = 38e-6
SIGN_DECISION      = -1
CORRECT_DECISION   = -2
FINISH_DECISION    = -3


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
# Trim DAC cells
# ----------------------------------------------------------------------------

# Cells in the order of a weight vector: the binary cells XB0 to XB3, then
# the segments in the order that the decoder turns them on (XS1 to XS7,
# XS4 being the one on m6).
BINARY_BITS    = 4
SEGMENTS       = 7
SEGMENT_UNITS  = 16
CELL_UNITS     = np.array([1.0, 2.0, 4.0, 8.0] + [16.0] * SEGMENTS)
CELLS          = CELL_UNITS.size
# codes whose step from the code below changes more than bit 0; every
# other step repeats one of these or is bit 0 itself
CARRY_CODES    = (2, 4, 8, 16, 32, 48, 64, 80, 96, 112)
SEGMENT_CARRY  = 16


def cell_units():
    return CELL_UNITS.copy()


def cell_mask(codes):
    """Cells on at each magnitude code (codes x cells): the binary cells of
    code mod 16 and the first floor(code / 16) segments."""
    codes = np.asarray(codes)
    if codes.size and not np.issubdtype(codes.dtype, np.integer):
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise ModelError("magnitude codes must be whole numbers")
    codes = np.atleast_1d(codes).astype(int)
    if np.any(codes < 0) or np.any(codes > FULL_SCALE_CODE):
        raise ModelError(f"magnitude codes lie between 0 and {FULL_SCALE_CODE}")
    binary = (codes[:, None] >> np.arange(BINARY_BITS)) & 1
    segments = (codes[:, None] // SEGMENT_UNITS) > np.arange(SEGMENTS)
    return np.concatenate((binary, segments.astype(int)), axis=1)


def _cell_weights(weights, what="cell weights"):
    weights = _finite_array(weights, what)
    if weights.shape[-1] != CELLS:
        raise ModelError(f"the trim has {CELLS} cells (4 binary, 7 segments), "
                         f"not {weights.shape[-1]}")
    return weights


# ----------------------------------------------------------------------------
# Trim resolution
# ----------------------------------------------------------------------------

def code_levels(weights, codes):
    """Trim levels of magnitude codes from the cell weights, one set of
    weights (cells) or one a code (codes x cells)."""
    weights = _cell_weights(weights)
    return np.sum(cell_mask(codes) * weights, axis=-1)


def differential_nonlinearity(weights, max_code=DNL_CODES):
    """DNL in LSB of the steps into codes 1 to max_code, LSB = bit 0."""
    weights = _cell_weights(weights)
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
# Search schedule
# ----------------------------------------------------------------------------

def search_schedule(votes=VOTES):
    """What every decision of a search decides, in the order taken: the
    sign at code zero (SIGN_DECISION), the trial bits by number, the
    correction (CORRECT_DECISION) and the finish (FINISH_DECISION)."""
    if votes < 1 or votes % 2 == 0:
        raise ModelError(f"a majority needs an odd count of votes, not {votes}")
    steps = [SIGN_DECISION]
    steps.extend(range(MAGNITUDE_BITS - 1, MAGNITUDE_BITS - 1 - TRIAL_BITS, -1))
    steps.extend([CORRECT_DECISION] * votes + [FINISH_DECISION] * votes)
    return np.array(steps)


def decision_times(votes=VOTES):
    """Time of every decision of a search from the sign decision."""
    return PERIOD_S * np.arange(search_schedule(votes).size)


# ----------------------------------------------------------------------------
# Correlated decision noise
# ----------------------------------------------------------------------------

# power-law steps per interval of the sweep in the autocorrelation
REFINE = 16


def autocorrelation(frequency, density, lags, f_low=F_LOW):
    """R(tau), the integral of the one-sided density S(f) cos(2 pi f tau)
    from f_low to the end of the sweep, at each lag.

    S follows a power law between samples, as in integrate_density, and is
    taken as a straight line over REFINE steps of each interval. Each step
    is integrated with its cosine in closed form, so lags of many periods
    of the highest frequency need no finer sweep.
    """
    frequency = _finite_array(frequency, "frequency")
    f, s = _clip_band(frequency, density, f_low, frequency[-1])
    lags = np.abs(_finite_array(lags, "lags"))

    fraction = np.arange(REFINE) / REFINE
    log_f = np.log(f)
    fine = np.append((log_f[:-1, None] + np.diff(log_f)[:, None] * fraction).ravel(),
                     log_f[-1])
    fine_s = np.exp(np.interp(fine, log_f, np.log(s)))
    fine_f = np.exp(fine)

    # a line mean + tilt (f - middle) / half over middle +- half
    middle = (fine_f[1:] + fine_f[:-1]) / 2
    half = (fine_f[1:] - fine_f[:-1]) / 2
    mean = (fine_s[1:] + fine_s[:-1]) / 2
    tilt = (fine_s[1:] - fine_s[:-1]) / 2
    omega = 2 * math.pi * lags[..., None]
    x = omega * half
    steps = 2 * half * (mean * np.cos(omega * middle) * special.spherical_jn(0, x)
                        - tilt * np.sin(omega * middle) * special.spherical_jn(1, x))
    return np.sum(steps, axis=-1)


def decision_covariance(frequency, density, comparator_sigma, votes=VOTES):
    """Covariance of the decisions of a search in the order of
    search_schedule, C_ij = R(|t_i - t_j|) + sigma_cmp^2 delta_ij. R comes
    from the noise density referred to the detector output, where the
    offsets are, and the comparator's own noise is white."""
    if not comparator_sigma >= 0 or not math.isfinite(comparator_sigma):
        raise ModelError(f"comparator noise {comparator_sigma} is not a non-negative number")
    times = decision_times(votes)
    lags = np.abs(times[:, None] - times[None, :])
    return (autocorrelation(frequency, density, lags)
            + comparator_sigma ** 2 * np.eye(times.size))


def draw_decision_noise(noise, decisions, count, rng):
    """count draws of the noise of every decision (count x decisions), from
    one rms for independent decisions or from their covariance."""
    noise = np.asarray(noise, dtype=float)
    if noise.ndim == 0:
        if not 0 <= noise < math.inf:
            raise ModelError(f"decision noise {noise} is not a non-negative number")
        return float(noise) * rng.standard_normal((count, decisions))
    noise = _finite_array(noise, "decision covariance")
    if noise.shape != (decisions, decisions):
        raise ModelError(f"the covariance has shape {noise.shape}, but the search "
                         f"takes {decisions} decisions")
    if not np.allclose(noise, noise.T, rtol=1e-9, atol=0.0):
        raise ModelError("the decision covariance is not symmetric")

    # eigenvectors rather than Cholesky, so that fully shared noise, whose
    # covariance is singular, can be drawn
    values, vectors = np.linalg.eigh(noise)
    if values[0] < -1e-9 * max(abs(values[-1]), 1e-300):
        raise ModelError("the decision covariance is not positive semidefinite")
    factor = vectors * np.sqrt(np.clip(values, 0.0, None))
    return rng.standard_normal((count, decisions)) @ factor.T


# ----------------------------------------------------------------------------
# Offset spread and calibration
# ----------------------------------------------------------------------------

def beyond_span_fraction(sigma, span, mean=0.0, span_negative=None):
    """Fraction of a normal offset spread outside the trim span, span
    above zero and span_negative (span when not given) below it."""
    _positive(sigma, "offset spread")
    _positive(span, "span")
    below = span if span_negative is None else _positive(span_negative, "span")
    return float(q_function((span - mean) / sigma) + q_function((below + mean) / sigma))


def span_over_sigma(span_positive, span_negative, sigma):
    """The smaller trim span over the offset spread."""
    _positive(span_positive, "span")
    _positive(span_negative, "span")
    return min(span_positive, span_negative) / _positive(sigma, "offset spread")


def offset_split(detector, null):
    """Offsets at the detector output of each copy, from its quiet detector
    difference and the baseband input difference that balances its stage 2:
    the whole chain, the detector alone and the baseband alone."""
    detector = _finite_array(detector, "detector offsets")
    null = _finite_array(null, "baseband nulls")
    if detector.shape != null.shape:
        raise ModelError("detector offsets and baseband nulls differ in count")
    return {"chain": detector - null, "detector": detector, "baseband": -null}


def correction(sign, magnitude, half, weights_positive, weights_negative,
               half_positive, half_negative, zero_plus=0.0, zero_minus=0.0):
    """Trim correction of sign-magnitude codes from the cell weights, with
    the levels of codes +0 and -0 against no trim at all."""
    up = zero_plus + code_levels(weights_positive, magnitude) + half * half_positive
    down = -zero_minus + code_levels(weights_negative, magnitude) + half * half_negative
    return np.where(sign, up, -down)


def offset_lag(settled, times):
    """Share of a detector offset not yet arrived at each time after en,
    from a step of offset current at en through the search pole: 1 less
    the differential at that time over its settled value. times must lie
    within the run."""
    time, difference, final = settled
    time = _finite_array(time, "settling times")
    difference = _finite_array(difference, "settling differential")
    times = _finite_array(times, "decision times")
    if final == 0 or not math.isfinite(final):
        raise ModelError(f"settled differential {final} cannot scale the settling")
    if times[0] < time[0] or times[-1] > time[-1]:
        raise ModelError("a decision lies outside the settling run")
    return 1.0 - np.interp(times, time, difference) / final


def calibrate(offsets, weights_positive, weights_negative, half_positive,
              half_negative, decision_noise, rng, threshold_code=0,
              zero_plus=0.0, zero_minus=0.0, settle_ratio=0.0, votes=VOTES,
              lag=None):
    """The search of howl_sar on each offset.

    Returns what the comparator sees at the final code with the input quiet
    (offset less correction) and the saturation flag of the logic: the
    finish clipped at full scale, which shortens the threshold, or a search
    that ended at full scale. An offset is positive when the comparator
    reads 1 at code zero, and a positive code subtracts from it. Cell
    weights, half cells and zero levels may be one set or one a offset.
    The cell weights give the level of each magnitude through the segment
    decoder.

    The decisions follow search_schedule, one a period: the sign at code
    zero, binary trials of bits 6 to 1, then with bit 0 set a step of one
    LSB up or down and the half-LSB step of the finish, each by a majority
    of votes decisions at its code. decision_noise is either the rms of
    independent decisions or their covariance in the order of the
    schedule (decision_covariance), drawn jointly for each offset.

    lag holds, for every decision, the share of the offset that has not
    yet reached the comparator because the detector differential is still
    settling through the search pole (offset_lag). It is applied to the
    whole offset, the baseband's part too, which arrives at once, so the
    lag is overstated.

    A trial is decided 2 us after its code change. The comparator then
    sees the level plus settle_ratio times the step of the trim level at
    that change. With the equaliser the stage outputs are shorted from the
    previous decision to the code change, so what is left is the trim
    current's own slow tail, and settle_ratio is the one measured on the
    equalised chain. A search without the equaliser is drawn with the
    larger ratio measured for that chain. Later votes at an unchanged code
    see no tail.
    """
    offsets = _finite_array(offsets, "offsets")
    weights_positive = _cell_weights(weights_positive)
    weights_negative = _cell_weights(weights_negative)
    if not -1.0 <= settle_ratio <= 1.0:
        raise ModelError(f"settling ratio {settle_ratio} lies outside -1 to 1")
    schedule = search_schedule(votes)
    if lag is None:
        lag = np.zeros(schedule.size)
    lag = _finite_array(lag, "offset lag")
    if lag.shape != schedule.shape:
        raise ModelError(f"{lag.size} lag values for a search of {schedule.size} decisions")
    count = offsets.size
    noise = draw_decision_noise(decision_noise, schedule.size, count, rng)
    weights = (weights_positive, weights_negative, half_positive, half_negative,
               zero_plus, zero_minus)
    decision = 0
    trim_before = correction(np.zeros(count, dtype=bool), np.zeros(count, dtype=int), 0,
                             *weights)

    def decide(sign, magnitude, repeats):
        """Majority of repeats decisions at one code: still the sign found."""
        nonlocal decision, trim_before
        trim = correction(sign, magnitude, 0, *weights)
        tail = settle_ratio * (trim - trim_before)
        trim_before = trim
        agreed = np.zeros(count, dtype=int)
        for vote in range(repeats):
            seen = offsets * (1.0 - lag[decision]) - trim + noise[:, decision]
            if vote == 0:
                seen = seen + tail
            agreed += (seen > 0) == sign
            decision += 1
        return agreed > repeats // 2

    # sign at code zero
    sign = offsets * (1.0 - lag[0]) - trim_before + noise[:, 0] > 0
    decision = 1

    # binary trials, MSB first
    magnitude = np.full(count, 1 << (MAGNITUDE_BITS - 1))
    for bit in range(MAGNITUDE_BITS - 1, MAGNITUDE_BITS - 1 - TRIAL_BITS, -1):
        still = decide(sign, magnitude, 1)
        magnitude = np.where(still, magnitude, magnitude & ~(1 << bit))
        magnitude = magnitude | (1 << (bit - 1))

    # one LSB either way, then the half-LSB finish
    up = decide(sign, magnitude, votes)
    magnitude = np.where(up, np.minimum(magnitude + 1, FULL_SCALE_CODE), magnitude - 1)
    up = decide(sign, magnitude, votes)

    # finish in half-LSB units
    signed_code = np.where(sign, magnitude, -magnitude)
    total = 2 * signed_code + np.where(sign == up, 1, -1) + 2 * threshold_code
    final_sign = total > 0
    unclipped = (np.abs(total) - 1) // 2
    final_magnitude = np.minimum(unclipped, FULL_SCALE_CODE)
    saturated = (unclipped > FULL_SCALE_CODE) | (up & (magnitude == FULL_SCALE_CODE))
    seen = offsets - correction(final_sign, final_magnitude, 1, *weights)
    return seen, saturated


def calibration_residual(offsets, weights_positive, weights_negative,
                         half_positive, half_negative, decision_noise, rng,
                         threshold_code=0, zero_plus=0.0, zero_minus=0.0,
                         settle_ratio=0.0, votes=VOTES, lag=None):
    """Offsets left after the search of howl_sar, one per offset."""
    seen, _ = calibrate(offsets, weights_positive, weights_negative, half_positive,
                        half_negative, decision_noise, rng, threshold_code,
                        zero_plus, zero_minus, settle_ratio, votes, lag)
    return seen


# ----------------------------------------------------------------------------
# Trim DAC mismatch
# ----------------------------------------------------------------------------

def unit_spread(cells, halves=None):
    """Relative spreads of the trim from mismatch copies of its cells.

    cells holds one row a copy, the current of every cell in the order of
    CELL_UNITS. A cell of u units is taken to scatter by unit / sqrt(u),
    unit being the spread of one unit, about its own mean share of the
    copy; gain is the spread of a copy's whole scale (its reference
    branch), half that of the half cell against its copy. The mean shares
    (systematic, one a cell) and the mean half cell in units come with
    them.
    """
    cells = _finite_array(cells, "cell currents")
    if cells.ndim != 2 or cells.shape[1] != CELLS:
        raise ModelError(f"cell currents need one row a copy of {CELLS} cells")
    copies = cells.shape[0]
    if copies < 3:
        raise ModelError("the spread needs at least three copies")
    if np.any(cells <= 0):
        raise ModelError("cell currents must be positive")
    units = cell_units()
    scale = cells.sum(axis=1) / units.sum()
    share = cells / (units * scale[:, None]) - 1
    systematic = share.mean(axis=0)

    # Each copy's sum of u share^2 has the expectation (CELLS - 1) unit^2,
    # the copy's own scale having taken one.
    unit_variance = np.sum(units * (share - systematic) ** 2) / ((CELLS - 1) * (copies - 1))
    common = unit_variance / units.sum()
    gain = np.var(scale / scale.mean(), ddof=1) - common
    result = {
        "unit": math.sqrt(unit_variance),
        "gain": math.sqrt(max(gain, 0.0)),
        "systematic": systematic,
        "copies": copies,
    }
    if halves is not None:
        halves = _finite_array(halves, "half-cell currents")
        if halves.shape != (copies,):
            raise ModelError("one half-cell current a copy is needed")
        ratio = halves / scale
        half = np.var(ratio / ratio.mean(), ddof=1) - common
        result["half"] = math.sqrt(max(half, 0.0))
        result["half_units"] = float(ratio.mean())
    return result


def _carry_steps(codes=CARRY_CODES):
    """Cells switched at each code against the code below: +1 on, -1 off."""
    codes = np.asarray(codes, dtype=int)
    if np.any(codes < 1):
        raise ModelError("a carry needs a code below it")
    return cell_mask(codes) - cell_mask(codes - 1)


def carry_dnl(weights, codes=CARRY_CODES):
    """DNL in LSB of cell XB0 at the steps into codes, one row a set of
    weights. The default codes are every carry of the magnitude."""
    weights = np.atleast_2d(_cell_weights(weights))
    if np.any(weights[..., 0] <= 0):
        raise ModelError("the unit weight must be positive")
    steps = weights @ _carry_steps(codes).T
    return steps / weights[..., :1] - 1.0


def segment_columns(codes=CARRY_CODES):
    """Columns of carry_dnl at the carries into a new segment."""
    return [index for index, code in enumerate(codes) if code % SEGMENT_UNITS == 0]


def carry_dnl_sigma(unit, code=SEGMENT_CARRY):
    """Spread of the DNL at the step into code, LSB of XB0, for units that
    scatter independently by unit: every unit switched on or off counts,
    and XB0 twice more when it turns off, being the LSB too."""
    if code not in CARRY_CODES:
        raise ModelError(f"no carry into code {code}")
    switched = _carry_steps([code])[0]
    units = cell_units()
    variance = np.sum(np.abs(switched[1:]) * units[1:]) + (switched[0] - 1) ** 2
    return math.sqrt(variance) * unit


def carry_dnl_3sigma(unit, systematic=None):
    """Worst carry of the magnitude at 3 sigma: the systematic DNL of
    each carry plus three times its spread."""
    if not unit >= 0:
        raise ModelError(f"unit spread {unit} is not a non-negative number")
    shares = np.zeros(CELLS) if systematic is None else _cell_weights(
        systematic, "systematic shares")
    centre = carry_dnl(cell_units() * (1 + shares))[0]
    spread = np.array([carry_dnl_sigma(unit, code) for code in CARRY_CODES])
    return float(np.max(np.abs(centre) + 3 * spread))


def draw_cells(units_spread, count, rng, systematic=None):
    """count sets of cell weights in units, each unit scattering by
    units_spread about the systematic shares."""
    if not units_spread >= 0:
        raise ModelError("the unit spread cannot be negative")
    units = cell_units()
    shares = np.zeros(CELLS) if systematic is None else _cell_weights(
        systematic, "systematic shares")
    error = rng.standard_normal((count, CELLS)) * units_spread / np.sqrt(units)
    return units * (1 + shares) * (1 + error)


def dnl_exceed_share(units_spread, limit=DNL_PART_LIMIT, systematic=None,
                     draws=DNL_DRAWS, seed=DNL_SEED):
    """Share of DACs drawn from the unit spread with any abs(DNL) over limit."""
    cells = draw_cells(units_spread, draws, np.random.default_rng(seed), systematic)
    return float(np.mean(np.any(np.abs(carry_dnl(cells)) > limit, axis=1)))


def draw_trim(weights_positive, weights_negative, half_positive, half_negative,
              spread, rng, trials):
    """Trim weights of trials parts about their nominal values. Both signs
    steer the same cells, so one draw a part serves both, with the gain of
    its reference branch on every cell."""
    gain = 1 + spread["gain"] * rng.standard_normal(trials)
    cells = draw_cells(spread["unit"], trials, rng) / cell_units()
    half = 1 + spread.get("half", 0.0) * rng.standard_normal(trials)
    positive = _cell_weights(weights_positive)
    negative = _cell_weights(weights_negative)
    return {
        "weights_positive": gain[:, None] * cells * positive,
        "weights_negative": gain[:, None] * cells * negative,
        "half_positive": gain * half * half_positive,
        "half_negative": gain * half * half_negative,
    }


def residual_bound(lsb, carry, compression, settle):
    """Residual at a carry: (0.5 + DNL) LSB through the input pair's
    compression, plus the settling allowance."""
    _positive(lsb, "LSB")
    _positive(compression, "compression")
    if carry < 0 or settle < 0:
        raise ModelError("the carry DNL and the settling allowance cannot be negative")
    return (0.5 + carry) * lsb * compression + settle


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


def part_sensitivity_dbm(step_reference, thresholds, sigma, target=TARGET_BER,
                         dbm_reference=INPUT_DBM):
    """Input power at which each calibration's bit error rate falls to
    target, infinite where its false bits alone reach it."""
    thresholds = _finite_array(thresholds, "thresholds")
    _positive(step_reference, "reference step")
    _positive(sigma, "noise")
    missed = 2 * target - q_function(thresholds / sigma)
    result = np.full(thresholds.shape, np.inf)
    reached = missed > 0
    step = thresholds[reached] + sigma * math.sqrt(2) * special.erfcinv(2 * missed[reached])
    result[reached] = dbm_reference + 10 * np.log10(step / step_reference)
    return result


def part_percentile(values, share):
    """The value that share of the parts reach, an element of values (no
    interpolation, so infinite ones count as never)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.any(np.isnan(values)):
        raise ModelError("the part figures are empty or hold a value that is not a number")
    if not 0 < share <= 1:
        raise ModelError(f"share {share} lies outside 0 to 1")
    ordered = np.sort(values)
    return float(ordered[math.ceil(share * ordered.size) - 1])


def missing_share(step, thresholds, sigma, target=TARGET_BER):
    """Share of calibrations whose bit error rate at step is above target."""
    thresholds = _finite_array(thresholds, "thresholds")
    return float(np.mean(bit_error_rate(step, thresholds, sigma) > target))
