import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from simulate import bench, corners
from simulate.corners import LOW_MARGIN, CornerError
from simulate.runner import RunError

ROOT = Path(__file__).resolve().parents[1]
CHECKS = ROOT / "build" / "checks"
MOST_JOBS = 4


@dataclass(frozen=True)
class Bench:
    name: str
    deck: str
    post: str | None
    figures: tuple


# BENCHES
# The headroom deck has no row of its own, so it is judged by the margin
# that measure.headroom flags.
BENCHES = (
    Bench("op", "benches/op.sp", None, ("idd_ma", "vocm_err_mv")),
    Bench("loop", "benches/loop.sp", "measure.loop", ("pm_dm_deg", "pm_cm_deg", "a0_db")),
    Bench("startup", "benches/startup.sp", None, ("settle_us",)),
    Bench("tran", "benches/tran.sp", "measure.tran", ("gain", "thd_db")),
    Bench("headroom", "benches/headroom.sp", "measure.headroom", ("worst_margin_mv",)),
)
HEADROOM = corners.Spec("headroom check", "headroom.worst_margin_mv", LOW_MARGIN * 1e3, None,
                        "mV", None, False)


def measure(where, item, folder, config=corners.CONFIG):
    """{figure: value} of one bench at one crossing, or the reason it failed."""
    try:
        result = bench.run(ROOT / item.deck, where, folder / where.name / item.name, item.post,
                           path=config)
        return result.figures(item.figures), None
    except (RunError, CornerError, OSError) as error:
        return None, str(error)
    except Exception as error:  # a crash is one failed run, and the others still go on
        return None, f"{type(error).__name__}: {error}"


def judge(figure, value, where, config=corners.CONFIG):
    if figure == HEADROOM.figure:
        rows = [HEADROOM]
    else:
        rows = corners.rows_for(figure, where, config)
    if not rows:
        return [("-", "no row", "-")]
    judged = []
    for row in rows:
        name = row.name + (" (stretch)" if row.stretch else "")
        if not row.holds_at(where.base or where.name):
            name += f" ({', '.join(row.corners)} only)"
        judged.append((row.limit(), name, "met" if row.met(value) else "missed"))
    return judged


def table(crossings, results, config=corners.CONFIG):
    heading = f"{'figure':<26} {'value':>10}  {'limit':<14} {'row':<34} mark"
    lines = []
    for where in crossings:
        lines += [f"{where.name}: {where}", heading, "-" * len(heading)]
        for item in BENCHES:
            found, failed = results[where.name, item.name]
            if failed:
                lines.append(f"{item.name:<26} {'failed':>10}  {failed}")
                continue
            for short, value in found.items():
                figure = f"{item.name}.{short}"
                for number, (limit, row, mark) in enumerate(judge(figure, value, where, config)):
                    shown = f"{figure:<26} {value:10.4g}" if number == 0 else " " * 37
                    lines.append(f"{shown}  {limit:<14} {row:<34} {mark}")
        lines.append("")
    return lines


def main(arguments):
    config = arguments.config
    out = arguments.out or corners.folder_of(CHECKS, config) / "crossings.txt"
    try:
        crossings = corners.crossings(config)
        corners.specs(config)
    except CornerError as error:
        print(f"simulate.crossings: {error}", file=sys.stderr)
        return 1

    folder = out.parent / "crossings"
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = {(where.name, item.name): pool.submit(measure, where, item, folder, config)
                for where in crossings for item in BENCHES}
        results = {key: run.result() for key, run in runs.items()}

    failed = [key for key, (_, reason) in results.items() if reason]
    lines = table(crossings, results, config)
    lines.append(f"runs = {len(results)}, failed = {len(failed)}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    command = argparse.ArgumentParser(
        prog="simulate.crossings",
        description="Shortest bench of each block at every crossing, against the locked rows.")
    command.add_argument("--config", type=Path, default=corners.CONFIG,
                         help="sign-off configuration whose crossings, rows, fixture and cells are run")
    command.add_argument("--out", type=Path,
                         help="table file (default: crossings.txt in the configuration's check folder)")
    command.add_argument("--jobs", type=int, choices=range(1, MOST_JOBS + 1), default=MOST_JOBS,
                         metavar=f"1..{MOST_JOBS}")
    sys.exit(main(command.parse_args()))
