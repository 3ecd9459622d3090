import argparse
import math
import os
import sys
from pathlib import Path

from measure import MeasureError


def parser(prog, description):
    result = argparse.ArgumentParser(prog=prog, description=description)
    result.add_argument(
        "run_dir", nargs="?", help="bench run folder (default: $SIGNOFF_DIR)"
    )
    return result


def run_dir(arguments):
    folder = arguments.run_dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: give it as an argument or in SIGNOFF_DIR")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def main(prog, measure, arguments):
    """Print `name = value` lines, or nothing and exit 1 when any figure fails."""
    try:
        figures = measure(arguments)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is {value}")
    except MeasureError as error:
        print(f"{prog}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0
