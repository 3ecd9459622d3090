from functools import partial

import primitives
from primitives import Transistor, activ_width, alternate, length, resistor_heads

canvas = primitives.Canvas("ota_core")
box, hwire, vwire, via, stack, strap, label, place = (
    canvas.box, canvas.hwire, canvas.vwire, canvas.via, canvas.stack, canvas.strap, canvas.label, canvas.place)
unit_row, gate_bar, gate_line, tie_row, pair_gates = (
    partial(function, canvas) for function in (primitives.unit_row, primitives.gate_bar, primitives.gate_line, primitives.tie_row,
                                               primitives.pair_gates))
SIDES = ((-1, "p"), (1, "n"))  # the positive side is drawn on the left


def diode(device, net_y=None):
    """One-finger NMOS with its gate bar under it, tied to its right strip (the drain)."""
    y = gate_bar([device], -1)
    drain = device.strips[1]
    box("Metal1", drain - 0.08, y - 0.13, drain + 0.08, device.y + 0.3)
    box("Metal1", device.gates[0], y - 0.13, drain + 0.08, y + 0.13)
    if net_y is not None:
        via(1, device.gates[0], y)
        box("Metal2", device.gates[0] - 0.2, net_y - 0.2, device.gates[0] + 0.2, y + 0.2)


# NMOS ROWS
# The stage-1 loads share one interdigitated PCell in the middle of the lower
# row, the error-amplifier diodes sit over them in the upper row, and each
# side's 52 drivers are split over both rows. The gates of both driver rows
# meet on one Metal2 plate between the rows, which carries o1.

NMOS_FINGER, DRIVER_L, LOAD_L = 8.0, 0.5, 1.0
LOWER, UPPER = 0.0, 10.0
LOAD_HALF = activ_width(18, LOAD_L) / 2
DRIVER_IN = LOAD_HALF + 1.6
DRIVER_OUT = DRIVER_IN + activ_width(26, DRIVER_L)
O1_X = LOAD_HALF + 0.8  # o1 strap, between the loads and the drivers
TRUNK_X = 47.5  # output trunks
VSS_X = 39.5  # vss straps
PLATE = (8.18, 9.82)

# lower row: drivers outside, loads between them
VSS_LOW, O1P_BUS, O1N_BUS, VSS_SHIELD, DRAIN_LOW = (0.10, 0.90), (1.16, 1.96), (2.22, 3.02), (3.28, 4.08), (1.16, 3.02)
stage1_loads = [("o1p" if k % 4 == 0 else "o1n") if k % 2 == 0 else "vss" for k in range(19)]
loads, = unit_row("nmosHV", NMOS_FINGER, LOAD_L, -LOAD_HALF, LOWER, [(18, stage1_loads)],
                  {"vss": VSS_LOW, "o1p": O1P_BUS, "o1n": O1N_BUS})
box("Metal2", -O1_X - 0.45, O1P_BUS[0], LOAD_HALF, O1P_BUS[1])
box("Metal2", -LOAD_HALF, O1N_BUS[0], O1_X + 0.45, O1N_BUS[1])
box("Metal2", -LOAD_HALF, VSS_SHIELD[0], LOAD_HALF, VSS_SHIELD[1])  # so that o1n, as o1p, lies between vss and the other o1
for x in loads.strips[1::2]:
    via(1, x, sum(VSS_SHIELD) / 2, 1, 2)
vcmfb_line = gate_line([loads], 1)

# upper row: buses of the drivers, and of the diodes between them
VSS_HIGH, DRAIN_HIGH = (UPPER + 7.10, UPPER + 7.90), (UPPER + 4.60, UPPER + 6.80)
VCMFB_BUS, DREF_BUS = (UPPER + 1.00, UPPER + 1.80), (UPPER + 2.10, UPPER + 2.90)

