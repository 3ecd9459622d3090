"""The blocks' own sign-off configurations copy corners of the limits file.

A block's configuration cannot include the limits file without taking on
every row of the driver, so its corners are a copy; these tests keep each
copy equal to the one corner table, entry by entry, hbt included.
"""
import tomllib

import pytest

from simulate import corners

ROOT = corners.ROOT
HV_LIMITS = ROOT / "signoff" / "adc_driver_hv.limits.toml"
LIMITS = {"ota_core": corners.LIMITS, "bias": corners.LIMITS, "gain_network": corners.LIMITS, "adc_driver_top": corners.LIMITS,
          "ota_core_hv": HV_LIMITS}  # each block's corners come from its variant's limits file
BLOCKS = list(LIMITS)
DRIVERS = {"adc_driver", "adc_driver_hv"}  # each includes its own limits file


def _corners(path):
    with open(path, "rb") as handle:
        return {entry["name"]: entry for entry in tomllib.load(handle).get("corner", [])}


@pytest.mark.parametrize("block", BLOCKS)
def test_block_corners_equal_the_locked_ones(block):
    locked = _corners(LIMITS[block])
    copied = _corners(ROOT / "signoff" / f"{block}.toml")
    assert copied, f"signoff/{block}.toml has no corners"
    for name, entry in copied.items():
        assert name in locked, f"corner {name} is not in the limits file"
        assert entry == locked[name], f"corner {name} differs from the limits file"


@pytest.mark.parametrize("block", BLOCKS)
def test_block_has_typical_and_two_extremes(block):
    copied = _corners(ROOT / "signoff" / f"{block}.toml")
    assert "tt" in copied
    processes = {entry["process"] for entry in copied.values()}
    assert {"ss", "ff"} <= processes


def test_every_configuration_is_tested():
    configurations = {path.stem for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml")}
    assert configurations - DRIVERS == set(BLOCKS)
