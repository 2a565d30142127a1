#==============================================================================
# array_png.py  Small picture of the drawn unit-cell array
#==============================================================================

import sys

import klayout.db as db
import klayout.lay as lay

gds_path, png_path = sys.argv[1], sys.argv[2]

# GDS layer, colour, fill pattern (0 solid, 1 hollow), drawn bottom to top
LAYERS = [
    ((65, 20), 0x2e8b57, 0),   # diffusion
    ((66, 20), 0xd02020, 0),   # poly
    ((67, 20), 0x9a9a9a, 0),   # li1
    ((68, 20), 0x3060ff, 0),   # met1
    ((69, 20), 0xe040e0, 0),   # met2
    ((70, 20), 0x00b0b0, 0),   # met3
    ((71, 20), 0xe0a000, 1),   # met4
    ((72, 20), 0x606060, 1),   # met5
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds_path, 0)
view.max_hier()
view.clear_layers()

for (layer, datatype), colour, hollow in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1 if hollow else 0
    props.transparent = True
    view.insert_layer(view.end_layers(), props)

view.zoom_fit()
view.save_image_with_options(png_path, 900, 1000, 0, 0, 0, db.DBox(), False)
