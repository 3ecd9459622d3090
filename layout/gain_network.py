import klayout.db as db

import primitives
from primitives import length

canvas = primitives.Canvas("gain_network")
box, hwire, vwire, via, stack, label, place = (
    canvas.box, canvas.hwire, canvas.vwire, canvas.via, canvas.stack, canvas.label, canvas.place)


# ARRAY
# Two rows of 18 half units between dummies, drawn about x = 0, with units
# named (row, column). The sides alternate along each row and swap between the
# rows, so p sits at the odd columns of row 0 and the even columns of row 1.
# Rin p is (0, 9) and (1, 8), Rin n is (0, 8) and (1, 9), and every set is
# point-symmetric about the centre.

PITCH, WIDTH, BODY = 2.9, 2.0, 3.6
COLUMNS = range(-1, 19)            # -1 and 18 are the dummies
ROW_BOTTOM = [0.0, BODY + 1.76]    # heads 1.2 um apart across the middle channel
HEAD = 0.98                        # half length of a Metal1 head


def column_x(column):
    return (column - 8.5) * PITCH


def heads(row):
    bottom = ROW_BOTTOM[row]
    return bottom - 0.28, bottom + BODY + 0.28


for row in (0, 1):
    for column in COLUMNS:
        place("rppd", column_x(column) - WIDTH / 2, ROW_BOTTOM[row], w="2u", l=length(BODY), b="0")

BOTTOM_HEADS, LOW_MIDDLE = heads(0)
HIGH_MIDDLE, TOP_HEADS = heads(1)
MIDDLE = (LOW_MIDDLE + HIGH_MIDDLE) / 2


# TIE RING
# ptap1 strips clear of the units' EXTBlock by 0.36 um. The side strips stop
# 0.3 um short of the top and bottom ones, where abutting PCells would put
# their contacts 0.16 um apart, and the corners are filled by hand. The cell
# edge is the outer edge of the pSD.

RING_INNER_X = column_x(18) + 1.6
RING_BOTTOM, RING_TOP = -2.0, 10.2
EDGE_X, EDGE_BOTTOM, EDGE_TOP = RING_INNER_X + 1.03, RING_BOTTOM - 0.03, RING_TOP + 1.03

place("ptap1", -RING_INNER_X - 1.0, RING_BOTTOM, w=length(2 * RING_INNER_X + 2.0), l="1u")
place("ptap1", -RING_INNER_X - 1.0, RING_TOP, w=length(2 * RING_INNER_X + 2.0), l="1u")
for x in (-RING_INNER_X - 1.0, RING_INNER_X):
    place("ptap1", x, RING_BOTTOM + 1.3, w="1u", l=length(RING_TOP - RING_BOTTOM - 1.6))
    box("Activ", x, RING_BOTTOM + 1.0, x + 1.0, RING_TOP)
    box("pSD", x - 0.03, RING_BOTTOM, x + 1.03, RING_TOP + 1.0)
    box("Metal1", x + 0.08, RING_BOTTOM + 0.03, x + 0.92, RING_TOP + 0.97)

# dummies, every head on the ring
for column in (-1, 18):
    x = column_x(column)
    inner, outer = (x + HEAD - 0.5, -RING_INNER_X - 0.1) if column < 0 else (x - HEAD + 0.5, RING_INNER_X + 0.1)
    for y in (BOTTOM_HEADS, LOW_MIDDLE, HIGH_MIDDLE, TOP_HEADS):
        hwire("Metal1", y, inner, outer, 0.3)


# MIDDLE CHANNEL
# Each column pair holds a crossing: p joins (0, odd) to (1, even) and n joins
# (0, even) to (1, odd). One of the two goes over in Metal2, alternately p and
# n, so both sides carry the same number of Via1 cuts along Rf.

def metal1_joint(x_low, x_high):
    """Z in Metal1 from the head in row 0 at x_low to the head in row 1 at x_high, across the gap."""
    sign = 1 if x_high > x_low else -1
    low_leg, high_leg = x_low + sign * (HEAD - 0.15), x_high - sign * (HEAD - 0.15)
    vwire("Metal1", low_leg, LOW_MIDDLE, MIDDLE, 0.3)
    hwire("Metal1", MIDDLE, low_leg, high_leg, 0.3)
    vwire("Metal1", high_leg, MIDDLE, HIGH_MIDDLE, 0.3)


def metal2_joint(x_low, x_high):
    via(1, x_low, LOW_MIDDLE)
    via(1, x_high, HIGH_MIDDLE)
    vwire("Metal2", x_low, LOW_MIDDLE, MIDDLE, 0.3)
    hwire("Metal2", MIDDLE, x_low, x_high, 0.3)
    vwire("Metal2", x_high, MIDDLE, HIGH_MIDDLE, 0.3)


