import re
from pathlib import Path

import pytest

from measure import MeasureError
from measure.headroom import (SWITCHES, expected_devices, kit_devices, mos_devices, read_devices,
                              read_rest, switches)
from simulate import bench, corners

ROOT = Path(__file__).resolve().parents[1]
VDS, VGS, VDSS = 0.6, 0.4, 0.15
CONFIGS = {"lv": corners.CONFIG, "hv": ROOT / "signoff" / "adc_driver_hv.toml"}


def run_netlist(folder, variant="lv"):
    """The run.sp that the runner writes for the headroom deck, with the variant's fixture and cells."""
    config = CONFIGS[variant]
    bench.write_deck(ROOT / "benches" / "headroom.sp", corners.corner("tt", config), folder, folder,
                     path=config)
    return folder / "run.sp"


def device_lines(devices, skip=None, replace=None, variant="lv"):
    lines = []
    for path, kind in devices.items():
        values = {"vgs": VGS, "vds": VDS, "vdss": VDSS, "ids": 1e-5, "gm": 1.2e-4}
        for parameter, value in values.items():
            if (path, parameter) == skip:
                continue
            text = f"{value:e}"
            if replace and (path, parameter) == replace[0]:
                text = replace[1]
            lines.append(f"@n.xdut.{path}.nsg13_{variant}_{kind}[{parameter}] = {text}")
    return "\n".join(lines) + "\n"


def rest_lines(vdd=1.2, vocm=VDS, outp=VDS, outn=VDS, o1p=VGS, o1n=VGS):
    values = {"rest_vdd": vdd, "rest_vocm": vocm, "rest_outp": outp, "rest_outn": outn,
              "rest_o1p": o1p, "rest_o1n": o1n}
    return "\n".join(f"{name} = {value:e}" for name, value in values.items()) + "\n"


@pytest.fixture
def run_folder(tmp_path):
    def write(devices=None, rest=None, variant="lv"):
        run_netlist(tmp_path, variant)
        (tmp_path / "devices.txt").write_text(
            devices or device_lines(expected_devices(tmp_path / "run.sp"), variant=variant))
        (tmp_path / "rest.txt").write_text(rest or rest_lines())
        return tmp_path
    return write


def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# CELL WALK

def test_walk_finds_nested_devices(tmp_path):
    (tmp_path / "top.spice").write_text(
        "* top\n.subckt top a b\nxleaf a b leaf\n"
        "xm1 a b 0 0 sg13_lv_pmos w=1u ; comment sg13_lv_nmos\n.ends top\n"
    )
    (tmp_path / "leaf.spice").write_text(
        ".subckt leaf a b\n* xfake a b 0 0 sg13_lv_nmos\nxm2 a b 0 0\n"
        "+ sg13_lv_nmos w=1u l=1u\nxr a b 0 rppd w=2u l=7u\n.ends leaf\n"
    )
    assert expected_devices(tmp_path, "top") == {"xleaf.xm2": "nmos", "xm1": "pmos"}


def test_walk_without_top_fails(tmp_path):
    (tmp_path / "leaf.spice").write_text(".subckt leaf a\n.ends leaf\n")
    with pytest.raises(MeasureError, match="no subcircuit"):
        expected_devices(tmp_path, "top")


def probed_devices():
    deck = (ROOT / "benches" / "headroom.sp").read_text()
    probed = {}
    for kind in ("nmos", "pmos"):
        pattern = rf"^foreach device (.+)\n\s+print @n\.xdut\.\{{\$device\}}\.\{{\${kind}_element\}}\["
        for match in re.finditer(pattern, deck, re.MULTILINE):
            probed.update({path: kind for path in match.group(1).split()})
    return probed


@pytest.mark.parametrize("variant", ["lv", "hv"])
def test_deck_probes_every_device(variant, tmp_path):
    assert probed_devices() == expected_devices(run_netlist(tmp_path, variant))


@pytest.mark.parametrize("variant", ["lv", "hv"])
def test_fixture_names_the_kit_elements_of_its_variant(variant):
    fixture = (ROOT / "benches" / f"fixture_{variant}.spice").read_text()
    assert re.findall(r"^\.option (.+)$", fixture, re.MULTILINE) == [
        f"nmos_element=nsg13_{variant}_nmos pmos_element=nsg13_{variant}_pmos"]


def test_lv_run_netlist_holds_the_lv_cells(tmp_path):
    assert expected_devices(run_netlist(tmp_path)) == expected_devices()
    assert set(kit_devices(tmp_path / "run.sp").values()) == {"sg13_lv_nmos", "sg13_lv_pmos"}


def test_hv_run_netlist_holds_the_hv_cells(tmp_path):
    devices = kit_devices(run_netlist(tmp_path, "hv"))
    assert set(devices.values()) == {"sg13_hv_nmos", "sg13_hv_pmos"}
    assert switches(tmp_path / "run.sp") == switches()


