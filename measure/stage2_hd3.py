"""Open-loop distortion of stage 2 at the peak per side that the bench drove for."""

import math
import re
import sys

import numpy as np

from measure import MeasureError, post
from measure.spectrum import harmonics, signed_gain
from measure.spicedata import read_wrdata

PEAK_TOLERANCE = 0.03  # relative
# The output CM may sit off VDD/2 by this share of the peak during the tone:
# 5 mV at the lv 0.25 V peak, 20 mV at the hv 1 V peak. The bench cancels the
# mean shift that the stage's own even order gives with o1 held still (up to
# 34 mV at 1 V peak, hv ff_hot), so a CM past the bound means that it failed.
CM_TOLERANCE = 0.02  # of the peak per side
TARGET_LINE = re.compile(r"^peak_per_side\s*=\s*(\S+)\s*$", re.MULTILINE)


def target_peak(path):
    """The peak per side that the bench sized its tone for, from the variant's fixture."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    found = TARGET_LINE.findall(text)
    if len(found) != 1:
        raise MeasureError(f"{path}: no single peak_per_side line")
    try:
        peak = float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: peak_per_side {found[0]!r} is not a number") from None
    if not math.isfinite(peak) or peak <= 0:
        raise MeasureError(f"{path}: peak_per_side {found[0]!r} is not a positive number")
    return peak


def measure(arguments):
    folder = post.run_dir(arguments)
    target = target_peak(folder / "drive.txt")
    table = read_wrdata(folder / "stage2.dat", "time", ["vout", "vsrc", "vocm_err"])
    result = harmonics(table.scale, table["vout"], arguments.f0, arguments.highest)

    # The figure only counts at the swing and output CM it is defined for.
    peak = result.amplitude / 2
    if abs(peak / target - 1) > PEAK_TOLERANCE:
        raise MeasureError(
            f"output is {peak:.4f} V peak per side, not {target:g} V within "
            f"{PEAK_TOLERANCE:.0%}"
        )
    cm_error = float(np.mean(table["vocm_err"]))
    if abs(cm_error) > CM_TOLERANCE * target:
        raise MeasureError(
            f"output CM is {cm_error * 1e3:.2f} mV from VDD/2, the servo did not hold it"
        )

    gain = signed_gain(table.scale, table["vout"], table["vsrc"], arguments.f0)
    return [
        ("ol_hd3_db", result.hd_dbc[3]),
        ("ol_hd2_db", result.hd_dbc[2]),
        ("ol_thd_db", result.thd_db),
        ("ol_gain", gain),
        ("out_peak_v", peak),
        ("vocm_err_mv", cm_error * 1e3),
    ]


if __name__ == "__main__":
    command = post.parser("measure.stage2_hd3", "Open-loop HD3 of the stage-2 bench.")
    command.add_argument("--f0", type=float, default=100e3, help="tone frequency in Hz")
    command.add_argument("--highest", type=int, default=9, help="highest harmonic in THD")
    sys.exit(post.main("measure.stage2_hd3", measure, command.parse_args()))
