"""THD and SNR against output amplitude, through the fitted model, with transistor points."""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from model import bench, fit  # noqa: E402
from simulate import runner  # noqa: E402

REFERENCE = 0.5  # V differential peak, 1 Vppd
MODEL_LEVELS = np.arange(-40.0, 9.0, 2.0)  # dB re 1 Vppd
TRANSISTOR_LEVELS = (-20.0, 0.0, 6.0)
CORNERS = ("tt", "ss_hot")


class RangeError(RuntimeError):
    pass


def read_figures(path, names):
    try:
        found = runner.values(Path(path).read_text())
    except OSError as error:
        raise RangeError(f"{path}: cannot read ({error.strerror})") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RangeError(f"{path}: no {', '.join(missing)}")
    return {name: found[name] for name in names}


def run_folder(runs, bench_name, corner):
    folder = runs / f"{bench_name}.{corner}" / "spec" / bench_name / corner
    if not folder.is_dir():
        raise RangeError(f"{folder} is missing, run make dynamic-range")
    return folder


def transistor_point(work, level):
    simulator = bench.Simulator(work / f"transistors_{level:+.0f}")
    result = simulator.tone("transistors", None, REFERENCE * 10 ** (level / 20))
    return ("transistors", level, result.amplitude, result.thd_db)


def sweep(corner, runs):
    model_folder = run_folder(runs, "model", corner).resolve()
    names = ("cc", "rz", "gm2", "g2", "c2", "gm1", "g1", "c1", "vos", "k3", "vlim")
    parameters = read_figures(model_folder / "model_parameters.txt", names)
    noise_uv = read_figures(run_folder(runs, "noise", corner) / "post.log", ["vn_out_uv"])["vn_out_uv"]

    work = runs / f"sweep.{corner}"
    work.mkdir(parents=True, exist_ok=True)
    os.environ["SIGNOFF_HEADER"] = str(model_folder / "header.spice")
    os.environ["SIGNOFF_NETLIST"] = str(model_folder / "cells.spice")
    simulator = bench.Simulator(work)

    rows = []
    for level in MODEL_LEVELS:
        result = simulator.tone(f"model_{level:+.0f}", parameters, REFERENCE * 10 ** (level / 20))
        rows.append(("model", level, result.amplitude, result.thd_db))

    # The transistor points take minutes each, so they run side by side, one
    # ngspice thread and one folder each.
    for level in TRANSISTOR_LEVELS:
        (work / f"transistors_{level:+.0f}").mkdir(exist_ok=True)
    with ThreadPoolExecutor(max_workers=len(TRANSISTOR_LEVELS)) as pool:
        rows += list(pool.map(lambda level: transistor_point(work, level), TRANSISTOR_LEVELS))
    return rows, noise_uv


def snr_db(amplitude, noise_uv):
    return 20 * math.log10(amplitude / math.sqrt(2) / (noise_uv * 1e-6))


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    colours = {"tt": "tab:blue", "ss_hot": "tab:red"}
    for corner, (rows, noise_uv) in results.items():
        model = [row for row in rows if row[0] == "model"]
        vppd = [2 * row[2] for row in model]
        axis.semilogx(vppd, [row[3] for row in model], color=colours[corner],
                      label=f"THD, model, {corner}")
        axis.semilogx(vppd, [-snr_db(row[2], noise_uv) for row in model], color=colours[corner],
                      linestyle="--", label=f"-SNR, model swing, {corner} ({noise_uv:.0f} uVrms from .noise)")
        points = [row for row in rows if row[0] == "transistors"]
        if points:
            axis.semilogx([2 * row[2] for row in points], [row[3] for row in points], "o", markerfacecolor="none",
                          color=colours[corner], label=f"THD, transistors (extracted blocks), {corner}")
    axis.axhline(-66, color="grey", linewidth=0.8)
    axis.set_xlabel("differential output amplitude (Vppd)")
    axis.set_ylabel("dBc")
    axis.set_title("Dynamic range at 100 kHz")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6.5, loc="lower right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    command = argparse.ArgumentParser(description=__doc__)
    command.add_argument("--runs", type=Path, default=ROOT / "build" / "dynamic_range")
    command.add_argument("--out", type=Path, default=ROOT / "doc" / "dynamic_range.png")
    arguments = command.parse_args()

    try:
        results = {corner: sweep(corner, arguments.runs) for corner in CORNERS}
    except (RangeError, fit.FitError, runner.RunError, MeasureError) as error:
        print(f"dynamic_range: {error}", file=sys.stderr)
        return 1

    print("corner   source        level_db  vppd    thd_db   snr_db")
    for corner, (rows, noise_uv) in results.items():
        for source, level, amplitude, thd in rows:
            print(f"{corner:8s} {source:12s} {level:+8.1f} {2 * amplitude:7.4f} {thd:8.2f} {snr_db(amplitude, noise_uv):8.2f}")
    plot(results, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
