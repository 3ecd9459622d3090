import os

import klayout.db as db

import primitives
from primitives import LAYERS, METALS, nm

canvas = primitives.Canvas("adc_driver")
layout, top = canvas.layout, canvas.top
box, hwire, vwire, via, stack, label = canvas.box, canvas.hwire, canvas.vwire, canvas.via, canvas.stack, canvas.label

GDS = "build/gds/adc_driver.gds"
LEF = "build/lef/adc_driver.lef"


# BLOCKS
# Each block's GDS is copied in under its own cell, so the kit's PCell
# variants of different blocks never share a name. Its ports are found from
# its own pin labels.

class Block:
    def __init__(self, name):
        source = db.Layout()
        source.read(f"build/gds/{name}.gds")
        self.source = source.top_cell()
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(self.source)
        self.size = self.source.dbbox()
        self.metal3 = db.Region(self.source.begin_shapes_rec(source.layer(*LAYERS["Metal3"]))).merged()
        self.pins = {}
        for number in (10, 30):
            texts = source.layer(number, 25)
            for shape in self.source.shapes(texts).each():
                if shape.is_text():
                    point = shape.text.trans.disp
                    self.pins[shape.text.string] = (point.x / 1000, point.y / 1000)
        self.x = self.y = 0.0

    def place(self, x, y):
        self.x, self.y = x, y
        top.insert(db.CellInstArray(self.cell.cell_index(), db.Trans(db.Point(nm(x), nm(y)))))

    def pin(self, name):
        x, y = self.pins[name]
        return self.x + x, self.y + y

    def stub_width(self, name):
        """Width of the Metal3 stub under a pin label on a top or bottom edge."""
        x, y = self.pins[name]
        probe = db.Region(db.Box(nm(x) - 5, nm(y) - 5, nm(x) + 5, nm(y) + 5))
        for polygon in self.metal3.interacting(probe).each():
            return min(polygon.bbox().width() / 1000, 1.0)
        raise SystemExit(f"layout: no Metal3 under the {name} label of {self.cell.name}")

    def left(self):
        return self.x + self.size.left

    def right(self):
        return self.x + self.size.right

    def bottom(self):
        return self.y + self.size.bottom

    def top_edge(self):
        return self.y + self.size.top


def extend(block, name, y_to):
    """Metal3 from a block's pin label straight out of the block to y_to, as wide as its stub."""
    x, y = block.pin(name)
    vwire("Metal3", x, min(y, y_to), max(y, y_to), block.stub_width(name))
    return x


# FLOORPLAN
# The core keeps its own coordinates. The gain network sits under it, centred
# so that its gp and gn pins lie under the core's; the bias sits under the
# CMFB, right of the core's vss trunk. The top is moved to the origin at the
# end.

core = Block("ota_core")
network = Block("gain_network")
bias = Block("bias")

CORE_BOTTOM, CORE_TOP = core.size.bottom, core.size.top
GAP = 2.0
LANE = CORE_BOTTOM - GAP / 2  # via stacks between the core and the blocks under it
BLOCK_TOP = CORE_BOTTOM - GAP

core.place(0.0, 0.0)
gp_x, gn_x = network.pins["gp"][0], network.pins["gn"][0]
network.place(-(gp_x + gn_x) / 2, BLOCK_TOP - network.size.top)
bias.place(60.0 - bias.size.left, BLOCK_TOP - bias.size.top)

BOTTOM = min(network.bottom(), bias.bottom()) - 1.0
LEFT, RIGHT = core.size.left, max(core.size.right, bias.right())
SENSE_P_Y, SENSE_N_Y = CORE_TOP + 1.0, CORE_TOP + 2.5
TOP = SENSE_N_Y + 1.0

# Core nets, as layout/ota_core.py draws them
TRUNK = 56.5                     # outp and outn Metal3 trunks at -56.5 and 56.5, y 1.2 to 61.4
TRUNK_STACK = 61.0               # the trunks' stacks up to the Cc top plates
SENSE_X = {"sensep": 63.4, "sensen": 90.0}
SENSE_STACK = 66.9               # the sense taps' stacks up to the sense capacitors
CORE_GATE = {"gp": (-11.8, 21.0), "gn": (11.8, 14.0)}
CORE_VBP = (11.1, 38.0)
VSS_TRUNK = 58.5                 # vss Metal3 trunks at -58.5 and 58.5, down to the core's bottom edge
VDD_STRAPS = [3.0, 9.0, 15.0, 22.0, 29.0, 36.0, 43.0, 50.0]   # vdd Metal3 straps, mirrored, y 28.4 to 46.2
VDD_Y, VBP_Y = 43.5, 38.0
VDD_RISER = 88.0                 # clear of the csg stack's Metal4 at x 93
CORE_PD = (101.7, 16.0)          # on the pd strap at the right edge, x 101.3 to 102.1, y 3.7 to 28.8


