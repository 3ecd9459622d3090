from functools import partial

import primitives
from primitives import alternate, length, resistor_heads

canvas = primitives.Canvas("ota_core")
box, hwire, vwire, via, stack, strap, label, place = (
    canvas.box, canvas.hwire, canvas.vwire, canvas.via, canvas.stack, canvas.strap, canvas.label, canvas.place)
unit_row, gate_bar, gate_line, dummy, tie_row, pair_gates = (
    partial(function, canvas) for function in (primitives.unit_row, primitives.gate_bar, primitives.gate_line, primitives.dummy, primitives.tie_row,
                                               primitives.pair_gates))
pair_row = partial(primitives.pair_row, canvas, "pmos", 0.52)


# NMOS ROW
# Stage-2 drivers outside, the error-amplifier diodes beside the stage-1
# loads, which share one ABAB PCell so that both sides see the same gradient.

NMOS_FINGER, NMOS_L = 3.12, 1.04
VSS_BUS, LOW_BUS, HIGH_BUS, DRAIN_BUS = (0.10, 0.90), (1.16, 1.96), (2.22, 3.02), (1.16, 3.02)
O1_LANE, VCMFB_LANE, DREF_LANE = 4.30, 5.20, 6.10

stage1_loads = [("o1p" if k % 4 == 0 else "o1n") if k % 2 == 0 else "vss" for k in range(19)]
dp, dcm, loads, dref, dn = unit_row("nmos", NMOS_FINGER, NMOS_L, -53.07, 0, [
    (24, alternate(24, "vss", "outp")),
    (3, alternate(3, "vss", "vcmfb")),
    (18, stage1_loads),
    (3, alternate(3, "dref", "vss")),
    (24, alternate(24, "vss", "outn")),
], {"vss": VSS_BUS, "outp": DRAIN_BUS, "outn": DRAIN_BUS, "vcmfb": DRAIN_BUS, "dref": DRAIN_BUS, "o1p": LOW_BUS, "o1n": HIGH_BUS})

box("Metal2", -59.0, VSS_BUS[0], 59.0, VSS_BUS[1])
box("Metal2", -57.0, DRAIN_BUS[0], dp.right, DRAIN_BUS[1])
box("Metal2", dn.x, DRAIN_BUS[0], 57.0, DRAIN_BUS[1])
box("Metal2", loads.x, LOW_BUS[0], loads.right, LOW_BUS[1])
box("Metal2", loads.x, HIGH_BUS[0], loads.right, HIGH_BUS[1])
box("Metal2", dcm.x, DRAIN_BUS[0], dcm.right, 3.70)  # diode, drain bus up to the gate line
box("Metal2", dref.x, DRAIN_BUS[0], dref.right, 3.70)

# gate lines and the lanes above them
gate_line([dp], 1)
gate_line([dcm, loads], 1)
gate_line([dref], 1)
gate_line([dn], 1)
box("Metal2", dp.gates[0] - 0.52, 3.30, dp.gates[-1] + 0.52, O1_LANE + 0.3)
box("Metal2", dn.gates[0] - 0.52, 3.30, dn.gates[-1] + 0.52, O1_LANE + 0.3)
hwire("Metal2", O1_LANE, dp.gates[-1], -2.4, 0.6)
hwire("Metal2", O1_LANE, 2.4, dn.gates[0], 0.6)
hwire("Metal2", VCMFB_LANE, 10.1, 66.2, 0.6)
hwire("Metal2", DREF_LANE, 15.4, 67.7, 0.6)
strap(10.5, 3.3, VCMFB_LANE + 0.3, [(3.5, 1), (VCMFB_LANE, 1)])
strap(sum(dref.gates) / 3, 3.3, DREF_LANE + 0.3, [(3.5, 1), (DREF_LANE, 1)])

# substrate ties under and over the row
tie_row("ptap1", -58.0, 58.0, -2.0)
box("Metal2", -59.0, -2.2, 59.0, -0.8)
for x in range(-50, 51, 10):
    box("Metal2", x - 0.5, -0.8, x + 0.5, VSS_BUS[0])
tie_row("ptap1", -58.0, 100.0, 6.8, metal2=False)


