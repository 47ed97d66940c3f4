#!/usr/bin/env python3
# ==============================================================================
# plot_core.py  Picture of the drawn core from its GDS
# ==============================================================================

import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
GDS = os.path.join(ROOT, "build", "gds", "qvco_core.gds")
PNG = os.path.join(ROOT, "doc", "qvco_core_layout.png")

# layer, colour, stipple (0 solid, 1 outline only, 2 and up hatched),
# drawn bottom up
STYLE = [
    ((64, 20), 0x9a9a9a, 1),   # nwell
    ((65, 20), 0x8fd18f, 0),   # diff
    ((65, 44), 0xc9c96a, 0),   # tap
    ((66, 20), 0xe0443c, 0),   # poly
    ((67, 20), 0x9b6fd0, 2),   # li
    ((68, 20), 0x3a78c8, 5),   # met1
    ((69, 20), 0xe09a1e, 9),   # met2
    ((70, 20), 0x1f9a9a, 1),   # met3
    ((89, 44), 0x7f3f9f, 1),   # capm
    ((71, 20), 0x505050, 1),   # met4
]

view = lay.LayoutView()
view.load_layout(GDS, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for (layer, datatype), colour, stipple in STYLE:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()

box = view.cellview(0).cell.dbbox()
width = 480
height = round(width * box.height() / box.width())
view.save_image_with_options(PNG, width, height, 0, 0, 0, db.DBox(), False)