def test_netlist_includes_are_followed_from_their_own_folder(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "top.spice").write_text(
        ".include leaf.spice\n.subckt top a b\nxleaf a b leaf\n.ends top\n")
    (tmp_path / "cells" / "leaf.spice").write_text(
        ".subckt leaf a b\nxm1 a b 0 0 sg13_hv_nmos w=1u l=1u\n.ends leaf\n")
    (tmp_path / "run.sp").write_text(f"* run\n.include \"{tmp_path / 'cells' / 'top.spice'}\"\n")
    assert kit_devices(tmp_path / "run.sp", "top") == {"xleaf.xm1": "sg13_hv_nmos"}


def test_subcircuit_defined_twice_fails(tmp_path):
    (tmp_path / "leaf.spice").write_text(".subckt leaf a\n.ends leaf\n")
    (tmp_path / "run.sp").write_text("* run\n.include leaf.spice\n.subckt leaf a\n.ends leaf\n")
    with pytest.raises(MeasureError, match="defined twice"):
        expected_devices(tmp_path / "run.sp", "leaf")


def test_missing_include_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.include nokit.spice\n")
    with pytest.raises(MeasureError, match="nokit.spice: cannot read"):
        expected_devices(tmp_path / "run.sp")


def test_switches_alone_are_left_out():
    left_out = switches()
    assert len(left_out) == sum(len(names) for names in SWITCHES.values()) == 9
    assert set(mos_devices()) - set(expected_devices()) == left_out


def test_walk_leaves_out_a_switch_by_its_cell(tmp_path):
    (tmp_path / "top.spice").write_text(
        ".subckt top a b\nxbias a b bias\nxother a b other\n.ends top\n"
        ".subckt bias a b\nxmtgp a b 0 0 sg13_lv_pmos w=1u\n"
        "xmb0 a b 0 0 sg13_lv_nmos w=1u\n.ends bias\n"
        ".subckt other a b\nxmtgp a b 0 0 sg13_lv_pmos w=1u\n.ends other\n"
    )
    assert expected_devices(tmp_path, "top") == {"xbias.xmb0": "nmos", "xother.xmtgp": "pmos"}
    assert switches(tmp_path, "top") == {"xbias.xmtgp"}


# PARSING

@pytest.mark.parametrize("variant", ["lv", "hv"])
def test_good_files_of_each_variant(run_folder, post, variant):
    result = post("measure.headroom", run_folder(variant=variant), "--label", "tt")
    assert result.returncode == 0, result.stderr
    assert f"worst_margin_mv = {(VDS - VDSS) * 1e3:.1f}" in result.stdout


def test_lv_elements_in_an_hv_run_fail(run_folder, post, tmp_path):
    devices = device_lines(expected_devices(run_netlist(tmp_path, "hv")), variant="lv")
    result = post("measure.headroom", run_folder(devices=devices, variant="hv"))
    assert_fails(result, "printed as another kit device: xbias.xmb0 (sg13_lv_nmos, "
                         "the netlist holds sg13_hv_nmos)")


def test_run_without_its_netlist_fails(run_folder, post):
    folder = run_folder()
    (folder / "run.sp").unlink()
    assert_fails(post("measure.headroom", folder), "run.sp: cannot read")


def test_good_files(run_folder, post):
    result = post("measure.headroom", run_folder(), "--label", "tt")
    assert result.returncode == 0, result.stderr
    assert "headroom at tt" in result.stdout
    assert f"worst_margin_mv = {(VDS - VDSS) * 1e3:.1f}" in result.stdout
    assert "low_count = 0" in result.stdout


def test_low_margin_is_flagged(run_folder, post):
    devices = device_lines(expected_devices(), replace=(("xbias.xmb0", "vdss"), "5.800000e-01"))
    result = post("measure.headroom", run_folder(devices=devices))
    assert result.returncode == 0, result.stderr
    assert "worst_device = xbias.xmb0\n" in result.stdout
    assert "low_devices = xbias.xmb0\n" in result.stdout


def test_missing_parameter_fails(run_folder, post):
    devices = device_lines(expected_devices(), skip=("xbias.xmb0", "vdss"))
    assert_fails(post("measure.headroom", run_folder(devices=devices)), "lacks vdss")


def test_garbled_value_fails(run_folder, post):
    devices = device_lines(expected_devices(), replace=(("xbias.xmpd", "vds"), "nan"))
    assert_fails(post("measure.headroom", run_folder(devices=devices)), "is not a number")


def test_garbled_line_fails(run_folder, post):
    devices = device_lines(expected_devices()) + "Error: no such device\n"
    assert_fails(post("measure.headroom", run_folder(devices=devices)), "cannot read")


def test_missing_device_fails(run_folder, post):
    devices = expected_devices()
    del devices["xcore.xcmfb.xtail"]
    result = post("measure.headroom", run_folder(devices=device_lines(devices)))
    assert_fails(result, "missing ['xcore.xcmfb.xtail']")


