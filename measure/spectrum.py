import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from measure import MeasureError

POINTS_PER_PERIOD = 512
COHERENCE_TOLERANCE = 1e-3  # periods
MIN_POINTS_PER_HARMONIC = 4


@dataclass
class Harmonics:
    f0: float
    periods: int
    phasor: complex  # fundamental, peak, cosine at the window start
    amplitudes: dict  # harmonic number -> peak amplitude
    hd_dbc: dict  # harmonic number -> dBc
    thd_db: float

    @property
    def amplitude(self):
        return abs(self.phasor)

    @property
    def phase_deg(self):
        return math.degrees(np.angle(self.phasor))


def coherent_samples(time, value, f0, highest=9, tolerance=COHERENCE_TOLERANCE):
    """Resample a sine record onto a uniform grid of whole periods of f0.

    The record must span a whole number of periods within `tolerance` periods. Its steps
    must be short enough to carry the highest harmonic asked for.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be 1-D arrays of equal length")
    if not (f0 > 0 and math.isfinite(f0)):
        raise MeasureError(f"f0 must be a positive frequency, got {f0}")
    if not 1 <= highest < POINTS_PER_PERIOD // 2:
        limit = POINTS_PER_PERIOD // 2 - 1
        raise MeasureError(f"highest harmonic must lie in 1..{limit}, got {highest}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("record holds a non-finite number")
    if len(time) < 2 * MIN_POINTS_PER_HARMONIC * highest:
        raise MeasureError(f"record has {len(time)} samples, too few for harmonic {highest}")
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise MeasureError("time is not strictly increasing")

    # window length
    exact = (time[-1] - time[0]) * f0
    periods = round(exact)
    if periods < 1 or abs(exact - periods) > tolerance:
        raise MeasureError(
            f"window is {exact:.6f} periods of {f0:g} Hz, not a whole number "
            f"(tolerance {tolerance:g} periods)"
        )

    longest = steps.max() * f0
    if longest > 1 / (MIN_POINTS_PER_HARMONIC * highest):
        raise MeasureError(
            f"longest time step is {longest:.4f} periods, too few samples for harmonic {highest} "
            f"(at most {1 / (MIN_POINTS_PER_HARMONIC * highest):.4f})"
        )

    # Spline rather than linear interpolation, because a linear fit over the simulator's
    # uneven steps adds low-order harmonics of its own.
    count = periods * POINTS_PER_PERIOD
    grid = time[0] + np.arange(count) / (f0 * POINTS_PER_PERIOD)
    if grid[-1] > time[-1]:
        raise MeasureError("record ends before the last whole period")
    return grid, CubicSpline(time, value)(grid), periods


def phasors(time, value, f0, highest=9, tolerance=COHERENCE_TOLERANCE):
    """Complex peak amplitude of harmonics 1..highest, referred to a cosine at the window start."""
    _, samples, periods = coherent_samples(time, value, f0, highest, tolerance)
    spectrum = np.fft.rfft(samples) / len(samples)
    return {k: complex(2 * spectrum[k * periods]) for k in range(1, highest + 1)}, periods


def harmonics(time, value, f0, highest=9, tolerance=COHERENCE_TOLERANCE):
    if highest < 2:
        raise MeasureError(f"highest harmonic must be 2 or more, got {highest}")
    lines, periods = phasors(time, value, f0, highest, tolerance)

    fundamental = abs(lines[1])
    if not fundamental > 0:
        raise MeasureError("fundamental is zero")

    amplitudes = {k: abs(lines[k]) for k in lines}
    hd_dbc = {}
    for k in range(2, highest + 1):
        if amplitudes[k] == 0:
            raise MeasureError(f"harmonic {k} is exactly zero, its level in dB is undefined")
        hd_dbc[k] = 20 * math.log10(amplitudes[k] / fundamental)
    distortion = sum(amplitudes[k] ** 2 for k in range(2, highest + 1))
    thd_db = 10 * math.log10(distortion / fundamental**2)

    return Harmonics(f0, periods, lines[1], amplitudes, hd_dbc, thd_db)


def signed_gain(time, output, source, f0, tolerance=COHERENCE_TOLERANCE):
    """Magnitude of output over source at f0, negative when the two are nearer antiphase."""
    out_line = phasors(time, output, f0, 2, tolerance)[0][1]
    source_line = phasors(time, source, f0, 2, tolerance)[0][1]
    if not abs(source_line) > 0:
        raise MeasureError("source has no component at f0")
    ratio = out_line / source_line
    return abs(ratio) if ratio.real >= 0 else -abs(ratio)
