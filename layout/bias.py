from functools import partial

import primitives
from primitives import alternate, resistor_heads

canvas = primitives.Canvas("bias")
box, hwire, vwire, via, stack, strap, label, place = (
    canvas.box, canvas.hwire, canvas.vwire, canvas.via, canvas.stack, canvas.strap, canvas.label, canvas.place)
unit_row, gate_bar, gate_line, dummy, tie_row = (
    partial(function, canvas) for function in (primitives.unit_row, primitives.gate_bar, primitives.gate_line, primitives.dummy, primitives.tie_row))

TOP = 24.0  # the pin stubs set the bottom and top edges


# RCAS
# Eight units in series between a dummy at each end, folded at alternate
# ends, so the cascode node leaves at the bottom of unit 1 and ngate at the
# bottom of unit 8.

PITCH, WIDTH, BODY = 2.9, 2.0, 20.14
RES_X, RES_BOTTOM = 0.2, 2.6

heads = []
for n in range(10):
    x = RES_X + n * PITCH
    place("rppd", x, RES_BOTTOM, w="2u", l=f"{BODY}u", b="0")
    heads.append(resistor_heads(x, RES_BOTTOM, BODY, WIDTH))

for n in range(1, 8):
    end = 1 if n % 2 else 0
    (x1, y), (x2, _) = heads[n][end], heads[n + 1][end]
    box("Metal1", x1 - 0.48, y - 0.13, x2 + 0.48, y + 0.13)

# dummies, both heads on the substrate tie below
PTAP_BOTTOM = 0.4
for n in (0, 9):
    (x, _), (_, y2) = heads[n]
    vwire("Metal1", x, PTAP_BOTTOM + 0.5, y2, 0.3)

cascode_x, cascode_y = heads[1][0]
ngate_x, ngate_y = heads[8][0]


# NMOS ROWS
# mb1, mb0, mb1 between dummies with every source on the left, and the
# cascode's four fingers in one PCell above them.

COLUMN = RES_X + 9 * PITCH + WIDTH + 1.4
ROW_ONE, ROW_TWO = 2.4, 7.0

vss_one, ncas1_one, ngate_one = (ROW_ONE + 0.10, ROW_ONE + 0.90), (ROW_ONE + 1.16, ROW_ONE + 1.96), (ROW_ONE + 2.22, ROW_ONE + 3.02)
mirror = unit_row("nmos", 3.12, 1.04, COLUMN + 0.52, ROW_ONE, [
    (1, ["vss", "vss"]),
    (1, ["vss", "ncas1"]),
    (1, ["vss", "ngate"]),
    (1, ["vss", "ncas1"]),
    (1, ["vss", "vss"]),
], {"vss": vss_one, "ncas1": ncas1_one, "ngate": ngate_one})
left_dummy, mb1_left, mb0, mb1_right, right_dummy = mirror
box("Metal2", left_dummy.x, vss_one[0], right_dummy.right, vss_one[1])
box("Metal2", left_dummy.x, ncas1_one[0], right_dummy.right, ncas1_one[1])
box("Metal2", COLUMN - 0.2, ngate_one[0], right_dummy.right, ngate_one[1])
dummy(left_dummy)
dummy(right_dummy)
ngate_line = gate_line([mb1_left, mb0, mb1_right], 1)
box("Metal2", mb0.x, ngate_one[0], mb0.right, ngate_line)  # diode

# ngate from the end of rcas, round the row's left end
via(1, ngate_x, ngate_y)
hwire("Metal2", ngate_y, ngate_x - 0.2, COLUMN + 0.2, 0.4)
vwire("Metal2", COLUMN, ngate_y - 0.2, ngate_one[1], 0.4)

ncas1_two, vss_two, vbp_two = (ROW_TWO + 0.10, ROW_TWO + 1.90), (ROW_TWO + 2.70, ROW_TWO + 4.50), (ROW_TWO + 5.30, ROW_TWO + 7.10)
cascode_row = unit_row("nmos", 7.22, 0.52, COLUMN + 2.27, ROW_TWO, [
    (1, ["vss", "vss"]),
    (4, alternate(4, "ncas1", "vbp")),
    (1, ["vss", "vss"]),
], {"vss": vss_two, "ncas1": ncas1_two, "vbp": vbp_two})
for y1, y2 in (ncas1_two, vss_two, vbp_two):
    box("Metal2", cascode_row[0].x, y1, cascode_row[-1].right, y2)
dummy(cascode_row[0])
dummy(cascode_row[-1])

# The cascode node rises beside the iref pin's stub on Metal2 and runs over
# the resistors to the cascode gates and on to the transmission gate.
CASCODE_RISER = cascode_x - 0.7
CASCODE_X = 47.6  # the node's Metal3 line in the switch column
cascode_line = gate_line([cascode_row[1]], 1, x1=CASCODE_RISER - 0.2, x2=CASCODE_X + 0.15)
via(1, CASCODE_RISER, cascode_y)
vwire("Metal2", CASCODE_RISER, cascode_y, cascode_line + 0.2, 0.4)


