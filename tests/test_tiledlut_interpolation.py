
import pytest

from tiledlut import fit, sweep
from tiledlut.table import Table

# These run ngspice on the kit, and fail where either is missing.
pytestmark = pytest.mark.usefixtures("kit")

# Few samples are enough here: the direct run repeats the table's seed, so both see the
# same devices and only the interpolation across Vds differs.
SAMPLES = 20
LENGTH = {"lv": 0.52, "hv": 0.6}
VGS_RANGE = {"lv": (0.3, 0.7), "hv": (0.6, 1.0)}
MODERATE = range(2, 11, 2)  # Vgs 0.34 to 0.5 V (lv), 0.64 to 0.8 V (hv): gm/ID about 8 to 20


def build(tmp_path, device, grid, off_grid, family="lv"):
    length, (start, stop) = LENGTH[family], VGS_RANGE[family]
    runs = [sweep.Run(device, "tt_27", length, width, instances, grid, samples=SAMPLES,
                      vgs_start=start, vgs_stop=stop, family=family)
            for width in sweep.WIDTHS for instances in sweep.PARTITIONS]
    direct = sweep.Run(device, "tt_27", length, 8.0, 1, (off_grid,), samples=SAMPLES,
                       vgs_start=start, vgs_stop=stop, family=family)
    sweep.sweep(runs + [direct], tmp_path / "runs", report=None)
    path = tmp_path / f"{device}_tt_27.json"
    fit.write_table(fit.fit_table(runs, tmp_path / "runs"), path)
    values = fit.small_signal(sweep.read_run(direct, tmp_path / "runs"), direct.vgs(), direct.vds_step)
    means = {name: values[name][0].mean(axis=-1) for name in fit.QUANTITIES}
    return Table.load(path), direct.vgs(), means


@pytest.mark.parametrize("family, device, off_grid", [
    ("lv", "pmos", 0.25), ("lv", "pmos", 0.375), ("lv", "pmos", 0.575),
    ("lv", "nmos", 0.3), ("lv", "nmos", 0.475), ("lv", "nmos", 0.65),
    # hv: midway between each pair of grid points
    ("hv", "pmos", 0.625), ("hv", "pmos", 1.2), ("hv", "pmos", 2.0),
    ("hv", "nmos", 0.65), ("hv", "nmos", 1.0), ("hv", "nmos", 1.525),
])
def test_table_against_direct_sweep(tmp_path, family, device, off_grid):
    grid = sweep.FAMILIES[family].vds[device]
    assert grid[0] < off_grid < grid[-1] and off_grid not in grid
    table, vgs, direct = build(tmp_path, device, grid, off_grid, family)
    assert table.family == family
    for index in MODERATE:
        density = direct["id"][index] / 8.0
        point = table.point(LENGTH[family], off_grid, density=density, finger_width=8.0)
        assert point.vgs == pytest.approx(vgs[index], abs=0.005)
        assert point.mean["gm_id"] == pytest.approx(direct["gm_id"][index], rel=0.02)
        assert point.mean["gds_id"] == pytest.approx(direct["gds_id"][index], rel=0.12)


def test_sparse_grid_at_the_pair_point(tmp_path):
    # A 0.2, 0.5, 0.8 V grid read at the pair's 0.3 V: linear interpolation reads gds
    # 1.25 to 1.5 times high, the log cubic stays within 15 % near gm/ID 15.
    table, vgs, direct = build(tmp_path, "pmos", (0.2, 0.5, 0.8), 0.3)
    for index in (4, 6, 8):  # Vgs 0.38 to 0.46 V
        density = direct["id"][index] / 8.0
        point = table.point(LENGTH["lv"], 0.3, density=density, finger_width=8.0)
        low = table.point(LENGTH["lv"], 0.2, density=density, finger_width=8.0).mean["gds_id"]
        high = table.point(LENGTH["lv"], 0.5, density=density, finger_width=8.0).mean["gds_id"]
        linear = low + (high - low) / 3
        error = point.mean["gds_id"] / direct["gds_id"][index] - 1
        linear_error = linear / direct["gds_id"][index] - 1
        assert abs(error) < 0.15
        assert linear_error > 0.2 and abs(error) < 0.5 * linear_error
