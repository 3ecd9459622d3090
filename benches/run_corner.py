#!/usr/bin/env python3
"""Run one bench deck at one or more corners outside sign-off, and print its post figures."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from simulate import bench, corners  # noqa: E402
from simulate.corners import CornerError  # noqa: E402
from simulate.runner import RunError  # noqa: E402

CHECKS = ROOT / "build" / "checks"
MOST_JOBS = 4
# Values stay plain words or numbers, because they also name the run folders.
PARAMETER = re.compile(r"(?P<name>[A-Za-z_]\w*)=(?P<value>[\w.+-]+)")
HEADER_PARAMETERS = {"vdd"}


def parameter(text):
    match = PARAMETER.fullmatch(text)
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=VALUE")
    if match["name"].lower() in HEADER_PARAMETERS:
        raise argparse.ArgumentTypeError(f"{match['name']} is set by the corner")
    return match["name"], match["value"]


def run_name(name, parameters):
    return " ".join([name, *(f"{key}={value}" for key, value in parameters)])


def folder_name(name, parameters):
    return "_".join([name, *(f"{key}={value}" for key, value in parameters)])


def one(deck, name, post, post_options, parameters=(), config=corners.CONFIG):
    """What the run printed, or the reason it failed."""
    try:
        corner = corners.corner(name, config)
        folder = corners.folder_of(CHECKS, config) / deck.stem / folder_name(name, parameters)
        result = bench.run(deck, corner, folder, post, post_options, parameters=parameters,
                           path=config)
    except (RunError, CornerError, OSError) as error:
        return None, f"run_corner: {deck.name} at {run_name(name, parameters)}: {error}"
    return result.post, None


def main():
    command = argparse.ArgumentParser(description=__doc__)
    command.add_argument("deck", type=Path)
    command.add_argument("--config", type=Path, default=corners.CONFIG,
                         help="sign-off configuration whose corners, fixture and cells are run")
    command.add_argument("--corner", action="append", default=[],
                         help="locked corner or crossing, repeatable")
    command.add_argument("--locked", action="store_true", help="every locked corner")
    command.add_argument("--crossings", action="store_true", help="every crossing")
    command.add_argument("--param", type=parameter, action="append", default=[],
                         metavar="NAME=VALUE",
                         help="parameter added to the deck's header, repeatable")
    command.add_argument("--post", help="measure module run on the run folder")
    command.add_argument("--post-option", action="append", default=[],
                         help="option passed to the post module, repeatable")
    command.add_argument("--jobs", type=int, default=1,
                         help=f"runs at once, one ngspice thread each, at most {MOST_JOBS}")
    arguments = command.parse_args()

    try:
        config = arguments.config
        names = list(arguments.corner)
        if arguments.locked:
            names += [corner.name for corner in corners.locked(config)]
        if arguments.crossings:
            names += [corner.name for corner in corners.crossings(config)]
        for name in names:
            corners.corner(name, config)
    except CornerError as error:
        print(f"run_corner: {error}", file=sys.stderr)
        return 1
    if not names:
        command.error("give --corner, --locked or --crossings")
    if not 1 <= arguments.jobs <= MOST_JOBS:
        command.error(f"--jobs is 1 to {MOST_JOBS}")
    given = [name.lower() for name, _ in arguments.param]
    if len(set(given)) < len(given):
        command.error("a --param is given twice")

    # RUNS
    # Results are printed in the order asked, whichever run ends first. With
    # more than one corner each result is headed by its corner and parameters,
    # and a failed run is told in its place on stdout.
    deck = arguments.deck.resolve()
    names = list(dict.fromkeys(names))
    status = 0
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = [pool.submit(one, deck, name, arguments.post, arguments.post_option, arguments.param,
                            arguments.config)
                for name in names]
        for name, run in zip(names, runs):
            printed, failed = run.result()
            if failed:
                status = 1
            if len(names) == 1:
                sys.stdout.write(printed or "")
                if failed:
                    print(failed, file=sys.stderr)
            else:
                print(f"corner = {run_name(name, arguments.param)}")
                print(f"run failed: {failed}" if failed else printed.rstrip("\n"))
                print(flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
