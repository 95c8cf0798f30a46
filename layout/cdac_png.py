import sys

import pya

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/cdac.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/cdac_layout.png"

# layer, colour, stipple: bottom plates, MIM, top plates, bank tracks and trunks, devices
STYLE = [
    ((1, 0), 0x40a040, 5), ((5, 0), 0xd03030, 0), ((31, 0), 0x808080, 9),
    ((8, 0), 0x3050d0, 9), ((30, 0), 0x20a0a0, 0), ((50, 0), 0xa020a0, 0),
    ((67, 0), 0xb0b0b0, 0), ((36, 0), 0xe0a020, 0), ((126, 0), 0xd0d040, 3),
]

view = pya.LayoutView()
view.load_layout(GDS, True)
view.clear_layers()
for (layer, datatype), colour, stipple in STYLE:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = stipple
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 900, 370)
print(f"wrote {PNG}")