# STAGE-1 INPUT PAIR
# ABBA over BAAB. Gates of A (gp) leave upwards and those of B (gn)
# downwards; the sources, the dummies and the NWell are all on tail.

PAIR_FINGER = 6.52
ROW_TWO, ROW_ONE = 10.45, 18.47
PAIR_DRAINS = {"A": "o1p", "B": "o1n"}

row_one, buses_one = pair_row(-10.5, ROW_ONE, PAIR_FINGER, [("A", 4), ("B", 4), ("B", 4), ("A", 4)], PAIR_DRAINS, "tail", 1.76)
row_two, buses_two = pair_row(-10.5, ROW_TWO, PAIR_FINGER, [("B", 4), ("A", 4), ("A", 4), ("B", 4)], PAIR_DRAINS, "tail", 1.76)
gp_lines = [pair_gates(row["A"], 1, x1=-12.2) for row in (row_two, row_one)]
gn_lines = [pair_gates(row["B"], -1, x2=12.2) for row in (row_two, row_one)]
strap(-11.8, gp_lines[0] - 0.2, gp_lines[1] + 0.2, [(y, 1) for y in gp_lines])
strap(11.8, gn_lines[0] - 0.2, gn_lines[1] + 0.2, [(y, 1) for y in gn_lines])

tie_row("ntap1", -10.5, 10.5, 8.6)
box("NWell", -11.0, 8.3, 11.0, 25.9)

for x, low in ((-8.5, LOW_BUS), (-3.0, LOW_BUS), (3.0, HIGH_BUS), (8.5, HIGH_BUS)):
    net = "o1p" if x < 0 else "o1n"
    strap(x, low[0], buses_one[net][1], [(sum(low) / 2, 2), (O1_LANE, 1), (sum(buses_two[net]) / 2, 2), (sum(buses_one[net]) / 2, 2)])


# PMOS CURRENT SOURCES
# Stage-2 loads on both sides and the stage-1 tail between them, all on
# vbp, in three rows in one NWell at vdd. The CMFB tail extends the lowest
# row past the right trunks.

PMOS_FINGER, PMOS_L = 4.8, 1.04
ROWS = [28.1, 33.84, 39.58]
TAP_TOP = 45.2
vbp_lines = []
for n, y in enumerate(ROWS):
    vdd_bus, drain_bus = (y + 0.25, y + 2.15), (y + 2.65, y + 4.55)
    buses = {"vdd": vdd_bus, "outp": drain_bus, "tail": drain_bus, "outn": drain_bus, "tail2": drain_bus}
    row = unit_row("pmos", PMOS_FINGER, PMOS_L, -54.3, y, [
        (30, alternate(30, "vdd", "outp")),
        (15, alternate(15, "vdd", "tail")),
        (30, alternate(30, "vdd", "outn")),
    ], buses)
    left, tail, right = row
    box("Metal2", -57.0, drain_bus[0], left.right, drain_bus[1])
    box("Metal2", tail.x, drain_bus[0], tail.right, drain_bus[1])
    box("Metal2", right.x, drain_bus[0], 57.0, drain_bus[1])
    if n == 0:
        cmfb_tail, = unit_row("pmos", PMOS_FINGER, PMOS_L, 64.0, y, [(15, alternate(15, "vdd", "tail2"))], buses)
        box("Metal2", cmfb_tail.x, drain_bus[0], cmfb_tail.right, drain_bus[1])
        box("Metal2", -54.3, vdd_bus[0], cmfb_tail.right, vdd_bus[1])
        vbp_lines.append(gate_line(row, 1, x2=cmfb_tail.gates[-1] + 0.52))
        gate_bar([cmfb_tail], 1)
        for x in cmfb_tail.gates:
            via(1, x, vbp_lines[0])
    else:
        box("Metal2", -54.3, vdd_bus[0], 54.3, vdd_bus[1])
        vbp_lines.append(gate_line(row, 1))
box("pSD", -54.48, ROWS[0] - 0.30, 54.48, ROWS[-1] + PMOS_FINGER + 0.30)
tie_row("ntap1", -54.3, 54.3, TAP_TOP)
box("NWell", -54.8, 27.7, 54.8, 46.5)

