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
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402  (after the path is set)
from measure.loop import common_mode_loop, differential_loop  # noqa: E402
from measure.loopgain import phase_margin  # noqa: E402
from measure.spectrum import coherent_samples, harmonics  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402
from simulate.runner import failure  # noqa: E402

# CURVES AND THEIR CORNERS
CLOSED_LOOP_CORNERS = ("tt", "ss_hot")
LOOP_CORNER = "ff_hot"
SPECTRUM_CORNERS = ("tt", "ss_hot")
OFFSET_CORNER = "tt"
OFFSET_SAMPLES = 30
WAKE_CORNERS = ("tt", "ss_hot")
SETTLE_CORNERS = ("tt", "ss_hot")

F0 = 100e3  # Hz, the tran bench's tone
HIGHEST = 9  # harmonics in THD, as the tran post
SPECTRUM_TOP = 1.05e6  # Hz
SPECTRUM_FLOOR = -160  # dBc

# As the wake and settle benches measure them
BAND = 122e-6  # V
WAKE_AT = 8e-6  # s, pd falls for the later wake
WAKE_FINAL = (15e-6, 16e-6)  # s
STEP_AT = 2e-6  # s
SETTLE_FINAL = (2.9e-6, 3e-6)  # s
SETTLE_FLOOR = 1e-7  # V

# A plotted figure that strays further than this from what its bench printed
# means the curve and the printout are not from the same run.
AGREEMENT = {"bw_mhz": 0.05, "pm_dm_deg": 0.1, "pm_cm_deg": 0.1, "thd_db": 0.05,
             "wake_us": 0.005, "settle_ns": 0.05}

BLOCKS = ("bias", "ota_core", "gain_network")
SIZE = (6.4, 4.0)  # inches
DPI = 100
MAX_BYTES = 60_000

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SEED = re.compile(r"^\.option\s+seed=(\d+)\b", re.MULTILINE)


# RUN FOLDERS

def run_folder(runs, bench, corner):
    """A bench's run folder at one corner, as `signoff sim --out RUNS/BENCH.CORNER` leaves it."""
    folder = Path(runs) / f"{bench}.{corner}" / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist, run the {bench} bench at {corner}")
    check_run(folder)
    return folder


def sample_folders(runs, bench, corner, count):
    """The folders of samples 1 to count, each checked for its own fixed seed."""
    parent = Path(runs) / f"{bench}.{corner}" / "spec" / bench
    if not parent.is_dir():
        raise MeasureError(f"run folder {parent} does not exist, run the {bench} bench at {corner}")
    found = sorted(path.name for path in parent.iterdir() if path.is_dir())
    expected = sorted(f"{corner}_sample_{number}" for number in range(1, count + 1))
    if found != expected:
        missing = sorted(set(expected) - set(found))
        extra = sorted(set(found) - set(expected))
        raise MeasureError(
            f"{parent}: expected samples 1 to {count} at {corner}, "
            f"missing {missing or 'none'}, extra {extra or 'none'}"
        )

    folders = []
    for number in range(1, count + 1):
        folder = parent / f"{corner}_sample_{number}"
        seeds = SEED.findall(read_text(folder / "run.sp"))
        if seeds != [str(number)]:
            raise MeasureError(f"{folder / 'run.sp'}: seed is {seeds or 'not set'}, expected {number}")
        check_run(folder)
        folders.append(folder)
    return folders


def check_run(folder):
    """The run simulated the three extracted blocks, and ngspice did not give up."""
    lines = read_text(folder / "cells.spice").splitlines()
    for block in BLOCKS:
        if f"* {block}, extracted by Magic" not in lines:
            raise MeasureError(f"{folder / 'cells.spice'}: {block} is not the Magic extraction")
    line = failure(read_text(folder / "run.log"))
    if line is not None:
        raise MeasureError(f"{folder / 'run.log'}: ngspice reported {line!r}")


def read_text(path):
    try:
        return Path(path).read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None


