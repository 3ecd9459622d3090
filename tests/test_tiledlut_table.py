import json
import math

import numpy as np
import pytest

from tiledlut import fit, predict, size
from tiledlut.fit import QUANTITIES
from tiledlut.table import Table, TableError

# SYNTHETIC TABLE
# An EKV-style current law with gds/ID falling exponentially in Vds, so the exact answer
# at any point is known and log interpolation across Vds is exact.
LENGTHS = [0.5, 1.0]
VDS = [0.2, 0.5, 0.8]
VGS = np.round(np.linspace(0.0, 1.2, 61), 6)
CONFIGS = [(4.0, 1), (4.0, 4), (8.0, 1), (8.0, 4)]
SLOPE, THERMAL, THRESHOLD = 1.3, 0.02585, 0.4
SPREAD = {"gm_id": (2e-4, 1e-5, 1e-5), "id": (3e-3, 2e-4, 1e-4), "gds_id": (1e-4, 0.0, 4e-4)}
SIGMA = 0.01
CORRELATION = np.array([[1.0, -0.9, 0.5], [-0.9, 1.0, -0.4], [0.5, -0.4, 1.0]])


def density(vgs, length, scale=1.0):
    x = (vgs - THRESHOLD) / (2 * SLOPE * THERMAL)
    return scale * 2e-6 / length * np.log1p(np.exp(x))**2


def gm_id(vgs):
    x = (vgs - THRESHOLD) / (2 * SLOPE * THERMAL)
    return 1 / (SLOPE * THERMAL) * (1 / (1 + np.exp(-x))) / np.log1p(np.exp(x))


def gds_id(vds, length, scale=1.0):
    return scale * 0.3 / length * np.exp(-vds / 0.15)


def synthetic(device="nmos", condition="tt_27", scale=1.0):
    shape = (len(LENGTHS), len(VDS), len(VGS), len(CONFIGS))
    means = {name: np.zeros(shape) for name in QUANTITIES}
    for i, length in enumerate(LENGTHS):
        for v, vds in enumerate(VDS):
            for c, (width, _) in enumerate(CONFIGS):
                means["gm_id"][i, v, :, c] = gm_id(VGS)
                means["id"][i, v, :, c] = density(VGS, length, scale) * width
                means["gds_id"][i, v, :, c] = gds_id(vds, length, scale)
    sigma = np.full(shape, SIGMA)
    return {
        "format": fit.FORMAT, "device": device, "condition": condition, "corner": "tt", "temperature": 27,
        "samples": 100, "seed": 1, "vds_step": 0.01,
        "length": LENGTHS, "vds": VDS, "vgs": VGS.tolist(),
        "configs": [{"width": width, "instances": k} for width, k in CONFIGS],
        "quantities": list(QUANTITIES),
        "fit": {name: {"family": np.full(shape, "lognormal").tolist(),
                       "mu": (np.log(means[name]) - 0.5 * SIGMA**2).tolist(),
                       "sigma": sigma.tolist()} for name in QUANTITIES},
        "correlation": np.broadcast_to(CORRELATION, shape + (3, 3)).tolist(),
        "spread_terms": list(fit.SPREAD_TERMS),
        "spread": {name: np.broadcast_to(SPREAD[name], shape[:3] + (3,)).tolist() for name in QUANTITIES},
    }


@pytest.fixture(scope="module")
def table():
    return Table(synthetic())


# LOOKUP

def test_lookup_by_gm_id(table):
    point = table.point(0.5, 0.5, gm_id=12.0)
    assert point.mean["gm_id"] == pytest.approx(12.0, rel=1e-9)
    vgs = point.vgs
    assert gm_id(vgs) == pytest.approx(12.0, rel=5e-3)
    assert point.density == pytest.approx(density(vgs, 0.5), rel=5e-3)


def test_lookup_by_density(table):
    target = density(0.45, 1.0)
    point = table.point(1.0, 0.2, density=target)
    assert point.vgs == pytest.approx(0.45, abs=1e-3)
    assert point.mean["gm_id"] == pytest.approx(gm_id(0.45), rel=5e-3)


def test_gds_interpolates_in_log_across_vds(table):
    # linear interpolation at 0.3 V between 0.2 and 0.5 V would read 1.39 times high here
    point = table.point(0.5, 0.3, gm_id=10.0)
    assert point.mean["gds_id"] == pytest.approx(gds_id(0.3, 0.5), rel=1e-6)
    linear = gds_id(0.2, 0.5) + (gds_id(0.5, 0.5) - gds_id(0.2, 0.5)) / 3
    assert linear / gds_id(0.3, 0.5) > 1.3


