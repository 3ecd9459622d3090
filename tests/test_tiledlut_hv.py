import json
from pathlib import Path

import numpy as np
import pytest

from tiledlut import fit, size, sweep
from tiledlut.__main__ import main
from tiledlut.table import Table, TableError, load

CASES = Path(__file__).parent / "cases"
HV = sweep.FAMILIES["hv"]
LV = sweep.FAMILIES["lv"]


# FAMILIES

def test_hv_plan():
    runs = sweep.plan(family="hv")
    assert len(runs) == 2 * len(sweep.CONDITIONS) * 5 * len(sweep.WIDTHS) * len(sweep.PARTITIONS)
    for device, shortest in (("nmos", 0.45), ("pmos", 0.4)):
        lengths = sorted({run.length for run in runs if run.device == device})
        assert lengths == list(HV.lengths[device]) and lengths[0] == shortest and len(lengths) == 5
        assert {run.vds for run in runs if run.device == device} == {HV.vds[device]}
    assert all(run.samples == 100 and run.seed == sweep.SEED and run.family == "hv" for run in runs)
    assert all(run.vgs()[0] == 0 and run.vgs()[-1] == pytest.approx(2.0) and len(run.vgs()) == 101
               for run in runs)


@pytest.mark.parametrize("device", sweep.DEVICES)
def test_hv_deck(device):
    run = sweep.Run(device, "ss_m40", HV.lengths[device][0], 8.0, 4, HV.vds[device], samples=3, family="hv")
    text = sweep.deck(run, Path("/kit/ihp-sg13g2"))
    assert ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss_mismatch" in text
    assert ".option seed=11" in text and ".temp -40" in text
    assert text.count(f"sg13_hv_{device} ") == 12 and "sg13_lv" not in text
    assert "dc vgs 0 2 0.02" in text
    if device == "pmos":
        # the source rail sits at the top of the sweep or above it
        rail = float(next(line for line in text.splitlines() if line.startswith("vtop s 0 ")).split()[-1])
        assert rail >= run.vgs_stop
    init = sweep.spiceinit(Path("/kit/ihp-sg13g2"), "hv")
    assert "osdi /kit/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi" in init


def test_lv_deck_and_paths_unchanged():
    # The lv deck text is the one that every done marker of build/lut/runs hashes.
    run = sweep.Run("pmos", "ss_m40", 0.26, 8.0, 4, LV.vds["pmos"], samples=3)
    assert sweep.deck(run, Path("/kit/ihp-sg13g2")) == (CASES / "tiledlut_deck_lv_pmos.cir").read_text()
    assert run.name == "L0.26_W8_k4_n3_seed11"
    root = sweep.ROOT / "build" / "lut"
    assert LV.lut_dir == root and HV.lut_dir == root / "hv"
    assert fit.table_path("nmos", "tt_27") == root / "nmos_tt_27.json"
    assert fit.table_path("nmos", "tt_27", family="hv") == root / "hv" / "nmos_tt_27.json"
    full = sweep.Run("nmos", "tt_27", 0.52, 4.0, 1, LV.vds["nmos"])
    assert sweep.run_folder(full, LV.lut_dir / "runs") == root / "runs" / "nmos_tt_27" / "L0.52_W4_k1_n100_seed11"
    hv = sweep.Run("nmos", "tt_27", 0.45, 4.0, 1, HV.vds["nmos"], family="hv")
    assert sweep.run_folder(hv, HV.lut_dir / "runs") == root / "hv" / "runs" / "nmos_tt_27" / "L0.45_W4_k1_n100_seed11"


def test_unknown_family():
    with pytest.raises(sweep.SweepError, match="unknown device family 'nokit'"):
        sweep.plan(family="nokit")
    with pytest.raises(TableError, match="unknown device family 'nokit'"):
        load("nmos", "tt_27", family="nokit")


# FIT ON KNOWN SAMPLES
# Each sample's current is I0 W exp(s vgs) (1 + lam vds) exp(a), so gm/ID is s and gds/ID
# is lam/(1 + lam vds), exactly, at every grid point. ln s and ln(gds/ID) are standardised
# draws scaled to the spread model of each config, so the spread terms come back exactly.

TERMS = {"gm_id": np.array([4e-4, 1e-5, 2e-5]), "gds_id": np.array([2e-3, 0.0, 3e-4])}
SLOPE = 5.0  # /V, mean gm/ID
GDS_ID = 0.04  # /V


