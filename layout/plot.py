# Writes a PNG of a drawn cell's GDS in the kit's layer colours: plot.py GDS PNG [WIDTH]
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS, PNG = sys.argv[1:3]
WIDTH = int(sys.argv[3]) if len(sys.argv) > 3 else 900
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

layout = db.Layout()
layout.read(GDS)
box = layout.top_cell().dbbox()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
# Magic marks a large top cell's inner area for the latch-up rule (81/14); keep it out.
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    if (node.source_layer, node.source_datatype) == (81, 14):
        node.visible = False
        view.set_layer_properties(layer, node)
    layer.next()
view.max_hier()
view.zoom_fit()
view.save_image(PNG, WIDTH, int(WIDTH * box.height() / box.width()))