def test_printed_switch_fails(run_folder, post):
    devices = expected_devices() | {"xcore.xcmfb.xsw": "pmos"}
    result = post("measure.headroom", run_folder(devices=device_lines(devices)))
    assert_fails(result, "switches printed: xcore.xcmfb.xsw")


def test_empty_file_fails(run_folder, post):
    assert_fails(post("measure.headroom", run_folder(devices="\n")), "file is empty")


def test_missing_files_fail(tmp_path, post):
    assert_fails(post("measure.headroom", tmp_path), "cannot read")


def test_rest_file_incomplete_fails(tmp_path):
    (tmp_path / "rest.txt").write_text("rest_vdd = 1.200000e+00\n")
    with pytest.raises(MeasureError, match="missing"):
        read_rest(tmp_path / "rest.txt")


def test_not_at_rest_fails(run_folder, post):
    rest = rest_lines(outp=0.7, outn=0.7)
    assert_fails(post("measure.headroom", run_folder(rest=rest)), "not at rest")


def test_rest_is_judged_against_vocm(run_folder, post):
    result = post("measure.headroom", run_folder(rest=rest_lines(vdd=1.32, vocm=VDS)))
    assert result.returncode == 0, result.stderr
    assert f"vocm_v = {VDS:.3f}" in result.stdout
    rest = rest_lines(vdd=1.2, vocm=0.54)
    assert_fails(post("measure.headroom", run_folder(rest=rest)), "output CM 60.0 mV from vocm")


def test_values_from_another_point_fail(run_folder, post):
    rest = rest_lines(o1p=VGS + 0.01)
    assert_fails(post("measure.headroom", run_folder(rest=rest)), "not from the transient rest")


def test_read_devices_keeps_types(tmp_path):
    path = tmp_path / "devices.txt"
    path.write_text(device_lines({"xa": "nmos", "xb": "pmos"}))
    devices = read_devices(path)
    assert devices["xb"].type == "pmos"
    assert devices["xa"].margin == pytest.approx(VDS - VDSS)


# THRESHOLD

def test_margin_under_100_mv_is_flagged(run_folder, post):
    devices = device_lines(expected_devices(), replace=(("xcore.xcmfb.xtail", "vdss"), "5.200000e-01"))
    result = post("measure.headroom", run_folder(devices=devices))
    assert result.returncode == 0, result.stderr
    assert "worst_margin_mv = 80.0\n" in result.stdout
    assert "low_devices = xcore.xcmfb.xtail\n" in result.stdout
    assert re.search(r"^xcore\.xcmfb\.xtail .* 80\.0 .*  LOW$", result.stdout, re.MULTILINE)


# SUMMARY OVER RUNS

def test_summary_names_the_worst_run(cases, post):
    result = post("measure.headroom", "--summary", cases / "headroom_printout.txt")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert re.fullmatch(r"tt +xbias\.xmb1 +139\.5 +0", lines[2])
    assert re.fullmatch(r"ss_hot +xbias\.xmb1c +90\.6 +1", lines[3])
    assert lines[-1].startswith("worst over 2 runs: xbias.xmb1c at ss_hot, 90.6 mV")


def test_summary_names_runs_by_their_parameters(cases, post):
    result = post("measure.headroom", "--summary", cases / "headroom_printout_vocm.txt")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert re.fullmatch(r"ff_hot_lowvdd vocm_end=-1 +xbias\.xmb1 +103\.7 +0", lines[2])
    assert re.fullmatch(r"ss_cold vocm_end=1 +xcore\.xcmfb\.xtail +95\.0 +1", lines[3])
    assert lines[4] == "under 100 mV at ss_cold vocm_end=1: xcore.xcmfb.xtail"
    assert lines[5].startswith("worst over 2 runs: xcore.xcmfb.xtail at ss_cold vocm_end=1, 95.0")


def test_summary_with_a_failed_run_fails(cases, post):
    result = post("measure.headroom", "--summary", cases / "headroom_printout_failed.txt")
    assert result.returncode != 0
    assert "ff_wcs             failed: run_corner: headroom.sp at ff_wcs" in result.stdout
    assert result.stdout.splitlines()[-1] == "failed runs: ff_wcs"


def test_summary_of_nothing_fails(tmp_path, post):
    (tmp_path / "headroom.part").write_text("worst_margin_mv = 90.6\n")
    assert_fails(post("measure.headroom", "--summary", tmp_path / "headroom.part"), "before any corner")


def test_summary_of_a_run_without_result_fails(tmp_path, post):
    (tmp_path / "headroom.part").write_text("corner = tt\n\n")
    assert_fails(post("measure.headroom", "--summary", tmp_path / "headroom.part"),
                 "tt lacks worst_margin_mv")