def test_length_interpolates_in_log(table):
    length = math.sqrt(0.5 * 1.0)
    point = table.point(length, 0.5, gm_id=10.0)
    assert point.mean["gds_id"] == pytest.approx(gds_id(0.5, length), rel=1e-6)


def test_outside_the_table(table):
    with pytest.raises(TableError, match="Vds 0.9 is outside"):
        table.point(0.5, 0.9, gm_id=10.0)
    with pytest.raises(TableError, match="L 0.13 is outside"):
        table.point(0.13, 0.5, gm_id=10.0)
    with pytest.raises(TableError, match="gm/ID 50 is outside"):
        table.point(0.5, 0.5, gm_id=50.0)


def test_spread_scales_with_area_and_instances(table):
    point = table.point(0.5, 0.5, gm_id=10.0)
    for width, instances in ((8.0, 2), (40.0, 4), (2.0, 1)):
        device = point.device(width, instances)
        for name in QUANTITIES:
            area, per_width, per_instance = SPREAD[name]
            expected = math.sqrt(area / (width * 0.5) + per_width * instances / width**2 + per_instance / instances)
            assert device[name].sigma == pytest.approx(expected, rel=1e-3)
    assert point.device(8.0, 2)["id"].mean() == pytest.approx(point.density * 8.0, rel=1e-9)


def test_size_gives_width_at_gm_id(table):
    width, fingers = table.size(0.5, 12.0, 90e-6, 0.5, 4, grid=0.001)
    point = table.point(0.5, 0.5, gm_id=12.0)
    assert width * 4 == pytest.approx(90e-6 / point.density, rel=1e-3)
    assert fingers == math.ceil(width / 8.0)
    assert width / fingers <= 8.0


def test_wide_finger_is_refused(table):
    with pytest.raises(TableError, match="beyond the model's 10 um limit"):
        table.device(0.5, 48.0, 4, 0.5, 90e-6)
    assert table.device(0.5, 48.0, 4, 0.5, 90e-6, fingers=2)["id"].mean() == pytest.approx(90e-6)


# PREDICTION

def test_gain_mean_and_spread(table):
    pair = table.device(0.5, 40.0, 4, 0.5, 90e-6, fingers=2)
    load = table.device(1.0, 6.0, 1, 0.5, 90e-6)
    gain = predict.stage_gain(predict.Biased(pair, 90e-6), [predict.Biased(load, 90e-6)], count=200000, seed=3)
    expected = pair["gm_id"].mean() / (pair["gds_id"].mean() + load["gds_id"].mean())
    assert gain.mean == pytest.approx(expected, rel=2e-3)
    assert gain.mean_db == pytest.approx(20 * math.log10(expected), abs=0.02)


def test_gain_spread_follows_the_correlation(table):
    # With the drain current held, gm/ID and gds/ID keep the partial correlation given ID.
    # One half circuit, so that nothing is averaged.
    def expected(corr, device):
        s_gm, s_gds = device["gm_id"].sigma, device["gds_id"].sigma
        rho = corr[0, 2] - corr[0, 1] * corr[2, 1]
        return math.sqrt(s_gm**2 * (1 - corr[0, 1]**2) + s_gds**2 * (1 - corr[2, 1]**2) - 2 * rho * s_gm * s_gds)

    device = table.device(0.5, 8.0, 2, 0.5, 20e-6)
    gain = predict.stage_gain(predict.Biased(device, 20e-6), [], count=400000, seed=5, halves=1)
    measured = np.log(gain.samples).std()
    assert measured == pytest.approx(expected(CORRELATION, device), rel=0.01)

    flipped = CORRELATION * [[1, 1, -1], [1, 1, -1], [-1, -1, 1]]
    data = synthetic()
    data["correlation"] = np.broadcast_to(flipped, np.shape(data["correlation"])).tolist()
    other = Table(data).device(0.5, 8.0, 2, 0.5, 20e-6)
    flipped_gain = predict.stage_gain(predict.Biased(other, 20e-6), [], count=400000, seed=5, halves=1)
    assert np.log(flipped_gain.samples).std() == pytest.approx(expected(flipped, other), rel=0.01)
    assert abs(np.log(flipped_gain.samples).std() / measured - 1) > 0.1


def test_gain_is_reproducible(table):
    device = table.device(0.5, 8.0, 2, 0.5, 20e-6)
    first = predict.stage_gain(predict.Biased(device, 20e-6), [], 0.0, 0.03, count=1000, seed=9)
    second = predict.stage_gain(predict.Biased(device, 20e-6), [], 0.0, 0.03, count=1000, seed=9)
    assert np.array_equal(first.samples, second.samples)



