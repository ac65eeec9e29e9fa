# Floorplan picture of an array
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Drawn layers shown, as (layer, purpose): n-well, diffusion, tap, poly, li1, met1, met2, met3
SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)]

# Fill colour and stipple of each shown layer, in KLayout's numbering of its patterns (1 is
# hollow), with met3 hollow so that the rows beneath it show
STYLE = {
    (64, 20): (0xC8C8C8, 2),
    (65, 20): (0x30A030, 0),
    (65, 44): (0x90D090, 0),
    (66, 20): (0xD03030, 0),
    (67, 20): (0xA060C0, 5),
    (68, 20): (0x3070E0, 9),
    (69, 20): (0xE0A020, 13),
    (70, 20): (0x505050, 1),
}


def fail(message):
    print(f"plot_floorplan: {message}", file=sys.stderr)
    sys.exit(1)


def main(arguments):
    if len(arguments) != 3:
        fail("usage: python3 tools/plot_floorplan.py LAYOUT.gds OUTPUT.png HEIGHT_PX")
    path, output, height = arguments
    if not os.path.isfile(path):
        fail(f"{path}: file missing")
    if not height.isdigit() or not 100 <= int(height) <= 2000:
        fail(f"height '{height}' is not a whole number of pixels from 100 to 2000")

    # Read the layout and find its one top cell
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"{path}: KLayout can't read it ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path}: want one top cell, got {len(tops)}")
    top = tops[0]
    box = top.dbbox()
    print(f"reading {path}: top cell {top.name}, {box.width():.2f} um by {box.height():.2f} um")

    # Set up a view with every level of the hierarchy drawn
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(path, False)
    view.active_cellview().cell = top
    view.max_hier()
    view.clear_layers()
    for layer, purpose in SHOWN:
        if layout.find_layer(layer, purpose) is None:
            continue
        colour, stipple = STYLE[(layer, purpose)]
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{purpose}@{index + 1}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = stipple
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.zoom_box(box.enlarged(0.5, 0.5))

    # Save at the asked height with the layout's aspect ratio
    pixels_high = int(height)
    pixels_wide = max(50, round(pixels_high * (box.width() + 1.0) / (box.height() + 1.0)))
    view.save_image(output, pixels_wide, pixels_high)
    if not os.path.isfile(output):
        fail(f"{output}: KLayout wrote no image")
    print(f"wrote {output}, {pixels_wide} by {pixels_high} pixels")


if __name__ == "__main__":
    main(sys.argv[1:])