for sign, side in SIDES:
    x = DRIVER_IN if sign > 0 else -DRIVER_OUT
    out = "out" + side
    for y, buses, gate_side in ((LOWER, {"vss": VSS_LOW, out: DRAIN_LOW}, 1), (UPPER, {"vss": VSS_HIGH, out: DRAIN_HIGH}, -1)):
        driver, = unit_row("nmosHV", NMOS_FINGER, DRIVER_L, x, y, [(26, alternate(26, "vss", out))], buses)
        gate_line([driver], gate_side)
        box("Metal2", min(sign * (TRUNK_X + 0.5), driver.x), buses[out][0], max(sign * (TRUNK_X + 0.5), driver.right), buses[out][1])
    box("Metal2", min(sign * (O1_X - 0.45), x), PLATE[0], max(sign * (O1_X - 0.45), x + activ_width(26, DRIVER_L)), PLATE[1])

# error-amplifier diodes, common centroid, and the o1 pull-downs beside them
DIODE_PITCH = activ_width(1, LOAD_L) + 0.6
diode_nets = ["vcmfb", "dref", "dref", "vcmfb", "vcmfb", "dref"]
diode_x = -(len(diode_nets) * DIODE_PITCH - 0.6) / 2
for n, net in enumerate(diode_nets):
    unit, = unit_row("nmosHV", NMOS_FINGER, LOAD_L, diode_x + n * DIODE_PITCH, UPPER, [(1, ["vss", net])],
                     {"vss": VSS_HIGH, "vcmfb": VCMFB_BUS, "dref": DREF_BUS})
    diode(unit, vcmfb_line if net == "vcmfb" else None)
box("Metal2", diode_x, VCMFB_BUS[0], -diode_x, VCMFB_BUS[1])
box("Metal2", diode_x, DREF_BUS[0], -diode_x, DREF_BUS[1])

PULL_X, PULL_Y, PD_Y = 10.87, UPPER + 5.0, UPPER + 4.62
for sign in (-1, 1):
    pull = Transistor(canvas, "nmosHV", 0.5, 0.45, 1, PULL_X if sign > 0 else -PULL_X - activ_width(1, 0.45), PULL_Y)
    drain, source = (pull.strips[0], pull.strips[1]) if sign < 0 else (pull.strips[1], pull.strips[0])
    via(1, drain, PULL_Y + 0.25)
    hwire("Metal2", PULL_Y + 0.25, min(drain, sign * O1_X), max(drain, sign * O1_X), 0.3)
    vwire("Metal1", source, PULL_Y + 0.2, VSS_HIGH[1] - 0.1, 0.16)
    via(1, source, sum(VSS_HIGH) / 2)
    stack(pull.gates[0], gate_bar([pull], -1), 1, 4)

# ties under the lower row and over the upper row, merged with the vss buses
EDGE_LEFT = -TRUNK_X - 1.0
TIE_LOW, TIE_HIGH = -1.9, UPPER + 8.85
tie_row("ptap1", EDGE_LEFT, 97.0, TIE_LOW)
tie_row("ptap1", EDGE_LEFT, -EDGE_LEFT, TIE_HIGH)
box("Metal2", -DRIVER_OUT, TIE_LOW + 1.0, DRIVER_OUT, VSS_LOW[1])
box("Metal2", -DRIVER_OUT, VSS_HIGH[0], DRIVER_OUT, TIE_HIGH + 1.0)

# lanes to the error amplifier, begun at the left edge so that they cross
# both o1 straps, both Rz straps and both trunks
VCMFB_LANE, DREF_LANE = TIE_HIGH + 1.75, TIE_HIGH + 2.65
AMP_X = 55.0
hwire("Metal2", VCMFB_LANE, EDGE_LEFT + 0.2, AMP_X + 1.4, 0.6)
hwire("Metal2", DREF_LANE, EDGE_LEFT + 0.2, AMP_X + 2.9, 0.6)
strap(-1.0, sum(VCMFB_BUS) / 2 - 0.4, VCMFB_LANE + 0.3, [(sum(VCMFB_BUS) / 2, 1), (VCMFB_LANE, 1)])
strap(1.0, sum(DREF_BUS) / 2 - 0.4, DREF_LANE + 0.3, [(sum(DREF_BUS) / 2, 1), (DREF_LANE, 1)])


