"""First-stage gain in ngspice beside the table-predicted mean and sigma, in dB."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from simulate import bench, runner  # noqa: E402
from tiledlut import size, sweep  # noqa: E402

DECK = """* First-stage gain inside the amplifier
.include {header}
.include {netlist}
.include {root}/cells/adc_driver.spice

vsup vdd 0 {{vdd}}
iref vdd iref 10u
vsp sp 0 dc 0.25 ac 0.5
vsn sn 0 dc 0.25 ac -0.5
rsp sp inp 1k
rsn sn inn 1k
xdut inp inn outp outn vocm 0 iref vdd 0 adc_driver
cload outp outn 2p

* At 10 Hz the Miller capacitor loads o1 by less than 0.1 % of its own
* conductance, so the ratio is the DC gain at the amplifier's rest point.
.control
ac lin 1 10 10
let stage_out = v(xdut.xcore.o1p) - v(xdut.xcore.o1n)
let stage_in = v(xdut.gp) - v(xdut.gn)
let a1_sim_db = db(stage_out/stage_in)
print a1_sim_db
.endc
.end
"""


def condition(process, temperature):
    temperature = round(float(temperature))
    return f"{process}_{'m' if temperature < 0 else ''}{abs(temperature)}"


def check_family(netlist, family):
    """Refuse a netlist that holds another family's devices, so that no run reads the wrong tables."""
    text = Path(netlist).read_text().lower()
    foreign = sorted(model for name, spec in sweep.FAMILIES.items() if name != family
                     for model in spec.models.values() if re.search(rf"\b{model}\b", text))
    if foreign:
        raise RuntimeError(f"the netlist holds {', '.join(foreign)}, not the {family} family's devices "
                           "(give the bench --family to match its configuration)")


def simulated_gain_db(folder):
    deck = folder / "lutgain.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT))
    init = bench.kit_init(bench.kit_root())
    try:
        log = runner.run(folder, deck.name, init=init, log="lutgain.log")
    except runner.RunError:
        raise RuntimeError(f"ngspice failed, see {folder / 'lutgain.log'}") from None
    found = re.findall(r"(?m)^a1_sim_db\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise RuntimeError(f"no single a1_sim_db in {folder / 'lutgain.log'}")
    return float(found[0])


def predicted_gain_db(name, family):
    intents, stages, settings = size.load_design(size.default_paths(family)[0])
    tables = size.Tables(family=family)
    sized = size.size_devices(intents, settings, tables)
    stage = next(stage for stage in stages if stage.name == "stage1")
    gain = size.stage_gain(stage, sized, name, tables)
    return gain.mean_db, gain.sigma_db


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lutgain.py")
    parser.add_argument("--family", choices=list(sweep.FAMILIES), default=sweep.DEFAULT_FAMILY,
                        help="device family of the driver, its design file and tables (default %(default)s)")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        name = condition(os.environ["SIGNOFF_PROCESS"], os.environ["SIGNOFF_TEMP"])
        check_family(os.environ["SIGNOFF_NETLIST"], args.family)
        simulated = simulated_gain_db(folder)
        predicted, sigma = predicted_gain_db(name, args.family)
        if not all(map(math.isfinite, (simulated, predicted, sigma))) or sigma <= 0:
            raise RuntimeError(f"no finite gain and positive sigma: {simulated}, {predicted}, {sigma}")
    except KeyError as error:
        print(f"lutgain: {error} is not set, run the bench from signoff", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"lutgain: {error}", file=sys.stderr)
        return 1

    # a1_z is the sample's distance from the predicted mean in predicted sigmas, so its
    # sigma over the samples is the simulated sigma over the predicted one.
    print(f"a1_sim_db = {simulated:.5f}")
    print(f"a1_table_db = {predicted:.5f}")
    print(f"a1_table_sigma_db = {sigma:.5f}")
    print(f"a1_err_db = {simulated - predicted:.5f}")
    print(f"a1_z = {(simulated - predicted) / sigma:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