for x in (-11.1, 11.1):
    strap(x, vbp_lines[0] - 0.2, vbp_lines[-1] + 0.2, [(y, 1) for y in vbp_lines])
for x in (-50.0, -43.0, -36.0, -29.0, -22.0, -15.0, -9.0, -3.0, 3.0, 9.0, 15.0, 22.0, 29.0, 36.0, 43.0, 50.0):
    strap(x, ROWS[0] + 0.25, TAP_TOP + 1.0, [(y + 1.2, 2) for y in ROWS] + [(TAP_TOP + 0.5, 2)])
for x in (-6.0, 0.0, 6.0):
    strap(x, 8.6, ROWS[-1] + 4.55, [(9.1, 2), (sum(buses_two["tail"]) / 2, 2), (sum(buses_one["tail"]) / 2, 2)]
          + [(y + 3.6, 2) for y in ROWS])

# substrate ties between the pair's NWell and this one
tie_row("ptap1", -58.0, 58.0, 26.3, metal2=False)


# COMPENSATION
# Rz below the middle of its Cc, Cc over the loads of its own side. Each
# top plate leaves on TopMetal1 to its output trunk.

CC_SIDE, CC_BOTTOM, RZ_BOTTOM = 31.6, 47.6, 11.0
for sign in (-1, 1):
    x = 33.0 * sign
    place("rppd", x - 1.0, RZ_BOTTOM, w="2u", l="12u", b="0")
    (xb, yb), (xt, yt) = resistor_heads(x - 1.0, RZ_BOTTOM, 12.0, 2.0)
    stack(xb, yb, 1, 3)
    strap(xb, O1_LANE, yb, [(O1_LANE, 1)])
    stack(xt, yt, 1, 4)
    vwire("Metal4", xt, yt, 46.6, 0.8)
    cap_x = -49.0 if sign < 0 else 17.4
    place("cmim", cap_x, CC_BOTTOM, w=length(CC_SIDE), l=length(CC_SIDE))
    box("Metal5", xt - 1.0, 45.6, xt + 1.0, CC_BOTTOM - 0.4)
    via(4, xt, 46.2, 2, 2)
    trunk = 56.5 * sign
    box("TopMetal1", trunk + 0.82 * sign, 60.0, cap_x + (1.0 if sign < 0 else CC_SIDE - 1.0), 62.0)
    stack(trunk, 61.0, 3, 6)
    vwire("Metal3", trunk, DRAIN_BUS[0], 61.4, 1.0)
    for y in [sum(DRAIN_BUS) / 2] + [y + 3.6 for y in ROWS]:
        via(2, trunk, y, 2, 2)


# CMFB
# Error amplifier under its tail, the dividers over the tail, the sense caps
# on top and csg beside the amplifier.

SENSE_FINGER = 7.14
CMFB_ROW = 10.45
amplifier, cmfb_buses = pair_row(65.1, CMFB_ROW, SENSE_FINGER, [("A", 2), ("B", 2), ("B", 2), ("A", 2)],
                                 {"A": "vcmfb", "B": "dref"}, "tail2", 1.98)
vcs_y = pair_gates(amplifier["A"], 1, x2=81.0)
vref_y = pair_gates(amplifier["B"], -1)
tie_row("ntap1", 65.1, 78.9, 8.6)
box("NWell", 64.5, 8.3, 79.5, 18.5)
vcmfb_bus, dref_bus, tail2_bus = (sum(cmfb_buses[net]) / 2 for net in ("vcmfb", "dref", "tail2"))
strap(65.8, VCMFB_LANE - 0.3, vcmfb_bus + 0.4, [(VCMFB_LANE, 1), (vcmfb_bus, 2)])
strap(67.3, DREF_LANE - 0.3, dref_bus + 0.4, [(DREF_LANE, 1), (dref_bus, 2)])
for x in (73.5, 76.5):
    strap(x, 8.6, ROWS[0] + 4.55, [(9.1, 2), (tail2_bus, 2), (ROWS[0] + 3.6, 2)])

# the tail's own NWell and tie
tie_row("ntap1", 64.0, 85.6, 33.72)
box("NWell", 63.4, 27.7, 86.2, 35.1)
strap(83.0, ROWS[0] + 0.25, 34.72, [(ROWS[0] + 1.2, 2), (34.22, 2)])

