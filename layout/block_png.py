# Block layout picture
# Generated picture: run with klayout -zz -r layout/block_png.py -rd gds=GDS -rd png=PNG (make layout-png).

import os
import pya

WIDTH = 900
HIDDEN = {(71, 44), (70, 44), (69, 44), (68, 44), (67, 44), (66, 44), (95, 20), (94, 20), (93, 20), (125, 44)}

gds = globals().get("gds") or os.environ["GDS"]
png = globals().get("png") or os.environ["PNG"]
print(f"drawing {png} from {gds}")

# Load the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Hide cut layers and implants, which only darken the picture
layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current()
    if (properties.source_layer, properties.source_datatype) in HIDDEN:
        properties.visible = False
        view.set_layer_properties(layers, properties)
    layers.next()

# Fit the block, keeping its aspect
bbox = view.active_cellview().cell.dbbox().enlarged(1, 1)
height = max(1, round(WIDTH * bbox.height() / bbox.width()))
view.zoom_box(bbox)
view.save_image(png, WIDTH, height)
print(f"wrote {png}")
