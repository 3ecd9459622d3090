import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402  (after the back end is chosen)
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff" / "adc_driver.sim.lutgain" / "spec" / "lutgain"
OUTPUT = ROOT / "doc" / "lutgain.png"
CORNER = "tt"
SAMPLES = 30
FIGURES = ("a1_sim_db", "a1_table_db", "a1_table_sigma_db")
EXTRACTED = "* ota_core, extracted by Magic"
SIZE = (8.0, 3.4)  # inches
DPI = 100
MAX_BYTES = 60_000

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SEED = re.compile(r"^\.option\s+seed=(\d+)\b", re.MULTILINE)


class PlotError(RuntimeError):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: {error}") from None


# SAMPLES

def read_sample(folder, number):
    seeds = SEED.findall(read_text(folder / "header.spice"))
    if seeds != [str(number)]:
        raise PlotError(f"{folder / 'header.spice'}: seed is {seeds or 'not set'}, expected {number}")
    if EXTRACTED not in read_text(folder / "cells.spice"):
        raise PlotError(f"{folder / 'cells.spice'}: the core is not the extracted one")

    log = read_text(folder / "command.log")
    values = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
        if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
            raise PlotError(f"{folder / 'command.log'}: no single number for {name}")
        values[name] = float(found[0])
        if not math.isfinite(values[name]):
            raise PlotError(f"{folder / 'command.log'}: {name} is not finite")
    if values["a1_table_sigma_db"] <= 0:
        raise PlotError(f"{folder / 'command.log'}: the predicted sigma is not positive")
    return values


def read_samples(runs, corner, count):
    runs = Path(runs)
    if not runs.is_dir():
        raise PlotError(f"{runs} does not exist, run `signoff sim signoff/adc_driver.toml lutgain --corner {corner}`")
    found = sorted(path.name for path in runs.iterdir() if path.is_dir())
    expected = sorted(f"{corner}_sample_{number}" for number in range(1, count + 1))
    if found != expected:
        missing = sorted(set(expected) - set(found))
        extra = sorted(set(found) - set(expected))
        raise PlotError(f"{runs}: expected samples 1 to {count} at {corner}, "
                        f"missing {missing or 'none'}, extra {extra or 'none'}")

    samples = [read_sample(runs / f"{corner}_sample_{number}", number) for number in range(1, count + 1)]
    for name in ("a1_table_db", "a1_table_sigma_db"):
        if len({sample[name] for sample in samples}) != 1:
            raise PlotError(f"{runs}: {name} differs between samples, so they are not from one prediction")
    return (np.array([sample["a1_sim_db"] for sample in samples]),
            samples[0]["a1_table_db"], samples[0]["a1_table_sigma_db"])


# PLOT

def normal(x, mean, sigma):
    return np.exp(-0.5 * ((x - mean) / sigma)**2) / (sigma * math.sqrt(2 * math.pi))


def plot(simulated, predicted, sigma, corner, output):
    mean, spread = simulated.mean(), simulated.std(ddof=1)
    figure, (absolute, centred) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)

    # The two means lie many sigmas apart, so the right panel compares the widths
    # about each one's own mean.
    low = min(simulated.min(), predicted - 4 * sigma) - 0.02
    high = max(simulated.max(), predicted + 4 * sigma) + 0.02
    x = np.linspace(low, high, 800)
    absolute.hist(simulated, bins=12, density=True, color="#9ab8d6", edgecolor="#35608a",
                  label=f"ngspice on the extracted core, {len(simulated)} samples, mean {mean:.3f} dB")
    absolute.plot(x, normal(x, predicted, sigma), color="#c0392b", label=f"table prediction, mean {predicted:.3f} dB")
    absolute.set_xlabel("first-stage gain (dB)")
    absolute.set_ylabel("probability density (1/dB)")
    absolute.set_title(f"Gain at {corner}", fontsize=10)
    absolute.set_ylim(top=1.4 * absolute.get_ylim()[1])
    absolute.legend(fontsize=7, loc="upper center")

    reach = 4 * max(sigma, spread)
    x = np.linspace(-reach, reach, 400)
    centred.hist(simulated - mean, bins=12, density=True, color="#9ab8d6", edgecolor="#35608a",
                 label=f"ngspice, sigma {spread:.4f} dB")
    centred.plot(x, normal(x, 0.0, sigma), color="#c0392b", label=f"table prediction, sigma {sigma:.4f} dB")
    centred.set_xlabel("gain minus its own mean (dB)")
    centred.set_title(f"Spread about each mean at {corner}", fontsize=10)
    centred.set_ylim(top=1.4 * centred.get_ylim()[1])
    centred.legend(fontsize=7, loc="upper center")

    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    size = Path(output).stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{output} is {size} bytes, over {MAX_BYTES}")
    return size


def main(argv=None):
    parser = argparse.ArgumentParser(description="predicted against simulated first-stage gain")
    parser.add_argument("--runs", type=Path, default=RUNS, help="the lutgain bench's sample folders")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        simulated, predicted, sigma = read_samples(args.runs, args.corner, args.samples)
        size = plot(simulated, predicted, sigma, args.corner, args.output)
    except PlotError as error:
        print(f"plot_lutgain: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}, {size // 1024} kB: ngspice {simulated.mean():.3f} dB (sigma "
          f"{simulated.std(ddof=1):.4f}), table {predicted:.3f} dB (sigma {sigma:.4f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