def standard(rng, count):
    z = rng.standard_normal(count)
    return (z - z.mean()) / z.std(ddof=1)


def known_samples(wrdata, root, device, length):
    runs = [sweep.Run(device, "tt_27", length, width, instances, HV.vds[device], family="hv")
            for width in sweep.WIDTHS for instances in sweep.PARTITIONS]
    rng = np.random.default_rng(21)
    z_gm, z_gds, z_id = (standard(rng, sweep.SAMPLES) for _ in range(3))
    truth = {}
    for run in runs:
        sigma = {name: np.sqrt(fit.spread_variance(terms, run.width, run.instances, run.length))
                 for name, terms in TERMS.items()}
        slope = SLOPE * np.exp(sigma["gm_id"] * z_gm)
        vgs = run.vgs()
        folder = sweep.run_folder(run, root)
        folder.mkdir(parents=True)
        names = ["v-sweep"] + [f"i(vm{sample})" for sample in range(run.samples)]
        gds_id = []
        for v, (vds, name) in enumerate(zip(run.vds, run.output_files()[::2])):
            target = GDS_ID * np.exp(sigma["gds_id"] * z_gds)
            lam = target / (1 - target * vds)
            gds_id.append(target)
            for level, output in zip(run.drain_levels()[2 * v:2 * v + 2], run.output_files()[2 * v:2 * v + 2]):
                currents = (1e-7 * run.width * np.exp(np.outer(vgs, slope)) * (1 + lam * level)
                            * np.exp(0.01 * z_id))
                wrdata(folder / output, names, vgs, *currents.T)
        truth[run.width, run.instances] = {"gm_id": slope, "gds_id": np.array(gds_id)}
    return runs, truth


@pytest.mark.parametrize("device", sweep.DEVICES)
def test_hv_fit_on_known_samples(tmp_path, wrdata, device):
    length = HV.lengths[device][0]
    runs, truth = known_samples(wrdata, tmp_path / "runs", device, length)
    written = fit.fit_all(runs, tmp_path, report=None)
    assert written == [tmp_path / f"{device}_tt_27.json"]
    table = load(device, "tt_27", tmp_path, "hv")

    assert table.family == "hv" and table.device_type == device
    assert list(table.lengths) == [length]
    assert list(table.vds) == list(HV.vds[device])
    assert np.allclose(table.vgs, np.arange(101) * 0.02)
    configs = list(zip(table.widths, table.instances))
    for c, config in enumerate(configs):
        slope, gds_id = truth[config]["gm_id"], truth[config]["gds_id"]
        assert np.allclose(table.mean["gm_id"][0, :, :, c], slope.mean(), rtol=1e-4)
        assert np.allclose(table.relative_sd["gm_id"][0, :, :, c], slope.std() / slope.mean(), rtol=0.02)
        for v in range(len(table.vds)):
            assert np.allclose(table.mean["gds_id"][0, v, :, c], gds_id[v].mean(), rtol=1e-4)
    for name, terms in TERMS.items():
        found = table.spread[name][0]
        # wrdata keeps 9 digits, which leaves up to 1e-6 in a zero term of gds/ID (variances near 1e-3)
        assert np.allclose(found, terms, rtol=1e-3, atol=1e-6), name
        assert np.allclose(fit.spread_variance(found, 6.0, 2, length),
                           fit.spread_variance(terms, 6.0, 2, length), rtol=1e-3), name
    # the lookup finds the density's Vgs on the hv grid
    point = table.point(length, HV.vds[device][1], density=table.density[0, 1, 50, 0], finger_width=4.0)
    assert point.vgs == pytest.approx(1.0, abs=1e-3)
    assert point.mean["gm_id"] == pytest.approx(SLOPE, rel=1e-3)


def test_fit_refuses_mixed_families(tmp_path):
    runs = [sweep.Run("nmos", "tt_27", 0.45, 4.0, 1, HV.vds["nmos"], family="hv"),
            sweep.Run("nmos", "tt_27", 0.45, 8.0, 1, LV.vds["nmos"])]
    with pytest.raises(fit.FitError, match="one family at a time"):
        fit.fit_all(runs, tmp_path, report=None)


# MISSING AND GARBLED HV TABLES

