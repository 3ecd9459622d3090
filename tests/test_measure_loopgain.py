import math
import shutil

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import MeasureError
from measure.loop import common_mode_loop, differential_loop
from measure.loopgain import gain_db_at, low_frequency_db, phase_margin, tian


def two_pole(frequency, gain, first_pole, second_pole):
    s = 1j * np.asarray(frequency)
    return gain / ((1 + s / first_pole) * (1 + s / second_pole))


def analytic(loop):
    """Phase margin and |T| at 100 kHz in dB of a loop given as a function of f."""
    crossing = brentq(lambda f: abs(loop(f)) - 1, 1e3, 1e9)
    margin = 180 + math.degrees(np.angle(loop(crossing)))
    return margin, 20 * math.log10(abs(loop(100e3)))


def stage(g, r, c):
    return g * r, 1 / (2 * math.pi * r * c)


@pytest.fixture(scope="module")
def single(tmp_path_factory, cases, ngspice, deck_values):
    folder = tmp_path_factory.mktemp("loop_single")
    deck = cases / "measure_loop_single.cir"
    ngspice(deck, folder)
    p = deck_values(deck)
    a1, f1 = stage(p["gm1"], p["r1"], p["c1"])
    a2, f2 = stage(p["gm2"], p["r2"], p["c2"])
    share = p["rin"] / (p["rin"] + p["rout"])
    return folder, lambda f: two_pole(f, a1 * a2 * share, f1, f2)


@pytest.fixture(scope="module")
def differential(tmp_path_factory, cases, ngspice, deck_values):
    folder = tmp_path_factory.mktemp("loop_differential")
    deck = cases / "measure_loop_differential.cir"
    ngspice(deck, folder)
    p = deck_values(deck)
    share = p["rin"] / (p["rin"] + p["rout"])
    ad1, fd1 = stage(p["gd1"], p["rd1"], p["cd1"])
    ad2, fd2 = stage(p["gd2"], p["rd2"], p["cd2"])
    ac1, fc1 = stage(p["gc1"], p["rc1"], p["cc1"])
    ac2, fc2 = stage(p["gc2"], p["rc2"], p["cc2"])
    return (
        folder,
        lambda f: two_pole(f, ad1 * ad2 * share, fd1, fd2),
        lambda f: two_pole(f, ac1 * ac2 * share, fc1, fc2),
    )


def test_single_ended_loop(single):
    folder, loop = single
    frequency, measured = common_mode_loop(folder / "loop_cm.dat")
    margin, t100k = analytic(loop)
    assert 40 < margin < 60
    assert phase_margin(frequency, measured) == pytest.approx(margin, abs=0.5)
    assert gain_db_at(frequency, measured, 100e3) == pytest.approx(t100k, abs=0.1)
    assert low_frequency_db(frequency, measured) == pytest.approx(
        20 * math.log10(abs(loop(1e3))), abs=0.01
    )
    assert np.allclose(measured, loop(frequency), rtol=1e-4)


def test_vinj_either_way_round(single):
    folder, loop = single
    frequency, measured = common_mode_loop(folder / "loop_flipped.dat")
    assert np.allclose(measured, loop(frequency), rtol=1e-4)


def test_differential_and_common_mode_loops(differential):
    folder, dm_loop, cm_loop = differential
    dm_margin, dm_t100k = analytic(dm_loop)
    cm_margin, _ = analytic(cm_loop)
    assert abs(dm_margin - cm_margin) > 10

    frequency, measured = differential_loop(folder / "loop_dm.dat")
    assert phase_margin(frequency, measured) == pytest.approx(dm_margin, abs=0.5)
    assert gain_db_at(frequency, measured, 100e3) == pytest.approx(dm_t100k, abs=0.1)

    frequency, measured = common_mode_loop(folder / "loop_cm.dat")
    assert phase_margin(frequency, measured) == pytest.approx(cm_margin, abs=0.5)


def test_antiphase_injection_read_as_common_mode_fails(differential):
    # the half sums of an antiphase run are zero, so nothing was injected in common mode
    folder = differential[0]
    with pytest.raises(MeasureError, match="injection not seen"):
        common_mode_loop(folder / "loop_dm.dat")


def test_loop_post_prints_figures(differential, post):
    folder, dm_loop, cm_loop = differential
    result = post("measure.loop", folder)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["pm_dm_deg", "pm_cm_deg", "t100k_db", "t300k_db"]
    dm_margin, dm_t100k = analytic(dm_loop)
    cm_margin, _ = analytic(cm_loop)
    assert float(figures["pm_dm_deg"]) == pytest.approx(dm_margin, abs=0.5)
    assert float(figures["pm_cm_deg"]) == pytest.approx(cm_margin, abs=0.5)
    assert float(figures["t100k_db"]) == pytest.approx(dm_t100k, abs=0.1)
    assert float(figures["t300k_db"]) == pytest.approx(
        20 * math.log10(abs(dm_loop(300e3))), abs=0.1
    )


