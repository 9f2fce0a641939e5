# Layout picture
#
#   klayout -zz -r layout/plot.py -rd gds=build/layout/core.gds -rd png=doc/layout.png
#
# Draws the GDS with the kit's layer colours, implants hidden so that devices and
# wiring show, at 720 x 800 pixels.

import os
import sys

import pya

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    sys.exit("plot.py: give -rd gds=FILE -rd png=FILE")
if not os.path.isfile(gds):
    sys.exit(f"plot.py: no layout {gds}")
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if not os.path.isfile(kit):
    sys.exit(f"plot.py: no layer properties {kit}")

# show the n-well, active, poly, contacts, metals and vias; implants and text would hide the devices
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (49, 0), (50, 0), (31, 0)}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(kit)
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    iterator.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 720, 800)
print(f"plot.py: wrote {png}")
