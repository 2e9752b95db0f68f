"""Small PNG of a GDS, with the kit's layer colours, for the documentation."""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# Only the layers that show the floor plan: wells, diffusion, poly and the metals.
# The contacts and labels would only add noise at this scale.
shown = {(64, 20), (65, 20), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
box = view.active_cellview().cell.dbbox().enlarged(1, 1)
height = 760
view.save_image_with_options(png, round(height * box.width() / box.height()), height, 0, 1, 0, box, False)
