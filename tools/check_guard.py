# Guard ring check
import os
import sys

import klayout.db as db

# Limits of the drawn ring in um
WIDTH = 0.41
PITCH = 0.5
SUPPLY = "VSS"

NWELL, DIFF, TAP, PSDM = (64, 20), (65, 20), (65, 44), (94, 20)
LICON, LI, MCON, MET1 = (66, 44), (67, 20), (67, 44), (68, 20)

# Conductors from tap up to met5, with the cut between each pair
STACK = [
    ((65, 44), (66, 44), (67, 20)),
    ((67, 20), (67, 44), (68, 20)),
    ((68, 20), (68, 44), (69, 20)),
    ((69, 20), (69, 44), (70, 20)),
    ((70, 20), (70, 44), (71, 20)),
    ((71, 20), (71, 44), (72, 20)),
]

# Text purposes that name a conductor's net
TEXTS = {(layer, purpose): (layer, 20) for layer in range(67, 73) for purpose in (5, 16, 20)}


class Failed(Exception):
    def __init__(self, name, message):
        super().__init__(message)
        self.name = name


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def point_text(layout, point):
    return f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})"


def polygon(points):
    return db.Polygon(list(points))


def outline(ring):
    # Hull and largest hole of a ring polygon
    hull = polygon(ring.each_point_hull())
    holes = [polygon(ring.each_point_hole(index)) for index in range(ring.holes())]
    return hull, max(holes, key=lambda hole: hole.area())


def find_ring(shapes, contents):
    # The outermost polygon whose hole holds every shape of CONTENTS that it does not cover
    rings = [ring for ring in shapes.merged().each() if ring.holes()]
    rings.sort(key=lambda ring: polygon(ring.each_point_hull()).area(), reverse=True)
    for ring in rings:
        hole = db.Region(outline(ring)[1])
        if ((contents - db.Region(ring)) - hole).is_empty():
            return ring
    return None


def least_width(layout, ring):
    # Narrowest side, from the hull and hole boxes
    hull, hole = outline(ring)
    if not (hull.is_box() and hole.is_box()):
        raise ValueError("the ring is not rectangular, and the check measures rectangular rings only")
    outer, inner = hull.bbox(), hole.bbox()
    width = min(inner.left - outer.left, outer.right - inner.right,
                inner.bottom - outer.bottom, outer.top - inner.top)
    return width * layout.dbu


def centre_line(ring):
    # Box of the ring's centre line, in doubled database units
    hull, hole = outline(ring)
    outer, inner = hull.bbox(), hole.bbox()
    return (outer.left + inner.left, outer.bottom + inner.bottom, outer.right + inner.right, outer.top + inner.top)


def along(line, x, y):
    # Distance along the centre line from its lower left corner, counter-clockwise, to the
    # point of the line nearest to (x, y); all in doubled database units
    left, bottom, right, top = line
    width, height = right - left, top - bottom
    sides = [
        (abs(y - bottom), min(max(x, left), right) - left),
        (abs(x - right), width + min(max(y, bottom), top) - bottom),
        (abs(y - top), width + height + right - min(max(x, left), right)),
        (abs(x - left), 2 * width + height + top - min(max(y, bottom), top)),
    ]
    return min(sides)[1] % (2 * (width + height))


def cut_pitches(ring, cuts):
    line = centre_line(ring)
    length = 2 * ((line[2] - line[0]) + (line[3] - line[1]))
    places = sorted(along(line, cut.bbox().left + cut.bbox().right, cut.bbox().bottom + cut.bbox().top)
                    for cut in cuts.each())
    gaps = [upper - lower for lower, upper in zip(places, places[1:])]
    if places:
        gaps.append(places[0] + length - places[-1])
    return length, places, gaps


def joined_names(layout, top, ring):
    # Flood from the ring's tap through the conductors and cuts, then read the top cell's
    # labels that lie on what was reached
    shapes = {layer: region(layout, top, layer).merged() for part in STACK for layer in part}
    reached = {layer: db.Region() for layer in shapes}
    reached[TAP] = db.Region(ring)
    size = -1
    while size != sum(part.count() for part in reached.values()):
        size = sum(part.count() for part in reached.values())
        for lower, cut, upper in STACK:
            through = shapes[cut].interacting(reached[lower]) + shapes[cut].interacting(reached[upper])
            reached[cut] = through.merged()
            reached[lower] = (reached[lower] + shapes[lower].interacting(through)).merged()
            reached[upper] = (reached[upper] + shapes[upper].interacting(through)).merged()
    names = set()
    for (layer, purpose), conductor in TEXTS.items():
        index = layout.find_layer(layer, purpose)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            spot = shape.text.position()
            box = db.Region(db.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1))
            if not box.interacting(reached[conductor]).is_empty():
                names.add(shape.text.string)
    return names, reached


