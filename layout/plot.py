# ---------------------------------------------------------------------------
# plot.py: generated picture of the drawn ring's GDS
# ---------------------------------------------------------------------------
import sys

import pya

COLOURS = {
    (1, 0): 0x2e7d32, (5, 0): 0xc62828, (8, 0): 0x1565c0, (10, 0): 0x6a1b9a, (30, 0): 0x00838f,
    (50, 0): 0xef6c00, (67, 0): 0x5d4037, (126, 0): 0x9e9d24, (36, 0): 0x424242, (31, 0): 0x90a4ae,
}


def main(gds, png, width=1000):
    view = pya.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    layout = view.cellview(0).layout()
    for (layer, datatype), colour in COLOURS.items():
        if layout.find_layer(layer, datatype) is None:
            continue
        node = pya.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = 5 if layer in (31, 126, 67) else 2
        view.insert_layer(view.end_layers(), node)
    box = layout.top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 1, 1, 0, box, False)


if __name__ == "__main__":
    main(*sys.argv[1:3])
