# Layout picture

import sys

import klayout.lay as lay

from drawing import LAYERS

COLOURS = {
    "nwell": 0xc8c8c8, "diff": 0x2ca02c, "tap": 0x98df8a, "poly": 0xd62728, "li": 0x9467bd,
    "met1": 0x1f77b4, "met2": 0xff7f0e, "met3": 0x17becf, "capm": 0x8c564b, "met4": 0xe377c2,
}

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900

# load the cell and stack its layers
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, False)
view.clear_layers()
for name, colour in COLOURS.items():
    layer, datatype = LAYERS[name]
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.fill_color = node.frame_color = colour
    node.dither_pattern = {"nwell": 1, "met3": 5, "capm": 9, "met4": 13}.get(name, 0)
    view.insert_layer(view.end_layers(), node)

# frame the whole cell
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(1, 1)
height = round(width * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, width, height)
print(f"wrote {png}, {width} x {height} pixels")