# dividers, folded at alternate ends, with a dummy unit at both ends of each row
PITCH, UNIT = 1.9, 14.0
REF_BOTTOM, SENSE_BOTTOM = 36.8, 52.8
reference_heads, sense_heads = primitives.cmfb_dividers(canvas, 61.0, REF_BOTTOM, SENSE_BOTTOM, UNIT, PITCH)

# reference ends
(x0, y), (x1, _) = reference_heads[0][0], reference_heads[1][0]
via(1, x0, y)
via(1, x1, y)
hwire("Metal2", y, 58.0, x1 + 0.2, 0.4)
via(2, 58.5, y, 2, 1)
(x20, y), (x21, _) = reference_heads[20][0], reference_heads[21][0]
via(1, x20, y)
via(1, x21, y)
hwire("Metal2", y, x20 - 0.2, x21 + 0.2, 0.4)
box("Metal2", cmfb_tail.right - 1.0, 33.72, x20 + 0.8, 34.72)
vref_x = (reference_heads[5][1][0] + reference_heads[6][1][0]) / 2
stack(vref_x, reference_heads[5][1][1], 1, 3)
vwire("Metal3", vref_x, vref_y - 0.2, reference_heads[5][1][1] + 0.2, 0.8)
via(2, vref_x, vref_y, 2, 1)

# divider switch under unit 20, in the tail's NWell: sources up to the vdd
# strap, the drain straight up to rtop under it on Metal1
SWITCH_Y = 29.0
switch = primitives.Transistor(canvas, "pmos", 3.0, 0.13, 2, x20 - 0.66, SWITCH_Y)
box("NWell", 86.0, 27.7, switch.right + 0.31, 35.1)
for x in (switch.strips[0], switch.strips[2]):
    vwire("Metal1", x, switch.top, 34.6, 0.16)
    via(1, x, 34.22, 1, 2)
vwire("Metal1", x20, switch.top, y, 0.26)
switch_gate_y = SWITCH_Y - 0.38
box("GatPoly", switch.gates[0] - 0.065, SWITCH_Y - 0.58, switch.gates[-1] + 0.065, SWITCH_Y - 0.18)
box("Cont", x20 - 0.08, switch_gate_y - 0.08, x20 + 0.08, switch_gate_y + 0.08)
hwire("Metal1", switch_gate_y, x20 - 0.3, x20 + 0.3, 0.29)
via(1, x20, switch_gate_y)

# vocm tap, out to the right edge on Metal3
EDGE = canvas.top.dbbox().right
vocm_x, vocm_y = (reference_heads[10][0][0] + reference_heads[11][0][0]) / 2, reference_heads[10][0][1]
stack(vocm_x, vocm_y, 1, 3)
hwire("Metal3", vocm_y, vocm_x - 0.2, EDGE, 0.4)

# sense ends
(x0, y), (x9, _) = sense_heads[0][1], sense_heads[9][1]
via(1, x0, y)
via(1, x9, y)
via(1, sense_heads[16][1][0], y)
hwire("Metal2", y, 58.0, sense_heads[16][1][0] + 0.2, 0.4)
via(2, 58.5, y, 2, 1)
(x6, y), (vcs_x, _) = sense_heads[6][0], sense_heads[10][0]
via(1, x6, y)
hwire("Metal2", y, x6 - 0.2, vcs_x + 0.2, 0.4)
stack(vcs_x, y, 1, 3)
vwire("Metal3", vcs_x, vcs_y - 0.2, 68.0, 0.8)
via(2, vcs_x, vcs_y, 2, 1)

# sense caps, bottom plates joined as vcs
CAP_BOTTOM, CSP_X, CSN_X = 68.6, 62.4, 79.5
place("cmim", CSP_X, CAP_BOTTOM, w="11.5u", l="11.5u")
place("cmim", CSN_X, CAP_BOTTOM, w="11.5u", l="11.5u")
box("Metal5", CSP_X + 11.5, CAP_BOTTOM + 4.0, CSN_X, CAP_BOTTOM + 6.0)
box("Metal5", vcs_x - 1.0, 67.0, vcs_x + 1.0, CAP_BOTTOM)
stack(vcs_x, 67.4, 3, 5)
for x, y in (sense_heads[1][0], sense_heads[15][0]):
    box("TopMetal1", x - 1.0, 66.0, x + 1.0, CAP_BOTTOM + 2.0)
    stack(x, 66.9, 3, 6)
    vwire("Metal3", x, y - 0.2, 67.1, 0.6)
    stack(x, y, 1, 3)

