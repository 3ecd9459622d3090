"""The core's sign-off configuration copies three corners of the limits file.

signoff/ota_core.toml cannot include the limits file without taking on every
row of the driver, so its corners are a copy; these tests keep the copy equal
to the one corner table, entry by entry, hbt included.
"""
import tomllib

from simulate import corners

ROOT = corners.ROOT
CORE = ROOT / "signoff" / "ota_core.toml"


def _corners(path):
    with open(path, "rb") as handle:
        return {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}


def test_core_corners_equal_the_locked_ones():
    locked = _corners(corners.LIMITS)
    copied = _corners(CORE)
    assert copied, "signoff/ota_core.toml has no corners"
    for name, entry in copied.items():
        assert name in locked, f"corner {name} is not in the limits file"
        assert entry == locked[name], f"corner {name} differs from the limits file"


def test_core_has_typical_and_two_extremes():
    copied = _corners(CORE)
    assert "tt" in copied
    processes = {entry["process"] for entry in copied.values()}
    assert {"ss", "ff"} <= processes
