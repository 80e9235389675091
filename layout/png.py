# ==============================================================================
# png.py  --  picture of the gain_row layout from its GDS
# ==============================================================================

import sys

import pya

# kit layer: colour
LAYERS = {
    (1, 0): "#30a030",     # Activ
    (5, 0): "#d03030",     # GatPoly
    (8, 0): "#3060ff",     # Metal1
    (10, 0): "#c040c0",    # Metal2
    (30, 0): "#20b0b0",    # Metal3
    (50, 0): "#c0a020",    # Metal4
    (67, 0): "#a06030",    # Metal5
    (36, 0): "#ff8080",    # MIM
    (126, 0): "#808080",   # TopMetal1
    (134, 0): "#60c060",   # TopMetal2
    (31, 0): "#a0a0ff",    # NWell
    (128, 0): "#ff4000",   # PolyRes
}


# scale bar and caption, drawn as shapes on a layer the kit does not use, in black
NOTE_LAYER = (1000, 0)
BAR_UM = 50.0
CAPTION = "gain_row (layout/gain_row.tcl), drawn by make layout-png"


def text(layout, string, x, y, height, right=False):
    """string as polygons height um tall, lower left (or lower right) at (x, y) um."""
    generator = pya.TextGenerator.default_generator()
    region = generator.text(string, layout.dbu, height / generator.dheight())
    box = region.bbox()
    dx = int(round(x / layout.dbu)) - (box.right if right else box.left)
    return region.moved(dx, int(round(y / layout.dbu)) - box.bottom)


def annotate(layout, box):
    """A BAR_UM scale bar at the lower left and the caption at the lower right, below box;
    returns the box that holds both."""
    top = layout.top_cell()
    shapes = top.shapes(layout.layer(*NOTE_LAYER))
    size = max(6.0, box.height() * 0.06)           # text height, um
    y_bar = box.bottom - 1.2 * size
    bar = pya.Region()
    for x1, y1, x2, y2 in ((box.left, y_bar - size * 0.12, box.left + BAR_UM, y_bar + size * 0.12),
                           (box.left, y_bar - size * 0.5, box.left + size * 0.15, y_bar + size * 0.5),
                           (box.left + BAR_UM - size * 0.15, y_bar - size * 0.5, box.left + BAR_UM,
                            y_bar + size * 0.5)):
        bar.insert(pya.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
    shapes.insert(bar)
    shapes.insert(text(layout, f"{BAR_UM:g} um", box.left + BAR_UM + size * 0.6, y_bar - size * 0.5, size))
    shapes.insert(text(layout, CAPTION, box.right, y_bar - size * 0.5, size, right=True))
    return pya.DBox(box.left, y_bar - size, box.right, box.top).enlarged(size * 0.5, size * 0.5)


def write_png(gds, png, width):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    layout = view.cellview(0).layout()
    frame = annotate(layout, layout.top_cell().dbbox())
    for (layer, datatype), colour in list(LAYERS.items()) + [(NOTE_LAYER, "#000000")]:
        props = pya.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 0 if (layer, datatype) == NOTE_LAYER else 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(frame)
    height = max(200, int(width * frame.height() / frame.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, frame, False)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: png.py GDS PNG [WIDTH]")
    write_png(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 1600)
