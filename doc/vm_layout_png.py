# Layout pictures of the phase shifter array

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Layers shown, bottom up: name, GDS layer and datatype, colour, stipple
LAYERS = [
    ("Activ", 1, 0, 0x00CC00, 1),
    ("GatPoly", 5, 0, 0xDD0000, 1),
    ("Metal1", 8, 0, 0x3070FF, 5),
    ("Metal2", 10, 0, 0xC0A000, 9),
    ("Metal3", 30, 0, 0xB000B0, 13),
    ("Metal4", 50, 0, 0x00A0A0, 2),
    ("Metal5", 67, 0, 0xE07000, 0),
]
BOUNDARY = ("prBoundary", 189, 4, 0x000000)
LEGEND = (255, 0)

# Pictures made by default: cell file, picture, width in pixels
PICTURES = [
    ("build/vm/vm_array.gds", "doc/vm_array.png", 1400),
    ("build/vm/vm_unit.gds", "doc/vm_unit.png", 800),
]


def report(message):
    """Print one progress line"""
    print(f"vm_layout_png: {message}", flush=True)


def add_legend(layout, top):
    """Put a key of the shown layers to the right of the cell, in a new top cell"""
    box = top.bbox()
    picture = layout.create_cell(f"{top.name}_picture")
    picture.insert(db.CellInstArray(top.cell_index(), db.Trans()))

    # size the key to the cell's height
    entries = [(name, layer, datatype) for name, layer, datatype, _, _ in LAYERS]
    entries.append(BOUNDARY[:3])
    pitch = box.height() // (len(entries) + 1)
    side = pitch * 6 // 10
    x = box.right + pitch
    text_layer = layout.layer(*LEGEND)

    # draw one swatch and label a layer
    for k, (name, layer, datatype) in enumerate(entries):
        y = box.top - (k + 1) * pitch
        picture.shapes(layout.layer(layer, datatype)).insert(db.Box(x, y, x + side, y + side))
        label = db.Text(name, db.Trans(x + side + pitch // 4, y + side // 2))
        label.halign = db.HAlign.HAlignLeft
        label.valign = db.VAlign.VAlignCenter
        picture.shapes(text_layer).insert(label)
    return picture, box.right + 4 * pitch


def render(gds, png, width):
    """Draw every level of the cell in a GDS file to a PNG"""
    report(f"reading {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds}: {len(tops)} top cells, expected one")
    top = tops[0]
    if top.bbox().empty():
        raise ValueError(f"{gds}: cell {top.name} is empty")
    picture, right = add_legend(layout, top)

    # load the cell with every level open
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.6")
    view.set_config("text-color", "#000000")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = picture
    view.clear_layers()

    # set the colour and stipple of each shown layer, each drawn over the one before
    for name, layer, datatype, colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    name, layer, datatype, colour = BOUNDARY
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.name = name
    node.frame_color = colour
    node.dither_pattern = 1
    node.fill_color = 0xFFFFFF
    node.transparent = True
    node.width = 1
    view.insert_layer(view.end_layers(), node)
    node = lay.LayerPropertiesNode()
    node.source = f"{LEGEND[0]}/{LEGEND[1]}@{index + 1}"
    node.frame_color = 0x000000
    view.insert_layer(view.end_layers(), node)

    # frame the cell and its key, and draw
    view.max_hier_levels = 99
    box = top.bbox().enlarged(top.bbox().height() // 40)
    box.right = right
    view.zoom_box(db.DBox(box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu))
    height = round(width * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, 0, 0, 0, db.DBox(), False)
    report(f"wrote {png}, {width} by {height} pixels, {Path(png).stat().st_size // 1024} kB")


def main(argv=None):
    """Render the array and the unit tile, or one cell given on the command line"""
    parser = argparse.ArgumentParser(description="layout pictures of the phase shifter array")
    parser.add_argument("gds", nargs="?", help="GDS file with one top cell (default: the array and the unit tile)")
    parser.add_argument("png", nargs="?", help="picture to write")
    parser.add_argument("--width", type=int, default=1200, help="width in pixels")
    arguments = parser.parse_args(argv)
    if (arguments.gds is None) != (arguments.png is None):
        parser.error("give both GDS and PNG, or neither")
    pictures = [(arguments.gds, arguments.png, arguments.width)] if arguments.gds else PICTURES

    # draw each picture, refusing a missing file
    for gds, png, width in pictures:
        if not Path(gds).is_file():
            report(f"error: {gds}: no such file")
            return 1
        try:
            render(gds, png, width)
        except (ValueError, RuntimeError) as error:
            report(f"error: {error}")
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
