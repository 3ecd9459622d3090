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
# ends, so iref leaves at the bottom of unit 1 and ngate at the bottom of
# unit 8.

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

iref_x, iref_y = heads[1][0]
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

# iref over the resistors to the cascode gates
iref_line = gate_line([cascode_row[1]], 1, x1=iref_x - 0.4)
stack(iref_x, iref_y, 1, 3)
vwire("Metal3", iref_x, 0.0, iref_line + 0.4, 0.8)
via(2, iref_x, iref_line, 2, 1)


# PMOS DIODE
# Five fingers between dummies in their own NWell, gate line under the row.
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
box("pSD", COLUMN - 0.18, ROW_THREE - 0.30, diode_row[-1].right + 0.18, ROW_THREE + 5.10)
tie_row("ntap1", COLUMN, diode_row[-1].right, NTAP_BOTTOM)
box("NWell", COLUMN - 0.5, ROW_THREE - 0.9, diode_row[-1].right + 0.5, NTAP_BOTTOM + 1.3)


# TIES AND STRAPS

tie_row("ptap1", 0.4, diode_row[-1].right + 0.5, PTAP_BOTTOM)

VSS_X, NCAS1_X, VBP_X = COLUMN + 3.5, COLUMN + 6.0, COLUMN + 8.5
strap(VSS_X, 0.0, vss_two[1], [(PTAP_BOTTOM + 0.5, 2), (sum(vss_one) / 2, 2), (sum(vss_two) / 2, 2)])
strap(NCAS1_X, ncas1_one[0], ncas1_two[1], [(sum(ncas1_one) / 2, 2), (sum(ncas1_two) / 2, 2)])
strap(VBP_X, vbp_two[0], TOP, [(sum(vbp_two) / 2, 2), (vbp_line, 1), (sum(vbp_three) / 2, 2)])
strap(VSS_X, vdd_three[0], TOP, [(sum(vdd_three) / 2, 2), (NTAP_BOTTOM + 0.5, 2)])


# PORTS

label("iref", "Metal3", iref_x, 0.4)
label("vss", "Metal3", VSS_X, 0.4)
label("vbp", "Metal3", VBP_X, TOP - 0.4)
label("vdd", "Metal3", VSS_X, TOP - 0.4)

bbox = canvas.write("build/gds/bias.gds")
assert (bbox.left, bbox.bottom) == (0, 0), f"lower-left corner at {bbox.left}, {bbox.bottom}"
