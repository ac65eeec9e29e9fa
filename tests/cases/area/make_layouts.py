# Synthetic layouts for the area tests
import os
import sys

import klayout.db as db

if len(sys.argv) != 2:
    raise SystemExit("usage: python3 make_layouts.py FOLDER")
folder = sys.argv[1]
os.makedirs(folder, exist_ok=True)

width = 2.0
height = 3.0


def write(name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    layer = layout.layer(68, 20)
    top = layout.create_cell("tile")
    for cell_name, box in shapes:
        cell = layout.create_cell(cell_name)
        if box is not None:
            cell.shapes(layer).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(1.0, 0.0))))
    layout.write(os.path.join(folder, name + ".gds"))


def array(name, xs, ys, extra=()):
    layout = db.Layout()
    layout.dbu = 0.001
    layer = layout.layer(68, 20)
    top = layout.create_cell("tile")
    bitcell = layout.create_cell("bitcell")
    bitcell.shapes(layer).insert(db.DBox(0.0, 0.0, width, height))

    # Turn over odd rows and mirror odd columns as the tiler does, with the origin moved to
    # the far edge, so that raw origins differ from the lower-left corners
    turns = {(0, 0): db.DTrans.R0, (0, 1): db.DTrans.M90, (1, 0): db.DTrans.M0, (1, 1): db.DTrans.R180}
    places = [(x, y, row % 2, column % 2) for row, y in enumerate(ys) for column, x in enumerate(xs)]
    places += [(x, y, 0, 0) for x, y in extra]
    for x, y, flip, mirror in places:
        origin = db.DVector(x + mirror * width, y + flip * height)
        top.insert(db.DCellInstArray(bitcell.cell_index(), db.DTrans(turns[flip, mirror], origin)))
    layout.write(os.path.join(folder, name + ".gds"))


# Draw a bitcell with no shapes, and a tile without one
write("empty", [("bitcell", None)])
write("no_bitcell", [("strip", (0.0, 0.0, 1.0, 3.0))])

# Draw 2 by 2 grids of a 2.0 um by 3.0 um bitcell: a 0.5 um row gap, columns 2.5 um apart, and
# abutting rows
row_gap = 0.5
array("grid", [0.0, width], [0.0, height + row_gap])
array("wide_columns", [0.0, width + 2.5], [0.0, height + row_gap])
array("abutting_rows", [0.0, width], [0.0, height])

# Draw grids whose steps differ, the smaller first and then last
array("rows_small_first", [0.0, width], [0.0, 3.5, 7.5])
array("rows_small_last", [0.0, width], [0.0, 4.0, 7.5])
array("columns_small_first", [0.0, 2.0, 4.5], [0.0, 3.5])
array("columns_small_last", [0.0, 2.5, 4.5], [0.0, 3.5])

# Draw one row, one column, rows and columns overlapping by 1 nm, and a bitcell placed twice
array("one_row", [0.0, width], [0.0])
array("one_column", [0.0], [0.0, 3.5])
array("overlapping_rows", [0.0, width], [0.0, height - 0.001])
array("overlapping_columns", [0.0, width - 0.001], [0.0, 3.5])
array("twice_placed", [0.0, width], [0.0, 3.5], extra=[(width, 3.5)])
