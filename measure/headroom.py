"""Saturation margin |Vds| - Vdsat of every MOS device at the transient rest."""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from measure import MeasureError, post
from measure.spicedata import NUMBER
from simulate.corners import LOW_MARGIN
from simulate.netlist import INCLUDE

CELLS = Path(__file__).resolve().parents[1] / "cells"
TOP = "adc_driver"
KIT_MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos",
           "sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
PARAMETERS = ("vgs", "vds", "vdss", "ids", "gm")
REST = ("rest_vdd", "rest_vocm", "rest_outp", "rest_outn", "rest_o1p", "rest_o1n")

# Power-down switches, by cell, are left out, because none is meant to saturate:
# with pd low the transmission gate conducts in triode and the others are off.
SWITCHES = {
    "bias": {"xminvn", "xminvp", "xmtgn", "xmtgp", "xmoffp", "xmoffn"},
    "stage2": {"xpdp", "xpdn"},
    "cmfb": {"xsw"},
}

# Limits of the rest state, as in the start-up bench.
REST_CM_LIMIT = 25e-3  # V
REST_DM_LIMIT = 50e-3  # V
# A device value read after the transient must match the node levels of the same point.
AGREEMENT = 1e-3  # V

DEVICE_LINE = re.compile(
    r"@n\.xdut\.(?P<path>x[\w.]+)\.n(?P<model>sg13_[lh]v_(?P<type>[np]mos))"
    r"\[(?P<parameter>\w+)\] = (?P<value>\S+)"
)
REST_LINE = re.compile(r"(?P<name>\w+) = (?P<value>\S+)")
RESULT_LINE = re.compile(r"(?P<name>corner|run failed|worst_margin_mv|worst_device|low_count"
                         r"|low_devices)(?: = |: )(?P<value>.+)")


@dataclass
class Device:
    path: str
    type: str
    model: str  # the kit device, such as sg13_hv_nmos
    vgs: float
    vds: float
    vdss: float
    ids: float
    gm: float

    @property
    def margin(self):
        return abs(self.vds) - self.vdss

    @property
    def gm_over_id(self):
        return self.gm / abs(self.ids)


def _number(path, line_number, text):
    if not NUMBER.fullmatch(text):
        raise MeasureError(f"{path}:{line_number}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{line_number}: {text!r} is not finite")
    return value


def _lines(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, line) for number, line in lines if line]
    if not lines:
        raise MeasureError(f"{path}: file is empty")
    return lines


def read_devices(path):
    """Devices printed by the headroom bench, keyed by their path below xdut."""
    values = {}
    models = {}
    for number, line in _lines(path):
        match = DEVICE_LINE.fullmatch(line)
        if not match:
            raise MeasureError(f"{path}:{number}: cannot read {line!r}")
        name, parameter = match["path"], match["parameter"]
        if parameter not in PARAMETERS:
            raise MeasureError(f"{path}:{number}: unexpected parameter {parameter!r}")
        if models.setdefault(name, match["model"]) != match["model"]:
            raise MeasureError(f"{path}:{number}: {name} printed as both "
                               f"{models[name]} and {match['model']}")
        entry = values.setdefault(name, {})
        if parameter in entry:
            raise MeasureError(f"{path}:{number}: {name} {parameter} printed twice")
        entry[parameter] = _number(path, number, match["value"])

    devices = {}
    for name, entry in values.items():
        missing = [parameter for parameter in PARAMETERS if parameter not in entry]
        if missing:
            raise MeasureError(f"{path}: {name} lacks {', '.join(missing)}")
        if not entry["ids"] != 0:
            raise MeasureError(f"{path}: {name} carries no current")
        devices[name] = Device(name, KIT_MOS[models[name]], models[name], **entry)
    return devices


def read_rest(path):
    rest = {}
    for number, line in _lines(path):
        match = REST_LINE.fullmatch(line)
        if not match or match["name"] not in REST:
            raise MeasureError(f"{path}:{number}: cannot read {line!r}")
        rest[match["name"]] = _number(path, number, match["value"])
    missing = [name for name in REST if name not in rest]
    if missing:
        raise MeasureError(f"{path}: {', '.join(missing)} missing")
    return rest


def _netlist_files(source):
    """The cell files of a folder, or a netlist file and every file it includes, in order.

    A folder's files are read as they are. A netlist's relative includes are
    taken from the including file's folder, as ngspice takes them.
    """
    source = Path(source)
    if source.is_dir():
        return sorted(source.glob("*.spice"))
    files = []

    def follow(file):
        file = file.resolve()
        if file in files:
            return
        try:
            text = file.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise MeasureError(f"{file}: cannot read ({error})") from None
        files.append(file)
        for line in text.splitlines():
            match = INCLUDE.match(line.strip())
            if match:
                follow(file.parent / match["path"])

    follow(source)
    return files


