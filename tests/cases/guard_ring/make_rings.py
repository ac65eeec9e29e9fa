# Synthetic guard rings for the guard ring check
import math
import os
import sys

import klayout.db as db

NWELL, DIFF, TAP, NSDM, PSDM = (64, 20), (65, 20), (65, 44), (93, 44), (94, 20)
LICON, LI, MCON, MET1 = (66, 44), (67, 20), (67, 44), (68, 20)
VIA, MET2, VIA2, MET3, MET3_TEXT = (68, 44), (69, 20), (69, 44), (70, 20), (70, 5)

# A 4.19 um by 6.19 um core, whose ring centre line is 5.0 um by 7.0 um
FRAME = (4.19, 6.19)
CLEARANCE = 0.2
WIDTH = 0.41


def box(cell, layout, layer, x1, y1, x2, y2):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, layout, text, x, y):
    cell.shapes(layout.layer(*MET3_TEXT)).insert(db.DText(text, x, y))


def spread(a, b, pitch):
    steps = max(1, math.ceil((b - a) / pitch - 1e-9))
    return [round((a + (b - a) * index / steps) / 0.005) * 0.005 for index in range(steps + 1)]


def core(cell, layout):
    # Diffusion, an n-well with its n+ tap, and the two supply straps
    width, height = FRAME
    box(cell, layout, DIFF, 0.5, 0.5, 3.5, 1.0)
    box(cell, layout, NWELL, 0.0, 3.5, width, height)
    box(cell, layout, TAP, 1.0, 5.0, 1.5, 5.5)
    box(cell, layout, NSDM, 0.875, 4.875, 1.625, 5.625)
    box(cell, layout, MET3, 0.2, 0.0, 0.54, height)
    box(cell, layout, MET3, 3.6, 0.0, 3.94, height)
    label(cell, layout, "VSS", 0.37, height - 0.5)
    label(cell, layout, "VDD", 3.77, height - 0.5)