def printed(path, name):
    """The one value that a bench or its post printed as `name = number`."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    values = pattern.findall(read_text(path))
    if len(values) != 1:
        raise MeasureError(f"{path}: {name} printed {len(values)} times, expected once")
    if not re.fullmatch(NUMBER, values[0]) or not math.isfinite(float(values[0])):
        raise MeasureError(f"{path}: {name} = {values[0]!r} is not a number")
    return float(values[0])


def agree(name, plotted, bench_value, source):
    if abs(plotted - bench_value) > AGREEMENT[name]:
        raise MeasureError(
            f"{name} off the curve is {plotted:.4g}, but {source} printed {bench_value:.4g}"
        )


# READERS

def closed_loop(folder):
    """Frequency, complex differential gain and -3 dB bandwidth of one ac run."""
    table = read_wrdata(Path(folder) / "ac.dat", "frequency", ["vout"], complex_values=True)
    gain = table["vout"]
    if np.any(np.abs(gain) == 0):
        raise MeasureError(f"{table.path}: gain is exactly zero at some frequency")
    return table.scale, gain, bandwidth(table.scale, gain)


def bandwidth(frequency, gain):
    """Last fall through 3 dB under the first point, as the ac bench measures it."""
    level = 20 * np.log10(np.abs(gain))
    corner = level[0] - 3
    above = level >= corner
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise MeasureError(f"response does not fall 3 dB below {frequency[0]:g} Hz by {frequency[-1]:g} Hz")
    k = falls[-1]
    share = (level[k] - corner) / (level[k] - level[k + 1])
    return math.exp(math.log(frequency[k]) + share * math.log(frequency[k + 1] / frequency[k]))


def loop_gains(folder):
    """Differential and common-mode return ratios of one loop run."""
    folder = Path(folder)
    return differential_loop(folder / "loop_dm.dat"), common_mode_loop(folder / "loop_cm.dat")


def unity_crossing(frequency, loop):
    magnitude = 20 * np.log10(np.abs(loop))
    falls = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if len(falls) == 0:
        raise MeasureError("|T| does not fall through 0 dB")
    k = falls[0]
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    return math.exp(math.log(frequency[k]) + share * math.log(frequency[k + 1] / frequency[k]))


def spectrum(folder):
    """Frequencies and levels in dBc of the output over whole periods, and the harmonics."""
    table = read_wrdata(Path(folder) / "tran.dat", "time", ["vout", "vsrc"])
    result = harmonics(table.scale, table["vout"], F0, HIGHEST)
    _, samples, periods = coherent_samples(table.scale, table["vout"], F0, HIGHEST)
    lines = 2 * np.abs(np.fft.rfft(samples)) / len(samples)
    frequency = np.arange(len(lines)) * F0 / periods
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(lines / result.amplitude)
    keep = (frequency > 0) & (frequency <= SPECTRUM_TOP)
    return frequency[keep], np.maximum(level[keep], SPECTRUM_FLOOR), result


def offsets(folders):
    """vos_mv of every sample, in sample order."""
    return np.array([printed(folder / "run.log", "vos_mv") for folder in folders])


def wake(folder):
    """Time, differential output, pd, final value and the later wake's time in s of one wake run."""
    table = read_wrdata(Path(folder) / "wake.dat", "time", ["vod", "v(pd)"])
    time, output = table.scale, table["vod"]
    final = average(table, output, *WAKE_FINAL)
    return time, output, table["v(pd)"], final, last_fall(table, abs(output - final), WAKE_AT) - WAKE_AT


def settling(folder):
    """Time after the step, settling error and settling time in s of one settle run."""
    table = read_wrdata(Path(folder) / "settle.dat", "step_time", ["step_vod"])
    if table.scale[0] > STEP_AT:
        raise MeasureError(f"{table.path}: starts at {table.scale[0]:g} s, after the step at {STEP_AT:g} s")
    output = table["step_vod"]
    error = abs(output - average(table, output, *SETTLE_FINAL))
    return table.scale - STEP_AT, error, last_fall(table, error, STEP_AT) - STEP_AT


def average(table, values, start, stop):
    """Trapezoidal mean over the points from start to stop, as meas avg takes it."""
    if table.scale[-1] < stop:
        raise MeasureError(f"{table.path}: ends at {table.scale[-1]:g} s, before {stop:g} s")
    keep = (table.scale >= start) & (table.scale <= stop)
    time, kept = table.scale[keep], values[keep]
    if len(time) < 2:
        raise MeasureError(f"{table.path}: fewer than two points from {start:g} s to {stop:g} s")
    return float(np.sum((kept[1:] + kept[:-1]) * np.diff(time)) / 2 / (time[-1] - time[0]))