# STAGE-1 INPUT PAIR
# ABBA over BAAB, each instance one 12-finger PCell. The upper row is the
# lower one turned through 180 degrees with A and B exchanged, so each gate
# has one line between the rows and one at an outer edge, beside an ntap row
# on tail, and o1p and o1n have the same neighbours. gp leaves on the left
# strap and gn on the right one.

PAIR_FINGER, PAIR_L = 8.0, 0.6
PAIR_TAP = DREF_LANE + 0.9
ROW_TWO = PAIR_TAP + 2.0
ROW_ONE = ROW_TWO + PAIR_FINGER + 1.5
PAIR_TOP_TAP = ROW_ONE + PAIR_FINGER + 1.0
PAIR_X = -(2 * activ_width(1, PAIR_L) + 4 * activ_width(12, PAIR_L) + 5 * 0.6) / 2
GATE_X = -PAIR_X + 1.1

pair_rows, gp_lines, gn_lines = [], [], []
for y, order, drains, flip in ((ROW_TWO, "BAAB", {"A": "o1p", "B": "o1n"}, False), (ROW_ONE, "ABBA", {"B": "o1n", "A": "o1p"}, True)):
    roles, buses = primitives.pair_row(canvas, "pmosHV", PAIR_L, PAIR_X, y, PAIR_FINGER, [(role, 12) for role in order], drains, "tail",
                                       2.2, flip=flip)
    box("pSD", PAIR_X - 0.18, y - 0.40, -PAIR_X + 0.18, y + PAIR_FINGER + 0.40)  # the hv PCells' own pSD reaches 0.40 past Activ
    gp_lines.append(pair_gates(roles["A"], 1, x1=-GATE_X - 0.4))
    gn_lines.append(pair_gates(roles["B"], -1, x2=GATE_X + 0.4))
    pair_rows.append(buses)
strap(-GATE_X, gp_lines[0] - 0.2, gp_lines[1] + 0.2, [(y, 1) for y in gp_lines])
strap(GATE_X, gn_lines[0] - 0.2, gn_lines[1] + 0.2, [(y, 1) for y in gn_lines])

for y in (PAIR_TAP, PAIR_TOP_TAP):
    tie_row("ntap1", PAIR_X + 0.23, -PAIR_X - 0.23, y)
PAIR_WELL_TOP = PAIR_TOP_TAP + 1.4
box("NWell", PAIR_X - 0.7, PAIR_TAP - 0.4, -PAIR_X + 0.7, PAIR_WELL_TOP)

for sign, side in SIDES:
    net, bus = "o1" + side, O1P_BUS if sign < 0 else O1N_BUS
    lands = [(sum(bus) / 2, 1), (sum(PLATE) / 2, 2), (PULL_Y + 0.25, 1)]
    lands += [(sum(buses[net]) / 2, 2) for buses in pair_rows]
    strap(sign * O1_X, bus[0], max(buses[net][1] for buses in pair_rows), lands)


# PMOS CURRENT SOURCES
# Five rows in one NWell at vdd: per row 28 stage-2 load units a side and 9
# tail units between them, all on vbp. The tail's odd count leaves a drain at
# one end, so its orientation alternates from row to row. The error
# amplifier's tail and the divider switch extend the lowest row to the right.
# ntap rows under the lowest row and over the highest keep every row within
# the 20 um of LU.a.

SOURCE_FINGER, SOURCE_L = 5.0, 1.0
LOAD_UNITS = 28  # stage-2 load units a side in each row
SOURCE_TIE = PAIR_WELL_TOP + 0.4
LOW_TAP = SOURCE_TIE + 1.64
ROWS = [SOURCE_TIE + 3.6 + k * 5.94 for k in range(5)]
SOURCE_X = -(2 * activ_width(LOAD_UNITS, SOURCE_L) + activ_width(9, SOURCE_L) + 1.2) / 2
VDD_TAP = ROWS[-1] + SOURCE_FINGER + 1.0
TAIL2_X, SWITCH_X = 50.5, 90.0

