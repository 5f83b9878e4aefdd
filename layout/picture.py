# Core layout picture
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
GDS = os.path.join(ROOT, "build", "gds", "core.gds")
PNG = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "doc", "core_layout.png")

# load the GDS with the kit's layer colours
view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(KIT, "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("cell-box-visible", "false")
view.max_hier()
view.zoom_fit()

# draw a small picture
print("drawing", PNG)
view.save_image(PNG, 1400, 360)
print("wrote", PNG, os.path.getsize(PNG), "bytes")
