# Generates doc/cdac_layout.png, the README's picture of the drawn DAC core, from the GDS
import sys

import klayout.db as db
import klayout.lay as lay

source, target = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, False)
view.clear_layers()

# drawing layers from the bottom up: diffusion, poly, Metal1 to Metal5, MIM, TopMetal1 and 2
layers = [
    (1, 0, 0x00cc66), (5, 0, 0xcc0000), (8, 0, 0x3366ff), (10, 0, 0xcc9900), (30, 0, 0x9933cc),
    (50, 0, 0x00a0a0), (67, 0, 0x888888), (36, 0, 0xff6600), (126, 0, 0xe0c000), (134, 0, 0x996633),
]
for number, datatype, colour in layers:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{number}/{datatype}"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 5
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)

view.max_hier()
view.zoom_fit()
view.save_image_with_options(target, 1400, 620, 0, 0, 0, db.DBox(), False)
