import sys

import pya

if len(sys.argv) not in (3, 5):
    sys.exit("usage: layout_png.py GDS PNG [WIDTH HEIGHT]")
GDS, PNG = sys.argv[1:3]
WIDTH, HEIGHT = (int(value) for value in sys.argv[3:5]) if len(sys.argv) == 5 else (900, 370)

# layer, colour, stipple: diffusion, poly, wells, metals, MIM, top metal, poly resistors
STYLE = [
    ((1, 0), 0x40a040, 5), ((5, 0), 0xd03030, 0), ((31, 0), 0x808080, 9),
    ((8, 0), 0x3050d0, 9), ((10, 0), 0x6080e0, 0), ((30, 0), 0x20a0a0, 0),
    ((50, 0), 0xa020a0, 0), ((67, 0), 0xb0b0b0, 0), ((36, 0), 0xe0a020, 0),
    ((126, 0), 0xd0d040, 3), ((128, 0), 0xe06020, 2),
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
view.save_image(PNG, WIDTH, HEIGHT)
print(f"wrote {PNG}")
