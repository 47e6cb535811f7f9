# Writes doc/tia_layout.png from build/layout/tia/tia.gds, in the kit's layer colours
import os
import sys

import klayout.lay as lay

GDS = "build/layout/tia/tia.gds"
PNG = sys.argv[1] if len(sys.argv) > 1 else "doc/tia_layout.png"
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 900, 900)
