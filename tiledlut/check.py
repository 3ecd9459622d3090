from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import sweep
from .fit import QUANTITIES, log_variance, small_signal, spread_variance
from .table import load

SAMPLES = 300
SEED = 77  # independent of the table's draw
CASES = ((6.0, 2), (2.0, 1), (16.0, 4))  # total width and instances, none in the table
LIMITS = (0.75, 1.33)  # predicted over measured sigma, median over Vgs


@dataclass
class SpreadResult:
    device: str
    length: float
    width: float
    instances: int
    quantity: str
    vds: float
    ratio: float  # model sigma over direct sigma, median over Vgs
    area_only: float  # the same with the fixed terms dropped

    @property
    def passed(self):
        return LIMITS[0] <= self.ratio <= LIMITS[1]


def direct_run(table, length, width, instances, vgs_range=None, samples=SAMPLES, seed=SEED):
    """A run of the table's own family and Vds points, by default over the family's check window."""
    vgs_range = vgs_range or sweep.family_spec(table.family).check_vgs
    step = float(table.vgs[1] - table.vgs[0])
    return sweep.Run(table.device_type, table.condition, length, width, instances, tuple(table.vds),
                     samples=samples, seed=seed, vgs_start=vgs_range[0], vgs_stop=vgs_range[1], vgs_step=step,
                     family=table.family)


def compare(table, run, runs_root):
    """Spread model against the direct run, at the table's own grid points."""
    length_index = int(np.argmin(np.abs(table.lengths - run.length)))
    vgs = run.vgs()
    columns = [int(np.argmin(np.abs(table.vgs - value))) for value in vgs]
    if not np.allclose(table.vgs[columns], vgs, atol=1e-9):
        raise ValueError("direct run must sit on the table's Vgs grid")
    values = small_signal(sweep.read_run(run, runs_root), vgs, run.vds_step)

    results = []
    for name in QUANTITIES:
        measured = np.sqrt(log_variance(values[name]))
        coefficients = table.spread[name][length_index][:, columns]
        model = np.sqrt(spread_variance(coefficients, run.width, run.instances, run.length))
        area_only = np.sqrt(coefficients[..., 0] / (run.width * run.length))
        for v, vds in enumerate(table.vds):
            results.append(SpreadResult(run.device, run.length, run.width, run.instances, name, float(vds),
                                        float(np.median(model[v] / measured[v])),
                                        float(np.median(area_only[v] / measured[v]))))
    return results


def spread_check_all(lut_dir=None, jobs=None, condition="tt_27", report=print, family=sweep.DEFAULT_FAMILY):
    spec = sweep.family_spec(family)
    runs_root = Path(lut_dir or spec.lut_dir) / "check"
    tables = {device: load(device, condition, lut_dir, family) for device in sweep.DEVICES}
    runs = [direct_run(tables[device], length, width, instances)
            for device in sweep.DEVICES for length in spec.check_lengths[device] for width, instances in CASES]
    sweep.sweep(runs, runs_root, jobs, report)

    results = [result for run in runs for result in compare(tables[run.device], run, runs_root)]
    report(f"{'device':6} {'L':>5} {'W':>5} {'k':>2} {'quantity':8} {'Vds':>5} {'model':>6} {'area':>6}")
    for result in results:
        report(f"{result.device:6} {result.length:5g} {result.width:5g} {result.instances:2d} "
               f"{result.quantity:8} {result.vds:5g} {result.ratio:6.3f} {result.area_only:6.3f}"
               + ("" if result.passed else "  FAIL"))
    failures = sum(not result.passed for result in results)
    report(f"spread check: {failures} of {len(results)} sigma ratios outside {LIMITS[0]} to {LIMITS[1]}")
    return failures