def ring(cell, layout, pitch=0.49, widths=None, implant=PSDM, gaps=(), moved=None, joins=(0.37,)):
    # Tap, li1 and met1 frames of WIDTHS (left, bottom, right, top) around the core, with a
    # 0.3 um gap on each layer of GAPS in the bottom side, licon cuts spread along the centre
    # line at no more than PITCH (none in a gap of the tap), and via stacks at each x of JOINS
    # to the met3 straps.
    # MOVED shifts one cut: (side, index from the start of that side, shift in um).
    width, height = FRAME
    out = CLEARANCE + WIDTH / 2
    x1, y1, x2, y2 = -out, -out, width + out, height + out
    left, bottom, right, top = widths or (WIDTH,) * 4
    outer = (x1 - WIDTH / 2, y1 - WIDTH / 2, x2 + WIDTH / 2, y2 + WIDTH / 2)
    inner = (outer[0] + left, outer[1] + bottom, outer[2] - right, outer[3] - top)
    for layer in (TAP, LI, MET1):
        pieces = [
            (outer[0], outer[1], outer[2], inner[1]),
            (outer[0], inner[3], outer[2], outer[3]),
            (outer[0], outer[1], inner[0], outer[3]),
            (inner[2], outer[1], outer[2], outer[3]),
        ]
        if layer in gaps:
            middle = (outer[0] + outer[2]) / 2
            pieces[0:1] = [(outer[0], outer[1], middle - 0.15, inner[1]), (middle + 0.15, outer[1], outer[2], inner[1])]
        for piece in pieces:
            box(cell, layout, layer, *piece)
    box(cell, layout, implant, outer[0] - 0.125, outer[1] - 0.125, outer[2] + 0.125, inner[1] + 0.125)
    box(cell, layout, implant, outer[0] - 0.125, inner[3] - 0.125, outer[2] + 0.125, outer[3] + 0.125)
    box(cell, layout, implant, outer[0] - 0.125, outer[1] - 0.125, inner[0] + 0.125, outer[3] + 0.125)
    box(cell, layout, implant, inner[2] - 0.125, outer[1] - 0.125, outer[2] + 0.125, outer[3] + 0.125)

    # Cuts on the centre line, skipping any gap
    cuts = []
    for side, a, b in (("bottom", x1, x2), ("top", x1, x2), ("left", y1, y2), ("right", y1, y2)):
        for index, at in enumerate(spread(a, b, pitch)):
            if moved and moved[0] == side and moved[1] == index:
                at += moved[2]
            fixed = {"bottom": y1, "top": y2, "left": x1, "right": x2}[side]
            point = (at, fixed) if side in ("bottom", "top") else (fixed, at)
            point = (round(point[0], 3), round(point[1], 3))
            if point in cuts:
                continue
            if TAP in gaps and side == "bottom" and abs(point[0] - (outer[0] + outer[2]) / 2) < 0.3:
                continue
            cuts.append(point)
            box(cell, layout, LICON, point[0] - 0.085, point[1] - 0.085, point[0] + 0.085, point[1] + 0.085)
    for x, y in cuts[1:-1:2]:
        box(cell, layout, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    # Via stacks from the bottom side up to the met3 straps
    for x in joins:
        box(cell, layout, VIA, x - 0.075, y1 - 0.075, x + 0.075, y1 + 0.075)
        box(cell, layout, MET2, x - 0.17, y1 - 0.17, x + 0.17, y1 + 0.17)
        box(cell, layout, VIA2, x - 0.1, y1 - 0.1, x + 0.1, y1 + 0.1)
        box(cell, layout, MET3, x - 0.17, y1 - 0.17, x + 0.17, 0.0)


def write(folder, name, *pieces):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ring_case")
    core(cell, layout)
    for piece in pieces:
        piece(cell, layout)
    layout.write(os.path.join(folder, name + ".gds"))
    print(f"wrote {name}.gds")


def notched(cell, layout):
    # A ring whose bottom side steps out by 0.2 um over its right half
    ring(cell, layout)
    width, _ = FRAME
    out = CLEARANCE + WIDTH / 2
    for layer in (TAP, LI, MET1, PSDM):
        box(cell, layout, layer, width / 2, -out - WIDTH / 2 - 0.2, width + out + WIDTH / 2, -out - WIDTH / 2)


def main(folder):
    os.makedirs(folder, exist_ok=True)
    width, height = FRAME
    write(folder, "closed", ring)
    write(folder, "pitch_at_limit", lambda c, l: ring(c, l, pitch=0.5))
    write(folder, "pitch_past_first", lambda c, l: ring(c, l, pitch=0.5, moved=("bottom", 2, 0.005)))
    write(folder, "pitch_past_last", lambda c, l: ring(c, l, pitch=0.5, moved=("left", 1, 0.005)))
    write(folder, "narrow_left", lambda c, l: ring(c, l, widths=(0.405, WIDTH, WIDTH, WIDTH)))
    write(folder, "narrow_right", lambda c, l: ring(c, l, widths=(WIDTH, WIDTH, 0.405, WIDTH)))
    write(folder, "gap_tap", lambda c, l: ring(c, l, gaps=(TAP,)))
    write(folder, "gap_li", lambda c, l: ring(c, l, gaps=(LI,)))
    write(folder, "gap_met1", lambda c, l: ring(c, l, gaps=(MET1,)))
    write(folder, "diffusion_outside", ring, lambda c, l: box(c, l, DIFF, -2.0, 1.0, -1.5, 1.5))
    write(folder, "nwell_outside", ring, lambda c, l: box(c, l, NWELL, width + 1.0, 1.0, width + 2.0, 2.0))
    write(folder, "not_joined", lambda c, l: ring(c, l, joins=()))
    write(folder, "joined_to_vdd", lambda c, l: ring(c, l, joins=(3.77,)))
    write(folder, "joined_to_both", lambda c, l: ring(c, l, joins=(0.37, 3.77)))
    write(folder, "nplus", lambda c, l: ring(c, l, implant=NSDM))
    write(folder, "notched", notched)
    with open(os.path.join(folder, "garbled.gds"), "wb") as stream:
        stream.write(b"\x00\x06\x00\x02\x02\x58" + b"not a stream of records" * 4)
    print("wrote garbled.gds")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: make_rings.py FOLDER", file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1])
