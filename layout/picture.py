# ----------------------------------------------------------------------------
# picture.py   PNG of the drawn SSB core
# ----------------------------------------------------------------------------

import pya

gds = globals().get("gds") or "build/gds/ssb_core.gds"
png = globals().get("png") or "doc/ssb_core_layout.png"
top = globals().get("top") or "ssb_core"

# drawn layers and their colours
COLOURS = [
    ((1, 0), 0x2e8b57), ((5, 0), 0xd03030), ((128, 0), 0xff8c00),
    ((8, 0), 0x3050d0), ((10, 0), 0x9050c0), ((30, 0), 0x20a0a0),
    ((50, 0), 0xc0a020), ((67, 0), 0x808080), ((36, 0), 0xe060a0), ((126, 0), 0x604020),
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, False)
view.select_cell(view.cellview(index).layout().cell(top).cell_index(), 0)
view.max_hier()
for (layer, datatype), colour in COLOURS:
    node = pya.LayerProperties()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
view.save_image(png, 1000, 560)
