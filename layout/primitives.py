import math
import os
import shutil
import sys
import tempfile

import klayout.db as db

# KIT
# The PCells come from the kit's own PyCell library. Without it the scripts
# stop here with the path they looked at, not with an import traceback.
KIT = os.path.join(os.environ.get("PDK_ROOT", "$PDK_ROOT"), "ihp-sg13g2", "libs.tech", "klayout")
PYCELL_LIBRARY = os.path.join(KIT, "python", "sg13g2_pycell_lib")
if not os.path.isdir(PYCELL_LIBRARY):
    sys.exit(f"layout: no IHP SG13G2 PCell library at {PYCELL_LIBRARY}; PDK_ROOT must name the folder that holds ihp-sg13g2")
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python/pycell4klayout-api/source/python")]

# The kit's PyCell library preprocesses its modules into fixed file names in
# the temporary folder and deletes them, so two layout builds at once remove
# each other's files. Each build gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="layout_pycells_")
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev
finally:
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    tempfile.tempdir = None

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = [  # cut, size, space, enclosure below, enclosure above
    ("Via1", 0.19, 0.29, 0.05, 0.05),
    ("Via2", 0.19, 0.29, 0.05, 0.05),
    ("Via3", 0.19, 0.29, 0.05, 0.05),
    ("Via4", 0.19, 0.29, 0.05, 0.05),
    ("TopVia1", 0.42, 0.42, 0.10, 0.42),
]
TIE_DISTANCE = 20.0  # um, LU.b
THICK_OXIDE_CLOSING = 0.43  # um, half of TGO.e's 0.86 um merge distance


def nm(value):
    return round(value * 200) * 5


def length(value):
    return f"{round(value, 4):g}u"


class Canvas:
    """One top cell drawn in um, with the kit's PCells placed into it."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def hwire(self, layer, y, x1, x2, width):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def via(self, level, x, y, columns=1, rows=1):
        """Cut array of level 1 (Via1) to 5 (TopVia1) centred on (x, y), with its pads on both metals."""
        cut, size, space, below, above = CUTS[level - 1]
        width, height = columns * size + (columns - 1) * space, rows * size + (rows - 1) * space
        x0, y0 = x - width / 2, y - height / 2
        for column in range(columns):
            for row in range(rows):
                left, bottom = x0 + column * (size + space), y0 + row * (size + space)
                self.box(cut, left, bottom, left + size, bottom + size)
        self.box(METALS[level - 1], x0 - below, y0 - below, x0 + width + below, y0 + height + below)
        self.box(METALS[level], x0 - above, y0 - above, x0 + width + above, y0 + height + above)

    def stack(self, x, y, low, high, columns=1, rows=1):
        """Vias from metal low to metal high (Metal1 is 1), with pads of legal area on the metals between."""
        for level in range(low, high):
            self.via(level, x, y, columns, rows)
            if low < level:
                side = 0.4 if level < 5 else 0.7
                self.box(METALS[level - 1], x - side / 2, y - side / 2, x + side / 2, y + side / 2)
        if high == 6:
            self.box("TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)

    def strap(self, x, y1, y2, lands, width=0.8):
        """Vertical Metal3 strap, landing on Metal2 with two columns of Via2 at each (y, rows) in lands."""
        self.vwire("Metal3", x, y1, y2, width)
        for y, rows in lands:
            self.via(2, x, y, 2, rows)

    def label(self, net, layer, x, y, half=0.2):
        """Port of the top cell: a pin box and a text on the metal, which LVS reads."""
        number = LAYERS[layer][0]
        self.top.shapes(self.layout.layer(number, 2)).insert(db.Box(nm(x - half), nm(y - half), nm(x + half), nm(y + half)))
        self.top.shapes(self.layout.layer(number, 25)).insert(db.Text(net, db.Trans(db.Point(nm(x), nm(y)))))

    def place(self, name, x, y, **parameters):
        """One of the kit's PCells (parameters as strings, such as w='2u') with its origin at (x, y)."""
        key = (name, *sorted(parameters.items()))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", parameters)
        self.top.insert(db.CellInstArray(self.pcells[key].cell_index(), db.Trans(db.Point(nm(x), nm(y)))))
        return self.pcells[key]

    def write(self, path):
        """Merge the thick oxide, check the tie distance, then write the GDS and return the cell's size in um."""
        self.close_thick_oxide()
        self.check_ties()
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        bbox = self.top.dbbox()
        print(f"wrote {path}, {bbox.width():.1f} x {bbox.height():.1f} um")
        return bbox

    def close_thick_oxide(self):
        """Fill the slots between the hv PCells' own ThickGateOx shapes that TGO.e forbids.

        The PCells' shapes are grown and shrunk by half the merge distance, so
        only gaps under 0.86 um close. A box over a row would also cover a
        device placed from a thin-oxide PCell, which Magic would then extract
        as an hv device.
        """
        layer = self.layout.layer(*LAYERS["ThickGateOx"])
        oxide = db.Region(self.top.begin_shapes_rec(layer))
        if oxide.is_empty():
            return
        step = nm(THICK_OXIDE_CLOSING)
        closed = oxide.sized(step).sized(-step)
        self.top.shapes(layer).insert(closed - oxide)

    def check_ties(self):
        """Every part of every N+ Activ outside NWell lies within 20 um of a substrate tie. The kit's LU.b asks that of some part only."""
        region = {name: db.Region(self.top.begin_shapes_rec(self.layout.layer(*LAYERS[name]))) for name in ("Activ", "pSD", "NWell")}
        n_active = region["Activ"] - region["pSD"] - region["NWell"]
        ties = (region["Activ"] & region["pSD"]) - region["NWell"]
        radius = TIE_DISTANCE - 0.01
        disc = db.Polygon([db.Point(nm(radius * math.cos(math.pi * k / 64)), nm(radius * math.sin(math.pi * k / 64))) for k in range(128)])
        far = n_active - ties.minkowski_sum(disc)
        if not far.is_empty():
            sys.exit(f"N+ Activ beyond 20 um of a substrate tie at {far.bbox().to_dtype(self.layout.dbu)}")


