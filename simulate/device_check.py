"""Fails when a run's netlist holds a device of the other variant's kit type."""

import argparse
import os
import re
import sys
from pathlib import Path

from simulate.netlist import INCLUDE

FORBIDDEN = "sg13_lv"
NETLISTS = ("run.sp", "cells.spice")


class CheckError(RuntimeError):
    pass


def _statements(text):
    """(line number, statement) of the netlist, continuation lines joined, comments and control dropped."""
    statements = []
    control = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].strip()
        if line.lower().startswith(".control"):
            control = True
        if control:
            control = not line.lower().startswith(".endc")
            continue
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] = (statements[-1][0], statements[-1][1] + " " + line[1:].strip())
        else:
            statements.append((number, line))
    return statements


def _kit_root():
    root = os.environ.get("PDK_ROOT")
    return Path(root).resolve() if root else None


def scan(netlist, forbidden=FORBIDDEN, seen=None):
    """Every instance line naming a forbidden device, in the netlist and each file it includes.

    Includes are followed from the including file's folder, as ngspice follows
    them. The kit's own files define its devices and are not read.
    """
    seen = set() if seen is None else seen
    netlist = Path(netlist).resolve()
    if netlist in seen:
        return []
    seen.add(netlist)
    try:
        text = netlist.read_text(errors="replace")
    except OSError as error:
        raise CheckError(f"{netlist}: cannot read ({error.strerror})") from None

    pattern = re.compile(rf"\b{re.escape(forbidden)}_\w+", re.IGNORECASE)
    kit = _kit_root()
    found = []
    for number, statement in _statements(text):
        include = INCLUDE.match(statement)
        if include:
            target = (netlist.parent / include["path"]).resolve()
            if kit is None or not target.is_relative_to(kit):
                found += scan(target, forbidden, seen)
        elif not statement.startswith("."):
            device = pattern.search(statement)
            if device:
                found.append(f"{netlist}:{number}: {device.group(0)} in {statement.split()[0]}")
    return found


def runs(folder):
    """Every netlist of every run under a folder; a folder with none fails."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CheckError(f"{folder} is not a folder")
    found = sorted(path for name in NETLISTS for path in folder.rglob(name))
    if not any(path.name == "run.sp" for path in found):
        raise CheckError(f"{folder}: no run.sp, so no run was checked")
    return found


def main(arguments):
    try:
        netlists = [path for folder in arguments.folder for path in runs(folder)]
        seen = set()
        found = [line for netlist in netlists for line in scan(netlist, arguments.forbid, seen)]
    except CheckError as error:
        print(f"device_check: {error}", file=sys.stderr)
        return 1
    for line in found:
        print(line)
    count = sum(path.name == "run.sp" for path in netlists)
    print(f"runs = {count}, files = {len(seen)}, {arguments.forbid} devices = {len(found)}")
    return 1 if found else 0


if __name__ == "__main__":
    command = argparse.ArgumentParser(prog="simulate.device_check", description=__doc__.splitlines()[0])
    command.add_argument("folder", nargs="+", type=Path,
                         help="sign-off output folder, such as build/signoff/adc_driver_hv")
    command.add_argument("--forbid", default=FORBIDDEN,
                         help=f"device type prefix that fails the check (default {FORBIDDEN})")
    sys.exit(main(command.parse_args()))