vbp_lines = []
for n, y in enumerate(ROWS):
    vdd_bus, drain_bus = (y + 0.25, y + 2.15), (y + 2.65, y + 4.55)
    buses = {"vdd": vdd_bus, "outp": drain_bus, "tail": drain_bus, "outn": drain_bus, "tail2": drain_bus}
    tail = alternate(9, "vdd", "tail") if n % 2 == 0 else alternate(9, "tail", "vdd")
    row = unit_row("pmosHV", SOURCE_FINGER, SOURCE_L, SOURCE_X, y, [
        (LOAD_UNITS, alternate(LOAD_UNITS, "vdd", "outp")), (9, tail), (LOAD_UNITS, alternate(LOAD_UNITS, "vdd", "outn"))], buses)
    left, middle, right = row
    box("Metal2", -TRUNK_X - 0.5, drain_bus[0], left.right, drain_bus[1])
    box("Metal2", middle.x, drain_bus[0], middle.right, drain_bus[1])
    box("Metal2", right.x, drain_bus[0], TRUNK_X + 0.5, drain_bus[1])
    if n == 0:
        tail2, = unit_row("pmosHV", SOURCE_FINGER, SOURCE_L, TAIL2_X, y, [(15, alternate(15, "vdd", "tail2"))], buses)
        switch = Transistor(canvas, "pmosHV", 6.0, 0.4, 2, SWITCH_X, y)
        for x in (switch.strips[0], switch.strips[2]):
            via(1, x, sum(vdd_bus) / 2, 1, 2)
        box("Metal2", tail2.x, drain_bus[0], tail2.right, drain_bus[1])
        box("Metal2", SOURCE_X, vdd_bus[0], switch.right, vdd_bus[1])
        vbp_lines.append(gate_line(row, 1, x2=tail2.gates[-1] + 0.5))
        gate_bar([tail2], 1)
        for x in tail2.gates:
            via(1, x, vbp_lines[0])
    else:
        box("Metal2", SOURCE_X, vdd_bus[0], -SOURCE_X, vdd_bus[1])
        vbp_lines.append(gate_line(row, 1))
box("pSD", SOURCE_X - 0.18, ROWS[0] - 0.40, -SOURCE_X + 0.18, ROWS[-1] + SOURCE_FINGER + 0.40)
tie_row("ntap1", SOURCE_X, -SOURCE_X, VDD_TAP)
tie_row("ntap1", SOURCE_X, switch.right, LOW_TAP)
box("NWell", SOURCE_X - 0.7, SOURCE_TIE + 1.4, -SOURCE_X + 0.7, VDD_TAP + 1.4)
box("NWell", -SOURCE_X, SOURCE_TIE + 1.4, switch.right + 0.7, switch.top + 0.7)

for x in (-8.0, 8.0):
    strap(x, vbp_lines[0] - 0.2, vbp_lines[-1] + 0.2, [(y, 1) for y in vbp_lines])
for x in range(12, int(-SOURCE_X) - 2, 6):
    for sign in (-1, 1):
        strap(sign * x, LOW_TAP, VDD_TAP + 1.0, [(LOW_TAP + 0.5, 2)] + [(y + 1.2, 2) for y in ROWS] + [(VDD_TAP + 0.5, 2)])
for x in (-4.0, 0.0, 4.0):
    strap(x, PAIR_TAP, ROWS[-1] + 4.55, [(PAIR_TAP + 0.5, 2), (PAIR_TOP_TAP + 0.5, 2)] + [(sum(buses["tail"]) / 2, 2) for buses in pair_rows]
          + [(y + 3.6, 2) for y in ROWS])

# ties between the pair's NWell and this one
tie_row("ptap1", EDGE_LEFT, 97.0, SOURCE_TIE)

