#==============================================================================
# array_png.py  Small picture of the drawn unit-cell array
#==============================================================================

import sys

import klayout.db as db
import klayout.lay as lay

gds_path, png_path = sys.argv[1], sys.argv[2]

# GDS layer, colour and KLayout stipple, drawn bottom to top
LAYERS = [
    ((65, 20), 0x7fcf9f, 0),   # diffusion
    ((66, 20), 0xe06060, 0),   # poly
    ((67, 20), 0xb0b0b0, 0),   # li1
    ((68, 20), 0x3060ff, 2),   # met1
    ((69, 20), 0xe040e0, 0),   # met2
    ((70, 20), 0x00a0a0, 0),   # met3
    ((71, 20), 0xe0a000, 1),   # met4
    ((72, 20), 0x404040, 1),   # met5
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds_path, 0)
view.max_hier()
view.clear_layers()

for (layer, datatype), colour, stipple in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    view.insert_layer(view.end_layers(), props)

view.zoom_fit()
view.save_image_with_options(png_path, 900, 1000, 0, 0, 0, db.DBox(), False)
