import math

import numpy as np
import pytest

from measure import MeasureError
from measure.noise import integrate_density

BOLTZMANN = 1.380649e-23


def sweep(start, stop, per_decade):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


def test_flat_density():
    frequency = sweep(1e3, 10e6, 10)
    vrms = integrate_density(frequency, np.full(frequency.shape, 10e-9))
    assert vrms == pytest.approx(10e-9 * math.sqrt(10e6 - 1e3), rel=1e-9)


def test_one_over_f_density():
    frequency = sweep(1e3, 10e6, 5)
    corner = 100e3
    vrms = integrate_density(frequency, 10e-9 * np.sqrt(corner / frequency))
    assert vrms == pytest.approx(10e-9 * math.sqrt(corner * math.log(10e6 / 1e3)), rel=1e-9)


@pytest.mark.parametrize("per_decade", [10, 20, 50])
def test_flat_plus_flicker_matches_closed_form(per_decade):
    frequency = sweep(1e3, 10e6, per_decade)
    flat, flicker, corner = 8e-9, 8e-9, 300e3
    density = np.sqrt(flat**2 + flicker**2 * corner / frequency)
    exact = math.sqrt(flat**2 * (10e6 - 1e3) + flicker**2 * corner * math.log(10e6 / 1e3))
    assert integrate_density(frequency, density) == pytest.approx(exact, rel=0.005)


def test_band_edges_inside_the_data():
    frequency = sweep(100, 100e6, 7)
    flat, flicker, corner = 8e-9, 8e-9, 300e3
    density = np.sqrt(flat**2 + flicker**2 * corner / frequency)
    exact = math.sqrt(flat**2 * (10e6 - 1e3) + flicker**2 * corner * math.log(10e6 / 1e3))
    assert integrate_density(frequency, density) == pytest.approx(exact, rel=0.005)


def test_single_pole_density():
    # kT/C-like: 4kTR through one pole, integrated in closed form with atan
    resistance, pole = 10e3, 1e6
    frequency = sweep(1e3, 10e6, 50)
    density = np.sqrt(4 * BOLTZMANN * 300 * resistance / (1 + (frequency / pole) ** 2))
    exact = math.sqrt(
        4 * BOLTZMANN * 300 * resistance * pole * (math.atan(10) - math.atan(1e-3))
    )
    assert integrate_density(frequency, density) == pytest.approx(exact, rel=0.005)


@pytest.mark.parametrize("start, stop", [(1.5e3, 10e6), (1e3, 9e6), (2e3, 5e6)])
def test_band_not_covered_fails(start, stop):
    frequency = np.geomspace(start, stop, 41)
    with pytest.raises(MeasureError, match="not the band"):
        integrate_density(frequency, np.full(frequency.shape, 1e-9))


def test_bad_density_fails():
    frequency = sweep(1e3, 10e6, 10)
    density = np.full(frequency.shape, 1e-9)
    density[3] = 0
    with pytest.raises(MeasureError, match="zero or negative"):
        integrate_density(frequency, density)
    density[3] = np.inf
    with pytest.raises(MeasureError, match="non-finite"):
        integrate_density(frequency, density)


def test_frequency_out_of_order_fails():
    frequency = sweep(1e3, 10e6, 10)[::-1]
    with pytest.raises(MeasureError, match="increasing"):
        integrate_density(frequency, np.full(frequency.shape, 1e-9))
