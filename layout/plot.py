"""Picture of the slice's layout for the documentation."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawing layers shown, bottom up, with their colours
SHOWN = [
    ((64, 20), 0xd8d0a0),  # nwell
    ((65, 20), 0x40b040),  # diff
    ((65, 44), 0x80a080),  # tap
    ((66, 20), 0xd03030),  # poly
    ((67, 20), 0xa060c0),  # li1
    ((68, 20), 0x3070e0),  # met1
    ((69, 20), 0xe0a020),  # met2
    ((70, 20), 0x20b0b0),  # met3
]

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds)
view.clear_layers()
for (layer, datatype), colour in SHOWN:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()

# 1000 pixels tall, as wide as the slice's aspect needs
box = view.active_cellview().cell.dbbox()
width = max(120, round(1000 * box.width() / box.height()) + 40)
view.save_image_with_options(png, width, 1000, 0, 0, 0, db.DBox(), False)