# GAIN NETWORK TO THE CORE
# gp and gn are a mirrored pair of Metal4 verticals of the same length; gn's
# runs on past its via to gp's height.

gate_top = max(y for _, y in CORE_GATE.values())
for net in ("gp", "gn"):
    x = extend(network, net, LANE)
    stack(x, LANE, 3, 4)
    vwire("Metal4", x, LANE, gate_top + 0.5, 0.8)
    stack(*CORE_GATE[net], 3, 4)

# The network's outputs cross the lane on Metal5, over gp and gn, and drop
# on to the core's trunks, a mirrored pair.
for net, sign in (("outp", -1), ("outn", 1)):
    x = extend(network, net, LANE)
    stack(x, LANE, 3, 5)
    hwire("Metal5", LANE, x, TRUNK * sign, 0.8)
    stack(TRUNK * sign, LANE, 4, 5)
    vwire("Metal4", TRUNK * sign, LANE, 3.0, 0.8)
    stack(TRUNK * sign, 2.6, 3, 4)


# OUTPUTS AND SENSE TAPS
# The outputs leave on Metal4 from the trunks' top stacks to the top edge.
# Both sense taps run on Metal5 over the core and drop on Metal4 to the
# sense capacitors' stacks. The outn tap is the shorter, so its Metal5 line
# runs on as a stub to the outp tap's length, and both outputs carry the
# same wire capacitance.

for sign in (-1, 1):
    vwire("Metal4", TRUNK * sign, TRUNK_STACK, TOP, 0.8)

taps = {"sensep": (-TRUNK, SENSE_P_Y), "sensen": (TRUNK, SENSE_N_Y)}
lengths = {net: SENSE_X[net] - x + y - SENSE_STACK for net, (x, y) in taps.items()}
for net, (x, y) in taps.items():
    stack(x, y, 4, 5)
    start = SENSE_X[net] - lengths["sensep"] + (y - SENSE_STACK)
    hwire("Metal5", y, start, SENSE_X[net] + 0.35, 0.8)
    stack(SENSE_X[net], y, 4, 5)
    vwire("Metal4", SENSE_X[net], SENSE_STACK, y, 0.8)


# BIAS
# vbp rises on Metal4 beside the CMFB and crosses to the core's vbp strap on
# Metal5, under the vdd strap.

x = extend(bias, "vbp", LANE)
stack(x, LANE, 3, 4)
vwire("Metal4", x, LANE, VBP_Y, 0.8)
stack(x, VBP_Y, 4, 5)
hwire("Metal5", VBP_Y, CORE_VBP[0] - 0.35, x + 0.35, 0.8)
stack(*CORE_VBP, 3, 5)

x = extend(bias, "vdd", LANE)
stack(x, LANE, 3, 4)
hwire("Metal4", LANE, VDD_RISER - 0.4, x + 0.4, 0.8)
vwire("Metal4", VDD_RISER, LANE, VDD_Y, 0.8)
stack(VDD_RISER, VDD_Y, 4, 5)


# POWER-DOWN AND VOCM
# pd leaves the bias's bottom edge as the top's pin and rises on Metal4 over
# the bias to the core's pd strap at its right edge. vocm runs on Metal3 from
# the core's right edge to the top's.

pd_x, pd_y = bias.pin("pd")
stack(pd_x, pd_y, 3, 4)
vwire("Metal4", pd_x, pd_y, CORE_PD[1] + 0.4, 0.8)
hwire("Metal4", CORE_PD[1], CORE_PD[0] - 0.4, pd_x + 0.4, 0.8)
stack(*CORE_PD, 3, 4)

vocm_x, vocm_y = core.pin("vocm")
hwire("Metal3", vocm_y, vocm_x, RIGHT, 0.5)


# SUPPLY STRAPS
# vdd on Metal5 across the whole top over the core's vdd straps; vss on
# Metal5 along the bottom edge, over the blocks' lower edges, fed by the
# core's vss trunks and the blocks' vss pins.

hwire("Metal5", VDD_Y, LEFT, RIGHT, 2.0)
for x in VDD_STRAPS:
    for sign in (-1, 1):
        stack(x * sign, VDD_Y, 3, 5)