def last_fall(table, error, start):
    """Last fall of the error through BAND after start, as meas when ... fall=last."""
    keep = table.scale >= start
    time, error = table.scale[keep], error[keep]
    falls = np.nonzero((error[:-1] > BAND) & (error[1:] <= BAND))[0]
    if len(falls) == 0:
        raise MeasureError(f"{table.path}: the error never falls through {BAND * 1e6:g} uV after {start:g} s")
    k = falls[-1]
    share = (error[k] - BAND) / (error[k] - error[k + 1])
    return float(time[k] + share * (time[k + 1] - time[k]))


# PLOTS

def save(figure, path):
    """Write the figure beside its final name, to be renamed once every plot is drawn."""
    part = Path(path).with_suffix(".part.png")
    figure.savefig(part, dpi=DPI)
    plt.close(figure)
    size = part.stat().st_size
    if size > MAX_BYTES:
        part.unlink()
        raise MeasureError(f"{path} would be {size} bytes, over {MAX_BYTES}")
    return part


def plot_closed_loop(runs, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for corner in CLOSED_LOOP_CORNERS:
        folder = run_folder(runs, "ac", corner)
        frequency, gain, bw = closed_loop(folder)
        agree("bw_mhz", bw / 1e6, printed(folder / "run.log", "bw_mhz"), folder / "run.log")
        degrees = np.degrees(np.unwrap(np.angle(gain)))
        degrees -= 360 * round(degrees[0] / 360)
        label = f"{corner}, -3 dB at {bw / 1e6:.1f} MHz"
        line, = magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
        magnitude.axvline(bw, color=line.get_color(), linestyle=":", linewidth=1)
        phase.semilogx(frequency, degrees, color=line.get_color())

    magnitude.set_title("Closed-loop differential gain, extracted blocks")
    magnitude.set_ylabel("gain (dB)")
    magnitude.legend(loc="lower left", fontsize="small")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    return save(figure, Path(out) / "closed_loop.png")


def plot_loop_gain(runs, out):
    folder = run_folder(runs, "loop", LOOP_CORNER)
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for name, (frequency, loop), figure_name in zip(("differential", "common mode"), loop_gains(folder),
                                                     ("pm_dm_deg", "pm_cm_deg")):
        margin = phase_margin(frequency, loop)
        agree(figure_name, margin, printed(folder / "post.log", figure_name), folder / "post.log")
        crossing = unity_crossing(frequency, loop)
        label = f"{name}, 0 dB at {crossing / 1e6:.1f} MHz, PM {margin:.1f} deg"
        line, = magnitude.semilogx(frequency, 20 * np.log10(np.abs(loop)), label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), color=line.get_color())
        phase.axvline(crossing, color=line.get_color(), linestyle=":", linewidth=1)

    magnitude.axhline(0, color="black", linewidth=0.5)
    phase.axhline(-180, color="black", linewidth=0.5)
    magnitude.set_title(f"Loop gain at {LOOP_CORNER}, extracted blocks")
    magnitude.set_ylabel("|T| (dB)")
    magnitude.legend(loc="lower left", fontsize="small")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    return save(figure, Path(out) / "loop_gain.png")