def _subcircuits(source):
    """Instances of every subcircuit in the cell files, as (name, subcircuit) pairs."""
    cells = {}
    for file in _netlist_files(source):
        lines = []
        for raw in file.read_text().splitlines():
            line = raw.split(";", 1)[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if words[1].lower() in cells:
                    raise MeasureError(f"{file}: subcircuit {words[1]} is defined twice")
                current = cells.setdefault(words[1].lower(), [])
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                nodes = [word for word in words if "=" not in word]
                current.append((keyword, nodes[-1].lower()))
    return cells


def _walk(source, top):
    """(path, cell, instance, kit device) of each kit MOS instance below the top, in netlist order."""
    cells = _subcircuits(source)
    if top not in cells:
        raise MeasureError(f"{source}: no subcircuit {top}")
    devices = []

    def walk(cell, prefix):
        for name, subcircuit in cells[cell]:
            path = prefix + name
            if subcircuit in KIT_MOS:
                devices.append((path, cell, name, subcircuit))
            elif subcircuit in cells:
                walk(subcircuit, path + ".")

    walk(top, "")
    return devices


def mos_devices(source=CELLS, top=TOP):
    """Every kit MOS instance below the top cell, as path -> type, in netlist order."""
    return {path: KIT_MOS[device] for path, _, _, device in _walk(source, top)}


def kit_devices(source=CELLS, top=TOP):
    """Every kit MOS instance below the top cell, as path -> kit device."""
    return {path: device for path, _, _, device in _walk(source, top)}


def split_devices(source=CELLS, top=TOP):
    """From one walk of the cells: the devices the bench must print (path -> type), and the switches."""
    expected, left_out = {}, set()
    for path, cell, name, device in _walk(source, top):
        if name in SWITCHES.get(cell, ()):
            left_out.add(path)
        else:
            expected[path] = KIT_MOS[device]
    return expected, left_out


def switches(source=CELLS, top=TOP):
    return split_devices(source, top)[1]


def expected_devices(source=CELLS, top=TOP):
    """The kit MOS instances that the bench must print, which are all but the switches."""
    return split_devices(source, top)[0]


def check(devices, rest, expected, left_out=frozenset(), kit=None):
    """kit (path -> kit device), where given, is what the netlist holds, and each printed device must be it."""
    printed_switches = sorted(set(devices) & set(left_out))
    if printed_switches:
        raise MeasureError(f"switches printed: {', '.join(printed_switches)}; "
                           "a switch has no saturation margin to check")

    printed = {name: device.type for name, device in devices.items()}
    if printed != expected:
        missing = sorted(set(expected) - set(printed))
        extra = sorted(set(printed) - set(expected))
        wrong = sorted(name for name in set(printed) & set(expected)
                       if printed[name] != expected[name])
        raise MeasureError(
            f"printed devices differ from the cells: missing {missing or 'none'}, "
            f"extra {extra or 'none'}, wrong type {wrong or 'none'}"
        )
    if kit is not None:
        other = sorted(f"{name} ({device.model}, the netlist holds {kit.get(name)})"
                       for name, device in devices.items() if device.model != kit.get(name))
        if other:
            raise MeasureError(f"printed as another kit device: {', '.join(other)}")

    # The loop sets the output CM to vocm, open or driven.
    common = (rest["rest_outp"] + rest["rest_outn"]) / 2 - rest["rest_vocm"]
    differential = rest["rest_outp"] - rest["rest_outn"]
    if abs(common) > REST_CM_LIMIT or abs(differential) > REST_DM_LIMIT:
        raise MeasureError(
            f"driver is not at rest: output CM {common * 1e3:.1f} mV from vocm "
            f"({rest['rest_vocm']:.3f} V), "
            f"differential {differential * 1e3:.1f} mV"
        )

    for side in "pn":
        driver = devices[f"xcore.xstage2.xdrv{side}"]
        for value, node in ((driver.vds, f"rest_out{side}"), (driver.vgs, f"rest_o1{side}")):
            if abs(value - rest[node]) > AGREEMENT:
                raise MeasureError(
                    f"{driver.path} reads {value:.4f} V against {node} {rest[node]:.4f} V, "
                    "so the device values are not from the transient rest"
                )


def table(devices, label=None, vocm=None):
    heading = (
        f"{'device':<24} {'type':<4} {'|Vgs| V':>8} {'|Vds| V':>8} {'Vdsat V':>8} "
        f"{'margin mV':>10} {'gm/ID':>6} {'2ID/gm V':>9} {'ID uA':>8}"
    )
    lines = [f"headroom at {label}"] if label else []
    lines += [heading, "-" * len(heading)]
    for device in devices:
        flag = "  LOW" if device.margin < LOW_MARGIN else ""
        lines.append(
            f"{device.path:<24} {device.type:<4} {abs(device.vgs):8.3f} {abs(device.vds):8.3f} "
            f"{device.vdss:8.3f} {device.margin * 1e3:10.1f} {device.gm_over_id:6.1f} "
            f"{2 / device.gm_over_id:9.3f} {abs(device.ids) * 1e6:8.1f}{flag}"
        )

    ranked = sorted(devices, key=lambda device: device.margin)
    low = [device.path for device in ranked if device.margin < LOW_MARGIN]
    lines.append("")
    if vocm is not None:
        lines.append(f"vocm_v = {vocm:.3f}")
    lines += [
        f"worst_margin_mv = {ranked[0].margin * 1e3:.1f}",
        f"worst_device = {ranked[0].path}",
        f"low_count = {len(low)}",
    ]
    if low:
        lines.append(f"low_devices = {' '.join(low)}")
    return lines


def summary(path):
    """One line a run and the worst over all, from the printout of run_corner over corners.

    A run that failed, or that printed no worst device, fails the summary.
    """
    runs = []
    for number, line in _lines(path):
        match = RESULT_LINE.fullmatch(line)
        if not match:
            continue
        name, value = match["name"], match["value"].strip()
        if name == "corner":
            runs.append({"corner": value})
        elif not runs:
            raise MeasureError(f"{path}:{number}: {name} before any corner line")
        elif name in runs[-1]:
            raise MeasureError(f"{path}:{number}: {name} twice for {runs[-1]['corner']}")
        else:
            runs[-1][name] = value
    if not runs:
        raise MeasureError(f"{path}: no corner line")

    width = max(18, *(len(run["corner"]) for run in runs))
    heading = f"{'run':<{width}} {'worst device':<24} {'margin mV':>10} {'low':>4}"
    lines = [heading, "-" * len(heading)]
    failed = []
    for run in runs:
        if "run failed" in run:
            failed.append(run["corner"])
            lines.append(f"{run['corner']:<{width}} failed: {run['run failed']}")
            continue
        missing = [key for key in ("worst_margin_mv", "worst_device", "low_count") if key not in run]
        if missing:
            raise MeasureError(f"{path}: {run['corner']} lacks {', '.join(missing)}")
        try:
            run["margin"] = float(run["worst_margin_mv"])
        except ValueError:
            raise MeasureError(f"{path}: {run['corner']} worst_margin_mv "
                               f"{run['worst_margin_mv']!r} is not a number") from None
        if not math.isfinite(run["margin"]):
            raise MeasureError(f"{path}: {run['corner']} worst_margin_mv is not finite")
        lines.append(f"{run['corner']:<{width}} {run['worst_device']:<24} {run['margin']:10.1f} "
                     f"{run['low_count']:>4}")

    done = [run for run in runs if "margin" in run]
    for run in done:
        if "low_devices" in run:
            lines.append(f"under {LOW_MARGIN * 1e3:.0f} mV at {run['corner']}: "
                         f"{run['low_devices']}")
    if done:
        worst = min(done, key=lambda run: run["margin"])
        lines.append(f"worst over {len(done)} runs: {worst['worst_device']} at {worst['corner']}, "
                     f"{worst['margin']:.1f} mV, flagged under {LOW_MARGIN * 1e3:.0f} mV")
    if failed:
        lines.append(f"failed runs: {' '.join(failed)}")
    return lines, not failed


def main(arguments):
    if arguments.summary:
        try:
            lines, passed = summary(arguments.summary)
        except MeasureError as error:
            print(f"measure.headroom: error: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0 if passed else 1
    try:
        folder = post.run_dir(arguments)
        devices = read_devices(folder / "devices.txt")
        rest = read_rest(folder / "rest.txt")
        # The run's own netlist, so that the cells are those of the variant that ran.
        netlist = folder / "run.sp"
        expected, left_out = split_devices(netlist)
        check(devices, rest, expected, left_out, kit_devices(netlist))
    except MeasureError as error:
        print(f"measure.headroom: error: {error}", file=sys.stderr)
        return 1
    ordered = [devices[name] for name in expected]
    print("\n".join(table(ordered, arguments.label, rest["rest_vocm"])))
    return 0


if __name__ == "__main__":
    command = post.parser("measure.headroom", "Saturation margin of every MOS device.")
    command.add_argument("--label", help="corner name printed above the table")
    command.add_argument("--summary", type=Path,
                         help="printout of run_corner over corners, summed up instead of a run folder")
    sys.exit(main(command.parse_args()))