# PMOS DIODE
# Five fingers between dummies in the NWell, gate line under the row.
# The fingers are 0.95 of the tail's unit, and the ntap stays where a full
# unit would put it.

ROW_THREE = 16.2
NTAP_BOTTOM = ROW_THREE + 4.8 + 0.85
vdd_three, vbp_three = (ROW_THREE + 0.25, ROW_THREE + 2.15), (ROW_THREE + 2.65, ROW_THREE + 4.55)
diode_row = unit_row("pmos", 4.56, 1.04, COLUMN, ROW_THREE, [
    (1, ["vdd", "vdd"]),
    (5, alternate(5, "vdd", "vbp")),
    (1, ["vdd", "vdd"]),
], {"vdd": vdd_three, "vbp": vbp_three})
for y1, y2 in (vdd_three, vbp_three):
    box("Metal2", diode_row[0].x, y1, diode_row[-1].right, y2)
dummy(diode_row[0])
dummy(diode_row[-1])
vbp_line = gate_line([diode_row[1]], -1)


# POWER-DOWN SWITCHES
# A column right of the rows, crossed by one Metal3 line each for pdb, pd,
# the iref pin and the cascode node. The PMOS devices share the diode's
# NWell and strap their sources up to its ntap; the NMOS sources strap down
# to the substrate tie.

PDB_X, PD_X, IREF_X = 43.0, 44.2, 45.4
LINE = 0.6


def transistor(kind, finger, gate, x, y):
    return primitives.Transistor(canvas, kind, finger, gate, 1, x, y)


def gate_head(devices, side):
    """Contacted poly bar over (side 1) or under (side -1) the fingers, widened past short gates to enclose the contacts. Returns its centre."""
    gates = [x for device in devices for x in device.gates]
    half = max(devices[0].gate / 2, 0.15)
    edge = devices[0].top + 0.18 if side > 0 else devices[0].y - 0.58
    box("GatPoly", gates[0] - half, edge, gates[-1] + half, edge + 0.40)
    for x in gates:
        box("Cont", x - 0.08, edge + 0.12, x + 0.08, edge + 0.28)
    box("Metal1", gates[0] - half, edge + 0.07, gates[-1] + half, edge + 0.33)
    return edge + 0.20


# ngate switch and inverter NMOS
ngate_off = transistor("nmos", 1.0, 0.13, right_dummy.right + 0.58, ROW_ONE)
inverter_n = transistor("nmos", 1.0, 0.13, ngate_off.x + 1.6, ROW_ONE)
for part in (ngate_off, inverter_n):
    vwire("Metal1", part.strips[0], PTAP_BOTTOM + 0.5, part.y + 0.2, 0.16)
    pd_low = gate_head([part], 1)
hwire("Metal1", pd_low, ngate_off.gates[0] - 0.15, PD_X + 0.15, 0.26)
stack(PD_X, pd_low, 1, 3)

drain_y = ROW_ONE + 0.5
via(1, ngate_off.strips[1], drain_y, 1, 2)
vwire("Metal2", ngate_off.strips[1], drain_y - 0.3, ngate_one[1], 0.3)
box("Metal2", right_dummy.right, ngate_one[0], ngate_off.strips[1] + 0.15, ngate_one[1])
via(1, inverter_n.strips[1], drain_y, 1, 2)
hwire("Metal2", drain_y, PDB_X, inverter_n.strips[1], 0.3)
via(2, PDB_X, drain_y)

# transmission gate NMOS, iref pin on the left strip
gate_n = transistor("nmos", 2.0, 0.13, IREF_X + 0.6, 6.1)
IREF_Y = gate_n.y + 0.5
via(1, gate_n.strips[0], IREF_Y)
via(2, IREF_X, IREF_Y)
cascode_low = gate_n.y + 1.5
via(1, gate_n.strips[1], cascode_low)
hwire("Metal2", cascode_low, gate_n.strips[1], CASCODE_X, 0.3)
via(2, CASCODE_X, cascode_low)
via(2, CASCODE_X, cascode_line)
pdb_low = gate_head([gate_n], 1)
hwire("Metal1", pdb_low, PDB_X - 0.15, gate_n.gates[0] + 0.15, 0.26)
stack(PDB_X, pdb_low, 1, 3)

# vbp switch and inverter PMOS, under the ntap
PMOS_Y = ROW_THREE + 3.6
vbp_off = transistor("pmos", 1.0, 0.5, diode_row[-1].right + 0.66, PMOS_Y)
inverter_p = transistor("pmos", 1.0, 0.13, vbp_off.x + 2.2, PMOS_Y)
for part in (vbp_off, inverter_p):
    vwire("Metal1", part.strips[1], part.top - 0.2, NTAP_BOTTOM + 0.5, 0.16)