def hv_table(tmp_path, wrdata):
    runs, _ = known_samples(wrdata, tmp_path / "runs", "nmos", 0.45)
    return fit.fit_table(runs, tmp_path / "runs")


def test_missing_hv_table(tmp_path):
    with pytest.raises(TableError, match=r"hv/nmos_tt_27.json: table file is missing \(run 'make lut'\)"):
        load("nmos", "tt_27", tmp_path / "hv", "hv")
    with pytest.raises(TableError, match="table file is missing"):
        size.Tables(tmp_path, "hv")("pmos", "ss_105")


def test_garbled_hv_table(tmp_path):
    path = tmp_path / "nmos_tt_27.json"
    path.write_text((CASES / "tiledlut_table_garbled.json").read_text().replace('"nmos"', '"nmos", "device_family": "hv"'))
    with pytest.raises(TableError, match="nmos_tt_27.json: not valid JSON"):
        load("nmos", "tt_27", tmp_path, "hv")


def test_hv_table_cut_short(tmp_path, wrdata):
    path = tmp_path / "nmos_tt_27.json"
    fit.write_table(hv_table(tmp_path, wrdata), path)
    path.write_text(path.read_text()[:-5000])
    with pytest.raises(TableError, match="not valid JSON"):
        load("nmos", "tt_27", tmp_path, "hv")


@pytest.mark.parametrize("change, message", [
    ({"device_family": "lv"}, "holds the lv nmos tt_27 table, expected hv nmos tt_27"),
    ({"device_family": "xv"}, "unknown device family 'xv'"),
    ({"condition": "ss_105"}, "holds the hv nmos ss_105 table"),
])
def test_wrong_table_in_the_hv_folder(tmp_path, wrdata, change, message):
    data = hv_table(tmp_path, wrdata)
    data.update(change)
    fit.write_table(data, tmp_path / "nmos_tt_27.json")
    with pytest.raises(TableError, match=message):
        load("nmos", "tt_27", tmp_path, "hv")


def test_lv_table_without_a_family_key_reads_as_lv(tmp_path, wrdata):
    data = hv_table(tmp_path, wrdata)
    data.pop("device_family")
    fit.write_table(data, tmp_path / "nmos_tt_27.json")
    assert load("nmos", "tt_27", tmp_path).family == "lv"
    with pytest.raises(TableError, match="holds the lv nmos tt_27 table, expected hv"):
        load("nmos", "tt_27", tmp_path, "hv")


def test_commands_name_the_missing_hv_table(tmp_path, capsys):
    assert main(["intrinsic", "--family", "hv", "--lut-dir", str(tmp_path)]) == 1
    assert f"{tmp_path}/nmos_tt_27.json: table file is missing" in capsys.readouterr().err
    design = tmp_path / "design.toml"
    design.write_text('[[device]]\nname = "pair"\ntype = "pmos"\nlength = 0.6\ngm_id = 12\nid_ua = 90\nvds = 0.45\n')
    assert main(["size", "--family", "hv", "--lut-dir", str(tmp_path), "--design", str(design),
                 "--output", str(tmp_path / "sizing.md")]) == 1
    assert f"{tmp_path}/pmos_tt_27.json: table file is missing" in capsys.readouterr().err
    assert not (tmp_path / "sizing.md").exists()


def test_hv_defaults():
    assert size.default_paths("lv") == (size.DESIGN, size.REPORT)
    design, report = size.default_paths("hv")
    assert design.name == "design_hv.toml" and report.name == "sizing_hv.md"


# THE BUILT HV TABLES
# These read build/lut/hv, which `make lut` writes, and fail where it is missing.

@pytest.mark.parametrize("condition", list(sweep.CONDITIONS))
@pytest.mark.parametrize("device", sweep.DEVICES)
def test_built_hv_tables(device, condition):
    table = load(device, condition, family="hv")
    assert list(table.lengths) == list(HV.lengths[device])
    assert list(table.vds) == list(HV.vds[device])
    assert table.vgs[-1] == pytest.approx(HV.vgs_max)
    # Vgs up to 2.0 V reaches the gm/ID range the design uses at every length and Vds
    for length in table.lengths:
        for vds in table.vds:
            for gm_id in (4.0, 16.0):
                point = table.point(length, vds, gm_id=gm_id)
                assert 0 < point.vgs < HV.vgs_max and point.mean["gds_id"] > 0
