import math

import numpy as np
from scipy import optimize


class FitError(ValueError):
    pass


def _finite(name, *arrays):
    for array in arrays:
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise FitError(f"{name}: empty or not finite")


# OPEN-LOOP RESPONSE

def open_loop(frequency, response):
    """A0 in dB, unity-gain frequency in Hz and phase margin in degrees of a loop response.

    The phase is referred to its low-frequency value, so an inverting and a
    non-inverting response read alike.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    _finite("open loop", frequency, response.real, response.imag)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise FitError("open loop: frequency must rise over three points or more")

    magnitude = 20 * np.log10(np.abs(response))
    phase = np.degrees(np.unwrap(np.angle(response)))
    phase -= phase[0]
    if magnitude[0] <= 0:
        raise FitError(f"open loop: gain of {magnitude[0]:.1f} dB at {frequency[0]:g} Hz, no loop")
    below = np.nonzero(magnitude < 0)[0]
    if below.size == 0:
        raise FitError("open loop: the gain never falls to 0 dB")

    index = below[0]
    share = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
    log_f = np.log10(frequency[index - 1]) + share * np.log10(frequency[index] / frequency[index - 1])
    crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return magnitude[0], 10 ** log_f, 180 + crossing_phase


# STATIC TRANSFER

def odd_polynomial(x, y, span):
    """b1 and b3 (in 1/V^2 of x) of y = b0 + b1 x + b2 x^2 + b3 x^3 + b5 x^5 over |y - y(0)| <= span.

    b3 is the cubic averaged over the span. The fifth power takes the start of
    clipping and the square any even-order bend, so neither leans on it.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    _finite("static transfer", x, y)
    if x.shape != y.shape:
        raise FitError("static transfer: x and y differ in length")
    centre = y[np.argmin(np.abs(x))]
    inside = np.abs(y - centre) <= span
    if np.count_nonzero(inside) < 12:
        raise FitError(f"static transfer: {np.count_nonzero(inside)} points within {span:g} V, 12 needed")
    reach = np.max(np.abs(x[inside]))
    u = x[inside] / reach
    basis = np.column_stack([np.ones_like(u), u, u**2, u**3, u**5])
    coefficients, *_ = np.linalg.lstsq(basis, y[inside], rcond=None)
    b1 = coefficients[1] / reach
    if b1 == 0:
        raise FitError("static transfer: no linear term")
    return b1, coefficients[3] / reach**3


def ends(x, y):
    """Half the distance between the two ends of a static transfer."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    _finite("static transfer", x, y)
    return abs(y[np.argmax(x)] - y[np.argmin(x)]) / 2


def swing(x, y, feedthrough=0.0):
    """Half the distance between the two ends of a static transfer swept into clipping.

    Clipping leaves a gain of feedthrough at the ends, of the sign opposite to
    the small-signal gain's: none where the output is held at a level, and the
    network's path around a stage whose current is limited.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    _finite("swing", x, y)
    centre = np.argsort(np.abs(x))[:5]
    small = np.polyfit(x[centre], y[centre], 1)[0]
    clipped = -feedthrough * np.sign(small)
    gain_at_ends = [np.polyfit(x[part], y[part], 1)[0] for part in (slice(0, 3), slice(-3, None))]
    if max(abs(gain - clipped) for gain in gain_at_ends) > 0.1 * abs(small):
        raise FitError("swing: the sweep does not reach clipping at both ends")
    return ends(x, y)


def static_third(x, y, peak, points=4096):
    """Signed third harmonic over the fundamental of the static transfer, for an output peak of peak.

    The transfer is driven by a sine whose amplitude is set so that the
    fundamental at the output has the peak asked for. A compressive curve
    gives a positive ratio and an expansive one a negative ratio.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    _finite("static transfer", x, y)
    if np.any(np.diff(x) <= 0):
        raise FitError("static transfer: the sweep must rise")
    angle = np.linspace(0, 2 * np.pi, points, endpoint=False)
    centre = np.interp(0.0, x, y)
    slope = (np.interp(1e-3, x, y) - np.interp(-1e-3, x, y)) / 2e-3
    if slope == 0:
        raise FitError("static transfer: no slope at the centre")
    amplitude = peak / abs(slope)
    for _ in range(30):
        if amplitude >= min(-x[0], x[-1]):
            raise FitError(f"static transfer: a {peak:g} V output peak needs more input than the sweep holds")
        output = np.interp(amplitude * np.sin(angle), x, y) - centre
        first = 2 * np.mean(output * np.sin(angle))
        if abs(abs(first) - peak) <= 1e-9 * peak:
            return 2 * np.mean(output * np.sin(3 * angle)) / first
        amplitude *= peak / abs(first)
    raise FitError("static transfer: the sine amplitude did not settle")


def decibels(ratio):
    if ratio == 0:
        raise FitError("a harmonic ratio of zero has no level")
    return 20 * math.log10(abs(ratio))


# PARAMETER SEARCH

def match(simulate, names, start, targets, scales, max_runs=80):
    """Log-space least squares of a model's printed figures on the transistors'.

    simulate maps a {name: value} set of parameters to the figures, in the
    order of targets; scales give each residual's tolerance.
    """
    start = np.log(np.asarray(start, dtype=float))
    targets = np.asarray(targets, dtype=float)
    scales = np.asarray(scales, dtype=float)

    def residual(log_values):
        values = dict(zip(names, np.exp(log_values)))
        return (np.asarray(simulate(values), dtype=float) - targets) / scales

    result = optimize.least_squares(residual, start, method="trf", diff_step=1e-3, max_nfev=max_runs,
                                    xtol=1e-8, ftol=1e-8)
    worst = float(np.max(np.abs(result.fun)))
    if not np.all(np.isfinite(result.fun)) or worst > 1.0:
        raise FitError(f"parameter search left a residual of {worst:.2f} tolerances")
    return dict(zip(names, np.exp(result.x)))


def root(function, first, second, tolerance, max_runs=12):
    """Secant search of function(x) = 0, from two guesses."""
    f_first, f_second = function(first), function(second)
    for _ in range(max_runs):
        if abs(f_second) <= tolerance:
            return second
        if f_second == f_first:
            raise FitError("secant search stalled")
        first, second, f_first = second, second - f_second * (second - first) / (f_second - f_first), f_second
        f_second = function(second)
    if abs(f_second) <= tolerance:
        return second
    raise FitError(f"secant search did not converge in {max_runs} runs")