vbp_y = PMOS_Y + 0.2
via(1, vbp_off.strips[0], vbp_y)
hwire("Metal2", vbp_y, diode_row[-1].right - 0.1, vbp_off.strips[0] + 0.145, 0.29)
pdb_high = gate_head([vbp_off], -1)
stack(PDB_X, pdb_high, 1, 3)
pd_high = gate_head([inverter_p], -1)
hwire("Metal1", pd_high, PD_X - 0.15, inverter_p.gates[0], 0.26)
stack(PD_X, pd_high, 1, 3)
pdb_top = PMOS_Y + 0.75
via(1, inverter_p.strips[0], pdb_top)
hwire("Metal2", pdb_top, PDB_X, inverter_p.strips[0], 0.3)
via(2, PDB_X, pdb_top)

# transmission gate PMOS, five fingers between the iref and cascode buses
iref_bus, cascode_bus = (ROW_THREE + 0.2, ROW_THREE + 1.0), (ROW_THREE + 3.0, ROW_THREE + 3.8)
gate_p = unit_row("pmos", 4.0, 0.13, gate_n.x, ROW_THREE, [(5, alternate(5, "iref", "cascode"))],
                  {"iref": iref_bus, "cascode": cascode_bus})[0]
box("Metal2", IREF_X - 0.15, iref_bus[0], gate_p.right, iref_bus[1])
box("Metal2", gate_p.x, cascode_bus[0], gate_p.right, cascode_bus[1])
via(2, IREF_X, sum(iref_bus) / 2, 1, 2)
via(2, CASCODE_X, sum(cascode_bus) / 2, 1, 2)
pd_gate = gate_head([gate_p], -1)
hwire("Metal1", pd_gate, PD_X - 0.15, gate_p.gates[0], 0.26)
stack(PD_X, pd_gate, 1, 3)

# Metal3 lines
vwire("Metal3", PDB_X, drain_y - 0.3, pdb_top + 0.3, LINE)
vwire("Metal3", PD_X, 0.0, pd_high + 0.3, LINE)
vwire("Metal3", IREF_X, IREF_Y - 0.3, sum(iref_bus) / 2 + 0.3, LINE)
vwire("Metal3", CASCODE_X, cascode_low - 0.3, sum(cascode_bus) / 2 + 0.3, LINE)

RIGHT = gate_p.right + 0.35


# IREF PIN
# The pin keeps its stub at the bottom edge and crosses to the column on
# Metal2, between the mirror's gate line and the cascode row.

IREF_STUB = cascode_x
vwire("Metal3", IREF_STUB, 0.0, IREF_Y + 0.3, 0.8)
via(2, IREF_STUB, IREF_Y)
hwire("Metal2", IREF_Y, IREF_STUB, gate_n.strips[0], 0.4)


# WELL, TIES AND STRAPS

box("pSD", COLUMN - 0.18, ROW_THREE - 0.30, gate_p.right + 0.18, ROW_THREE + 5.10)
tie_row("ntap1", COLUMN, RIGHT - 0.5, NTAP_BOTTOM)
box("NWell", COLUMN - 0.5, ROW_THREE - 0.9, RIGHT, NTAP_BOTTOM + 1.3)
tie_row("ptap1", 0.4, RIGHT, PTAP_BOTTOM)

VSS_X, NCAS1_X, VBP_X = COLUMN + 3.5, COLUMN + 6.0, COLUMN + 8.5
strap(VSS_X, 0.0, vss_two[1], [(PTAP_BOTTOM + 0.5, 2), (sum(vss_one) / 2, 2), (sum(vss_two) / 2, 2)])
strap(NCAS1_X, ncas1_one[0], ncas1_two[1], [(sum(ncas1_one) / 2, 2), (sum(ncas1_two) / 2, 2)])
strap(VBP_X, vbp_two[0], TOP, [(sum(vbp_two) / 2, 2), (vbp_line, 1), (sum(vbp_three) / 2, 2)])
strap(VSS_X, vdd_three[0], TOP, [(sum(vdd_three) / 2, 2), (NTAP_BOTTOM + 0.5, 2)])


# PORTS

label("iref", "Metal3", IREF_STUB, 0.4)
label("pd", "Metal3", PD_X, 0.4)
label("vss", "Metal3", VSS_X, 0.4)
label("vbp", "Metal3", VBP_X, TOP - 0.4)
label("vdd", "Metal3", VSS_X, TOP - 0.4)

bbox = canvas.write("build/gds/bias.gds")
assert (bbox.left, bbox.bottom) == (0, 0), f"lower-left corner at {bbox.left}, {bbox.bottom}"
