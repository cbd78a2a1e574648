# Layout pictures
# Generated pictures: run with klayout -zz -r layout/layout_png.py -rd gds=GDS -rd png=PNG (make layout-png).
# With -rd end=1 the picture has two panels, as for the unit array: the whole
# block above and its left end below. -rd start=X starts the lower panel at x um
# instead of the left edge.

import os
import pya

WIDTH = 1400
BLOCK_WIDTH = 900
WHOLE_HEIGHT = 110
END_HEIGHT = 560
HIDDEN = {(71, 44), (70, 44), (69, 44), (68, 44), (67, 44), (66, 44), (95, 20), (94, 20), (93, 20), (125, 44)}

gds = globals().get("gds") or os.environ["GDS"]
png = globals().get("png") or os.environ["PNG"]
two_panels = str(globals().get("end", "0")) == "1"
start = globals().get("start")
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

bbox = view.active_cellview().cell.dbbox()

def single(png):
    """Fit the block, keeping its aspect"""
    box = bbox.enlarged(1, 1)
    height = max(1, round(BLOCK_WIDTH * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(png, BLOCK_WIDTH, height)


def stacked(png):
    """Draw the whole block above its left end, with a white gap"""
    view.zoom_box(bbox.enlarged(2, 2))
    whole = view.get_pixels(WIDTH, WHOLE_HEIGHT)
    span = (bbox.height() + 2) * WIDTH / END_HEIGHT
    left = float(start) if start is not None else bbox.left - 1
    view.zoom_box(pya.DBox(left, bbox.bottom - 1, left + span, bbox.top + 1))
    end = view.get_pixels(WIDTH, END_HEIGHT)
    gap = 10
    picture = pya.PixelBuffer(WIDTH, WHOLE_HEIGHT + gap + END_HEIGHT)
    picture.fill(0xffffffff)
    for y in range(WHOLE_HEIGHT):
        for x in range(WIDTH):
            picture.set_pixel(x, y, whole.pixel(x, y))
    for y in range(END_HEIGHT):
        for x in range(WIDTH):
            picture.set_pixel(x, y + WHOLE_HEIGHT + gap, end.pixel(x, y))
    picture.write_png(png)


# Write the picture
if two_panels:
    stacked(png)
else:
    single(png)
print(f"wrote {png}")