def test_loop_post_reads_single_break_common_mode(differential, single, post, tmp_path):
    shutil.copy(differential[0] / "loop_dm.dat", tmp_path)
    shutil.copy(single[0] / "loop_cm.dat", tmp_path)
    result = post("measure.loop", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["pm_cm_deg"]) == pytest.approx(analytic(single[1])[0], abs=0.5)


@pytest.mark.parametrize("missing", ["loop_dm.dat", "loop_cm.dat"])
def test_loop_post_fails_on_missing_file(differential, post, tmp_path, missing):
    for name in ("loop_dm.dat", "loop_cm.dat"):
        if name != missing:
            shutil.copy(differential[0] / name, tmp_path)
    result = post("measure.loop", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert missing in result.stderr


def test_loop_post_fails_on_wrong_header(differential, post, tmp_path):
    shutil.copy(differential[0] / "loop_dm.dat", tmp_path)
    text = (differential[0] / "loop_cm.dat").read_text()
    (tmp_path / "loop_cm.dat").write_text(text.replace("i2n", "i2x", 2))
    result = post("measure.loop", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "header" in result.stderr


# PICKS AND CROSSINGS

def shaped_loop(frequency, corners_db, corners_phase):
    """Loop gain with |T| in dB and phase each piecewise linear in log f.

    Each list of corners is spread evenly over the whole frequency range.
    """
    log_f = np.log10(frequency)
    magnitude = np.interp(log_f, np.linspace(log_f[0], log_f[-1], len(corners_db)), corners_db)
    phase = np.interp(log_f, np.linspace(log_f[0], log_f[-1], len(corners_phase)), corners_phase)
    return 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))


FREQUENCY = np.geomspace(1e3, 1e9, 601)


@pytest.mark.parametrize(
    "phases, worst",
    [
        ((-45, -140, -100, -120, -100, -110, -150), 40),
        ((-45, -110, -100, -120, -100, -145, -150), 35),
    ],
)
def test_worst_of_several_crossings(phases, worst):
    # |T| crosses 0 dB down, up and down again, at the 2nd, 4th and 6th phase corners
    loop = shaped_loop(FREQUENCY, (20, -20, 20, -20), phases)
    assert phase_margin(FREQUENCY, loop) == pytest.approx(worst, abs=0.01)


def test_phase_past_minus_180_is_unwrapped():
    loop = shaped_loop(FREQUENCY, (40, 0, -40), (0, -200, -250))
    assert phase_margin(FREQUENCY, loop) == pytest.approx(-20, abs=0.01)


def test_no_crossing_fails():
    loop = shaped_loop(FREQUENCY, (40, 10, 5), (-90, -120, -150))
    with pytest.raises(MeasureError, match="does not cross"):
        phase_margin(FREQUENCY, loop)


def test_positive_feedback_fails():
    loop = -shaped_loop(FREQUENCY, (40, 0, -40), (-90, -120, -150))
    with pytest.raises(MeasureError, match="not negative feedback"):
        phase_margin(FREQUENCY, loop)


def test_gain_outside_data_fails():
    loop = shaped_loop(FREQUENCY, (40, 0, -40), (-90, -120, -150))
    with pytest.raises(MeasureError, match="outside"):
        gain_db_at(FREQUENCY, loop, 500)
    with pytest.raises(MeasureError, match="outside"):
        gain_db_at(FREQUENCY[:100], loop[:100], 300e3)


def test_gain_interpolates_in_log_f():
    loop = shaped_loop(FREQUENCY, (60, -60), (-90, -90))
    assert gain_db_at(FREQUENCY, loop, 100e3) == pytest.approx(60 - 120 * 2 / 6, abs=1e-9)


def test_frequency_out_of_order_fails():
    loop = shaped_loop(FREQUENCY, (40, 0, -40), (-90, -120, -150))
    with pytest.raises(MeasureError, match="increasing"):
        phase_margin(FREQUENCY[::-1], loop[::-1])


def test_tian_of_unilateral_model():
    # amplifier input with Zi to ground, output -A v(y) behind Zo; return ratio A Zi/(Zi + Zo)
    gain, zi, zo = 50 - 20j, 3 + 1j, 0.5 - 0.2j
    v1 = 1 / (1 + gain + zo / zi)
    i1 = -v1 / zi
    v2 = 1 / (1 / zi + (1 + gain) / zo)
    i2 = 1 - v2 / zi
    assert tian(v1, i1, v2, i2) == pytest.approx(gain * zi / (zi + zo), rel=1e-12)