# vss straps from the bottom ties up to here
for sign in (-1, 1):
    strap(sign * VSS_X, TIE_LOW, SOURCE_TIE + 1.0, [(TIE_LOW + 0.5, 2), (TIE_HIGH + 0.5, 2), (SOURCE_TIE + 0.5, 2)])


# COMPENSATION
# Rz beside the pair, Cc over the current sources, each side the mirror of
# the other. Rz's o1 end drops to the driver plate, its other end rises on
# Metal4 to Cc's bottom plate, and Cc's top plate leaves on TopMetal1 to the
# output trunk.

RZ_X, RZ_BOTTOM, RZ_BODY = 30.4, PAIR_TAP + 0.6, 18.3
CC_SIDE, CC_BOTTOM = 29.4, VDD_TAP + 2.5
CC_TOP_Y = CC_BOTTOM + 2.5
for sign in (-1, 1):
    x = sign * RZ_X
    place("rppd", x - 1.0, RZ_BOTTOM, w="2u", l=length(RZ_BODY), b="0")
    (_, bottom), (_, top) = resistor_heads(x - 1.0, RZ_BOTTOM, RZ_BODY, 2.0)
    stack(x, bottom, 1, 3)
    strap(x, sum(PLATE) / 2 - 0.4, bottom, [(sum(PLATE) / 2, 2)])
    stack(x, top, 1, 4)
    vwire("Metal4", x, top, CC_BOTTOM - 0.5, 0.8)
    box("Metal5", x - 1.0, CC_BOTTOM - 1.6, x + 1.0, CC_BOTTOM - 0.4)
    via(4, x, CC_BOTTOM - 1.0, 2, 2)
    cap_x = 2.0 if sign > 0 else -2.0 - CC_SIDE
    place("cmim", cap_x, CC_BOTTOM, w=length(CC_SIDE), l=length(CC_SIDE))

    trunk = sign * TRUNK_X
    vwire("Metal3", trunk, DRAIN_LOW[0], CC_TOP_Y + 0.5, 1.0)
    for y in [sum(DRAIN_LOW) / 2, sum(DRAIN_HIGH) / 2] + [y + 3.6 for y in ROWS]:
        via(2, trunk, y, 2, 2)
    stack(trunk, CC_TOP_Y, 3, 6)
    box("TopMetal1", min(trunk, x), CC_TOP_Y - 1.0, max(trunk, x), CC_TOP_Y + 1.0)


# ERROR AMPLIFIER
# Its pair under its tail, ABBA with each instance as two 6-finger PCells, in
# an NWell of its own on tail2.

AMP_FINGER, AMP_L = 8.0, 0.5
AMP_TAP = PAIR_TAP + 2.6
AMP_ROW = AMP_TAP + 2.0
amplifier, amp_buses = primitives.pair_row(canvas, "pmosHV", AMP_L, AMP_X, AMP_ROW, AMP_FINGER, [("A", 6), ("B", 6), ("B", 6), ("A", 6)],
                                           {"A": "vcmfb", "B": "dref"}, "tail2", 2.2)
AMP_RIGHT = AMP_X + 2 * activ_width(1, AMP_L) + 4 * activ_width(6, AMP_L) + 5 * 0.6
box("pSD", AMP_X - 0.18, AMP_ROW - 0.40, AMP_RIGHT + 0.18, AMP_ROW + AMP_FINGER + 0.40)
vcs_y = pair_gates(amplifier["A"], 1)
vref_y = pair_gates(amplifier["B"], -1)
tie_row("ntap1", AMP_X + 0.23, AMP_RIGHT - 0.23, AMP_TAP)
box("NWell", AMP_X - 0.7, AMP_TAP - 0.4, AMP_RIGHT + 0.7, AMP_ROW + AMP_FINGER + 0.7)

