import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from simulate import bench, corners, device_check
from simulate.device_check import CheckError

ROOT = Path(__file__).resolve().parents[1]
HV = ROOT / "signoff" / "adc_driver_hv.toml"

# Decks that the 3.3 V driver also runs: the design checks, and those that
# build devices of the fixture around the driver.
FIXTURE_DECKS = ("headroom", "stage2_hd3", "pd_current", "wake", "bias_tail")


def decks(config):
    with open(config, "rb") as handle:
        entries = tomllib.load(handle)["bench"]
    own = [ROOT / entry["deck"] for entry in entries if "deck" in entry]
    return own + [ROOT / "benches" / f"{name}.sp" for name in FIXTURE_DECKS]


def write(deck, folder, config):
    bench.write_deck(deck, corners.corner("tt", config), folder, folder, path=config)
    return folder / "run.sp"


def check(*arguments):
    return subprocess.run([sys.executable, "-m", "simulate.device_check", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, check=False)


# DECKS THROUGH THE RUNNER

@pytest.mark.parametrize("deck", decks(HV), ids=lambda path: path.stem)
def test_hv_deck_holds_no_lv_device(deck, tmp_path):
    seen = set()
    assert device_check.scan(write(deck, tmp_path, HV), seen=seen) == []
    assert (ROOT / "cells" / "hv" / "stage1.spice").resolve() in seen
    assert (ROOT / "benches" / "fixture_hv.spice").resolve() in seen


@pytest.mark.parametrize("deck", decks(corners.CONFIG), ids=lambda path: path.stem)
def test_lv_deck_holds_no_hv_device(deck, tmp_path):
    assert device_check.scan(write(deck, tmp_path, corners.CONFIG), "sg13_hv") == []


def test_lv_device_included_by_an_hv_deck_is_found(tmp_path, cases):
    deck = tmp_path / "planted.sp"
    deck.write_text(f"* Planted leaf\n.include {cases / 'device_check_lv_leaf.spice'}\n"
                    "xleaf a b 0 planted_leaf\n.end\n")
    found = device_check.scan(write(deck, tmp_path, HV))
    assert len(found) == 1
    assert found[0].endswith("device_check_lv_leaf.spice:3: sg13_lv_nmos in xm1")


# SIGN-OFF RUN FOLDERS

def test_clean_run_passes(cases):
    result = check(cases / "device_check_clean")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "runs = 1, files = 2, sg13_lv devices = 0"


def test_planted_lv_device_fails(cases):
    result = check(cases / "device_check_planted")
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[0].endswith("device_check_planted/op/tt/load.spice:3: sg13_lv_pmos in xm2")
    assert lines[-1] == "runs = 1, files = 3, sg13_lv devices = 1"


def test_folder_without_a_run_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "cells.spice").write_text("* cells\n")
    result = check(tmp_path)
    assert result.returncode == 1
    assert "no run.sp, so no run was checked" in result.stderr


def test_missing_folder_fails(tmp_path):
    result = check(tmp_path / "adc_driver_hv")
    assert result.returncode == 1
    assert "is not a folder" in result.stderr


def test_missing_include_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.include nokit.spice\n")
    with pytest.raises(CheckError, match="nokit.spice: cannot read"):
        device_check.scan(tmp_path / "run.sp")
    result = check(tmp_path)
    assert result.returncode == 1 and "cannot read" in result.stderr
