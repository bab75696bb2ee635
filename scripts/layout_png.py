# lna_core layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
CAPTION = "lna_core, drawn layout (Magic script layout/lna_core.tcl; make layout, make layout-png)"

# GDS layer, colour, dither pattern, shown from bottom to top
LAYERS = [
    ((65, 44), 0x8c8c8c, 2, "tap"),
    ((65, 20), 0x2e9e3a, 2, "diff"),
    ((66, 20), 0xd8302c, 3, "poly"),
    ((67, 20), 0x9a6bd0, 5, "li1"),
    ((68, 20), 0x3f6fd8, 9, "met1"),
    ((69, 20), 0xd87ed8, 10, "met2"),
    ((70, 20), 0x35b8c8, 11, "met3"),
    ((89, 44), 0xe0a020, 1, "capm"),
    ((71, 20), 0x606060, 12, "met4"),
]
CAPTION_LAYER = (255, 0)


def fail(message):
    print(f"layout_png.py: {message}", file=sys.stderr)
    sys.exit(1)


def main(argv):
    if len(argv) != 3:
        fail("usage: layout_png.py GDS PNG")
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        fail(f"no layout at {gds} (run make layout)")
    if not png.endswith(".png"):
        fail(f"{png} is not a .png path")

    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != "lna_core":
        fail(f"{gds} has no single top cell lna_core")
    top = tops[0]
    box = top.dbbox()
    if box.empty():
        fail(f"{gds} holds an empty cell")

    # Write the caption as polygons under the layout
    height = box.width() / 70.0
    text = db.TextGenerator.default_generator().text(CAPTION, layout.dbu, height)
    words = text.bbox()
    place = db.DTrans(box.left - words.left * layout.dbu, box.bottom - 2.5 * height - words.bottom * layout.dbu)
    cap = layout.layer(*CAPTION_LAYER)
    top.shapes(cap).insert(text.transformed(place.to_itype(layout.dbu)))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.select_cell(top.cell_index(), index)
    view.clear_layers()
    for (number, kind), colour, dither, name in LAYERS + [(CAPTION_LAYER, 0x000000, 0, "caption")]:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{kind}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        node.transparent = False
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    whole = top.dbbox().enlarged(box.width() / 60.0, box.width() / 60.0)
    view.zoom_box(whole)
    height_px = int(WIDTH * whole.height() / whole.width())
    view.save_image(png, WIDTH, height_px)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        fail(f"KLayout wrote no image to {png}")
    print(f"layout_png.py: wrote {png}, {WIDTH} x {height_px} pixels")


if __name__ == "__main__":
    main(sys.argv)
