"""Picture of the slice's layout for the documentation."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# drawing layers only: labels, pins and the implants would hide the devices
keep = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in keep
    view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
view.save_image_with_options(png, 560, 640, 0, 0, 0, db.DBox(), True)
