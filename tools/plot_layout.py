import os
import sys

import pya

WIDTH = 900
OVERSAMPLING = 1


def argument(name):
    value = globals().get(name)
    if not value:
        sys.stderr.write(f"plot_layout: give -rd {name}=PATH\n")
        sys.exit(2)
    return value


gds = argument("gds")
png = argument("png")
title = argument("title")
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
if not os.path.isfile(gds):
    sys.stderr.write(f"plot_layout: no layout at {gds}\n")
    sys.exit(1)

# VIEW SETTINGS
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("grid-show-ruler", "false")
view.set_config("text-visible", "false")
view.set_config("inst-visible", "false")
view.set_config("ghost-cells-visible", "false")

# LAYOUT AND KIT COLOURS
# Layers that the kit's file does not list are added with default colours, so nothing drawn is left out.
view.load_layout(gds, True)
view.load_layer_props(properties, True)
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current().dup()
    node.visible = True
    view.set_layer_properties(layers, node)
    layers.next()
view.max_hier()

# TITLE
# The title is drawn as polygons on a layer of its own in the loaded copy, which is never written back.
layout = view.active_cellview().layout()
top = view.active_cellview().cell
bounds = top.dbbox()
height = 0.025 * bounds.height()
lettering = pya.TextGenerator.default_generator().text(title, layout.dbu, height)
place = pya.Trans(round(bounds.left / layout.dbu), round((bounds.top + 0.5 * height) / layout.dbu))
title_layer = layout.layer(1000, 0)
top.shapes(title_layer).insert(lettering.transformed(place))
properties_node = pya.LayerPropertiesNode()
properties_node.source = "1000/0"
properties_node.fill_color = 0x000000
properties_node.frame_color = 0x000000
properties_node.dither_pattern = 0
view.insert_layer(view.end_layers(), properties_node)

# IMAGE
# The picture is 900 px wide and at most as tall, and the cell keeps its aspect ratio inside it.
cell = view.active_cellview().cell.dbbox()
margin = 0.04 * max(cell.width(), cell.height())
box = cell.enlarged(margin, margin)
height = min(WIDTH, max(1, round(WIDTH * box.height() / box.width())))
box = box.enlarged(max(0, (box.height() * WIDTH / height - box.width()) / 2), 0)
view.zoom_box(box)
view.save_image_with_options(png, WIDTH, height, 0, OVERSAMPLING, 0, box, False)
print(f"{png}: {WIDTH} x {height} px, {os.path.getsize(png) // 1024} kB")
