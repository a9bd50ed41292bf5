"""Draw the front end's GDS into a small PNG."""
import sys

import klayout.lay as lay

# GDS layer: colour, drawn from the bottom up
COLOURS = {
    "31/0": 0xd0d0a0,  # NWell
    "1/0": 0x30b030,   # Activ
    "5/0": 0xd03030,   # GatPoly
    "128/0": 0xff8040, # PolyRes
    "33/0": 0xff00ff,  # EmWind
    "8/0": 0x3070ff,   # Metal1
    "10/0": 0xa040e0,  # Metal2
    "30/0": 0x00b0b0,  # Metal3
    "50/0": 0xe0a000,  # Metal4
}

source, target = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(source, False)
view.clear_layers()
for layer, colour in COLOURS.items():
    node = lay.LayerPropertiesNode()
    node.source = layer
    node.fill_color = node.frame_color = colour
    node.dither_pattern = 1 if layer in ("31/0", "1/0") else 5
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(target, 800, 640, 0, 2, 0, view.box(), False)
