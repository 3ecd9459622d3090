import shutil

import pytest

from model import bench
from simulate import runner

DECK = "model_modes.cir"
FIGURES = ["cm_low", "cm_high", "cm_open", "on_p", "on_n", "down_p", "down_n"]


@pytest.fixture(scope="module")
def modes(tmp_path_factory, cases, deck_values):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed on this machine")
    if not bench.OSDI.is_file():
        pytest.fail(f"{bench.OSDI} is missing, run make model")
    folder = tmp_path_factory.mktemp("model_modes")
    shutil.copy(cases / DECK, folder)
    try:
        log = runner.run(folder, DECK, init=[f"osdi {bench.OSDI}"])
        found = runner.figures(log, FIGURES)
    except runner.RunError as error:
        pytest.fail(f"the model's modes deck failed: {error}")
    return found, deck_values(cases / DECK)


def test_output_cm_follows_vocm_at_both_ends(modes):
    found, values = modes
    assert found["cm_low"] == pytest.approx(values["edge"], abs=2e-3)
    assert found["cm_high"] == pytest.approx(values["vdd"] - values["edge"], abs=2e-3)


def test_open_vocm_rests_at_half_the_supply(modes):
    found, values = modes
    assert found["cm_open"] == pytest.approx(values["vdd"] / 2, abs=2e-3)


def test_outputs_carry_no_current_in_power_down(modes):
    found, _ = modes
    # The same sources read the network's current with pd low, so a zero in
    # power-down is not a probe that reads nothing.
    assert min(abs(found["on_p"]), abs(found["on_n"])) > 10e-6
    assert abs(found["down_p"]) < 1e-9
    assert abs(found["down_n"]) < 1e-9