# MOS DEVICES AND TIES

def activ_width(fingers, gate):
    """Activ width of a MOS PCell of the kit, lv or hv, with its contacted end strips."""
    return fingers * (gate + 0.38) + 0.30


class Transistor:
    """One MOS PCell: its fingers and its source and drain strips."""

    def __init__(self, canvas, kind, finger, gate, fingers, x, y):
        canvas.place(kind, x, y, w=length(finger * fingers), l=length(gate), ng=str(fingers))
        self.gate, self.x, self.y = gate, x, y
        pitch = gate + 0.38
        self.strips = [x + 0.15 + k * pitch for k in range(fingers + 1)]
        self.gates = [x + 0.34 + gate / 2 + k * pitch for k in range(fingers)]
        self.right, self.top = x + activ_width(fingers, gate), y + finger


def alternate(fingers, source, drain):
    return [source if k % 2 == 0 else drain for k in range(fingers + 1)]


def unit_row(canvas, kind, finger, gate, x, y, parts, buses, gap=0.6):
    """PCells side by side from x, each part (fingers, net of every strip); each strip lands on its net's Metal2 bus."""
    devices = []
    for fingers, nets in parts:
        device = Transistor(canvas, kind, finger, gate, fingers, x, y)
        for strip, net in zip(device.strips, nets):
            y1, y2 = buses[net]
            canvas.via(1, strip, (y1 + y2) / 2, 1, 2)
        devices.append(device)
        x = device.right + gap
    return devices


def gate_bar(canvas, devices, side):
    """Poly bar over (side 1) or under (side -1) the fingers, contacted to a Metal1 strip. Returns the strip's centre."""
    gates = [x for device in devices for x in device.gates]
    half = devices[0].gate / 2
    edge = devices[0].top + 0.18 if side > 0 else devices[0].y - 0.58
    canvas.box("GatPoly", gates[0] - half, edge, gates[-1] + half, edge + 0.40)
    for x in gates:
        canvas.box("Cont", x - 0.08, edge + 0.12, x + 0.08, edge + 0.28)
    canvas.box("Metal1", gates[0] - half, edge + 0.07, gates[-1] + half, edge + 0.33)
    return edge + 0.20


def gate_line(canvas, devices, side, x1=None, x2=None):
    """Gate bar with a Metal2 line over it and a Via1 on every finger. Returns the line's centre."""
    y = gate_bar(canvas, devices, side)
    gates = [x for device in devices for x in device.gates]
    half = devices[0].gate / 2
    canvas.hwire("Metal2", y, gates[0] - half if x1 is None else x1, gates[-1] + half if x2 is None else x2, 0.40)
    for x in gates:
        canvas.via(1, x, y)
    return y


def dummy(canvas, device, side=1):
    """Gate of a one-finger dummy, its bar over (side 1) or under (side -1) it, tied to its own left strip."""
    y = gate_bar(canvas, [device], side)
    left = device.strips[0]
    edge = device.top - 0.2 if side > 0 else device.y + 0.2
    canvas.box("Metal1", left - 0.08, edge, left + 0.08, y + side * 0.13)
    canvas.box("Metal1", left - 0.08, y - 0.13, device.gates[0], y + 0.13)


