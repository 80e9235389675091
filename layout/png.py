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


def write_png(gds, png, width):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    layout = view.cellview(0).layout()
    for (layer, datatype), colour in LAYERS.items():
        props = pya.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: png.py GDS PNG [WIDTH]")
    write_png(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 1600)
