import math

import numpy as np
import pytest

from measure import MeasureError
from measure.spectrum import harmonics, signed_gain

F0 = 100e3


def uniform_time(periods=10, per_period=1000):
    return np.linspace(0, periods / F0, periods * per_period + 1)


def jittered_time(periods=10, per_period=400, seed=7):
    # uneven steps as a simulator makes them, with exact end points
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, periods * per_period)
    return np.concatenate(([0], np.cumsum(steps))) * (periods / F0) / steps.sum()


def tone(time, *lines):
    """Sum of (harmonic, peak amplitude, phase in degrees) cosines at F0."""
    return sum(a * np.cos(2 * np.pi * k * F0 * time + math.radians(p)) for k, a, p in lines)


def test_one_percent_third_harmonic_reads_minus_40():
    time = uniform_time()
    result = harmonics(time, tone(time, (1, 1.0, 0), (3, 0.01, 25)), F0)
    assert result.hd_dbc[3] == pytest.approx(-40, abs=0.1)
    assert result.thd_db == pytest.approx(-40, abs=0.1)
    assert result.hd_dbc[2] < -200


def test_two_percent_reads_minus_34():
    time = uniform_time()
    result = harmonics(time, tone(time, (1, 0.5, 0), (3, 0.01, 0)), F0)
    assert result.hd_dbc[3] == pytest.approx(20 * math.log10(0.02), abs=0.1)
    assert result.hd_dbc[3] == pytest.approx(-33.98, abs=0.1)


def test_second_harmonic_is_hd2_not_hd3():
    time = uniform_time()
    result = harmonics(time, tone(time, (1, 1.0, 0), (2, 0.01, 0)), F0)
    assert result.hd_dbc[2] == pytest.approx(-40, abs=0.1)
    assert result.hd_dbc[3] < -200


def test_thd_is_power_sum():
    time = uniform_time()
    result = harmonics(time, tone(time, (1, 1.0, 0), (2, 0.01, 0), (5, 0.02, 40), (9, 0.01, 0)), F0)
    assert result.thd_db == pytest.approx(10 * math.log10(0.01**2 + 0.02**2 + 0.01**2), abs=0.01)
    assert result.hd_dbc[5] == pytest.approx(-33.98, abs=0.01)
    assert result.hd_dbc[9] == pytest.approx(-40, abs=0.01)


def test_thd_stops_at_highest_harmonic():
    time = uniform_time()
    value = tone(time, (1, 1.0, 0), (3, 0.01, 0), (9, 0.1, 0))
    assert harmonics(time, value, F0, highest=5).thd_db == pytest.approx(-40, abs=0.01)
    assert harmonics(time, value, F0).thd_db == pytest.approx(10 * math.log10(0.0101), abs=0.01)


def test_fundamental_amplitude_phase_and_offset():
    time = uniform_time(periods=3)
    result = harmonics(time, 0.3 + tone(time, (1, 0.5, 30), (3, 0.005, 0)), F0)
    assert result.amplitude == pytest.approx(0.5, rel=1e-6)
    assert result.phase_deg == pytest.approx(30, abs=1e-3)
    assert result.periods == 3


def test_uneven_time_steps_are_resampled():
    time = jittered_time()
    result = harmonics(time, tone(time, (1, 0.5, 10), (3, 0.005, 0)), F0)
    assert result.hd_dbc[3] == pytest.approx(-40, abs=0.01)
    assert result.hd_dbc[2] < -100


@pytest.mark.parametrize("phase, sign", [(0, 1), (180, -1), (20, 1), (200, -1), (-160, -1)])
def test_gain_sign(phase, sign):
    time = jittered_time()
    source = tone(time, (1, 0.25, 15))
    output = tone(time, (1, 1.0, 15 + phase), (3, 0.001, 0))
    assert signed_gain(time, output, source, F0) == pytest.approx(sign * 4, rel=1e-6)


@pytest.mark.parametrize("periods", [10.3, 9.5, 0.4])
def test_window_not_whole_periods_fails(periods):
    time = np.linspace(0, periods / F0, 4001)
    with pytest.raises(MeasureError, match="not a whole number"):
        harmonics(time, tone(time, (1, 1.0, 0)), F0)


def test_wrong_f0_fails():
    time = uniform_time()
    with pytest.raises(MeasureError, match="not a whole number"):
        harmonics(time, tone(time, (1, 1.0, 0)), 1.03 * F0)


def test_too_few_samples_fails():
    time = uniform_time(periods=2, per_period=20)
    with pytest.raises(MeasureError, match="too few"):
        harmonics(time, tone(time, (1, 1.0, 0)), F0)


def test_gap_in_record_fails():
    time = uniform_time()
    time = np.delete(time, np.arange(100, 200))
    with pytest.raises(MeasureError, match="too few"):
        harmonics(time, tone(time, (1, 1.0, 0)), F0)


def test_non_finite_sample_fails():
    time = uniform_time()
    value = tone(time, (1, 1.0, 0))
    value[50] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        harmonics(time, value, F0)


def test_no_fundamental_fails():
    time = uniform_time()
    with pytest.raises(MeasureError, match="fundamental"):
        harmonics(time, np.zeros_like(time), F0)