def plot_spectrum(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for number, corner in enumerate(SPECTRUM_CORNERS):
        folder = run_folder(runs, "tran", corner)
        frequency, level, result = spectrum(folder)
        agree("thd_db", result.thd_db, printed(folder / "post.log", "thd_db"), folder / "post.log")
        shown = level > SPECTRUM_FLOOR
        color = f"C{number}"
        axes.vlines(frequency[shown] / 1e6, SPECTRUM_FLOOR, level[shown], color=color,
                    linewidth=3 - 1.5 * number)
        axes.plot(frequency[shown] / 1e6, level[shown], "o", color=color, markersize=4,
                  label=f"{corner}, {2 * result.amplitude:.2f} Vppd, THD {result.thd_db:.1f} dBc")

    axes.set_title("Output spectrum, 100 kHz tone, extracted blocks")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_xlim(0, SPECTRUM_TOP / 1e6)
    axes.set_ylim(SPECTRUM_FLOOR, 10)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right", fontsize="small")
    figure.tight_layout()
    return save(figure, Path(out) / "spectrum.png")


def plot_offset(runs, out):
    values = offsets(sample_folders(runs, "offset", OFFSET_CORNER, OFFSET_SAMPLES))
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    width = 0.25  # mV
    edges = np.arange(math.floor(values.min() / width), math.ceil(values.max() / width) + 1) * width

    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(values, bins=edges, edgecolor="white",
              label=f"{OFFSET_CORNER}, {len(values)} samples, mean {mean:.2f} mV, sigma {sigma:.2f} mV")
    axes.set_title(f"Input-referred offset at {OFFSET_CORNER}, extracted blocks")
    axes.set_xlabel("offset (mV)")
    axes.set_ylabel("samples")
    axes.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axes.set_ylim(0, axes.get_ylim()[1] + 1.5)
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(loc="upper left", fontsize="small")
    figure.tight_layout()
    return save(figure, Path(out) / "offset_histogram.png")


def plot_wake(runs, out):
    figure, ((whole, zoom), (pd_whole, pd_zoom)) = plt.subplots(
        2, 2, sharex="col", figsize=SIZE, gridspec_kw={"height_ratios": (3, 1), "width_ratios": (3, 2)})
    figures = []
    for number, corner in enumerate(WAKE_CORNERS):
        folder = run_folder(runs, "wake", corner)
        time, output, pd, _, later = wake(folder)
        bench_value = printed(folder / "run.log", "wake_us")
        agree("wake_us", later * 1e6, bench_value, folder / "run.log")
        figures.append(bench_value)

        color = f"C{number}"
        for axes in (whole, zoom):
            axes.plot(time * 1e6, output, color=color, linewidth=1)
            axes.axvline(WAKE_AT * 1e6 + bench_value, color=color, linestyle=":", linewidth=1)
        for axes in (pd_whole, pd_zoom):
            axes.plot(time * 1e6, pd, color=color, linewidth=1)
        zoom.plot([], [], color=color, label=f"{corner}, {bench_value:.3f} us")

    # The later wake is short beside the run, so it is shown again on its own.
    span = max(3 * max(figures), 0.5)  # us
    pd_zoom.set_xlim(WAKE_AT * 1e6 - 0.1 * span, WAKE_AT * 1e6 + span)
    pd_whole.set_xlim(0, time[-1] * 1e6)

    whole.set_title("Wake from power-down, extracted blocks", loc="left")
    zoom.set_title("later wake, to 122 uV", fontsize="medium")
    whole.set_ylabel("output (V)")
    pd_whole.set_ylabel("pd (V)")
    for axes in (pd_whole, pd_zoom):
        axes.set_xlabel("time (us)")
    zoom.legend(loc="lower right", fontsize="small")
    for axes in (whole, zoom, pd_whole, pd_zoom):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    return save(figure, Path(out) / "wake.png")


def plot_settling(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    figures = []
    for number, corner in enumerate(SETTLE_CORNERS):
        folder = run_folder(runs, "settle", corner)
        time, error, settle = settling(folder)
        bench_value = printed(folder / "run.log", "settle_ns")
        agree("settle_ns", settle * 1e9, bench_value, folder / "run.log")
        figures.append(bench_value)

        color = f"C{number}"
        after = time >= 0
        axes.semilogy(time[after] * 1e9, np.maximum(error[after], SETTLE_FLOOR), color=color, linewidth=1,
                      label=f"{corner}, {bench_value:.1f} ns")
        axes.axvline(bench_value, color=color, linestyle=":", linewidth=1)

    axes.axhspan(SETTLE_FLOOR, BAND, color="0.9", label="within 122 uV")
    axes.axhline(BAND, color="0.5", linewidth=0.8)
    axes.set_title("Settling of a -0.4 V to +0.4 V step, extracted blocks")
    axes.set_xlabel("time after the step (ns)")
    axes.set_ylabel("|output - final| (V)")
    axes.set_xlim(0, max(2 * max(figures), 100))
    axes.set_ylim(SETTLE_FLOOR, 2)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right", fontsize="small")
    figure.tight_layout()
    return save(figure, Path(out) / "settling.png")


def main(arguments):
    # A failed run leaves the previous PNGs as they were, never a mix of old and new.
    parts = []
    try:
        for plot in (plot_closed_loop, plot_loop_gain, plot_spectrum, plot_offset, plot_wake, plot_settling):
            parts.append(plot(arguments.runs, arguments.out))
    except MeasureError as error:
        for part in parts:
            part.unlink()
        print(f"plot_curves: error: {error}", file=sys.stderr)
        return 1
    for part in parts:
        path = part.with_name(part.name.replace(".part.png", ".png"))
        part.replace(path)
        print(f"wrote {path}, {path.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    command = argparse.ArgumentParser(prog="plot_curves", description="Datasheet curves from the bench runs.")
    command.add_argument("--runs", type=Path, default=ROOT / "build" / "plots",
                         help="folder holding one BENCH.CORNER folder a run")
    command.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNGs")
    sys.exit(main(command.parse_args()))