VSS_Y = BOTTOM + 1.5
box("Metal5", LEFT, BOTTOM, RIGHT, BOTTOM + 3.0)
for sign in (-1, 1):
    vwire("Metal3", VSS_TRUNK * sign, VSS_Y, CORE_BOTTOM, 1.0)
    stack(VSS_TRUNK * sign, VSS_Y, 3, 5, 2, 2)
for block in (network, bias):
    x = extend(block, "vss", VSS_Y)
    stack(x, VSS_Y, 3, 5, 1, 2)


# PORTS
# inp, inn, iref and pd leave the bottom edge on Metal3, vocm the right edge
# on Metal3, outp and outn the top edge on Metal4; vdd and vss are the Metal5
# straps.

pins = {}
for block, net in ((network, "inp"), (network, "inn"), (bias, "iref"), (bias, "pd")):
    x = extend(block, net, BOTTOM)
    half = block.stub_width(net) / 2
    pins[net] = ("Metal3", (x - half, BOTTOM, x + half, block.bottom()))
for net, x in (("outp", -TRUNK), ("outn", TRUNK)):
    pins[net] = ("Metal4", (x - 0.4, TRUNK_STACK, x + 0.4, TOP))
pins["vocm"] = ("Metal3", (RIGHT - 1.0, vocm_y - 0.25, RIGHT, vocm_y + 0.25))
pins["vdd"] = ("Metal5", (LEFT, VDD_Y - 1.0, RIGHT, VDD_Y + 1.0))
pins["vss"] = ("Metal5", (LEFT, BOTTOM, RIGHT, BOTTOM + 3.0))


# ORIGIN
# The whole top moves so that its lower-left corner is (0, 0), as the LEF
# has it.

shift = db.DVector(-LEFT, -BOTTOM)
top.transform(db.DTrans(shift))
width, height = RIGHT - LEFT, TOP - BOTTOM
pins = {net: (layer, (x1 + shift.x, y1 + shift.y, x2 + shift.x, y2 + shift.y))
        for net, (layer, (x1, y1, x2, y2)) in pins.items()}
for net, (layer, (x1, y1, x2, y2)) in pins.items():
    label(net, layer, (x1 + x2) / 2, (y1 + y2) / 2)

canvas.write(GDS)


# LEF ABSTRACT
# Each pin on its own metal, and every other piece of metal under an
# obstruction: the block's outline on every metal, less the pins' shapes.

DIRECTIONS = {"inp": "INPUT", "inn": "INPUT", "vocm": "INPUT", "pd": "INPUT", "iref": "INPUT",
              "outp": "OUTPUT", "outn": "OUTPUT", "vdd": "INOUT", "vss": "INOUT"}
USES = {"pd": "SIGNAL", "vdd": "POWER", "vss": "GROUND"}
ORDER = ["inp", "inn", "outp", "outn", "vocm", "pd", "iref", "vdd", "vss"]


def rectangle(x1, y1, x2, y2):
    return f"RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;"


outline = db.Region(db.Box(0, 0, nm(width), nm(height)))
lines = ['VERSION 5.8 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', '',
         'MACRO adc_driver', '  CLASS BLOCK ;', '  ORIGIN 0 0 ;', '  FOREIGN adc_driver 0 0 ;',
         f'  SIZE {width:.3f} BY {height:.3f} ;', '  SYMMETRY X Y ;']
for net in ORDER:
    layer, shape = pins[net]
    lines += [f'  PIN {net}', f'    DIRECTION {DIRECTIONS[net]} ;', f'    USE {USES.get(net, "ANALOG")} ;',
              '    PORT', f'      LAYER {layer} ;', f'        {rectangle(*shape)}', '    END', f'  END {net}']
lines.append('  OBS')
for metal in METALS:
    if db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[metal]))).is_empty():
        continue
    blocked = outline.dup()
    for layer, (x1, y1, x2, y2) in pins.values():
        if layer == metal:
            blocked -= db.Region(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    lines.append(f'    LAYER {metal} ;')
    for part in blocked.decompose_convex(db.Polygon.PO_horizontal):
        bbox = part.bbox()
        lines.append(f'      {rectangle(bbox.left / 1000, bbox.bottom / 1000, bbox.right / 1000, bbox.top / 1000)}')
lines += ['  END', 'END adc_driver', '', 'END LIBRARY', '']

os.makedirs(os.path.dirname(LEF), exist_ok=True)
with open(LEF, "w") as handle:
    handle.write("\n".join(lines))
print(f"wrote {LEF}, {width:.1f} x {height:.1f} um, {width * height:.0f} um2")
