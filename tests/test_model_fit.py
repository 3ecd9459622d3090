import math
import subprocess

import numpy as np
import pytest

from model import bench, fit
from model.fit import FitError
from simulate import netlist
from simulate.runner import RunError

ROOT = bench.ROOT


# STATIC CUBIC

def transfer(b1, b3, clip=None):
    x = np.arange(-0.6, 0.6001, 0.005)
    y = b1 * x + b3 * x**3
    if clip is not None:
        y = np.clip(y, -clip, clip)
    return x, y


def test_known_cubic_comes_back():
    x, y = transfer(3.93, -0.041)
    b1, b3 = fit.odd_polynomial(x, y, 0.8)
    assert b1 == pytest.approx(3.93, rel=1e-3)
    assert b3 == pytest.approx(-0.041, rel=0.01)


def test_sign_of_the_cubic_is_kept():
    x, y = transfer(3.93, 0.041)
    assert fit.odd_polynomial(x, y, 0.8)[1] == pytest.approx(0.041, rel=0.01)


def test_known_cubic_third_harmonic_comes_back():
    x, y = transfer(3.93, -0.041)
    ratio = fit.static_third(x, y, 0.5)
    amplitude = 0.5 / 3.93
    for _ in range(20):
        amplitude = 0.5 / (3.93 + 0.75 * -0.041 * amplitude**2)
    expected = 0.25 * 0.041 * amplitude**3 / 0.5
    assert ratio == pytest.approx(expected, rel=0.01)


def test_expansive_cubic_reads_negative():
    x, y = transfer(3.93, 0.041)
    assert fit.static_third(x, y, 0.5) < 0


def test_peak_beyond_the_sweep_fails():
    x, y = transfer(3.93, -0.041, clip=1.14)
    with pytest.raises(FitError, match="more input"):
        fit.static_third(x, y, 1.6)


def test_cubic_twice_as_large_reads_6_db_higher():
    x, y = transfer(3.93, -0.041)
    single = fit.decibels(fit.static_third(x, y, 0.5))
    x, y = transfer(3.93, -0.082)
    double = fit.decibels(fit.static_third(x, y, 0.5))
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.1)


def test_even_order_does_not_leak_into_the_cubic():
    x, y = transfer(3.93, -0.041)
    y = y + 0.02 * x**2
    assert fit.odd_polynomial(x, y, 0.8)[1] == pytest.approx(-0.041, rel=0.01)


def test_too_few_points_fail():
    x, y = transfer(3.93, -0.041)
    with pytest.raises(FitError, match="12 needed"):
        fit.odd_polynomial(x[::40], y[::40], 0.8)


def test_garbled_transfer_fails():
    x, y = transfer(3.93, -0.041)
    y[10] = np.nan
    with pytest.raises(FitError, match="not finite"):
        fit.odd_polynomial(x, y, 0.8)


def test_swing_of_a_clipped_transfer():
    x, y = transfer(3.93, 0.0, clip=1.14)
    assert fit.swing(x, y) == pytest.approx(1.14, rel=0.01)


def test_swing_without_clipping_fails():
    x, y = transfer(3.93, -0.041)
    with pytest.raises(FitError, match="clipping"):
        fit.swing(x, y)


def limited(feedthrough):
    """A transfer whose stage is limited at 1.14 V, past which the network still feeds through."""
    x, y = transfer(3.93, 0.0, clip=1.14)
    knee = 1.14 / 3.93
    return x, y - feedthrough * (x - np.clip(x, -knee, knee))


def test_swing_of_a_limited_stage_with_its_feedthrough():
    x, y = limited(0.746)
    assert fit.swing(x, y, 0.746) == pytest.approx(1.14 - 0.746 * (0.6 - 1.14 / 3.93), rel=0.01)


def test_feedthrough_not_allowed_for_fails():
    x, y = limited(0.746)
    with pytest.raises(FitError, match="clipping"):
        fit.swing(x, y)


def test_feedthrough_does_not_pass_a_sweep_short_of_clipping():
    x, y = transfer(3.93, -0.041)
    with pytest.raises(FitError, match="clipping"):
        fit.swing(x, y, 0.746)


# OPEN LOOP

