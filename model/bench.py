"""Fits the behavioural model at a corner and compares its HD3 with the transistors'."""

import math
import os
import re
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.spectrum import harmonics  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402
from model import fit  # noqa: E402
from simulate import bench, netlist, runner  # noqa: E402

OSDI = ROOT / "build" / "model" / "adc_driver.osdi"

# Stage 2 and the compensation come from the variant's bench fixture, and the
# fit moves the first stage and c1 around them.
FIXED = ("cc", "rz", "gm2", "g2", "c2")

TONE = 100e3
CLOSURE = 1e-6        # V, the tone's period must close on itself within this
OUTPUT_PEAK = 0.5     # V differential, 1 Vppd
CUBIC_SHARE = 0.7     # of the swing, the output span over which the static cubic is printed
NOISE_GAIN = 5.0      # 1 + Rf / (Rs + Rin)
NETWORK = 10e3        # Ohm, Rs + Rin + Rf, each side

# VARIANT VALUES

ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\S+)")


def variant_values(header):
    """model_NAME of every FIXED name and model_hd3_share, from the header and the files that it includes."""
    files = [Path(header)]
    try:
        for line in files[0].read_text().splitlines():
            found = netlist.INCLUDE.match(line.strip())
            if found:
                files.append(Path(found["path"]))
        texts = {path: path.read_text() for path in files}
    except OSError as error:
        raise fit.FitError(f"variant values: cannot read {error.filename}") from None

    given = {}
    for path, text in texts.items():
        for line in text.splitlines():
            line = line.split(";")[0].split(" $")[0].strip()
            if not line.lower().startswith(".param "):
                continue
            for name, value in ASSIGNMENT.findall(line[len(".param"):]):
                if name.lower().startswith("model_"):
                    given.setdefault(name.lower()[len("model_"):], []).append((path, value))

    values = {}
    for name in (*FIXED, "hd3_share"):
        found = given.get(name, [])
        if len(found) != 1:
            where = ", ".join(str(path) for path, _ in found) or "no fixture"
            raise fit.FitError(f"variant values: model_{name} is given {len(found)} times ({where}), once needed")
        path, text = found[0]
        try:
            value = netlist.spice_number(text)
        except ValueError:
            raise fit.FitError(f"variant values: model_{name} = {text!r} in {path} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise fit.FitError(f"variant values: model_{name} = {text!r} in {path} is not positive")
        values[name] = value
    if values["hd3_share"] >= 1:
        raise fit.FitError(f"variant values: model_hd3_share of {values['hd3_share']:g} is not a share of the swing")
    return values

# DECK PARTS

TRANSISTORS = """iref vdd iref 10u
xbias iref vbp 0 vdd 0 bias
xcore gp gn outp outn outp outn vbp vocm 0 vdd 0 ota_core
"""

# Default mode: vocm open and pd low
MODEL = """.model behaviour adc_driver_model {parameters}
ndriver gp gn outp outn vocm 0 vdd 0 behaviour
"""

HEAD = """* {title}
.include {header}
.include {netlist}
vsup vdd 0 {{vdd}}
{amplifier}cload outp outn 2p
"""

# The DC path of the feedback stays closed through 1 GH, and the AC drive
# reaches gp and gn through 1 F, so the network loads the outputs but feeds
# nothing back above a few microhertz.
OPEN_LOOP = """vsp sp 0 0.25
vsn sn 0 0.25
rsp sp inp 1k
rsn sn inn 1k
xnetwork inp inn gpn gnn outp outn 0 gain_network
lbreakp gpn gp 1g
lbreakn gnn gn 1g
cdrivep gp acp 1
cdriven gn acn 1
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5
.control
ac dec 50 10 2g
let loop = (v(outp) - v(outn)) / (v(gp) - v(gn))
set wr_singlescale
set wr_vecnames
wrdata @DATA@ loop
.endc
.end
"""

# The sweep's span is the variant's static_sweep, from the bench fixture that
# the header carries. fit.swing fails a sweep that stops short of clipping.
STATIC = """vdm dm 0 0
bsp sp 0 v = 0.25 + 0.5 * v(dm)
bsn sn 0 v = 0.25 - 0.5 * v(dm)
rsp sp inp 1k
rsn sn inn 1k
xnetwork inp inn gp gn outp outn 0 gain_network
.options reltol=1e-6 vntol=1e-10
.csparam sweep_end={static_sweep}
.control
let sweep_start = -sweep_end
dc vdm $&sweep_start $&sweep_end 0.005
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata @DATA@ vout
.endc
.end
"""

# One period after a 2 us lead on a 2 ns grid, with a time point at the
# window's start (the THD bench's window mark). At tt it gives the HD3 of five
# periods after a 10 us lead within 0.005 dB on either variant.
TONE_DECK = """.param amp=0.0625
vsp sp 0 dc 0.25 ac 0.5 sin(0.25 {amp} 100k)
vsn sn 0 dc 0.25 ac -0.5 sin(0.25 {-amp} 100k)
rsp sp inp 1k
rsn sn inn 1k
xnetwork inp inn gp gn outp outn 0 gain_network
vmark mark 0 pwl(0 0 2u 0)
.control
ac lin 1 100k 100k
let gain_small = mag(v(outp) - v(outn))
let amp_new = @PEAK@ / gain_small
alterparam amp = $&amp_new
reset
tran 2n 12u 2u 2n
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata @DATA@ vout
.endc
.end
"""


class Simulator:
    def __init__(self, folder):
        self.folder = folder
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.init = bench.kit_init(bench.kit_root()) + [f"osdi {OSDI}"]
        self.variant = variant_values(self.header)
        self.fixed = {name: self.variant[name] for name in FIXED}
        self.runs = 0

    def run(self, name, body, parameters=None):
        if parameters is None:
            amplifier = TRANSISTORS
        else:
            text = " ".join(f"{key}={value:.6g}" for key, value in sorted(parameters.items()))
            amplifier = MODEL.format(parameters=text)
        deck = self.folder / f"{name}.sp"
        output = f"{name}.dat"
        deck.write_text(HEAD.format(title=name.replace("_", " "), header=self.header,
                                    netlist=self.netlist, amplifier=amplifier) + body.replace("@DATA@", output))
        self.runs += 1
        runner.run(self.folder, deck.name, init=self.init, outputs=[output], log=f"{name}.log")
        return self.folder / output

    def open_loop(self, name, parameters=None):
        table = read_wrdata(self.run(name, OPEN_LOOP, parameters),
                            "frequency", ["loop"], complex_values=True)
        return fit.open_loop(table.scale, table["loop"])

    def static(self, name, parameters=None):
        table = read_wrdata(self.run(name, STATIC, parameters), "v-sweep", ["vout"])
        return table.scale, table["vout"]

    def tone(self, name, parameters=None, peak=OUTPUT_PEAK):
        """Harmonics of the output at a differential output peak in V."""
        body = TONE_DECK.replace("@PEAK@", f"{peak / 2:.6g}")
        table = read_wrdata(self.run(name, body, parameters), "time", ["vout"])
        closure = abs(table["vout"][-1] - table["vout"][0])
        if not closure < CLOSURE:
            raise fit.FitError(f"{name}: the output moves by {closure * 1e6:.3g} uV over the period, not at rest")
        return harmonics(table.scale, table["vout"], TONE)

    def hd3(self, name, parameters=None):
        return self.tone(name, parameters).hd_dbc[3]


# FIT

def fit_linear(simulator, a0_db, unity_hz, margin_deg):
    fixed = simulator.fixed

    def figures(values):
        a0, unity, margin = simulator.open_loop("model_open_loop", fixed | values)
        return [a0, math.log10(unity), margin]

    load = 1 / NETWORK
    gm1 = 2 * math.pi * unity_hz * fixed["cc"]
    g1 = gm1 * fixed["gm2"] / (fixed["g2"] + load) / 10 ** (a0_db / 20)
    return fit.match(figures, ["gm1", "g1", "c1"], [gm1, g1, 1e-12],
                     [a0_db, math.log10(unity_hz), margin_deg], [0.1, 0.005, 1.0])


def fit_static(simulator, linear, target_third, target_swing):
    """k3 and vlim that give the model the transistors' static third harmonic and swing.

    The HD3 is the static transfer's, at an output peak of the variant's
    share of the swing, below the tone's own amplitude at every corner.
    """
    fixed = simulator.fixed
    peak = simulator.variant["hd3_share"] * target_swing

    def mismatch(point):
        parameters = fixed | linear | {"k3": point[1], "vlim": math.exp(point[0])}
        x, y = simulator.static("model_static", parameters)
        return [(fit.static_third(x, y, peak) - target_third) / (0.006 * abs(target_third)),
                (fit.ends(x, y) - target_swing) / (0.0005 * target_swing)]

    # For each vlim the third harmonic sets k3, and vlim is searched for the
    # swing around that, starting where stage 2 alone limits at the
    # transistors' swing into its own conductance and the network's 10 kohm.
    found = {}

    def swing_error(log_vlim):
        floor = 1 / (3 * math.exp(log_vlim) ** 2)
        k3 = fit.root(lambda value: mismatch([log_vlim, value])[0], 0.0, 0.1 * floor, 1.0)
        found["k3"], found["log_vlim"] = k3, log_vlim
        return mismatch([log_vlim, k3])[1]

    load = fixed["g2"] + 1 / NETWORK
    log_vlim = math.log(target_swing / 2 * load / fixed["gm2"])
    fit.root(swing_error, log_vlim, log_vlim + 0.1, 1.0)
    k3, vlim = found["k3"], math.exp(found["log_vlim"])
    if k3 <= -1 / (3 * vlim**2):
        raise fit.FitError(f"k3 of {k3:.3g} /V^2 folds the stage-2 curve back below {vlim:.3g} V")
    return {"k3": k3, "vlim": vlim}


def feedthrough(fixed):
    """Gain from the source to the output once stage 2 is limited, through the network into g2."""
    return (1 / NETWORK) / (fixed["g2"] + 1 / NETWORK)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        if not OSDI.is_file():
            raise fit.FitError(f"{OSDI} is missing, run make model")
        simulator = Simulator(folder)

        a0_db, unity_hz, margin_deg = simulator.open_loop("transistors_open_loop")
        x, y = simulator.static("transistors_static")
        static_swing = fit.swing(x, y)
        b1, b3 = fit.odd_polynomial(x, y, CUBIC_SHARE * static_swing)
        hd3_peak = simulator.variant["hd3_share"] * static_swing
        static_third = fit.static_third(x, y, hd3_peak)
        offset = y[abs(x).argmin()] / NOISE_GAIN
        transistor_hd3 = simulator.hd3("transistors_tone")

        linear = fit_linear(simulator, a0_db, unity_hz, margin_deg)
        linear["vos"] = offset
        nonlinear = fit_static(simulator, linear, static_third, static_swing)
        parameters = simulator.fixed | linear | nonlinear

        model_a0, model_unity, model_margin = simulator.open_loop("model_open_loop", parameters)
        mx, my = simulator.static("model_static", parameters)
        model_b1, model_b3 = fit.odd_polynomial(mx, my, CUBIC_SHARE * static_swing)
        # The model limits stage 2's current, not its output voltage, so
        # past its limit the network still feeds the source through into g2.
        model_swing = fit.swing(mx, my, feedthrough(simulator.fixed))
        model_static_third = fit.static_third(mx, my, hd3_peak)
        model_hd3 = simulator.hd3("model_tone", parameters)
    except (fit.FitError, runner.RunError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures = [
        ("a0_db", a0_db), ("model_a0_db", model_a0),
        ("unity_mhz", unity_hz / 1e6), ("model_unity_mhz", model_unity / 1e6),
        ("margin_deg", margin_deg), ("model_margin_deg", model_margin),
        ("static_hd3_db", fit.decibels(static_third)), ("model_static_hd3_db", fit.decibels(model_static_third)),
        ("static_cubic", b3 / b1), ("model_static_cubic", model_b3 / model_b1),
        ("swing_v", static_swing), ("model_swing_v", model_swing),
        ("gm1_ms", parameters["gm1"] * 1e3), ("g1_us", parameters["g1"] * 1e6),
        ("c1_ff", parameters["c1"] * 1e15), ("k3", parameters["k3"]),
        ("vlim_mv", parameters["vlim"] * 1e3), ("vos_uv", round(parameters["vos"] * 1e6, 3) + 0.0),
        ("hd3_db", transistor_hd3), ("model_hd3_db", model_hd3),
        ("hd3_err_db", model_hd3 - transistor_hd3), ("runs", simulator.runs),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    (folder / "model_parameters.txt").write_text(
        "".join(f"{key} = {value:.9g}\n" for key, value in sorted(parameters.items())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