for pair in range(9):
    even, odd = column_x(2 * pair), column_x(2 * pair + 1)
    if pair % 2 == 0:
        metal1_joint(odd, even)    # p
        metal2_joint(even, odd)    # n
    else:
        metal2_joint(odd, even)
        metal1_joint(even, odd)


# OUTER CHANNELS
# p joints run on Metal2 tracks clear of the heads, n joints on Metal3 at the
# heads. Both bridges across the centre are in the top channel, over the ring.

def metal2_track(y, track, columns, x1=None, x2=None):
    """Via1 on each head at (column, y), Metal2 risers to the track and a Metal2 line along it."""
    xs = [column_x(column) for column in columns]
    for x in xs:
        via(1, x, y)
        vwire("Metal2", x, y, track, 0.3)
    hwire("Metal2", track, min(xs) if x1 is None else x1, max(xs) if x2 is None else x2, 0.3)


def metal3_joint(y, columns, x1=None, x2=None):
    xs = [column_x(column) for column in columns]
    for x in xs:
        stack(x, y, 1, 3)
    hwire("Metal3", y, min(xs) if x1 is None else x1, max(xs) if x2 is None else x2, 0.3)


def pin(net, x, y1, y2):
    """Metal3 stub from y1 to the cell edge at y2, labelled next to the edge."""
    vwire("Metal3", x, y1, y2, 0.44)
    label(net, "Metal3", x, y2 - 0.3 if y2 > y1 else y2 + 0.3)


# bottom channel
LOW_TRACK = BOTTOM_HEADS - 0.6
for columns in ((1, 3), (5, 7), (11, 13), (15, 17)):
    metal2_track(BOTTOM_HEADS, LOW_TRACK, columns)
for columns in ((0, 2), (4, 6), (10, 12), (14, 16)):
    metal3_joint(BOTTOM_HEADS, columns)

# inputs cross under the centre, inp to the left and inn to the right
metal2_track(BOTTOM_HEADS, LOW_TRACK, (9,), x1=column_x(8))
via(2, column_x(8), LOW_TRACK)
pin("inp", column_x(8), LOW_TRACK, EDGE_BOTTOM)
metal3_joint(BOTTOM_HEADS, (8,), x2=column_x(9))
pin("inn", column_x(9), BOTTOM_HEADS, EDGE_BOTTOM)

stack(0.0, RING_BOTTOM + 0.5, 1, 3)
pin("vss", 0.0, RING_BOTTOM + 0.5, EDGE_BOTTOM)

# top channel
TRACKS = [TOP_HEADS + 0.56, TOP_HEADS + 1.11, TOP_HEADS + 1.66]
GP_X, GN_X = -11.8, 11.8

for columns in ((2, 4), (12, 14)):
    metal2_track(TOP_HEADS, TRACKS[0], columns)
for columns in ((3, 5), (13, 15)):
    metal3_joint(TOP_HEADS, columns)

metal2_track(TOP_HEADS, TRACKS[0], (6, 8), x1=GP_X)          # Rf p and Rin p at gp
via(2, GP_X, TRACKS[0])
pin("gp", GP_X, TRACKS[0], EDGE_TOP)
metal3_joint(TOP_HEADS, (9, 11), x2=GN_X)                   # Rin n and Rf n at gn
pin("gn", GN_X, TOP_HEADS, EDGE_TOP)

metal2_track(TOP_HEADS, TRACKS[0], (16,), x2=column_x(18))   # outn
via(2, column_x(18), TRACKS[0])
pin("outn", column_x(18), TRACKS[0], EDGE_TOP)
metal3_joint(TOP_HEADS, (1,), x1=column_x(-1))             # outp
pin("outp", column_x(-1), TOP_HEADS, EDGE_TOP)

# bridges: p on Metal2 risers, n on Metal3 risers that pass over the gp line
metal2_track(TOP_HEADS, TRACKS[1], (0, 10))
for x in (column_x(7), column_x(17)):
    stack(x, TOP_HEADS, 1, 3)
    vwire("Metal3", x, TOP_HEADS, TRACKS[2], 0.3)
    via(2, x, TRACKS[2])
hwire("Metal2", TRACKS[2], column_x(7), column_x(17), 0.3)


# ORIGIN AT THE LOWER-LEFT CORNER

canvas.top.transform(db.Trans(primitives.nm(EDGE_X), -primitives.nm(EDGE_BOTTOM)))
canvas.write("build/gds/gain_network.gds")