strap(AMP_X + 1.0, VCMFB_LANE - 0.3, sum(amp_buses["vcmfb"]) / 2 + 0.4, [(VCMFB_LANE, 1), (sum(amp_buses["vcmfb"]) / 2, 2)])
strap(AMP_X + 2.5, DREF_LANE - 0.3, sum(amp_buses["dref"]) / 2 + 0.4, [(DREF_LANE, 1), (sum(amp_buses["dref"]) / 2, 2)])
for x in (62.0, 68.0):
    strap(x, AMP_TAP, ROWS[0] + 4.55, [(AMP_TAP + 0.5, 2), (sum(amp_buses["tail2"]) / 2, 2), (ROWS[0] + 3.6, 2)])


# DIVIDERS
# The reference over the tail, the sense divider over it, both folded at
# alternate ends with a dummy unit at each end of a row. The sense divider is
# mirrored about its unit 8: sp1..sp6 on units 1..6, sg on 7..9, sn6..sn1 on
# 10..15.

DIVIDER_X, PITCH, UNIT = AMP_X, 1.9, 14.0
REF_BOTTOM = ROWS[0] + 8.2
SENSE_BOTTOM = REF_BOTTOM + UNIT + 2.2
CMFB_VSS_X = 49.6
reference_heads, sense_heads = primitives.cmfb_dividers(canvas, DIVIDER_X, REF_BOTTOM, SENSE_BOTTOM, UNIT, PITCH)

# reference ends
(x0, y), (x1, _) = reference_heads[0][0], reference_heads[1][0]
via(1, x0, y)
via(1, x1, y)
hwire("Metal2", y, CMFB_VSS_X, x1 + 0.2, 0.4)
via(2, CMFB_VSS_X, y, 2, 1)
(x20, rtop_y), (x21, _) = reference_heads[20][0], reference_heads[21][0]
via(1, x20, rtop_y)
via(1, x21, rtop_y)
hwire("Metal2", rtop_y, x20 - 0.2, x21 + 0.2, 0.4)
vref_x = (reference_heads[5][1][0] + reference_heads[6][1][0]) / 2
stack(vref_x, reference_heads[5][1][1], 1, 3)
strap(vref_x, vref_y - 0.2, reference_heads[5][1][1] + 0.2, [(vref_y, 1)])

# switch drain up to rtop, its gate down to the pd lane
JOG_Y = switch.top + 1.1
drain = switch.strips[1]
vwire("Metal1", drain, switch.top - 0.2, JOG_Y + 0.13, 0.16)
hwire("Metal1", JOG_Y, drain - 0.08, x20 + 0.13, 0.26)
vwire("Metal1", x20, JOG_Y - 0.13, rtop_y, 0.26)
switch_gate_y = gate_bar([switch], -1)
stack(drain, switch_gate_y, 1, 4)
vwire("Metal4", drain, PD_Y - 0.2, switch_gate_y + 0.2, 0.4)

# vocm tap, out to the right edge on Metal3
EDGE = canvas.top.dbbox().right
vocm_x = (reference_heads[10][0][0] + reference_heads[11][0][0]) / 2
stack(vocm_x, rtop_y, 1, 3)
hwire("Metal3", rtop_y, vocm_x - 0.2, EDGE, 0.4)

# sense ends: vss at the top, vcs at the bottom, mirrored about unit 8
(x0, y), (x9, _), (x16, _) = sense_heads[0][1], sense_heads[9][1], sense_heads[16][1]
for x in (x0, x9, x16):
    via(1, x, y)
hwire("Metal2", y, CMFB_VSS_X, x16 + 0.2, 0.4)
via(2, CMFB_VSS_X, y, 2, 1)
(x6, vcs_head_y), (x10, _) = sense_heads[6][0], sense_heads[10][0]
vcs_x = sense_heads[8][0][0]
via(1, x6, vcs_head_y)
via(1, x10, vcs_head_y)
hwire("Metal2", vcs_head_y, x6 - 0.2, x10 + 0.2, 0.4)

# vss trunk of the CMFB, from the bottom ties to the sense divider
vwire("Metal3", CMFB_VSS_X, TIE_LOW, y + 0.4, 0.8)
via(2, CMFB_VSS_X, TIE_LOW + 0.5, 2, 2)
via(2, CMFB_VSS_X, SOURCE_TIE + 0.5, 2, 2)


