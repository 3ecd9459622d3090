from functools import partial

import primitives
from primitives import Transistor, alternate, resistor_heads

canvas = primitives.Canvas("bias")
box, hwire, vwire, via, strap, label, place = (
    canvas.box, canvas.hwire, canvas.vwire, canvas.via, canvas.strap, canvas.label, canvas.place)
unit_row, gate_bar, gate_line, dummy, tie_row = (
    partial(function, canvas) for function in (primitives.unit_row, primitives.gate_bar, primitives.gate_line, primitives.dummy, primitives.tie_row))


def tap_strip(x, y1, y2):
    """Source or drain strip carried on Metal1 past its PCell to a Via1 at y2."""
    vwire("Metal1", x, min(y1, y2 - 0.145), max(y1, y2 + 0.145), 0.16)
    via(1, x, y2)


# FLOORPLAN
# rcas on the left; one NMOS row with the mirror and the cascode beside it,
# the PMOS row over it in one NWell, and the NMOS switches at the right end
# under the Metal3 lines of pdb, iref and pd. The rcas ends sit level with
# the two gate lines they feed: ngate under the NMOS row, cascode over it.

TOP, RIGHT = 19.6, 35.6
PTAP = 0.3
ROW = 2.4          # NMOS Activ
PMOS_ROW = 12.0    # PMOS Activ
NTAP = 18.0
ROWS_X = 10.2
NGATE_Y, CASCODE_Y = ROW - 0.38, ROW + 8.38
RAIL_X, VBP_X = 11.7, 23.5
PDB_X, IREF_X, PD_X = 33.2, 34.2, 35.2


# RCAS
# Three rhigh units between two dummies: cascode at the top of unit 1,
# folded at the bottom and the top, ngate at the bottom of unit 3.

PITCH, UNIT, RES_X = 1.9, 14.0, 0.2
RES_BOTTOM = NGATE_Y + 0.28

heads = []
for n in range(5):
    x = RES_X + n * PITCH
    place("rhigh", x, RES_BOTTOM, w="1u", l=f"{UNIT:g}u", b="0")
    heads.append(resistor_heads(x, RES_BOTTOM, UNIT, 1.0))

for n, end in ((1, 0), (2, 1)):
    (x1, y), (x2, _) = heads[n][end], heads[n + 1][end]
    box("Metal1", x1 - 0.48, y - 0.13, x2 + 0.48, y + 0.13)

for n in (0, 4):  # dummies, on the substrate tie
    x, top = heads[n][1]
    vwire("Metal1", x, PTAP + 0.5, top + 0.13, 0.3)

cascode_x, cascode_top = heads[1][1]
ngate_x, _ = heads[3][0]


# NMOS ROW
# Dummy, mb1, mb0, mb1, dummy, then mb1c's four fingers and a last dummy,
# every mirror source on the left. Three Metal2 levels over the fingers:
# ngate over mb0 and vbp over mb1c share the lowest, so mb0's drain drops
# straight onto the ngate line below the row.

LEVEL_A, LEVEL_B, LEVEL_C = (ROW + 0.3, ROW + 2.1), (ROW + 2.5, ROW + 4.3), (ROW + 4.7, ROW + 6.5)
row = unit_row("nmosHV", 8.0, 1.0, ROWS_X, ROW, [
    (1, ["vss", "vss"]),
    (1, ["vss", "ncas1"]),
    (1, ["vss", "ngate"]),
    (1, ["vss", "ncas1"]),
    (1, ["vss", "vss"]),
    (4, alternate(4, "ncas1", "vbp")),
    (1, ["vss", "vss"]),
], {"vss": LEVEL_C, "ncas1": LEVEL_B, "ngate": LEVEL_A, "vbp": LEVEL_A})
mb1_left, mb0, mb1_right, mb1c, last_dummy = row[1], row[2], row[3], row[5], row[6]
for device in (row[0], row[4], last_dummy):
    dummy(device)