def tie_row(canvas, kind, x1, x2, y, metal2=True):
    """1 um ptap1 or ntap1 strip from x1 to x2 with its bottom at y, and a Metal2 strap over it."""
    canvas.place(kind, x1, y, w=length(x2 - x1), l="1u")
    if metal2:
        canvas.box("Metal2", x1 + 0.23, y, x2 - 0.23, y + 1.0)
        x = x1 + 0.6
        while x < x2 - 0.5:
            canvas.via(1, x, y + 0.5, 1, 2)
            x += 2.0


# RESISTORS

def resistor_heads(x, bottom, body, width):
    """Centres of the bottom and top Metal1 heads of a resistor PCell placed at (x, bottom)."""
    return (x + width / 2, bottom - 0.28), (x + width / 2, bottom + body + 0.28)


# MATCHED ROWS

def pair_row(canvas, kind, gate, x, y, finger, order, drains, source, bus_height, flip=False):
    """Matched PMOS devices between one-finger dummies; order names each device's drain (A, B) and its fingers.

    The buses are stacked from the bottom, the source's first. A flipped row
    is the same row mirrored about its middle, its buses stacked from the top
    and its dummies' gate bars under it.
    """
    buses, offset = {}, 0.2
    for net in (source, *drains.values()):
        buses[net] = (y + finger - offset - bus_height, y + finger - offset) if flip else (y + offset, y + offset + bus_height)
        offset += bus_height + 0.4
    parts = [(1, [source, source])]
    parts += [(fingers, alternate(fingers, source, drains[role])) for role, fingers in order]
    parts += [(1, [source, source])]
    row = unit_row(canvas, kind, finger, gate, x, y, parts, buses)
    for y1, y2 in buses.values():
        canvas.box("Metal2", x, y1, row[-1].right, y2)
    dummy(canvas, row[0], -1 if flip else 1)
    dummy(canvas, row[-1], -1 if flip else 1)
    canvas.box("pSD", x - 0.18, y - 0.30, row[-1].right + 0.18, y + finger + 0.30)
    roles = {"A": [], "B": []}
    for (role, _), device in zip(order, row[1:-1]):
        roles[role].append(device)
    return roles, buses


def pair_gates(canvas, devices, side, x1=None, x2=None):
    """Gate bars of one side of a pair, each with its own Via1s, under one Metal2 line."""
    for device in devices:
        y = gate_bar(canvas, [device], side)
        for x in device.gates:
            canvas.via(1, x, y)
    half = devices[0].gate / 2
    canvas.hwire("Metal2", y, devices[0].gates[0] - half if x1 is None else x1, devices[-1].gates[-1] + half if x2 is None else x2, 0.40)
    return y


# RESISTOR DIVIDERS

def divider(canvas, kind, x, bottom, count, width, body, pitch):
    """A row of equal resistor units from x, with the end units shorted as dummies. Returns each unit's heads."""
    heads = []
    for n in range(count):
        left = x + n * pitch
        canvas.place(kind, left, bottom, w=length(width), l=length(body), b="0")
        heads.append(resistor_heads(left, bottom, body, width))
    for n in (0, count - 1):
        (head_x, y1), (_, y2) = heads[n]
        canvas.vwire("Metal1", head_x, y1, y2, 0.3)
    return heads


def fold(canvas, heads, first, last, start_top):
    """Units first..last in series, joined alternately at the top and the bottom."""
    end = 1 if start_top else 0
    for n in range(first, last):
        end = 1 - end
        (x1, y), (x2, _) = heads[n][end], heads[n + 1][end]
        canvas.box("Metal1", x1 - 0.48, y - 0.13, x2 + 0.48, y + 0.13)


def cmfb_dividers(canvas, x, reference_bottom, sense_bottom, body, pitch):
    """The CMFB's reference and sense dividers of 1 um rhigh units, each row between dummies. Returns each row's heads."""
    reference = divider(canvas, "rhigh", x, reference_bottom, 22, 1.0, body, pitch)
    fold(canvas, reference, 1, 5, False)    # rb5..rb1, vss at the bottom of unit 1
    fold(canvas, reference, 5, 6, False)    # vref at the top of units 5 and 6
    fold(canvas, reference, 6, 20, True)    # rt15..rt1, vocm at the bottom of units 10 and 11, rtop at the bottom of unit 20
    sense = divider(canvas, "rhigh", x, sense_bottom, 17, 1.0, body, pitch)
    fold(canvas, sense, 1, 6, False)        # sp1..sp6, sensep at the bottom of unit 1
    fold(canvas, sense, 6, 9, True)         # sg1..sg3, vcs at the bottom of units 6 and 7, vss at the top of unit 9
    fold(canvas, sense, 10, 15, False)      # sn6..sn1, vcs at the bottom of unit 10, sensen at the bottom of unit 15
    return reference, sense