def two_pole(a0_db, first, second, sign=1):
    frequency = np.logspace(1, 9.3, 500)
    s = 2j * np.pi * frequency
    response = sign * 10 ** (a0_db / 20) / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))
    return frequency, response


def test_two_pole_figures():
    frequency, response = two_pole(50.0, 400e3, 300e6)
    a0, unity, margin = fit.open_loop(frequency, response)
    gain = lambda f: 10 ** 2.5 / abs((1 + 1j * f / 400e3) * (1 + 1j * f / 300e6))
    expected_unity = fit.root(lambda log_f: math.log(gain(10 ** log_f)), 8.0, 8.1, 1e-9)
    expected_unity = 10 ** expected_unity
    assert a0 == pytest.approx(50.0, abs=0.01)
    assert unity == pytest.approx(expected_unity, rel=0.03)
    expected_margin = 180 - math.degrees(math.atan(unity / 400e3) + math.atan(unity / 300e6))
    assert margin == pytest.approx(expected_margin, abs=0.5)


def test_inverting_response_reads_alike():
    frequency, response = two_pole(50.0, 400e3, 300e6)
    assert fit.open_loop(frequency, -response) == pytest.approx(fit.open_loop(frequency, response), rel=1e-6)


def test_response_that_never_crosses_fails():
    frequency, response = two_pole(50.0, 400e3, 300e6)
    with pytest.raises(FitError, match="never falls"):
        fit.open_loop(frequency[:100], response[:100])


def test_garbled_response_fails():
    frequency, response = two_pole(50.0, 400e3, 300e6)
    response[50] = np.inf
    with pytest.raises(FitError, match="not finite"):
        fit.open_loop(frequency, response)


# VARIANT VALUES

LV_MODEL = {"cc": 1.5e-12, "rz": 1.6e3, "gm2": 3.67e-3, "g2": 166e-6, "c2": 50e-15, "hd3_share": 0.35}


def header_with(folder, fixture_text):
    fixture = folder / "fixture.spice"
    fixture.write_text(fixture_text)
    header = folder / "header.spice"
    header.write_text(f'.temp 27\n.param vdd=1.2\n.include "{fixture}"\n')
    return header


def lv_fixture_text():
    return (ROOT / "benches" / "fixture_lv.spice").read_text()


@pytest.mark.parametrize("variant", ["lv", "hv"])
def test_every_variant_gives_every_model_value(tmp_path, variant):
    values = bench.variant_values(header_with(tmp_path, (ROOT / "benches" / f"fixture_{variant}.spice").read_text()))
    assert set(values) == set(LV_MODEL)
    assert 0 < values["hd3_share"] < 1


def test_lv_fixture_keeps_the_lv_model_values(tmp_path):
    assert bench.variant_values(header_with(tmp_path, lv_fixture_text())) == LV_MODEL


def test_missing_model_value_fails(tmp_path):
    text = lv_fixture_text().replace("model_g2=166u", "")
    with pytest.raises(FitError, match="model_g2 is given 0 times"):
        bench.variant_values(header_with(tmp_path, text))


def test_garbled_model_value_fails(tmp_path):
    text = lv_fixture_text().replace("model_g2=166u", "model_g2=16x6u")
    with pytest.raises(FitError, match="model_g2 = '16x6u' .* is not a number"):
        bench.variant_values(header_with(tmp_path, text))


def test_model_value_given_twice_fails(tmp_path):
    text = lv_fixture_text() + ".param model_cc=1.3p\n"
    with pytest.raises(FitError, match="model_cc is given 2 times"):
        bench.variant_values(header_with(tmp_path, text))


def test_model_value_in_a_comment_is_not_read(tmp_path):
    text = lv_fixture_text().replace(".param model_c2=50f", "* .param model_c2=50f")
    with pytest.raises(FitError, match="model_c2 is given 0 times"):
        bench.variant_values(header_with(tmp_path, text))


def test_fit_share_beyond_the_swing_fails(tmp_path):
    text = lv_fixture_text().replace("model_hd3_share=0.35", "model_hd3_share=1.2")
    with pytest.raises(FitError, match="not a share"):
        bench.variant_values(header_with(tmp_path, text))