def check(path):
    # Read the layout and its single top cell
    if not os.path.isfile(path):
        raise Failed(path, "no such layout")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Failed(path, f"can't be read as GDS ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Failed(path, f"holds {len(tops)} top cells, where the check wants one")
    top = tops[0]
    dbu = layout.dbu
    faults = []

    # Tap ring around every diffusion and n-well
    contents = region(layout, top, DIFF) + region(layout, top, NWELL) + region(layout, top, TAP)
    if contents.is_empty():
        raise Failed(top.name, "no diffusion or n-well to enclose")
    taps = region(layout, top, TAP)
    ring = find_ring(taps, contents)
    if ring is None:
        closed = [shape for shape in taps.merged().each() if shape.holes()]
        if not closed:
            raise Failed(top.name, "no closed ring on tap")
        largest = max(closed, key=lambda shape: shape.area())
        left = (contents - db.Region(largest)) - db.Region(outline(largest)[1])
        first = left.bbox().p1
        shapes = "1 shape" if left.count() == 1 else f"{left.count()} shapes"
        raise Failed(top.name, f"{shapes} of diffusion or n-well outside the tap ring, "
                     f"the first near {point_text(layout, first)}")
    tap_ring = db.Region(ring)
    inside = contents - tap_ring
    if not (tap_ring - region(layout, top, PSDM)).is_empty() or not (tap_ring & region(layout, top, NWELL)).is_empty():
        faults.append("the tap ring is not p+ tap outside the n-well")

    # li1 and met1 rings
    rings = {"tap": ring}
    for name, layer in (("li1", LI), ("met1", MET1)):
        found = find_ring(region(layout, top, layer), inside)
        if found is None:
            faults.append(f"no closed ring on {name} around the array")
        else:
            rings[name] = found

    # Widths
    widths = {}
    for name, shape in rings.items():
        try:
            widths[name] = least_width(layout, shape)
        except ValueError as error:
            faults.append(f"{name}: {error}")
            continue
        if widths[name] < WIDTH - dbu / 2:
            faults.append(f"the {name} ring is {widths[name]:.3f} um wide, under {WIDTH:.3f} um")

    # Cuts along the tap ring
    cuts = region(layout, top, LICON).inside(tap_ring)
    length, places, gaps = cut_pitches(ring, cuts)
    largest = max(gaps) / 2 * dbu if len(places) > 1 else 0.0
    if len(places) < 2:
        faults.append(f"{len(places)} licon cuts on the tap ring")
    elif max(gaps) > 2 * round(PITCH / dbu):
        faults.append(f"licon cuts {largest:.3f} um apart on the tap ring, past {PITCH:.3f} um")

    # Joined to the supply, and to nothing else
    names, reached = joined_names(layout, top, ring)
    for name, layer in (("li1", LI), ("met1", MET1)):
        if name in rings and not reached[layer].interacting(db.Region(rings[name])).count():
            faults.append(f"the {name} ring is not joined to the tap ring")
    if SUPPLY not in names:
        faults.append(f"the ring is not joined to the {SUPPLY} pin")
    others = sorted(names - {SUPPLY})
    if others:
        faults.append(f"the ring is joined to {', '.join(others)}")

    shown = ", ".join(f"{name} {width:.3f} um" for name, width in widths.items()) or "not measured"
    print(f"{top.name}: ring width {shown}; length {length / 2 * dbu:.3f} um on the centre line; "
          f"{len(places)} licon cuts, largest pitch {largest:.3f} um; joined to {', '.join(sorted(names)) or 'no pin'}")
    return top.name, faults


def main(paths):
    if not paths:
        print("usage: check_guard.py LAYOUT.gds ...", file=sys.stderr)
        return 2
    failed = 0
    for path in paths:
        try:
            name, faults = check(path)
        except Failed as error:
            print(f"FAIL guard ring of {error.name}: {error}")
            failed += 1
            continue
        for fault in faults:
            print(f"FAIL guard ring of {name}: {fault}")
        if faults:
            failed += 1
        else:
            print(f"PASS guard ring of {name}")
    print(f"guard ring check: {len(paths) - failed} of {len(paths)} layouts passed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