box("Metal2", row[0].x, LEVEL_C[0], last_dummy.right, LEVEL_C[1])
box("Metal2", mb1_left.x, LEVEL_B[0], mb1c.right, LEVEL_B[1])
box("Metal2", mb1c.x, LEVEL_A[0], mb1c.right, LEVEL_A[1])
box("Metal2", mb0.x, NGATE_Y, mb0.right, LEVEL_A[1])  # diode

# gate lines, each run out to its rcas end
SWITCH_X = last_dummy.right + 0.6
gate_line([mb1_left, mb0, mb1_right], -1, x1=ngate_x - 0.2, x2=SWITCH_X + 0.35)
via(1, ngate_x, NGATE_Y)
gate_line([mb1c], 1, x1=cascode_x - 0.2, x2=SWITCH_X + 1.18)
vwire("Metal2", cascode_x, CASCODE_Y - 0.2, cascode_top + 0.2, 0.4)
via(1, cascode_x, cascode_top)


# PMOS ROW
# mpd's five fingers between dummies, then the vbp switch, the inverter's
# PMOS and the transmission gate's PMOS, all in the diode's NWell. pd joins
# the last two gates over the row and pdb leaves the vbp switch under it.
# The inverter's PMOS is placed 1 um up from the row. At 2 um up its
# ThickGateOx met the vbp switch's corner to corner in a neck under TGO.f,
# which closing does not fill.

VDD_BUS, VBP_BUS = (PMOS_ROW + 0.3, PMOS_ROW + 1.9), (PMOS_ROW + 2.7, PMOS_ROW + 4.6)
PD_HIGH, PDB_LOW, IREF_HIGH = PMOS_ROW + 4.38, PMOS_ROW - 0.38, PMOS_ROW + 1.5

diode = unit_row("pmosHV", 5.0, 1.0, ROWS_X, PMOS_ROW, [
    (1, ["vdd", "vdd"]),
    (5, alternate(5, "vdd", "vbp")),
    (1, ["vdd", "vdd"]),
], {"vdd": VDD_BUS, "vbp": VBP_BUS})
mpd = diode[1]
dummy(diode[0])
dummy(diode[2])
vbp_line = gate_line([mpd], 1)
box("Metal2", mpd.x, VBP_BUS[0], mpd.right, vbp_line)

vbp_off = Transistor(canvas, "pmosHV", 1.0, 1.0, 1, diode[2].right + 0.6, PMOS_ROW)
inverter_p = Transistor(canvas, "pmosHV", 2.0, 0.4, 1, vbp_off.right + 0.6, PMOS_ROW + 1.0)
gate_p = Transistor(canvas, "pmosHV", 4.0, 0.4, 2, inverter_p.right + 0.6, PMOS_ROW)

box("Metal2", diode[0].x, VDD_BUS[0], inverter_p.strips[0] + 0.2, VDD_BUS[1])
box("Metal2", mpd.x, VBP_BUS[0], vbp_off.strips[1] + 0.3, VBP_BUS[1])
tap_strip(vbp_off.strips[0], vbp_off.top, sum(VDD_BUS) / 2)
tap_strip(vbp_off.strips[1], vbp_off.top, sum(VBP_BUS) / 2)
tap_strip(inverter_p.strips[0], inverter_p.y, sum(VDD_BUS) / 2)

gate_bar([vbp_off], -1)
via(1, vbp_off.gates[0], PDB_LOW)
hwire("Metal2", PDB_LOW, vbp_off.gates[0] - 0.2, PDB_X, 0.3)
tap_strip(inverter_p.strips[1], inverter_p.y, PMOS_ROW + 0.5)
vwire("Metal2", inverter_p.strips[1], PDB_LOW, PMOS_ROW + 0.5, 0.29)

inverter_gate = gate_bar([inverter_p], 1)
via(1, inverter_p.gates[0], inverter_gate)
vwire("Metal2", inverter_p.gates[0], inverter_gate, PD_HIGH, 0.29)
gate_bar([gate_p], 1)
for x in gate_p.gates:
    via(1, x, PD_HIGH)
