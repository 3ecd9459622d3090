import dataclasses
import tomllib

import pytest

from simulate import corners
from simulate.corners import CornerError

LOCKED = {entry["name"]: entry for entry in tomllib.loads(corners.LIMITS.read_text())["corner"]}


# LOCKED CORNERS

def test_locked_corners_follow_the_file():
    found = corners.locked()
    assert [corner.name for corner in found] == list(LOCKED)
    for corner in found:
        entry = LOCKED[corner.name]
        assert (corner.process, corner.vdd, corner.temp) == (entry["process"], entry["vdd"], entry["temp"])
        assert (corner.res, corner.cap) == (entry.get("res", "typ"), entry.get("cap", "typ"))
        assert corner.base == ""


def test_typical_has_typical_passives():
    assert "res" not in LOCKED["tt"]
    tt = corners.corner("tt")
    assert (tt.res, tt.cap) == ("typ", "typ")


def test_missing_file_fails(tmp_path):
    with pytest.raises(CornerError, match="cannot read"):
        corners.locked(tmp_path / "adc_driver.limits.toml")


def test_garbled_file_fails(cases):
    with pytest.raises(CornerError, match="not valid TOML"):
        corners.locked(cases / "simulate_limits_garbled.toml")


def test_corner_without_supply_fails(cases):
    with pytest.raises(CornerError, match="vdd must be a number"):
        corners.corner("tt", cases / "simulate_limits_no_vdd.toml")


# CROSSINGS

@pytest.mark.parametrize("name, base, moved", [
    ("ff_hot_lowvdd", "ff_hot", {"vdd": 1.08}),
    ("ss_cold_highvdd", "ss_cold", {"vdd": 1.32}),
    ("ss_bcs", "ss_cold", {"res": "bcs", "cap": "bcs"}),
    ("ff_wcs", "ff_hot", {"res": "wcs", "cap": "wcs"}),
])
def test_crossing_moves_its_locked_corner(name, base, moved):
    crossing = corners.corner(name)
    expected = dataclasses.replace(corners.corner(base), name=name, base=base, **moved)
    assert crossing == expected
    for setting in ("process", "vdd", "temp", "res", "cap"):
        if setting not in moved:
            assert getattr(crossing, setting) == getattr(corners.corner(base), setting)


def test_every_corner_once():
    names = [corner.name for corner in corners.every()]
    assert names == list(LOCKED) + list(corners.CROSSINGS)


def test_unknown_corner_fails():
    with pytest.raises(CornerError, match="unknown corner 'ss_warm'"):
        corners.corner("ss_warm")


# ROWS

def test_rows_at_a_crossing_follow_its_base():
    rows = corners.rows_for("tran.gain", corners.corner("ff_wcs"))
    assert [row.name for row in rows] == ["function"]
    rows = corners.rows_for("tran.gain", corners.corner("tt"))
    assert [row.name for row in rows] == ["function_tt", "function"]


def test_row_of_another_corner_is_still_given():
    rows = corners.rows_for("op.idd_ma", corners.corner("ss_bcs"))
    assert [row.name for row in rows] == ["supply_current"]
    assert not rows[0].holds_at("ss_cold")
    assert rows[0].met(rows[0].max) and not rows[0].met(rows[0].max + 0.01)
