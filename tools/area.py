# Bitcell area at its array pitch
import re
import sys

import klayout.db as db


def fail(message):
    print(f"area: {message}", file=sys.stderr)
    sys.exit(1)


def least_step(lines, axis):
    # Take the least step between neighbours on each line and over all lines
    steps = []
    for boxes in lines.values():
        boxes.sort(key=lambda box: box.bottom if axis == "row" else box.left)
        for lower, upper in zip(boxes, boxes[1:]):
            if axis == "row":
                step, extent, at = upper.bottom - lower.bottom, lower.height(), upper.p1
            else:
                step, extent, at = upper.left - lower.left, lower.width(), upper.p1
            # Refuse a step shorter than the cell, because the procedures draw every cell to its
            # frame and overlapping frames are a tiling fault that would shrink the footprint
            if step < extent:
                fail(f"{gds}: {cell} instances overlap at ({at.x * dbu:.3f}, {at.y * dbu:.3f}) um, "
                     f"a {axis} step of {step * dbu:.3f} um")
            steps.append(step)
    if not steps:
        other = "column" if axis == "row" else "row"
        fail(f"{gds}: no two {cell} instances in one {other}, so there is no {axis} pitch")
    return min(steps)


if len(sys.argv) != 4 or not all(sys.argv[1:]):
    fail("usage: python3 tools/area.py LAYOUT CELL NETLIST")
gds, cell, netlist = sys.argv[1:]

# Load the layout, refusing a file that is not a readable GDS
layout = db.Layout()
try:
    layout.read(gds)
except Exception as error:
    fail(f"{gds}: {str(error).splitlines()[0]}")
dbu = layout.dbu

found = layout.cell(cell)
if found is None:
    fail(f"{gds}: no cell named {cell}")

# Check that the netlist under test holds the top cell of this layout
top = layout.top_cell()
try:
    with open(netlist) as stream:
        text = stream.read()
except OSError as error:
    fail(f"{netlist}: {error.strerror}")
if not re.search(rf"(?im)^\.subckt\s+{re.escape(top.name)}\s", text):
    fail(f"{netlist}: no subcircuit {top.name}, so the layout is not that of the circuit under test")

# Take the frame from the bounding box, which the procedures draw as the cell frame
frame = found.bbox()
if frame.empty() or frame.width() <= 0 or frame.height() <= 0:
    fail(f"{gds}: cell {cell} is empty")

# Collect the placed boxes of every instance under the top cell, by column and by row
columns = {}
rows = {}
instances = db.RecursiveInstanceIterator(layout, top)
instances.targets = [found.cell_index()]
while not instances.at_end():
    if instances.inst_cell().cell_index() == found.cell_index():
        box = frame.transformed(instances.trans() * instances.inst_trans())
        columns.setdefault(box.left, []).append(box)
        rows.setdefault(box.bottom, []).append(box)
    instances.next()

# Measure on the placed boxes, because a mirrored or turned instance has its origin on the far
# edge. Where the steps differ, the least is the pitch, because a middle tap strip or a missing
# instance widens one step and not the cell's share of the array.
row_pitch = least_step(columns, "row") * dbu
column_pitch = least_step(rows, "column") * dbu

count = sum(len(boxes) for boxes in rows.values())
print(f"{cell}: {count} instances in {len(rows)} rows and {len(columns)} columns of {top.name}")
print(f"{cell}: row pitch {row_pitch:.3f} um, column pitch {column_pitch:.3f} um")
print(f"bitcell_um2 = {row_pitch * column_pitch:.4f}")