hwire("Metal2", PD_HIGH, inverter_p.gates[0] - 0.2, PD_X, 0.3)

for x in (gate_p.strips[0], gate_p.strips[2]):
    via(1, x, IREF_HIGH)
hwire("Metal2", IREF_HIGH, gate_p.strips[0], IREF_X, 0.3)
tap_strip(gate_p.strips[1], PMOS_ROW, CASCODE_Y)

box("pSD", ROWS_X - 0.18, PMOS_ROW - 0.4, gate_p.right + 0.18, PMOS_ROW + 5.4)
tie_row("ntap1", ROWS_X + 0.3, gate_p.right, NTAP)
box("NWell", ROWS_X - 0.7, PMOS_ROW - 0.7, gate_p.right + 0.7, NTAP + 1.3)


# NMOS SWITCHES
# The inverter's NMOS and the ngate switch share a source and the pd gate,
# one PCell of two fingers; the transmission gate's NMOS sits over them.

pair = Transistor(canvas, "nmosHV", 1.0, 0.45, 2, SWITCH_X, ROW)
gate_n = Transistor(canvas, "nmosHV", 4.0, 0.45, 1, SWITCH_X, ROW + 2.6)
ngate_strip, vss_strip, pdb_strip = pair.strips

tap_strip(ngate_strip, ROW, NGATE_Y)
vwire("Metal1", vss_strip, PTAP + 0.5, ROW + 0.2, 0.16)
tap_strip(pdb_strip, ROW, ROW + 0.5)
hwire("Metal2", ROW + 0.5, pdb_strip, PDB_X, 0.3)
pd_low = gate_bar([pair], 1)
for x in pair.gates:
    via(1, x, pd_low)
hwire("Metal2", pd_low, pair.gates[0] - 0.2, PD_X, 0.3)

pdb_gate = gate_bar([gate_n], -1)
via(1, gate_n.gates[0], pdb_gate)
hwire("Metal2", pdb_gate, gate_n.gates[0] - 0.2, PDB_X, 0.3)
iref_low = gate_n.y + 2.0
via(1, gate_n.strips[0], iref_low)
hwire("Metal2", iref_low, gate_n.strips[0], IREF_X, 0.3)
tap_strip(gate_n.strips[1], gate_n.top, CASCODE_Y)


# METAL3 LINES, TIES AND STRAPS

vwire("Metal3", PDB_X, ROW + 0.2, PDB_LOW + 0.3, 0.5)
vwire("Metal3", IREF_X, 0.0, IREF_HIGH + 0.3, 0.5)
vwire("Metal3", PD_X, 0.0, PD_HIGH + 0.3, 0.5)
for x, y in ((PDB_X, ROW + 0.5), (PDB_X, pdb_gate), (PDB_X, PDB_LOW), (IREF_X, iref_low), (IREF_X, IREF_HIGH),
             (PD_X, pd_low), (PD_X, PD_HIGH)):
    via(2, x, y)

tie_row("ptap1", RES_X, RIGHT - 0.2, PTAP)
strap(RAIL_X, 0.0, LEVEL_C[1], [(PTAP + 0.5, 2), (sum(LEVEL_C) / 2, 2)])
strap(RAIL_X, VDD_BUS[0], TOP, [(sum(VDD_BUS) / 2, 2), (NTAP + 0.5, 2)])
strap(VBP_X, LEVEL_A[0], TOP, [(sum(LEVEL_A) / 2, 2), (sum(VBP_BUS) / 2, 2)])


# PORTS

label("vss", "Metal3", RAIL_X, 0.4)
label("iref", "Metal3", IREF_X, 0.4)
label("pd", "Metal3", PD_X, 0.4)
label("vdd", "Metal3", RAIL_X, TOP - 0.4)
label("vbp", "Metal3", VBP_X, TOP - 0.4)

bbox = canvas.write("build/gds/hv/bias.gds")
assert (bbox.left, bbox.bottom) == (0, 0), f"lower-left corner at {bbox.left}, {bbox.bottom}"
print(f"area {bbox.width() * bbox.height():.0f} um2")