def test_negative_model_value_fails(tmp_path):
    text = lv_fixture_text().replace("model_rz=1.6k", "model_rz=-1.6k")
    with pytest.raises(FitError, match="not positive"):
        bench.variant_values(header_with(tmp_path, text))


def test_missing_fixture_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".include {tmp_path / 'nofixture.spice'}\n")
    with pytest.raises(FitError, match="cannot read"):
        bench.variant_values(header)


def test_spice_numbers_read_exactly():
    assert netlist.spice_number("3.67m") == 3.67e-3
    assert netlist.spice_number("1.3pF") == 1.3e-12
    assert netlist.spice_number("2meg") == 2e6
    assert netlist.spice_number("0.125") == 0.125


# SEARCHES

def test_secant_finds_a_root():
    assert fit.root(lambda x: x**3 - 2, 1.0, 1.5, 1e-9) == pytest.approx(2 ** (1 / 3), rel=1e-6)


def test_parameter_search_matches_known_figures():
    def figures(values):
        return [values["a"] * values["b"], values["a"] / values["b"]]
    found = fit.match(figures, ["a", "b"], [1.0, 1.0], [6.0, 1.5], [1e-4, 1e-4])
    assert found["a"] == pytest.approx(3.0, rel=1e-3)
    assert found["b"] == pytest.approx(2.0, rel=1e-3)


def test_parameter_search_that_cannot_match_fails():
    with pytest.raises(FitError, match="residual"):
        fit.match(lambda values: [values["a"], values["a"]], ["a"], [1.0], [1.0, 4.0], [0.01, 0.01])


# MODEL IN NGSPICE

@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    if not bench.OSDI.is_file():
        subprocess.run(["make", "model"], cwd=ROOT, check=True)
    folder = tmp_path_factory.mktemp("model")
    kit = bench.bench.kit_root() / "models"
    fixture = ROOT / "benches" / "fixture_lv.spice"
    (folder / "header.spice").write_text(
        f".lib {kit / 'cornerRES.lib'} res_typ\n.lib {kit / 'cornerCAP.lib'} cap_typ\n.temp 27\n.param vdd=1.2\n"
        f".include {fixture}\n")
    (folder / "cells.spice").write_text((ROOT / "cells" / "gain_network.spice").read_text())
    patch = pytest.MonkeyPatch()
    patch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    patch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    yield bench.Simulator(folder)
    patch.undo()


LINEAR = {"gm1": 1.32e-3, "g1": 55.6e-6, "c1": 1.13e-12, "vos": 0.0}


@pytest.mark.usefixtures("kit")
def test_known_model_cubic_and_limit_come_back(simulator):
    known = {"k3": 150.0, "vlim": 0.04}
    x, y = simulator.static("known", simulator.fixed | LINEAR | known)
    swing = fit.swing(x, y, bench.feedthrough(simulator.fixed))
    found = bench.fit_static(simulator, LINEAR, fit.static_third(x, y, simulator.variant["hd3_share"] * swing), swing)
    assert found["k3"] == pytest.approx(known["k3"], rel=0.01)
    assert found["vlim"] == pytest.approx(known["vlim"], rel=0.01)


@pytest.mark.usefixtures("kit")
def test_known_model_linear_figures_come_back(simulator):
    a0, unity, margin = simulator.open_loop("known_open_loop", simulator.fixed | LINEAR)
    found = bench.fit_linear(simulator, a0, unity, margin)
    for name in ("gm1", "g1", "c1"):
        assert found[name] == pytest.approx(LINEAR[name], rel=0.05)


@pytest.mark.usefixtures("kit")
def test_missing_simulator_output_fails(simulator):
    broken = bench.STATIC.replace("wrdata @DATA@ vout", "")
    with pytest.raises(RunError, match="wrote no"):
        simulator.run("no_output", broken, simulator.fixed | LINEAR | {"k3": 0.0, "vlim": 0.04})


@pytest.mark.usefixtures("kit")
def test_garbled_model_parameter_fails(simulator):
    with pytest.raises(RunError):
        simulator.static("garbled", simulator.fixed | LINEAR | {"k3": 0.0, "vlim": -0.04})
