"""Loop gain by Tian's method.

Reference: M. Tian, V. Visvanathan, J. Hantgan and K. Kundert, "Striving for
small-signal stability", IEEE Circuits and Devices Magazine, vol. 17, no. 1, 2001.

At each break point a voltage source vinj is placed in series with the loop and a current
source iinj drives the node on the plus side of vinj. Run 1 has vinj at AC 1 and iinj at 0,
run 2 the reverse. V is the voltage of the plus-side node and I the current into the plus
terminal of vinj, which is ngspice's i(vinj). With these conventions

    T = -1 / (1 - 1 / (2 (I1 V2 - V1 I2) + V1 + I2))

is the return ratio, positive at low frequency for negative feedback, and it does not
depend on which way round vinj is placed.

For a symmetric pair of break points the half-circuit quantities are used: half the
difference of the two sides for the differential loop (sources at 0 and 180 degrees) and
half their sum for the common-mode loop (both at 0 degrees), every source at AC magnitude 1.
"""

import math

import numpy as np

from measure import MeasureError


def tian(v1, i1, v2, i2):
    v1, i1, v2, i2 = (np.asarray(x, dtype=complex) for x in (v1, i1, v2, i2))
    x = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    with np.errstate(divide="ignore", invalid="ignore"):
        loop = -1 / (1 - 1 / x)
    if not np.all(np.isfinite(loop)):
        raise MeasureError("loop gain is not finite at some frequency (injection not seen)")
    return loop


def tian_differential(v1p, v1n, i1p, i1n, v2p, v2n, i2p, i2n):
    def half(p, n):
        return (np.asarray(p) - np.asarray(n)) / 2
    return tian(half(v1p, v1n), half(i1p, i1n), half(v2p, v2n), half(i2p, i2n))


def tian_common_mode(v1p, v1n, i1p, i1n, v2p, v2n, i2p, i2n):
    def half(p, n):
        return (np.asarray(p) + np.asarray(n)) / 2
    return tian(half(v1p, v1n), half(i1p, i1n), half(v2p, v2n), half(i2p, i2n))


def _check(frequency, loop):
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or len(frequency) < 2:
        raise MeasureError("frequency and loop gain must be 1-D arrays of equal length, 2 or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise MeasureError("loop gain data holds a non-finite number")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not positive and strictly increasing")
    if np.any(loop == 0):
        raise MeasureError("loop gain is exactly zero at some frequency")
    return frequency, loop


def phase_margin(frequency, loop):
    """Smallest phase margin in degrees over every unity crossing of |T|.

    The phase is unwrapped from the lowest frequency, where it must lie within 90 degrees
    of zero (negative feedback).
    """
    frequency, loop = _check(frequency, loop)
    magnitude_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise MeasureError(
            f"loop gain phase at {frequency[0]:g} Hz is {phase[0]:.1f} deg, "
            "not negative feedback"
        )

    crossings = np.nonzero(np.sign(magnitude_db[:-1]) != np.sign(magnitude_db[1:]))[0]
    if len(crossings) == 0:
        raise MeasureError(
            f"|T| does not cross 0 dB between {frequency[0]:g} and {frequency[-1]:g} Hz"
        )

    log_f = np.log(frequency)
    margins = []
    for k in crossings:
        share = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
        crossing_log_f = log_f[k] + share * (log_f[k + 1] - log_f[k])
        crossing_phase = np.interp(crossing_log_f, log_f[k:k + 2], phase[k:k + 2])
        margins.append(180 + crossing_phase)
    return float(min(margins))


def gain_db_at(frequency, loop, at):
    """|T| in dB at frequency `at`, interpolated linearly in log f."""
    frequency, loop = _check(frequency, loop)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(
            f"{at:g} Hz is outside the data, {frequency[0]:g} to {frequency[-1]:g} Hz"
        )
    return float(np.interp(math.log(at), np.log(frequency), 20 * np.log10(np.abs(loop))))


def low_frequency_db(frequency, loop):
    frequency, loop = _check(frequency, loop)
    return float(20 * math.log10(abs(loop[0])))
