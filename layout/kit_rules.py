import argparse
import math
import sys

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
DIGISUB = (60, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LAYER_NAMES = {
    ACTIV: "Activ",
    METAL1: "Metal1",
    METAL2: "Metal2",
    METAL3: "Metal3",
    METAL4: "Metal4",
    METAL5: "Metal5",
    TOPMETAL2: "TopMetal2",
}

# LATCH-UP LU.b
TIE_DISTANCE = 20.0  # um
DISC_SIDES = 256

# WIDE METAL SPACING
# Each entry is (rule, layer, width above, parallel run above, min space), in um.
WIDE_SPACING = [
    ("M1.e", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", METAL1, 10.0, 10.0, 0.6),
]
for number, layer in zip(range(2, 6), (METAL2, METAL3, METAL4, METAL5)):
    WIDE_SPACING.append((f"M{number}.e", layer, 0.39, 1.0, 0.24))
    WIDE_SPACING.append((f"M{number}.f", layer, 10.0, 10.0, 0.6))
WIDE_SPACING.append(("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0))


class CheckError(Exception):
    pass


class Chip:
    def __init__(self, path, cell_name=None):
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except Exception as error:
            raise CheckError(f"cannot read {path}: {error}") from None
        self.top = self._top_cell(path, cell_name)
        self.dbu = self.layout.dbu

    def _top_cell(self, path, cell_name):
        if cell_name is not None:
            cell = self.layout.cell(cell_name)
            if cell is None:
                raise CheckError(f"{path} has no cell named {cell_name}")
            return cell
        tops = list(self.layout.top_cells())
        if not tops:
            raise CheckError(f"{path} has no top cell")
        if len(tops) > 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise CheckError(f"{path} has several top cells ({names}), choose one with --cell")
        return tops[0]

    def units(self, microns):
        return int(round(microns / self.dbu))

    def region(self, layer):
        index = self.layout.find_layer(db.LayerInfo(*layer))
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def boxes(self, region):
        found = [polygon.bbox().to_dtype(self.dbu) for polygon in region.merged().each()]
        return sorted(found, key=lambda box: (box.left, box.bottom, box.right, box.top))


def tie_disc(chip, radius):
    """Polygon with its corners on a circle of the given radius, rounded inwards."""
    size = chip.units(radius)
    corners = []
    for step in range(DISC_SIDES):
        angle = 2 * math.pi * step / DISC_SIDES
        corners.append(db.Point(int(size * math.cos(angle)), int(size * math.sin(angle))))
    return db.Polygon(corners)


def latchup_lub(chip):
    activ = chip.region(ACTIV)
    psd = chip.region(PSD)
    nwell = chip.region(NWELL)

    # PWell as the kit derives it
    digisub = chip.region(DIGISUB)
    digisub_edge = digisub - digisub.sized(-max(1, chip.units(0.001)))
    pwell = db.Region(chip.top.bbox()) - chip.region(PWELL_BLOCK) - nwell - digisub_edge

    # N+ and substrate ties
    nplus = (activ - (psd + chip.region(NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell

    # Grow by a round disc, not the kit's stepped octagon, whose corners reach
    # 21.7 um along the diagonals.
    reach = ties.minkowski_sum(tie_disc(chip, TIE_DISTANCE)).merged()
    return chip.boxes(nplus - reach)


def wide_spacing(chip, layer, width, run, space):
    metal = chip.region(layer)
    if layer == TOPMETAL2:
        wide_source = metal - chip.region(IND)
    else:
        wide_source = metal
    half = chip.units(width / 2)
    wide = wide_source.sized(-half).sized(half)

    # Unshielded, because the metal layer contains every wide shape and
    # would hide a wide line from its wide neighbour.
    pairs = metal.separation_check(
        wide, chip.units(space), False, db.Region.Euclidian, None,
        chip.units(run) + 1, None, False,
    )
    return chip.boxes(pairs.polygons())


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b by distance and wide-metal spacing on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    options = parser.parse_args(argv)

    try:
        chip = Chip(options.gds, options.cell)
    except CheckError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2

    results = [("LU.b", ACTIV, latchup_lub(chip))]
    for rule, layer, width, run, space in WIDE_SPACING:
        results.append((rule, layer, wide_spacing(chip, layer, width, run, space)))

    for rule, layer, boxes in results:
        for box in boxes:
            print(f"{rule} {LAYER_NAMES[layer]} {layer[0]}/{layer[1]} box "
                  f"{box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} um")
    for rule, layer, boxes in results:
        print(f"{rule} total {len(boxes)}")

    total = sum(len(boxes) for _, _, boxes in results)
    print(f"cell {chip.top.name}: {'FAIL' if total else 'PASS'}, {total} violations")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