# BIAS CURRENT SPREAD

DEVICES = {
    "ref": ("nmos", 1.0, 12, 10, 0.4, 1),
    "mirror": ("nmos", 1.0, 12, 20, 0.3, 2),
    "tail": ("pmos", 1.0, 12, 180, 0.3, 45),
    "pair": ("pmos", 0.5, 15, 90, 0.4, 4),
    "load": ("nmos", 1.0, 12, 90, 0.4, 9),
    "driver": ("nmos", 1.0, 10, 360, 0.5, 24),
}
STAGE = 'name = "stage1"\ninput = "pair"\nloads = ["load"]\nmirror = ["ref", "mirror", "tail"]\n'


def write_design(folder, stage=STAGE):
    text = '[sizing]\ncondition = "tt_27"\n'
    for name, (kind, length, gm_id, current, vds, instances) in DEVICES.items():
        text += (f'\n[[device]]\nname = "{name}"\ntype = "{kind}"\nlength = {length}\ngm_id = {gm_id}\n'
                 f'id_ua = {current}\nvds = {vds}\ninstances = {instances}\n')
    path = folder / "design.toml"
    path.write_text(text + "\n[[stage]]\n" + stage)
    return path


@pytest.fixture(scope="module")
def lut_dir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lut")
    for device in ("nmos", "pmos"):
        (folder / f"{device}_tt_27.json").write_text(json.dumps(synthetic(device)))
    return folder


def designed(folder, lut_dir, stage=STAGE):
    intents, stages, settings = size.load_design(write_design(folder, stage))
    tables = size.Tables(lut_dir)
    return stages[0], size.size_devices(intents, settings, tables), tables


def test_bias_spread_follows_the_mirror_chain(tmp_path, lut_dir):
    stage, sized, tables = designed(tmp_path, lut_dir)
    spread = size.stage_gain(stage, sized, "tt_27", tables, count=200000, seed=2)
    fixed = size.stage_gain(stage, sized, "tt_27", tables, count=200000, seed=2, fixed_current=True)

    # gds/ID of the synthetic table does not move with the current, so ln(gain) follows
    # ln(gm/ID) of the pair alone, by its slope against ln(ID).
    def device(name, scale=1.0):
        item = next(item for item in sized if item.intent.name == name)
        return tables(item.intent.device, "tt_27").device(item.intent.length, item.total_width, item.intent.instances,
                                                          item.intent.vds, item.intent.current * scale, item.fingers)

    step = 0.02
    slope = math.log(device("pair", math.exp(step))["gm_id"].mean()
                     / device("pair", math.exp(-step))["gm_id"].mean()) / (2 * step)
    chain = math.sqrt(sum(predict.log_variance(device(name)["id"]) for name in ("ref", "mirror", "tail")))
    expected = math.hypot(slope * chain, np.log(fixed.samples).std())
    assert np.log(spread.samples).std() == pytest.approx(expected, rel=0.03)
    assert spread.mean == pytest.approx(fixed.mean, rel=2e-3)


def test_bias_spread_is_wider_than_fixed_current(tmp_path, lut_dir):
    stage, sized, tables = designed(tmp_path, lut_dir, STAGE + 'rest = "driver"\npair = true\n')
    spread = size.stage_gain(stage, sized, "tt_27", tables, count=20000, seed=4)
    fixed = size.stage_gain(stage, sized, "tt_27", tables, count=20000, seed=4, fixed_current=True)
    assert np.all(np.isfinite(spread.samples))
    assert math.isfinite(spread.sigma_db) and spread.sigma_db > 2 * fixed.sigma_db


def test_design_stage1_spread_is_wider_than_fixed_current():
    # The built tables and the design file itself: a missing table fails here.
    intents, stages, settings = size.load_design()
    tables = size.Tables()
    sized = size.size_devices(intents, settings, tables)
    stage = next(stage for stage in stages if stage.name == "stage1")
    spread = size.stage_gain(stage, sized, "tt_27", tables)
    fixed = size.stage_gain(stage, sized, "tt_27", tables, fixed_current=True)
    assert math.isfinite(spread.mean_db) and math.isfinite(spread.sigma_db)
    assert spread.sigma_db > 2 * fixed.sigma_db


