"""Integrated output noise.

The bench writes the density from .noise as follows. The spectrum lives in the first
noise plot (the second holds ngspice's own totals)::

    noise v(outp,outn) vsp dec 20 1k 10meg
    setplot noise1
    wrdata noise.dat onoise_spectrum

noise.dat then holds `frequency onoise_spectrum`, in Hz and V/rtHz.
"""

import math
import sys

import numpy as np

from measure import MeasureError, post
from measure.spicedata import read_wrdata

BAND = (1e3, 10e6)
EDGE_TOLERANCE = 1e-6  # relative, for the printed sweep ends


def integrate_density(frequency, density, low=BAND[0], high=BAND[1]):
    """RMS value of an amplitude density (per rtHz) over low..high.

    Each segment is taken as a power law between its two points, which is exact for flat,
    1/f and any other power-law density, and needs no fine grid on a log sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise MeasureError("frequency and density must be 1-D arrays of equal length")
    if len(frequency) < 2:
        raise MeasureError(f"{len(frequency)} points, at least 2 needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("density holds a non-finite number")
    if not 0 < low < high:
        raise MeasureError(f"band {low:g} to {high:g} Hz is not a band")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequency is not positive and strictly increasing")
    if np.any(density <= 0):
        raise MeasureError("density is zero or negative")

    # band coverage
    if frequency[0] > low * (1 + EDGE_TOLERANCE) or frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise MeasureError(
            f"data covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
            f"not the band {low:g} to {high:g} Hz"
        )
    low = max(low, frequency[0])
    high = min(high, frequency[-1])

    # cut to the band, with log-log points at its edges
    log_f = np.log(frequency)
    log_power = 2 * np.log(density)
    inside = (frequency > low) & (frequency < high)
    edges = np.log([low, high])
    log_f = np.concatenate(([edges[0]], log_f[inside], [edges[1]]))
    log_power = np.concatenate(
        ([np.interp(edges[0], np.log(frequency), 2 * np.log(density))],
         log_power[inside],
         [np.interp(edges[1], np.log(frequency), 2 * np.log(density))])
    )

    # power-law segments
    width = np.diff(log_f)
    slope_plus_one = np.diff(log_power) / width + 1
    exponent = slope_plus_one * width
    safe = np.where(exponent == 0, 1.0, exponent)
    growth = np.where(exponent == 0, 1.0, np.expm1(safe) / safe)
    area = np.exp(log_power[:-1] + log_f[:-1]) * width * growth
    return math.sqrt(area.sum())


def measure(arguments):
    folder = post.run_dir(arguments)
    table = read_wrdata(folder / "noise.dat", "frequency", ["onoise_spectrum"])
    vrms = integrate_density(table.scale, table["onoise_spectrum"])
    return [("vn_out_uv", vrms * 1e6)]


if __name__ == "__main__":
    command = post.parser("measure.noise", "Output noise integrated from 1 kHz to 10 MHz.")
    sys.exit(post.main("measure.noise", measure, command.parse_args()))
