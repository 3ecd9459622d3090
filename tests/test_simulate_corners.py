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


# CONFIGURATIONS

HV = corners.ROOT / "signoff" / "adc_driver_hv.toml"


def test_default_configuration_reads_the_lv_limits():
    assert corners.limits_file() == corners.LIMITS
    assert corners.every() == corners.every(corners.LIMITS)
    assert corners.specs() == corners.specs(corners.LIMITS)


def test_hv_configuration_reads_its_own_limits():
    assert corners.limits_file(HV).name == "adc_driver_hv.limits.toml"
    supplies = {corner.name: corner.vdd for corner in corners.locked(HV)}
    assert supplies == {"tt": 3.3, "ss_cold": 2.97, "ss_hot": 2.97, "ff_cold": 3.63, "ff_hot": 3.63}


@pytest.mark.parametrize("name, base, moved", [
    ("ff_hot_lowvdd", "ff_hot", {"vdd": 2.97}),
    ("ss_cold_highvdd", "ss_cold", {"vdd": 3.63}),
    ("ss_bcs", "ss_cold", {"res": "bcs", "cap": "bcs"}),
    ("ff_wcs", "ff_hot", {"res": "wcs", "cap": "wcs"}),
])
def test_hv_crossings_take_the_hv_supply_range(name, base, moved):
    crossing = corners.corner(name, HV)
    assert crossing == dataclasses.replace(corners.corner(base, HV), name=name, base=base, **moved)


def test_crossing_supplies_follow_the_corners(tmp_path):
    limits = tmp_path / "nokit.limits.toml"
    text = corners.LIMITS.read_text()
    for old, new in (("vdd = 1.2\n", "vdd = 1.8\n"), ("vdd = 1.08\n", "vdd = 1.62\n"),
                     ("vdd = 1.32\n", "vdd = 1.98\n")):
        assert old in text
        text = text.replace(old, new)
    limits.write_text(text)
    assert corners.corner("ff_hot_lowvdd", limits).vdd == 1.62
    assert corners.corner("ss_cold_highvdd", limits).vdd == 1.98


def test_own_corners_of_a_configuration_are_read():
    bias = corners.ROOT / "signoff" / "bias.toml"
    assert corners.limits_file(bias) == bias
    assert [corner.name for corner in corners.locked(bias)] == ["tt", "ss_cold", "ff_hot"]
    assert corners.corner("ss_cold_highvdd", bias).vdd == 1.32


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(CornerError, match="cannot read"):
        corners.locked(tmp_path / "adc_driver_nokit.toml")


def test_garbled_configuration_fails(cases):
    with pytest.raises(CornerError, match="not valid TOML"):
        corners.crossings(cases / "simulate_config_garbled.toml")


def test_configuration_of_a_missing_limits_file_fails(tmp_path):
    config = tmp_path / "adc_driver.toml"
    config.write_text(f'include = "{tmp_path / "nokit.limits.toml"}"\n')
    with pytest.raises(CornerError, match="nokit.limits.toml: cannot read"):
        corners.every(config)


def test_configuration_with_a_list_of_includes_fails(tmp_path):
    config = tmp_path / "adc_driver.toml"
    config.write_text(f'include = ["{corners.LIMITS}"]\n')
    with pytest.raises(CornerError, match="include must name one limits file"):
        corners.locked(config)


def test_results_of_another_configuration_go_apart(tmp_path):
    assert corners.folder_of(tmp_path) == tmp_path
    assert corners.folder_of(tmp_path, HV) == tmp_path / "adc_driver_hv"
