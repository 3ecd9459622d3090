import argparse
import json
import sys
from pathlib import Path

from . import check, fit, predict, size, sweep, table
from .fit import FitError
from .size import DesignError
from .sweep import SweepError
from .table import TableError


def selection(args):
    return sweep.plan(devices=tuple(args.device), conditions=tuple(args.condition),
                      lengths=tuple(args.length) if args.length else None, family=args.family)


def add_family(parser):
    parser.add_argument("--family", choices=list(sweep.FAMILIES), default=sweep.DEFAULT_FAMILY,
                        help="device family (default %(default)s)")
    parser.add_argument("--lut-dir", type=Path, default=None,
                        help="table folder (default the family's: build/lut for lv, build/lut/hv for hv)")


def add_selection(parser):
    parser.add_argument("--device", nargs="+", choices=sweep.DEVICES, default=list(sweep.DEVICES))
    parser.add_argument("--condition", nargs="+", choices=list(sweep.CONDITIONS), default=list(sweep.CONDITIONS))
    parser.add_argument("--length", nargs="+", type=float, default=None, help="um (default the family's)")
    add_family(parser)


def lut_dir(args):
    return args.lut_dir or sweep.family_spec(args.family).lut_dir


def intrinsic(args):
    """Mean gds/ID and intrinsic gain gm/gds at each swept length, from the tables."""
    print(f"{args.family} tables, gm/ID {args.gm_id:g} /V, Vds {args.vds:g} V, 4 um fingers")
    print(f"{'device':8s} {'condition':10s} {'L um':>6s} {'gds/ID /V':>10s} {'gm/gds':>7s}")
    for device in args.device:
        for condition in args.condition:
            lut = table.load(device, condition, args.lut_dir, args.family)
            for length in lut.lengths:
                gds_id = lut.point(length, args.vds, gm_id=args.gm_id).mean["gds_id"]
                print(f"{device:8s} {condition:10s} {length:6.2f} {gds_id:10.3f} {args.gm_id / gds_id:7.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tiledlut")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("sweep", help="run the mismatch sweeps in ngspice")
    add_selection(command)
    command.add_argument("-j", "--jobs", type=int, default=sweep.default_jobs())

    command = commands.add_parser("fit", help="fit the sweeps into tables")
    add_selection(command)

    command = commands.add_parser("size", help="size the devices of the design file and write the report")
    command.add_argument("--design", type=Path, default=None,
                         help="default tiledlut/design.toml for lv, tiledlut/design_FAMILY.toml otherwise")
    command.add_argument("--output", type=Path, default=None,
                         help="default doc/sizing.md for lv, doc/sizing_FAMILY.md otherwise")
    add_family(command)
    command.add_argument("--samples", type=int, default=predict.SAMPLES)
    command.add_argument("--seed", type=int, default=predict.SEED)

    command = commands.add_parser("predict", help="print the stage gain distributions of the design")
    command.add_argument("--design", type=Path, default=None,
                         help="default tiledlut/design.toml for lv, tiledlut/design_FAMILY.toml otherwise")
    command.add_argument("--condition", nargs="+", choices=list(sweep.CONDITIONS), default=["tt_27"])
    command.add_argument("--stage", nargs="+", default=None)
    add_family(command)
    command.add_argument("--samples", type=int, default=predict.SAMPLES)
    command.add_argument("--seed", type=int, default=predict.SEED)
    command.add_argument("--json", action="store_true", help="one JSON object a line")

    command = commands.add_parser("spread-check", help="check the spread model against direct mismatch runs")
    add_family(command)
    command.add_argument("-j", "--jobs", type=int, default=sweep.default_jobs())

    command = commands.add_parser("intrinsic", help="print gds/ID and gm/gds against length at one gm/ID and Vds")
    command.add_argument("--device", nargs="+", choices=sweep.DEVICES, default=list(sweep.DEVICES))
    command.add_argument("--condition", nargs="+", choices=list(sweep.CONDITIONS), default=["tt_27"])
    command.add_argument("--gm-id", type=float, default=12.0)
    command.add_argument("--vds", type=float, default=0.55, help="V, inside the grid of both families")
    add_family(command)

    args = parser.parse_args(argv)
    if getattr(args, "design", None) is None and args.command in ("size", "predict"):
        args.design = size.default_paths(args.family)[0]
    if getattr(args, "output", None) is None and args.command == "size":
        args.output = size.default_paths(args.family)[1]
    try:
        if args.command == "sweep":
            sweep.sweep(selection(args), lut_dir(args) / "runs", args.jobs)
        elif args.command == "fit":
            fit.fit_all(selection(args), lut_dir(args))
        elif args.command == "size":
            sized, gains = size.run(args.design, args.output, args.lut_dir, args.samples, args.seed, args.family)
            print(f"size: {len(sized)} devices, report {args.output}")
            for stage, by_condition in gains.items():
                for condition, (gain, fixed) in by_condition.items():
                    print(predict.describe(stage, condition, gain, fixed, args.samples, args.seed))
        elif args.command == "predict":
            intents, stages, settings = size.load_design(args.design)
            tables = size.Tables(args.lut_dir, args.family)
            sized = size.size_devices(intents, settings, tables)
            chosen = [stage for stage in stages if args.stage is None or stage.name in args.stage]
            for stage in chosen:
                for condition in args.condition:
                    gain = size.stage_gain(stage, sized, condition, tables, args.samples, args.seed)
                    fixed = size.stage_gain(stage, sized, condition, tables, args.samples, args.seed,
                                            fixed_current=True)
                    if args.json:
                        print(json.dumps({"stage": stage.name, "condition": condition, "mean": gain.mean,
                                          "sigma": gain.sigma, "mean_db": gain.mean_db,
                                          "sigma_db": gain.sigma_db, "sigma_fixed_current_db": fixed.sigma_db,
                                          "samples": args.samples, "seed": args.seed}))
                    else:
                        print(predict.describe(stage.name, condition, gain, fixed, args.samples, args.seed))
        elif args.command == "intrinsic":
            intrinsic(args)
        elif args.command == "spread-check":
            failures = check.spread_check_all(args.lut_dir, args.jobs, family=args.family)
            if failures:
                return 1
    except (SweepError, FitError, TableError, DesignError) as error:
        print(f"tiledlut: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