# csg beside the amplifier, bottom plate on the ptap row
CSG_X, CSG_Y = 85.0, 8.5
place("cmim", CSG_X, CSG_Y, w="14.4u", l="14.4u")
box("TopMetal1", vcs_x - 0.82, 19.0, CSG_X + 1.0, 21.0)
stack(vcs_x, 20.0, 3, 6)
box("Metal5", 92.0, 7.0, 94.0, CSG_Y)
stack(93.0, 7.3, 1, 5)


# POWER-DOWN
# The o1 pull-downs sit over the ptap row, their drains on the Rz straps,
# which carry o1. pd runs under the NMOS row on Metal3, ducks under the
# right trunks on Metal2 and rises at the right edge to the divider switch.

PULL_Y, PD_LANE, PD_HOP, PD_X = 8.6, 0.3, 3.9, EDGE - 0.4
pull_gates = []
for sign in (-1, 1):
    drain_x = 36.0 * sign
    source_x = drain_x + 0.88 * sign
    pull = primitives.Transistor(canvas, "nmos", 0.5, 0.5, 1, min(drain_x, source_x) - 0.15, PULL_Y)
    vwire("Metal1", source_x, 7.5, PULL_Y, 0.16)
    via(1, drain_x, PULL_Y + 0.25)
    hwire("Metal2", PULL_Y + 0.25, drain_x, 33.0 * sign, 0.3)
    via(2, 33.0 * sign, PULL_Y + 0.25)
    pull_gate_y = gate_bar([pull], 1)
    stack(pull.gates[0], pull_gate_y, 1, 3)
    vwire("Metal3", pull.gates[0], PD_LANE - 0.2, pull_gate_y, 0.4)
    pull_gates.append(pull.gates[0])
hwire("Metal3", PD_LANE, pull_gates[0] - 0.2, 55.5, 0.4)
vwire("Metal3", 55.3, PD_LANE - 0.2, PD_HOP + 0.2, 0.4)
via(2, 55.3, PD_HOP)
hwire("Metal2", PD_HOP, 55.1, PD_X + 0.2, 0.4)
via(2, PD_X, PD_HOP)
vwire("Metal3", PD_X, PD_HOP - 0.2, switch_gate_y + 0.2, 0.8)
via(2, PD_X, switch_gate_y)
hwire("Metal2", switch_gate_y, x20, PD_X, 0.29)


# TRUNKS AND TIES
# vss up both outer edges, the right one on to the dividers

for sign in (-1, 1):
    x = 58.5 * sign
    vwire("Metal3", x, -2.2, 27.3 if sign < 0 else 67.5, 1.0)
    for y, low in ((-1.5, 2), (sum(VSS_BUS) / 2, 2), (7.3, 1), (26.8, 1)):
        stack(x, y, low, 3, 2, 2)
    box("Metal1", x + 0.5 * sign, 6.83, x - 1.5 * sign, 7.77)
    box("Metal1", x + 0.5 * sign, 26.33, x - 1.5 * sign, 27.27)


# PORTS

label("vss", "Metal2", 0.0, -1.5)
label("vdd", "Metal2", 0.0, TAP_TOP + 0.5)
label("vbp", "Metal3", -11.1, 38.0)
label("gp", "Metal3", -11.8, 21.0)
label("gn", "Metal3", 11.8, 14.0)
label("outp", "Metal3", -56.5, 20.0)
label("outn", "Metal3", 56.5, 20.0)
label("sensep", "Metal3", sense_heads[1][0][0], 60.0)
label("sensen", "Metal3", sense_heads[15][0][0], 60.0)
label("vocm", "Metal3", EDGE - 0.2, vocm_y)
label("pd", "Metal3", EDGE - 0.2, 16.0)


canvas.write("build/gds/ota_core.gds")
