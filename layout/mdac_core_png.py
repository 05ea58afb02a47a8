# ==============================================================================
# mdac_core_png.py    PNG picture of the drawn MDAC core
# ==============================================================================

import sys

import klayout.db as db
import klayout.lay as lay

# ------------------------------------------------------------------------------
# Layers shown
# ------------------------------------------------------------------------------
# GDS layer, datatype, fill colour; drawn bottom first.

LAYERS = [
    (64, 20, 0x8080ff),   # nwell
    (65, 20, 0x00c000),   # diffusion
    (66, 20, 0xff4040),   # poly
    (67, 20, 0xa050ff),   # local interconnect
    (68, 20, 0x4060ff),   # met1
    (69, 20, 0xff60c0),   # met2
    (70, 20, 0x40e0e0),   # met3
    (89, 44, 0xffa000),   # MIM
    (71, 20, 0x20a060),   # met4
    (72, 20, 0xe0e040),   # met5
]

source, target = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(source, True)
view.clear_layers()
for layer, datatype, colour in LAYERS:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 5
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()

box = view.cellview(index).layout().top_cell().dbbox()
view.zoom_box(box.enlarged(1.0, 1.0))
height = int(width * (box.height() + 2.0) / (box.width() + 2.0))
view.save_image(target, width, height)