@pytest.mark.parametrize("stage, message", [
    (STAGE.replace('"tail"]', '"nothing"]'), "unknown devices"),
    (STAGE.replace('["ref", "mirror", "tail"]', "3"), "not written as a stage"),
    (STAGE.replace('["ref", "mirror", "tail"]', "[1, 2]"), "anything but strings"),
    (STAGE.replace('input = "pair"\n', ""), "lacks 'input'"),
    (STAGE + 'rest = "nothing"\n', "unknown devices"),
    (STAGE.replace('"tail"]', '"load", "pair"]'), "more than one device of a half"),
])
def test_garbled_stage_fails(tmp_path, stage, message):
    with pytest.raises(size.DesignError, match=message):
        size.load_design(write_design(tmp_path, stage))


def test_missing_table_fails(tmp_path, lut_dir):
    stage, sized, _ = designed(tmp_path, lut_dir)
    with pytest.raises(TableError, match="table file is missing"):
        size.stage_gain(stage, sized, "ss_105", size.Tables(lut_dir))


# SIZING REPORT

def test_size_report(tmp_path):
    for condition in size.CONDITIONS:
        scale = {"ss": 0.8, "ff": 1.25}.get(condition[:2], 1.0)
        for device in ("nmos", "pmos"):
            (tmp_path / f"{device}_{condition}.json").write_text(json.dumps(synthetic(device, condition, scale)))
    design = tmp_path / "design.toml"
    design.write_text(
        '[sizing]\ncondition = "tt_27"\ngrid = 0.01\n\n'
        '[[device]]\nname = "pair"\nrole = "input"\ntype = "pmos"\nlength = 0.5\ngm_id = 15\nid_ua = 90\nvds = 0.3\ninstances = 4\n\n'
        '[[device]]\nname = "load"\nrole = "load"\ntype = "nmos"\nlength = 1.0\ngm_id = 10\nid_ua = 90\nvds = 0.5\ninstances = 9\n\n'
        '[[stage]]\nname = "stage1"\ninput = "pair"\nloads = ["load"]\n')
    output = tmp_path / "sizing.md"
    sized, gains = size.run(design, output, tmp_path, count=2000, seed=1)

    text = output.read_text().splitlines()
    assert text[0].startswith("Generated by `python -m tiledlut size` from")
    pair = sized[0]
    point = Table(synthetic("pmos")).point(0.5, 0.3, gm_id=15, finger_width=pair.width / pair.fingers)
    assert pair.width * 4 == pytest.approx(90e-6 / point.density, abs=0.01 * pair.fingers * 4)
    assert pair.width / pair.fingers <= 8.0
    assert any(line.startswith("| pair | input | pmos | 0.5 | 15 | 90 | 0.3 |") for line in text)
    assert set(gains["stage1"]) == set(size.CONDITIONS)
    # gds/ID scales with the corner here and gm/ID does not, so the slow corner gains most
    assert gains["stage1"]["ss_m40"][0].mean > gains["stage1"]["tt_27"][0].mean > gains["stage1"]["ff_105"][0].mean


def test_design_names_unknown_device(tmp_path):
    design = tmp_path / "design.toml"
    design.write_text('[[device]]\nname = "pair"\ntype = "pmos"\nlength = 0.5\ngm_id = 15\nid_ua = 90\nvds = 0.3\n\n'
                      '[[stage]]\nname = "stage1"\ninput = "pair"\nloads = ["nothing"]\n')
    with pytest.raises(size.DesignError, match="unknown devices"):
        size.load_design(design)


# GARBLED TABLES

def garble(mutate):
    data = synthetic()
    mutate(data)
    return data


@pytest.mark.parametrize("mutate, message", [
    (lambda data: data.pop("correlation"), "missing key 'correlation'"),
    (lambda data: data.update(format="other"), "not a tiledlut-1 table"),
    (lambda data: data["fit"]["gm_id"]["sigma"][0][0][0].__setitem__(0, -0.01), "sigma' must be positive"),
    (lambda data: data["fit"]["id"]["mu"][1][2].pop(), "shape|not a numeric array"),
    (lambda data: data["fit"]["gds_id"]["family"][0][0][0].__setitem__(0, "weibull"), "unknown family"),
    (lambda data: data["fit"]["gds_id"]["mu"][0][0][0].__setitem__(0, float("nan")), "non-finite"),
    (lambda data: data["correlation"][0][0][0][0][0].__setitem__(1, 1.5), "correlation"),
    (lambda data: data["spread"]["id"][0][0][0].__setitem__(0, -1e-3), "negative variance"),
    (lambda data: data.update(vds=[0.5, 0.2, 0.8]), "strictly increasing"),
    (lambda data: data["fit"]["id"].update(mu="garbage"), "not a numeric array|shape"),
])
def test_garbled_table(mutate, message):
    with pytest.raises(TableError, match=message):
        Table(garble(mutate), "garbled.json")
