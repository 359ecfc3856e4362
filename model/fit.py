"""Parameter fits of the Pukari channel model."""

import math

import numpy as np
from scipy.optimize import least_squares


class FitError(Exception):
    pass


def _integral(values, grid):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)


# Responses
def pole_pair(freq, gain, f0, q):
    s = 1j * freq / f0
    return gain / (1 + s / q + s * s)


def tia(freq, gain, f0, q, f_zero, f_pole):
    return pole_pair(freq, gain, f0, q) * (1 + 1j * freq / f_zero) / (1 + 1j * freq / f_pole)


def one_pole(freq, gain, pole):
    return gain / (1 + 1j * freq / pole)


def stage1(freq, gain, f_in, f_mid):
    return gain / ((1 + 1j * freq / f_in) * (1 + 1j * freq / f_mid))


# Fits
def _band(freq, response, top):
    keep = freq <= top
    if np.count_nonzero(keep) < 8:
        raise FitError("too few points below the fit's top frequency")
    return freq[keep], response[keep]


def _check_sign(response, name):
    if not np.real(response[0]) > 0 or abs(np.angle(response[0])) > 0.2:
        raise FitError(f"{name} is not a positive low-frequency gain")


def _solve(residual, start, name):
    result = least_squares(residual, np.log(start), method="lm", xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise FitError(f"the {name} fit did not converge: {result.message}")
    return np.exp(result.x), result


def _log_error(model, response):
    ratio = np.log(model / response)
    return np.concatenate([ratio.real, ratio.imag])


def _corner(freq, response, gain):
    below = np.nonzero(np.abs(response) < gain / math.sqrt(2))[0]
    return freq[below[0]] if below.size else freq[-1]


def fit_tia(freq, response, top=60e6):
    """TIA gain, pole pair and the doublet that lifts its mid band."""
    _check_sign(response, "the TIA response")
    freq, response = _band(freq, response, top)
    gain = abs(response[0])
    corner = _corner(freq, response, gain)

    def residual(x):
        return _log_error(tia(freq, *np.exp(x)), response)

    (gain, f0, q, f_zero, f_pole), result = _solve(
        residual, [gain, 1.3 * corner, 0.7, corner / 3, corner / 2.7], "TIA")
    return {"gain": gain, "f0": f0, "q": q, "f_zero": f_zero, "f_pole": f_pole,
            "error": _rms_pct(result)}


def fit_one_pole(freq, response, top=60e6):
    """Gain and pole of a single-pole response."""
    _check_sign(response, "the single-pole response")
    freq, response = _band(freq, response, top)
    gain = abs(response[0])

    def residual(x):
        return _log_error(one_pole(freq, *np.exp(x)), response)

    (gain, pole), result = _solve(residual, [gain, _corner(freq, response, gain)], "single-pole")
    return {"gain": gain, "pole": pole, "error": _rms_pct(result)}


def fit_stage1(freq, low, cal, rs_low, rs_cal, top=60e6):
    """Stage 1 with its Rs pole, cal low and high.

    Each response from the input to mid is fitted with two poles, and the Rs pole
    is the one nearer the single-pole fit of the response from the input to fin.
    That fit does not serve as the pole itself, because stage 1 loads fin.
    """
    _check_sign(low, "stage 1 with cal low")
    _check_sign(cal, "stage 1 with cal high")
    freq_low, low = _band(freq, low, top)
    freq_cal, cal = _band(freq, cal, top)
    gain = abs(low[0])
    corner = _corner(freq_low, low, gain)

    def residual_low(x):
        return _log_error(stage1(freq_low, *np.exp(x)), low)

    (gain, first, second), result = _solve(residual_low, [gain, corner, 4 * corner], "stage 1")

    def residual_cal(x):
        return _log_error(stage1(freq_cal, gain, *np.exp(x)), cal)

    corner_cal = _corner(freq_cal, cal, gain)
    (third, fourth), cal_result = _solve(residual_cal, [corner_cal, 10 * corner_cal], "stage 1, cal")

    def nearer(poles, pole):
        ordered = sorted(poles, key=lambda value: abs(math.log(value / pole)))
        return ordered[0], ordered[1]

    f_in, f_mid = nearer((first, second), fit_one_pole(freq, rs_low, top)["pole"])
    f_cal, f_mid_cal = nearer((third, fourth), fit_one_pole(freq, rs_cal, top)["pole"])
    if not f_cal < f_in:
        raise FitError("stage 1: the cal pole does not lie below the Rs pole")
    return {"gain": gain, "f_in": f_in, "f_cal": f_cal, "f_mid": f_mid, "f_mid_cal": f_mid_cal,
            "error": _rms_pct(result), "error_cal": _rms_pct(cal_result)}


def _rms_pct(result):
    return 100 * math.sqrt(np.mean(result.fun ** 2))


def comparator_transfer(vd, vout, supply):
    """Trip point and small-signal gain of the comparator from its DC sweep."""
    if len(vd) < 8 or len(vd) != len(vout):
        raise FitError("the comparator sweep is too short or uneven")
    if np.any(np.diff(vd) <= 0):
        raise FitError("the comparator sweep does not rise")
    if not (vout[0] < 0.1 * supply and vout[-1] > 0.9 * supply):
        raise FitError("the comparator output does not swing from low to high")
    low = np.interp(0.1 * supply, vout, vd)
    trip = np.interp(0.5 * supply, vout, vd)
    high = np.interp(0.9 * supply, vout, vd)
    if not low < trip < high:
        raise FitError("the comparator transfer is not monotonic")
    # the small-signal gain of the tanh limiter with the same 10 to 90 percent width
    return {"trip": trip, "gain": math.atanh(0.8) * supply / (high - low)}


def bandwidth(freq, response, reference=100e3):
    """-3 dB frequency against the response at the reference frequency."""
    magnitude = np.abs(response)
    if not freq[0] <= reference < freq[-1]:
        raise FitError("the sweep does not hold the reference frequency")
    level = np.interp(math.log(reference), np.log(freq), magnitude) / math.sqrt(2)
    start = np.searchsorted(freq, reference)
    for index in range(start, len(freq)):
        if magnitude[index] < level:
            before, after = magnitude[index - 1], magnitude[index]
            fraction = (before - level) / (before - after)
            return math.exp(math.log(freq[index - 1])
                            + fraction * (math.log(freq[index]) - math.log(freq[index - 1])))
    raise FitError("the response never falls 3 dB below its mid-band value")


def vote_noise(freq, density, period, points=20000):
    """Rms of a noise density, its correlation one clock period apart, and the hold
    time of a sampled random source that gives the same correlation."""
    if len(freq) < 8 or len(freq) != len(density):
        raise FitError("the noise density is too short or uneven")
    if np.any(np.diff(freq) <= 0) or np.any(density < 0) or freq[0] <= 0:
        raise FitError("the noise density is not a spectrum")
    # integrate on a fine linear grid, since cos(2 pi f T) turns faster than a log sweep
    grid = np.linspace(freq[0], freq[-1], points)
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-30) ** 2)))
    total = _integral(power, grid)
    if not total > 0:
        raise FitError("the noise density integrates to nothing")
    correlation = _integral(power * np.cos(2 * math.pi * grid * period), grid) / total
    hold = period / (1 - correlation) if correlation > 0 else period
    return {"rms": math.sqrt(total), "correlation": correlation, "hold": hold}