# SENSE CAPACITORS
# csp and csn over the sense divider, mirrored about vcs, their bottom plates
# joined on Metal5. csg sits in the lower right corner, its top plate reached
# through the vcs strap, which runs from there to the sense caps.

SENSE_CAP, GROUND_CAP = 11.5, 14.4
CS_BOTTOM = SENSE_BOTTOM + UNIT + 3.0
CS_OFFSET = 16.0
for sign in (-1, 1):
    cap_x = vcs_x + sign * CS_OFFSET - SENSE_CAP / 2
    place("cmim", cap_x, CS_BOTTOM, w=length(SENSE_CAP), l=length(SENSE_CAP))
    head_x, head_y = sense_heads[1 if sign < 0 else 15][0]
    stack(head_x, head_y, 1, 3)
    vwire("Metal3", head_x, head_y - 0.2, CS_BOTTOM - 1.2, 0.6)
    stack(head_x, CS_BOTTOM - 1.4, 3, 6)
    box("TopMetal1", head_x - 1.0, CS_BOTTOM - 2.2, head_x + 1.0, CS_BOTTOM + 2.0)
CS_MIDDLE = CS_BOTTOM + SENSE_CAP / 2
box("Metal5", vcs_x - CS_OFFSET + SENSE_CAP / 2, CS_MIDDLE - 1.0, vcs_x + CS_OFFSET - SENSE_CAP / 2, CS_MIDDLE + 1.0)
stack(vcs_x, CS_MIDDLE, 3, 5)

CSG_Y, CSG_TOP = 1.0, 17.2
place("cmim", vcs_x - GROUND_CAP / 2, CSG_Y, w=length(GROUND_CAP), l=length(GROUND_CAP))
stack(vcs_x, CSG_TOP, 3, 6)
box("TopMetal1", vcs_x - 1.0, CSG_Y + GROUND_CAP - 1.5, vcs_x + 1.0, CSG_TOP + 0.82)
vwire("Metal3", vcs_x, CSG_TOP - 0.2, CS_MIDDLE + 0.2, 0.8)
for y in (vcs_head_y, vcs_y):
    via(2, vcs_x, y, 2, 1)
ground_x = vcs_x - GROUND_CAP / 2 + 1.0
stack(ground_x, TIE_LOW + 0.5, 2, 5)
box("Metal5", ground_x - 0.6, TIE_LOW + 0.1, ground_x + 0.6, CSG_Y)


# POWER-DOWN
# pd runs on Metal4 through the upper NMOS row, from the left edge, so that it
# crosses both o1 straps as the lanes do, to the right edge.

hwire("Metal4", PD_Y, EDGE_LEFT + 0.2, EDGE - 0.2, 0.4)
stack(EDGE - 0.6, PD_Y, 3, 4)
box("Metal3", EDGE - 1.0, PD_Y - 0.4, EDGE - 0.2, PD_Y + 0.4)


# PORTS

label("vss", "Metal2", 0.0, TIE_LOW + 0.5)
label("vdd", "Metal2", 0.0, VDD_TAP + 0.5)
label("vbp", "Metal3", -8.0, ROWS[2])
label("gp", "Metal3", -GATE_X, sum(gp_lines) / 2)
label("gn", "Metal3", GATE_X, sum(gn_lines) / 2)
label("outp", "Metal3", -TRUNK_X, ROWS[0] - 6.0)
label("outn", "Metal3", TRUNK_X, ROWS[0] - 6.0)
label("sensep", "Metal3", sense_heads[1][0][0], SENSE_BOTTOM + 4.0)
label("sensen", "Metal3", sense_heads[15][0][0], SENSE_BOTTOM + 4.0)
label("vocm", "Metal3", EDGE - 0.2, rtop_y)
label("pd", "Metal3", EDGE - 0.6, PD_Y)


canvas.write("build/gds/hv/ota_core.gds")
