
import pytest

from tiledlut import check, fit, sweep
from tiledlut.table import Table

# These run ngspice on the kit, and fail where either is missing.
pytestmark = pytest.mark.usefixtures("kit")

# At L = 0.13 um the fixed per-instance dl and dw draws are a large part of the spread.
LENGTH = 0.13
VDS = {"nmos": (0.4,), "pmos": (0.3,)}
VGS_RANGE = (0.4, 0.6)


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    root = tmp_path_factory.mktemp("spread")
    found = {}
    for device in sweep.DEVICES:
        runs = [sweep.Run(device, "tt_27", LENGTH, width, instances, VDS[device],
                          vgs_start=VGS_RANGE[0], vgs_stop=VGS_RANGE[1])
                for width in sweep.WIDTHS for instances in sweep.PARTITIONS]
        sweep.sweep(runs, root / "runs", report=None)
        path = root / f"{device}_tt_27.json"
        fit.write_table(fit.fit_table(runs, root / "runs"), path)
        table = Table.load(path)
        direct = check.direct_run(table, LENGTH, 6.0, 2, vgs_range=VGS_RANGE)
        sweep.sweep([direct], root / "check", report=None)
        for result in check.compare(table, direct, root / "check"):
            found[device, result.quantity] = result
    return found


@pytest.mark.parametrize("device", sweep.DEVICES)
@pytest.mark.parametrize("quantity", fit.QUANTITIES)
def test_spread_at_a_width_not_in_the_table(results, device, quantity):
    result = results[device, quantity]
    assert check.LIMITS[0] <= result.ratio <= check.LIMITS[1], \
        f"model sigma / direct sigma = {result.ratio:.3f} for {device} {quantity}"


def test_fixed_terms_carry_the_pmos_gds_spread(results):
    # A pure area (Pelgrom) term explains less than half of it.
    result = results["pmos", "gds_id"]
    assert result.area_only < 0.5 * result.ratio
