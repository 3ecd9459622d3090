#!/usr/bin/env python3
"""Run one bench deck at one corner outside signoff, and print its post figures."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "adc_driver.toml"
CHECKS = ROOT / "build" / "checks"

# CORNERS
# name: (mos, res, cap, vdd, temperature)
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 1.2, 27),
    "ss_cold": ("mos_ss", "res_wcs", "cap_wcs", 1.08, -40),
    "ss_hot": ("mos_ss", "res_wcs", "cap_wcs", 1.08, 105),
    "ff_cold": ("mos_ff", "res_bcs", "cap_bcs", 1.32, -40),
    "ff_hot": ("mos_ff", "res_bcs", "cap_bcs", 1.32, 105),
}
OPTIONS = "reltol=1e-4 method=gear"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# Lines that mean ngspice gave up, even when it exits with status 0.
FAILURE = re.compile(
    r"^\s*(Error|ERROR)\b|error:|Timestep too small|timestep too small|"
    r"simulation\(s\) aborted|doAnalyses: iteration limit|run simulation\(s\) aborted",
    re.MULTILINE,
)


class RunError(Exception):
    pass


def kit_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RunError("PDK_ROOT is not set")
    kit = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not kit.is_dir():
        raise RunError(f"{kit} does not exist")
    return kit


def leaf_cells():
    with open(CONFIG, "rb") as handle:
        library = tomllib.load(handle)["library"]
    schematic = library["schematic"]
    return [ROOT / schematic.format(cell=cell) for cell in library["cells"]]


def header(corner, kit):
    mos, res, cap, vdd, temperature = CORNERS[corner]
    models = kit / "models"
    return [
        f".lib {models / 'cornerMOSlv.lib'} {mos}",
        f".lib {models / 'cornerRES.lib'} {res}",
        f".lib {models / 'cornerCAP.lib'} {cap}",
        f".option {OPTIONS}",
        f".temp {temperature}",
        f".param vdd={vdd}",
    ]


def spiceinit(kit):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {kit / 'osdi' / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def deck_body(deck):
    """The deck without its title line, with relative includes made absolute."""
    lines = deck.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute():
            line = f".include {(deck.parent / match.group(1)).resolve()}"
        body.append(line)
    return lines[0], body


def write_run(deck, corner, folder, kit):
    title, body = deck_body(deck)
    mos, res, cap, vdd, temperature = CORNERS[corner]
    text = [f"{title}, {corner} ({vdd} V, {temperature} C)"]
    text += header(corner, kit)
    text += [f".include {cell}" for cell in leaf_cells()]
    text += body
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    (folder / "run.sp").write_text("\n".join(text) + "\n")


def simulate(folder):
    # HOME points at the run folder, so that no start-up file of the user is read.
    environment = dict(os.environ, HOME=str(folder))
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
        capture_output=True, text=True, check=False,
    )
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise RunError(f"ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    failure = FAILURE.search(log)
    if failure:
        raise RunError(f"ngspice reported {failure.group(0).strip()!r}, see {folder / 'run.log'}")


def post(module, folder, options):
    result = subprocess.run(
        [sys.executable, "-m", module, str(folder), *options],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )
    sys.stderr.write(result.stderr)
    if result.returncode != 0 or not result.stdout.strip():
        raise RunError(f"{module} failed on {folder}")
    (folder / "result.txt").write_text(result.stdout)
    return result.stdout


def main():
    command = argparse.ArgumentParser(description=__doc__)
    command.add_argument("deck", type=Path)
    command.add_argument("--corner", required=True, choices=sorted(CORNERS))
    command.add_argument("--post", help="measure module run on the run folder")
    command.add_argument("--post-option", action="append", default=[],
                         help="option passed to the post module, repeatable")
    arguments = command.parse_args()

    deck = arguments.deck.resolve()
    folder = CHECKS / deck.stem / arguments.corner
    try:
        kit = kit_root()
        shutil.rmtree(folder, ignore_errors=True)
        write_run(deck, arguments.corner, folder, kit)
        simulate(folder)
        if arguments.post:
            sys.stdout.write(post(arguments.post, folder, arguments.post_option))
    except (RunError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"run_corner: {deck.name} at {arguments.corner}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
